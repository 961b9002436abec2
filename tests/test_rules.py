import sys
from pathlib import Path

import klayout.db as kdb
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import rules  # noqa: E402


def draw(tmp_path, shapes):
    """A one-cell GDS from (layer, x0, y0, x1, y1) boxes in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, x0, y0, x1, y1 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(kdb.DBox(x0, y0, x1, y1))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def tie(x0, y0, x1, y1):
    return [(rules.ACTIV, x0, y0, x1, y1), (rules.PSD, x0, y0, x1, y1)]


# LATCH-UP TIE DISTANCE

def test_nplus_near_a_tie_is_clean(tmp_path):
    path = draw(tmp_path, [(rules.ACTIV, 0, 0, 10, 10)] + tie(15, 0, 16, 10))
    assert rules.measure(path)["lu_b_violations"] == 0


def test_far_end_of_a_long_nplus_strip_is_caught(tmp_path):
    # the strip touches the tie's reach, so only a check of every part catches its far end
    path = draw(tmp_path, [(rules.ACTIV, 0, 0, 50, 2)] + tie(-2, 0, -1, 2))
    assert rules.measure(path)["lu_b_violations"] == 1


def test_nplus_inside_a_well_needs_no_tie(tmp_path):
    path = draw(tmp_path, [(rules.ACTIV, 0, 0, 50, 2), (rules.NWELL, -1, -1, 51, 3)])
    assert rules.measure(path)["lu_b_violations"] == 0


def test_reach_is_twenty_microns_not_ten_or_forty(tmp_path):
    inside = draw(tmp_path, [(rules.ACTIV, 0, 0, 19, 1)] + tie(-1, 0, 0, 1))
    assert rules.measure(inside)["lu_b_violations"] == 0
    outside = tmp_path / "outside"
    outside.mkdir()
    assert rules.measure(draw(outside, [(rules.ACTIV, 0, 0, 21, 1)] + tie(-1, 0, 0, 1)))["lu_b_violations"] == 1


# WIDE-METAL SPACING

def lines(layer, width, space, run, other_width=0.2):
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + other_width)]


@pytest.mark.parametrize("space, expected", [(0.25, 0), (0.2, 1)])
def test_metal1_beside_a_wide_line(tmp_path, space, expected):
    path = draw(tmp_path, lines(rules.METALS["Metal1"], 0.5, space, 5))
    assert rules.measure(path)["metal1_wide_violations"] == expected


def test_metal1_short_run_is_not_this_rule(tmp_path):
    path = draw(tmp_path, lines(rules.METALS["Metal1"], 0.5, 0.2, 0.8))
    assert rules.measure(path)["metal1_wide_violations"] == 0


def test_metal1_narrow_lines_are_not_this_rule(tmp_path):
    path = draw(tmp_path, lines(rules.METALS["Metal1"], 0.28, 0.2, 5))
    assert rules.measure(path)["metal1_wide_violations"] == 0


@pytest.mark.parametrize("space, expected", [(0.26, 0), (0.22, 1)])
def test_metal3_beside_a_wide_line(tmp_path, space, expected):
    path = draw(tmp_path, lines(rules.METALS["Metal3"], 0.5, space, 5))
    assert rules.measure(path)["metal_wide_violations"] == expected


@pytest.mark.parametrize("space, expected", [(0.65, 0), (0.5, 1)])
def test_metal2_beside_a_ten_micron_line(tmp_path, space, expected):
    path = draw(tmp_path, lines(rules.METALS["Metal2"], 12, space, 12))
    assert rules.measure(path)["metal_10um_violations"] == expected


@pytest.mark.parametrize("space, expected", [(5.5, 0), (4.0, 1)])
def test_topmetal2_beside_a_wide_line(tmp_path, space, expected):
    path = draw(tmp_path, lines(rules.METALS["TopMetal2"], 6, space, 60, other_width=2))
    assert rules.measure(path)["topmetal2_wide_violations"] == expected


# BAD INPUT

def test_missing_layout_fails(tmp_path):
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all")
    assert rules.main([str(path)]) == 2


def test_violation_sets_the_exit_code(tmp_path, capsys):
    path = draw(tmp_path, lines(rules.METALS["Metal1"], 0.5, 0.2, 5))
    assert rules.main([str(path)]) == 1
    assert "metal1_wide_violations = 1" in capsys.readouterr().out
