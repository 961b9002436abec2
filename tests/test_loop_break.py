import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_break  # noqa: E402

CELL = """* two-stage test cell
.subckt amp in out vdd vss
xfirst mid in vss vss sg13_lv_nmos w=1u l=1u ; first stage
xsecond out mid vss vss sg13_lv_nmos w=2u l=1u
.ends amp
.subckt other a b
.ends other
"""


def test_terminal_moves_to_a_new_net_joined_by_the_source():
    lines = loop_break.broken(loop_break.subcircuit(CELL, "amp"), "xsecond", 2)
    assert lines[0] == ".subckt amp_broken in out vdd vss"
    assert "xsecond out mid_break vss vss sg13_lv_nmos w=2u l=1u" in lines
    assert "vbreak mid_break mid dc 0 ac 1" in lines
    # the other device keeps its net
    assert any(line.startswith("xfirst mid in vss") for line in lines)


def test_the_first_terminal_is_the_drain_not_the_gate():
    lines = loop_break.broken(loop_break.subcircuit(CELL, "amp"), "xsecond", 1)
    assert "xsecond out_break mid vss vss sg13_lv_nmos w=2u l=1u" in lines


def test_a_comment_is_not_a_terminal():
    with pytest.raises(ValueError):
        loop_break.broken(loop_break.subcircuit(CELL, "amp"), "xfirst", 5)


@pytest.mark.parametrize("instance, terminal", [("xthird", 2), ("xsecond", 0), ("xsecond", 5)])
def test_unknown_instance_or_terminal_fails(instance, terminal):
    with pytest.raises(ValueError):
        loop_break.broken(loop_break.subcircuit(CELL, "amp"), instance, terminal)


def test_missing_subcircuit_or_end_fails():
    with pytest.raises(ValueError):
        loop_break.subcircuit(CELL, "none")
    with pytest.raises(ValueError):
        loop_break.subcircuit(".subckt amp in out\nx1 out in vss vss sg13_lv_nmos\n", "amp")


def test_deck_without_the_broken_cell_fails(tmp_path, monkeypatch):
    (tmp_path / "cell.spice").write_text(CELL)
    (tmp_path / "deck.sp").write_text("title\nxdut a b c d amp\n.end\n")
    monkeypatch.setattr(loop_break, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = ["--cell", "cell.spice:amp", "--instance", "xsecond", "--terminal", "2", "--deck", "deck.sp", "--out", "run.sp"]
    assert loop_break.main(arguments) == 1
    (tmp_path / "deck.sp").write_text("title\nxdut a b c d amp_broken\n.end\n")
    assert loop_break.main(arguments) == 0
    written = (tmp_path / "run.sp").read_text().splitlines()
    assert written[0] == "title" and written[1] == ".subckt amp_broken in out vdd vss"


def test_instance_found_by_its_nets():
    lines = loop_break.subcircuit(CELL, "amp")
    assert loop_break.named_by_nets(lines, ["out", "mid", "vss", "vss"]) == "xsecond"
    assert loop_break.named_by_nets(lines, ["mid", "in", "vss", "vss"]) == "xfirst"


@pytest.mark.parametrize("nets", [["mid", "out", "vss", "vss"], ["out", "mid", "vss"], ["vss", "vss"]])
def test_nets_that_match_no_instance_fail(nets):
    with pytest.raises(ValueError):
        loop_break.named_by_nets(loop_break.subcircuit(CELL, "amp"), nets)


def test_nets_that_match_two_instances_fail():
    twice = CELL.replace("xsecond out mid", "xsecond out mid vss vss sg13_lv_nmos w=2u l=1u\nxthird out mid")
    with pytest.raises(ValueError):
        loop_break.named_by_nets(loop_break.subcircuit(twice, "amp"), ["out", "mid", "vss", "vss"])


def test_extracted_cell_broken_by_nets(tmp_path, monkeypatch):
    extracted = CELL.replace("xfirst", "X0").replace("xsecond", "X7")
    (tmp_path / "cells.spice").write_text(extracted)
    (tmp_path / "deck.sp").write_text("title\nxdut a b c d amp_broken\n.end\n")
    monkeypatch.setattr(loop_break, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = ["--cell", f"{tmp_path / 'cells.spice'}:amp", "--nets", "out,mid,vss,vss", "--terminal", "2", "--deck", "deck.sp", "--out", "run.sp"]
    assert loop_break.main(arguments) == 0
    assert "X7 out mid_break vss vss sg13_lv_nmos w=2u l=1u" in (tmp_path / "run.sp").read_text()
    assert loop_break.main(arguments[:2] + ["--nets", "out,in,vss,vss"] + arguments[4:]) == 1
