import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import bench  # noqa: E402

PREFIXES = {"xdut.xgmf.": "xdut.", "xdut.xbias.": "xbias."}
NETS = {"xdut.vf": "vf", "xdut.vint": "vint"}


def write(path, text):
    path.write_text(text)
    return path


def test_nodesets_are_renamed_and_others_dropped(tmp_path):
    source = write(tmp_path / "start.inc", "* typed out\n"
                   ".nodeset v(xdut.xgmf.miller_source) = 1.02\n"
                   ".nodeset v(xdut.vf) = 0.801\n"
                   ".nodeset v(xdut.xgm1.tail) = 1.11\n"
                   ".nodeset v(xdut.xbias.mpd_1_1) = 1.18\n"
                   ".nodeset v(xdut.vintx) = 0.3\n")
    text = bench.renamed_nodesets(source, tmp_path / "guess.inc", PREFIXES, NETS).read_text()
    assert text.splitlines() == [
        ".nodeset v(xdut.miller_source) = 1.02",
        ".nodeset v(vf) = 0.801",
        ".nodeset v(xbias.mpd_1_1) = 1.18",
    ]


def test_values_are_kept_exactly(tmp_path):
    source = write(tmp_path / "start.inc", ".nodeset v(xdut.vint) = 0.570793\n.nodeset v(xdut.vf) = 0.801016\n")
    text = bench.renamed_nodesets(source, tmp_path / "guess.inc", PREFIXES, NETS).read_text()
    assert ".nodeset v(vint) = 0.570793" in text and ".nodeset v(vf) = 0.801016" in text


@pytest.mark.parametrize("text", [
    ".nodeset v(xdut.vf) = 0.8.1\n",
    ".nodeset v(xdut.vf) 0.8\n",
    ".ic v(xdut.vf) = 0.8\n",
    ".nodeset v(xdut.xgm1.tail) = 1.1\n",
    "",
])
def test_garbled_or_empty_sources_fail(tmp_path, text):
    source = write(tmp_path / "start.inc", text)
    with pytest.raises(ValueError):
        bench.renamed_nodesets(source, tmp_path / "guess.inc", PREFIXES, NETS)


def test_missing_source_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.renamed_nodesets(tmp_path / "none.inc", tmp_path / "guess.inc", PREFIXES, NETS)


# OFFSET SWEEP

OFFSETS = [-60, -50, 0, 50, 60]


def sweep_figures(**changes):
    figures = {"gm1_m60": 120.0, "gm1_m50": 130.0, "gm1_p0": 140.0, "gm1_p50": 131.0, "gm1_p60": 121.0}
    for name, value in changes.items():
        if value is None:
            figures.pop(name)
        else:
            figures[name] = value
    return figures


def test_sweep_gives_siemens_at_each_offset():
    nulled, unnulled = bench.sweep_result(sweep_figures(), OFFSETS)
    assert nulled == pytest.approx({-60: 120e-6, -50: 130e-6, 0: 140e-6, 50: 131e-6, 60: 121e-6})
    assert unnulled == {}


def test_sweep_keeps_unnulled_offsets_past_the_specification_on_either_side():
    nulled, unnulled = bench.sweep_result(sweep_figures(gm1_m60=None, unnulled_m60=1.247), OFFSETS)
    assert -60 not in nulled and unnulled == {-60: 1.247}
    nulled, unnulled = bench.sweep_result(sweep_figures(gm1_p60=None, unnulled_p60=0.11), OFFSETS)
    assert 60 not in nulled and unnulled == {60: 0.11}


@pytest.mark.parametrize("changes", [
    {"gm1_m50": None, "unnulled_m50": 1.2},   # within the specification's offsets
    {"gm1_p0": None},                          # no result
    {"unnulled_p60": 1.0},                     # two results
    {"gm1_p50": -3.0},                         # a sign that Gm1 cannot have
])
def test_sweep_fails_on_a_bad_or_missing_point(changes):
    with pytest.raises(RuntimeError):
        bench.sweep_result(sweep_figures(**changes), OFFSETS)


def test_sweep_servo_is_one_line_of_the_deck():
    title, body, _ = bench.own_deck("model_gm1")
    assert sum(line.startswith("efollow vf_drive 0 ") for line in body) == 1


def test_sweep_nodesets_keep_vf_through_the_new_servo(tmp_path):
    source = write(tmp_path / "start.inc", ".nodeset v(xdut.out) = 0.45\n.nodeset v(integrator) = -0.097\n.nodeset v(vf) = 0.9\n")
    target = bench.sweep_nodesets(source, tmp_path / "sweep.inc", 1.2)
    lines = target.read_text().splitlines()
    assert ".nodeset v(xdut.out) = 0.45" in lines and ".nodeset v(vf) = 0.9" in lines
    value = float([line for line in lines if "v(integrator)" in line][0].split("=")[1])
    centre, half = 0.62, 0.52
    assert centre + half * math.tanh(100 * value / half) == pytest.approx(0.9, abs=1e-6)
    assert value > 0


@pytest.mark.parametrize("text", [".nodeset v(vf) = 0.9\n", ".nodeset v(integrator) = 0\n.nodeset v(vf) = 1.19\n"])
def test_sweep_nodesets_fail_without_vf_or_past_the_range(tmp_path, text):
    with pytest.raises(RuntimeError):
        bench.sweep_nodesets(write(tmp_path / "start.inc", text), tmp_path / "sweep.inc", 1.2)
