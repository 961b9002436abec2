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
