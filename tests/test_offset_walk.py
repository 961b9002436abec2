import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import offset_walk  # noqa: E402

# Stand-in for ngspice: a walk deck gets its node voltages, and a point deck prints
# gain_db = 40 + 10 * (the offset it was altered to), so every point has its own known figure.
FAKE_NGSPICE = r'''#!/usr/bin/env python3
import re, sys
deck = open(sys.argv[-1]).read()
match = re.search(r"^wrnodev (\S+)", deck, re.M)
if match:
    if "fallback" in deck:
        print("Note: Transient op started")
        open(match.group(1), "w").write(".ic v(out) = 0.16\n")
    else:
        open(match.group(1), "w").write(".ic v(out) = 0.48\n")
    sys.exit(0)
value = float(re.search(r"^alter \S+ dc = (\S+)", deck, re.M).group(1))
if "garble" in deck:
    print("gain_db = not-a-number")
else:
    print(f"gain_db = {40 + 10 * value:.6f}")
'''

DECK = """Test deck
.include benches/fixture.inc
.control
op
.endc
.end
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27",
               SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"))
    return deck, env


def run(deck, env, *args):
    result = subprocess.run([sys.executable, str(ROOT / "benches/offset_walk.py"), str(deck), *args],
                            capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_span_of_known_points(bench):
    code, figures = run(*bench, "--point", "low:voffset_split=-0.05", "--point", "zero:voffset_split=0",
                        "--point", "high:voffset_split=0.05", "--span", "change=gain_db:low,zero,high")
    assert code == 0
    assert figures["gain_db_low"] == pytest.approx(39.5)
    assert figures["change"] == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(-0.05, 0.03), (0.03, -0.05)])
def test_max_and_min_in_both_orders(bench, first, second):
    code, figures = run(*bench, "--point", f"a:voffset_split={first}", "--point", f"b:voffset_split={second}",
                        "--max", "worst_high=gain_db", "--min", "worst_low=gain_db")
    assert code == 0
    assert figures["worst_high"] == pytest.approx(40.3)
    assert figures["worst_low"] == pytest.approx(39.5)


def test_single_point_keeps_its_names(bench):
    code, figures = run(*bench, "--point", "zero:voffset_split=0", "--figure", "gain_db")
    assert code == 0 and figures == {"gain_db": pytest.approx(40.0)}


def test_walk_takes_equal_steps_no_larger_than_asked():
    assert offset_walk.walk_steps(0.05, 0.005) == 10
    assert offset_walk.walk_steps(-0.025, 0.01) == 3
    with pytest.raises(ValueError):
        offset_walk.walk_steps(0.05, 0)


def test_missing_figure_fails(bench):
    code, figures = run(*bench, "--point", "zero:voffset_split=0", "--figure", "noise_uvrms")
    assert code != 0 and not figures


def test_garbled_figure_fails(bench):
    deck, env = bench
    deck.write_text(DECK.replace("op", "op\n* garble"))
    code, figures = run(deck, env, "--point", "zero:voffset_split=0", "--figure", "gain_db")
    assert code != 0 and not figures


def test_bad_point_fails(bench):
    code, _ = run(*bench, "--point", "zero=voffset_split:0")
    assert code != 0


def test_deck_without_control_fails(bench):
    deck, env = bench
    deck.write_text("Test deck\n.end\n")
    code, _ = run(deck, env, "--point", "zero:voffset_split=0")
    assert code != 0


def test_missing_deck_fails(bench):
    deck, env = bench
    code, _ = run(deck.with_name("absent.sp"), env, "--point", "zero:voffset_split=0")
    assert code != 0


def test_transient_fallback_of_the_operating_point_fails(bench):
    deck, env = bench
    deck.write_text(DECK.replace(".include", "* fallback\n.include"))
    code, figures = run(deck, env, "--point", "zero:voffset_split=0", "--figure", "gain_db")
    assert code != 0 and not figures
