import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import mains_wave  # noqa: E402

FREQUENCY = 50.0


def record(path, out_amplitude=0.0, body_amplitude=0.0, drift=0.0, current_amplitude=0.0,
           drive_p=(0.8, 0.8), drive_n=(0.5, 0.5), duration=0.3, points=15001, harmonic=0.0):
    time = np.linspace(0, duration, points)
    phase = 2 * np.pi * FREQUENCY * time
    traces = [
        0.45 + drift * time + out_amplitude * np.sin(phase + 0.3),
        0.7 + body_amplitude * (np.sin(phase) + harmonic * np.sin(3 * phase)),
        0.7 + 2 * body_amplitude * np.sin(phase),
        current_amplitude * np.cos(phase),
        np.linspace(*drive_p, points),
        np.linspace(*drive_n, points),
    ]
    columns = []
    for trace in traces:
        columns += [time, trace]
    np.savetxt(path, np.column_stack(columns))
    return path


def figures(tmp_path, gain=100.0, **wave):
    wave_path = record(tmp_path / "wave.txt", **wave)
    rest_path = record(tmp_path / "rest.txt", drift=wave.get("drift", 0.0))
    return mains_wave.figures(mains_wave.read_wave(wave_path), mains_wave.read_wave(rest_path), gain)


# KNOWN ANSWERS

def test_output_referred_to_the_input(tmp_path):
    # 10 mV peak at out with a gain of 100 is 100 uV peak, 200 uV p-p at the input
    result = figures(tmp_path, out_amplitude=0.01)
    assert result["wave_uvpp"] == pytest.approx(200.0, rel=1e-3)
    assert result["rest_uvpp"] == pytest.approx(0.0, abs=1e-3)


def test_gain_divides_and_the_sign_of_the_sine_does_not_matter(tmp_path):
    assert figures(tmp_path, out_amplitude=0.01, gain=50.0)["wave_uvpp"] == pytest.approx(400.0, rel=1e-3)
    assert figures(tmp_path, out_amplitude=-0.01)["wave_uvpp"] == pytest.approx(200.0, rel=1e-3)


def test_linear_drift_is_taken_out(tmp_path):
    result = figures(tmp_path, out_amplitude=0.001, drift=-0.2)
    assert result["wave_uvpp"] == pytest.approx(20.0, rel=1e-2)


def test_driver_swing_and_residual(tmp_path):
    result = figures(tmp_path, body_amplitude=0.005, current_amplitude=0.9e-6, harmonic=0.1)
    assert result["body_mvpp"] == pytest.approx(10.0, rel=1e-3)
    assert result["driver_ua_peak"] == pytest.approx(0.9, rel=1e-3)
    assert result["driver_residual_pct"] == pytest.approx(0.0, abs=0.01)
    # a third harmonic of a tenth is 10% of the fundamental in rms
    assert result["body_residual_pct"] == pytest.approx(10.0, rel=1e-2)


def test_node_ranges_in_both_orders(tmp_path):
    result = figures(tmp_path, drive_p=(0.9, 0.6), drive_n=(0.3, 0.55))
    assert result["drive_p_min_v"] < result["drive_p_max_v"]
    # the last 10 periods start at 0.1 s, where the ramp from 0.3 to 0.55 V stands at 0.383 V
    assert result["drive_n_min_v"] == pytest.approx(0.3833, abs=1e-3)
    assert result["drive_n_max_v"] == pytest.approx(0.55, abs=1e-6)
    assert result["drive_p_min_v"] == pytest.approx(0.6, abs=1e-6)


# MISSING OR GARBLED INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        mains_wave.read_wave(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.45 0 0.7\n1e-5 nonsense 1e-5 0.7\n")
    with pytest.raises(ValueError):
        mains_wave.read_wave(path)
    path.write_text("0 0.45 0 0.7 0 0.7 0 0 0 0.8 0 0.5\n")
    with pytest.raises(ValueError):
        mains_wave.read_wave(path)


def test_short_record_fails(tmp_path):
    path = record(tmp_path / "wave.txt", duration=0.1, points=5001)
    wave = mains_wave.read_wave(path)
    with pytest.raises(ValueError):
        mains_wave.figures(wave, wave, 100.0)


def test_zero_gain_fails(tmp_path):
    with pytest.raises(ValueError):
        figures(tmp_path, out_amplitude=0.01, gain=0.0)


def test_command_line_fails_without_its_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mains_wave.main(["wave.txt", "rest.txt", "gain.txt"]) == 1
