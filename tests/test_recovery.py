import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import recovery  # noqa: E402

STEP = "step ss_hot: step_up_s=0.0125, step_down_s=0.25\nNot a sign-off. Schematic of bias\n"


def test_figures_of_the_result_line():
    figures, reason = recovery.parse_result("step", "ss_hot", STEP)
    assert reason is None
    assert figures == {"step_up_s": pytest.approx(0.0125), "step_down_s": pytest.approx(0.25)}


def test_a_range_counts_as_its_longer_end():
    output = "powerup tt: supply_v=1.2, powerup_fast_s=0.02..0.0097, powerup_slow_s=0.0166\n"
    figures, _ = recovery.parse_result("powerup", "tt", output)
    assert figures["powerup_fast_s"] == pytest.approx(0.02)
    output = "powerup tt: supply_v=1.2, powerup_fast_s=0.0097..0.02, powerup_slow_s=0.0166\n"
    figures, _ = recovery.parse_result("powerup", "tt", output)
    assert figures["powerup_fast_s"] == pytest.approx(0.02)


def test_a_failed_run_gives_its_reason():
    output = "powerup tt: ngspice: error: the 10 ms ramp run stopped early; see run.log\n"
    figures, reason = recovery.parse_result("powerup", "tt", output)
    assert figures is None
    assert "stopped early" in reason


def test_a_missing_or_foreign_line_fails():
    with pytest.raises(ValueError):
        recovery.parse_result("step", "tt", STEP)
    with pytest.raises(ValueError):
        recovery.parse_result("step", "ss_hot", "step ss_hot: step_up_s=0.0125\n")
    with pytest.raises(ValueError):
        recovery.parse_result("step", "ss_hot", "")


def test_the_longest_recovery_in_either_order():
    assert recovery.worst([0.01, 0.3]) == pytest.approx(0.3)
    assert recovery.worst([0.3, 0.01]) == pytest.approx(0.3)
    assert recovery.worst([0.3, None]) is None


def test_page_marks_a_miss_and_a_failed_run():
    ok = ({"step_up_s": 0.012, "step_down_s": 0.02}, None)
    results = {corner: ok for corner in recovery.CORNERS}
    text, failed = recovery.page("step", results, "abc1234")
    assert not failed and "12.0 ms" in text and "Longest: 20.0 ms" in text
    results["ff_hot"] = ({"step_up_s": 0.6, "step_down_s": 0.02}, None)
    text, failed = recovery.page("step", results, "abc1234")
    assert failed and "600.0 ms (missed)" in text
    results["ss_cold"] = (None, "ngspice: timestep too small")
    text, failed = recovery.page("step", results, "abc1234")
    assert failed and "| not run |" in text and "- ss_cold: ngspice" in text and "unknown" in text
