import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import beats  # noqa: E402

START, WIDTH, END, AFTER = 0.01, 0.08, 0.09, 0.4
GAIN = 125.0


def triangle(time, peak, start=START, width=WIDTH):
    rise = (time - start) / (width / 2)
    return peak * np.clip(np.where(time < start + width / 2, rise, 2 - rise), 0, None) * (time >= start) * (time <= start + width)


def triangle_after(time, peak, f_low, start=START, width=WIDTH):
    """High-pass output after the triangle has ended, from the integral of exp(w tau) over each ramp."""
    omega = 2 * math.pi * f_low
    half = width / 2

    def ramp(begin, end, level, slope):
        def part(tau):
            return math.exp(omega * tau) * ((level + slope * (tau - begin)) / omega - slope / omega ** 2)
        return part(end) - part(begin)

    total = ramp(start, start + half, 0, peak / half) + ramp(start + half, start + width, peak, -peak / half)
    return -omega * np.exp(-omega * time) * total


def record(path, time, output, source):
    np.savetxt(path, np.column_stack([time, output, time, source]))
    return path


# HIGH-PASS AGAINST CLOSED FORMS

@pytest.mark.parametrize("f_low", [0.2, 0.4, 0.8])
def test_triangle_matches_closed_form(f_low):
    time = np.concatenate([[0, START, START + WIDTH / 2, START + WIDTH], np.linspace(0.1, 0.6, 50)])
    source = triangle(time, 3e-3)
    value = beats.highpass(time, source, f_low, END + AFTER)
    assert value == pytest.approx(triangle_after(END + AFTER, 3e-3, f_low), rel=1e-4)
    assert value < 0


def test_pulse_matches_closed_form():
    time = np.array([0, 0.1, 0.1 + 1e-9, 0.2, 0.2 + 1e-9, 1.0])
    source = np.array([0, 0, 1e-3, 1e-3, 0, 0])
    omega = 2 * math.pi * 0.5
    expected = 1e-3 * (math.exp(-omega * 0.7) - math.exp(-omega * 0.6))
    assert beats.highpass(time, source, 0.5, 0.8) == pytest.approx(expected, rel=1e-4)


def test_step_within_record_decays():
    time = np.array([0, 0.1, 0.1 + 1e-9, 1.0])
    source = np.array([0, 0, 1e-3, 1e-3])
    omega = 2 * math.pi * 0.4
    assert beats.highpass(time, source, 0.4, 0.6) == pytest.approx(1e-3 * math.exp(-omega * 0.5), rel=1e-4)


# FIGURES OF A RUN

def runs(tmp_path, peaks, ratio=1.0, drift=2e-4, f_low=0.4):
    time = np.linspace(0, 0.6, 6001)
    rest_output = 0.45 + drift * time / 0.6
    rest = record(tmp_path / "rest.txt", time, rest_output, 0 * time)
    files = []
    for peak in peaks:
        after = np.where(time >= END, triangle_after(time, peak, f_low), 0)
        output = rest_output + GAIN * (triangle(time, peak) + ratio * after)
        files.append(record(tmp_path / f"beat_{peak * 1e3:g}.txt", time, output, triangle(time, peak)))
    (tmp_path / "ac.txt").write_text(f"{GAIN} {f_low}\n")
    return rest, files


def test_linear_beat_has_no_excess(tmp_path):
    rest, files = runs(tmp_path, [3e-3])
    result = beats.figures([beats.read_record(f) for f in files], beats.read_record(rest), GAIN, 0.4, END, AFTER)
    assert result["beat_expected_uv"] == pytest.approx(1e6 * triangle_after(END + AFTER, 3e-3, 0.4), rel=1e-3)
    assert result["beat_shift_uv"] == pytest.approx(result["beat_expected_uv"], rel=1e-3)
    assert result["beat_excess_pct"] == pytest.approx(0, abs=0.1)
    assert result["swing_3mv_mv"] == pytest.approx(GAIN * 3, rel=0.01)
    assert result["rest_drift_mv"] == pytest.approx(0.2 * (END + AFTER) / 0.6, rel=1e-3)


def test_excess_and_its_sign(tmp_path):
    rest, files = runs(tmp_path, [3e-3], ratio=1.25)
    result = beats.figures([beats.read_record(f) for f in files], beats.read_record(rest), GAIN, 0.4, END, AFTER)
    assert result["beat_excess_pct"] == pytest.approx(25, abs=0.2)
    assert result["beat_shift_uv"] < 0
    rest, files = runs(tmp_path, [3e-3], ratio=0.5)
    result = beats.figures([beats.read_record(f) for f in files], beats.read_record(rest), GAIN, 0.4, END, AFTER)
    assert result["beat_excess_pct"] == pytest.approx(-50, abs=0.2)


def test_wrong_lower_edge_shows(tmp_path):
    rest, files = runs(tmp_path, [3e-3], f_low=0.4)
    result = beats.figures([beats.read_record(f) for f in files], beats.read_record(rest), GAIN, 0.8, END, AFTER)
    assert abs(result["beat_excess_pct"]) > 20


@pytest.mark.parametrize("peaks", [[1e-3, 3e-3], [3e-3, 1e-3]])
def test_largest_beat_is_the_headline(tmp_path, peaks):
    rest, files = runs(tmp_path, peaks)
    result = beats.figures([beats.read_record(f) for f in files], beats.read_record(rest), GAIN, 0.4, END, AFTER)
    assert result["beat_expected_uv"] == pytest.approx(result["expected_3mv_uv"])
    assert result["expected_3mv_uv"] == pytest.approx(3 * result["expected_1mv_uv"], rel=1e-3)


def test_rest_drift_share(tmp_path):
    rest, files = runs(tmp_path, [3e-3], drift=-6e-3)
    result = beats.figures([beats.read_record(f) for f in files], beats.read_record(rest), GAIN, 0.4, END, AFTER)
    drift_uv = -6e-3 * (END + AFTER) / 0.6 / GAIN * 1e6
    assert result["rest_drift_uv"] == pytest.approx(drift_uv, rel=1e-3)
    assert result["rest_drift_share_pct"] == pytest.approx(100 * abs(drift_uv / result["beat_expected_uv"]), rel=1e-3)


# BROKEN INPUT

def test_beat_not_over_fails(tmp_path):
    rest, files = runs(tmp_path, [3e-3])
    with pytest.raises(ValueError):
        beats.figures([beats.read_record(files[0])], beats.read_record(rest), GAIN, 0.4, 0.05, AFTER)


def test_short_record_fails(tmp_path):
    rest, files = runs(tmp_path, [3e-3])
    with pytest.raises(ValueError):
        beats.figures([beats.read_record(files[0])], beats.read_record(rest), GAIN, 0.4, END, 0.6)


def test_no_beat_fails(tmp_path):
    rest, _ = runs(tmp_path, [3e-3])
    with pytest.raises(ValueError):
        beats.figures([beats.read_record(rest)], beats.read_record(rest), GAIN, 0.4, END, AFTER)


def test_garbled_inputs_fail(tmp_path):
    (tmp_path / "wave.txt").write_text("0 0.45 0 0\n1e-4 garbled 1e-4 0\n")
    with pytest.raises(ValueError):
        beats.read_record(tmp_path / "wave.txt")
    (tmp_path / "ac.txt").write_text("125\n")
    with pytest.raises(ValueError):
        beats.read_ac(tmp_path / "ac.txt")
    (tmp_path / "ac.txt").write_text("125 -0.4\n")
    with pytest.raises(ValueError):
        beats.read_ac(tmp_path / "ac.txt")


def test_missing_record_fails(tmp_path):
    rest, files = runs(tmp_path, [3e-3])
    result = subprocess.run([sys.executable, str(ROOT / "benches/beats.py"), "absent.txt", files[0].name,
                             "--rest", rest.name, "--ac", "ac.txt", "--beat-end", str(END)],
                            cwd=tmp_path, capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "beat_shift_uv" not in result.stdout
    result = subprocess.run([sys.executable, str(ROOT / "benches/beats.py"), files[0].name,
                             "--rest", rest.name, "--ac", "ac.txt", "--beat-end", str(END)],
                            cwd=tmp_path, capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0 and "beat_excess_pct" in result.stdout
