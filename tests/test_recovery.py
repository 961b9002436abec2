import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import recovery  # noqa: E402

STEP = "step ss_hot: step_up_s=0.0125, step_down_s=0.25, step_rest_drift_mv=-3.5\nNot a sign-off. Schematic of bias\n"


def test_figures_of_the_result_line():
    figures, reason = recovery.parse_result("step", "ss_hot", STEP)
    assert reason is None
    assert figures == {"step_up_s": pytest.approx(0.0125), "step_down_s": pytest.approx(0.25),
                       "step_rest_drift_mv": pytest.approx(-3.5)}


def test_a_range_counts_as_its_longer_end():
    output = "powerup tt: supply_v=1.2, powerup_fast_s=0.02..0.0097, powerup_slow_s=0.0166, powerup_rest_drift_mv=1\n"
    figures, _ = recovery.parse_result("powerup", "tt", output)
    assert figures["powerup_fast_s"] == pytest.approx(0.02)
    output = "powerup tt: supply_v=1.2, powerup_fast_s=0.0097..0.02, powerup_slow_s=0.0166, powerup_rest_drift_mv=1\n"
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
        recovery.parse_result("step", "ss_hot", "step ss_hot: step_up_s=0.0125, step_down_s=0.25\n")
    with pytest.raises(ValueError):
        recovery.parse_result("step", "ss_hot", "")


def test_the_longest_recovery_in_either_order():
    assert recovery.worst([0.01, 0.3]) == pytest.approx(0.3)
    assert recovery.worst([0.3, 0.01]) == pytest.approx(0.3)
    assert recovery.worst([0.3, None]) is None


def test_page_marks_a_miss_and_a_failed_run():
    ok = ({"step_up_s": 0.012, "step_down_s": 0.02, "step_rest_drift_mv": -4.25}, None)
    results = {corner: ok for corner in recovery.CORNERS}
    text, failed = recovery.page("step", results, "abc1234")
    assert not failed and "12.0 ms" in text and "Longest: 20.0 ms" in text
    assert "| 12.0 ms | 20.0 ms | -4.25 mV |" in text
    results["ff_hot"] = ({"step_up_s": 0.6, "step_down_s": 0.02, "step_rest_drift_mv": 1.0}, None)
    text, failed = recovery.page("step", results, "abc1234")
    assert failed and "600.0 ms (missed)" in text
    results["ss_cold"] = (None, "ngspice: timestep too small")
    text, failed = recovery.page("step", results, "abc1234")
    assert failed and "| not run |" in text and "- ss_cold: ngspice" in text and "unknown" in text


# BEATS

def beat_runs(tmp_path, corner):
    """Rest and beat records as the four benches leave them, and their result lines."""
    time = np.linspace(0, 0.6, 6001)
    rest_output = 0.45 + 1e-4 * time
    outputs = {}
    for bench, label in recovery.BEAT_RUNS.items():
        peak = float(label.rstrip("m")) * 1e-3
        source = peak * np.clip(1 - np.abs(time - 0.04) / 0.04, 0, None)
        # a shift of -20 uV at the input for each mV of peak once the beat is over
        output = rest_output + 125 * (source - 0.02 * peak * (time > 0.08))
        folder = recovery.beat_folder(tmp_path, bench, corner)
        folder.mkdir(parents=True)
        np.savetxt(folder / f"beats_{label}.txt", np.column_stack([time, output, time, source]))
        (folder / "beats_ac.txt").write_text("125 0.4\n")
        outputs[bench] = f"{bench} {corner}: gain_db=41.94, f_low_hz=0.4, out_end_v={output[-1]:g}\n"
    return outputs


def test_beat_result_of_four_runs(tmp_path):
    outputs = beat_runs(tmp_path, "tt")
    figures, reason = recovery.beat_result(tmp_path, "tt", outputs)
    assert reason is None
    assert figures["gain_db"] == pytest.approx(20 * np.log10(125))
    assert figures["f_low_hz"] == pytest.approx(0.4)
    assert figures["beat_shift_uv"] == pytest.approx(-60.0, rel=1e-6)
    assert figures["shift_1mv_uv"] == pytest.approx(-20.0, rel=1e-6)
    assert figures["beat_expected_uv"] == pytest.approx(figures["expected_3mv_uv"])
    assert figures["rest_drift_mv"] == pytest.approx(0.1 * 0.48, rel=1e-3)


def test_a_failed_beat_run_gives_its_reason(tmp_path):
    outputs = beat_runs(tmp_path, "ss_hot")
    outputs["beats_2mv"] = "beats_2mv ss_hot: ngspice: error: timestep too small; see run.log\n"
    figures, reason = recovery.beat_result(tmp_path, "ss_hot", outputs)
    assert figures is None and "beats_2mv" in reason and "timestep" in reason
    outputs = beat_runs(tmp_path / "again", "ss_hot")
    (recovery.beat_folder(tmp_path / "again", "beats_rest", "ss_hot") / "beats_0.txt").unlink()
    figures, reason = recovery.beat_result(tmp_path / "again", "ss_hot", outputs)
    assert figures is None and "beats_0.txt" in reason


def beat_figures(excess=4.0, share=2.0, top=-100.0):
    figures = {"gain_db": 41.9, "f_low_hz": 0.399, "beat_shift_uv": top * (1 + excess / 100), "beat_expected_uv": top,
               "beat_excess_pct": excess, "rest_drift_mv": 0.25, "rest_drift_uv": 2.0, "rest_drift_share_pct": share}
    for size in recovery.BEAT_SIZES:
        figures.update({f"shift_{size}mv_uv": -30.0 * int(size), f"expected_{size}mv_uv": -29.0 * int(size),
                        f"excess_{size}mv_pct": 3.4, f"swing_{size}mv_mv": 120.0 * int(size)})
    return figures


def test_beat_status_of_excess_and_drift():
    assert recovery.beat_status({"beat_excess_pct": 9.9, "rest_drift_share_pct": 9.9}) == "met"
    assert recovery.beat_status({"beat_excess_pct": 10.1, "rest_drift_share_pct": 2}) == "missed"
    assert recovery.beat_status({"beat_excess_pct": -40, "rest_drift_share_pct": 2}) == "met"
    assert recovery.beat_status({"beat_excess_pct": 2, "rest_drift_share_pct": 10.1}) == "drift too large"


def test_beats_page_marks_misses_and_failed_runs():
    results = {corner: (beat_figures(), None) for corner in recovery.CORNERS}
    text, failed = recovery.beats_page(results, "abc1234")
    assert not failed and "| tt | 0.399 Hz | 41.90 dB | -100.0 uV | -104.0 uV | +4.0% |" in text
    results["ss_hot"] = (beat_figures(excess=25), None)
    text, failed = recovery.beats_page(results, "abc1234")
    assert failed and "| +25.0% |" in text and "missed |" in text
    results["ss_hot"] = (None, "ngspice: timestep too small")
    text, failed = recovery.beats_page(results, "abc1234")
    assert failed and "- ss_hot: ngspice: timestep too small" in text


def test_again_reads_the_last_log_or_fails(tmp_path):
    (tmp_path / "step_tt.log").write_text("step tt: step_up_s=0.004, step_down_s=0.011, step_rest_drift_mv=2\n")
    figures, _ = recovery.parse_result("step", "tt", recovery.run("step", "tt", tmp_path, again=True))
    assert figures["step_down_s"] == pytest.approx(0.011)
    figures, reason = recovery.parse_result("step", "ss_cold", recovery.run("step", "ss_cold", tmp_path, again=True))
    assert figures is None and "no log" in reason
