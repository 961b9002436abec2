import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spectrum  # noqa: E402

FREQUENCY = 600.0


def record(path, output, source, duration=4 / FREQUENCY, points=4000):
    time = np.linspace(0, duration, points)
    np.savetxt(path, np.column_stack([time, output(time), time, source(time)]))
    return path


def sine(amplitude, harmonic=0.0, order=3, offset=0.0):
    def wave(time):
        phase = 2 * np.pi * FREQUENCY * time
        return offset + amplitude * (np.sin(phase) + harmonic * np.sin(order * phase))
    return wave


# KNOWN ANSWERS

def test_third_harmonic_of_one_percent(tmp_path):
    path = record(tmp_path / "wave.txt", sine(0.1, 0.01, offset=0.48), sine(1e-3))
    figures = spectrum.analyse(*spectrum.read_record(path), FREQUENCY)
    assert figures["thd_pct"] == pytest.approx(1.0, abs=0.05)
    assert figures["gain_db"] == pytest.approx(40.0, abs=0.01)


def test_ninth_harmonic_counts_and_tenth_does_not(tmp_path):
    ninth = record(tmp_path / "ninth.txt", sine(0.1, 0.02, order=9), sine(1e-3))
    tenth = record(tmp_path / "tenth.txt", sine(0.1, 0.02, order=10), sine(1e-3))
    assert spectrum.analyse(*spectrum.read_record(ninth), FREQUENCY)["thd_pct"] == pytest.approx(2.0, abs=0.05)
    assert spectrum.analyse(*spectrum.read_record(tenth), FREQUENCY)["thd_pct"] < 0.05


def test_gain_sign_of_attenuation(tmp_path):
    path = record(tmp_path / "wave.txt", sine(1e-4), sine(1e-3))
    assert spectrum.analyse(*spectrum.read_record(path), FREQUENCY)["gain_db"] == pytest.approx(-20.0, abs=0.01)


# WORST WINDOW IN BOTH ORDERS

def stepped(first, second):
    """Distortion first in the early two periods, then second."""
    def wave(time):
        phase = 2 * np.pi * FREQUENCY * time
        share = np.where(time < 2 / FREQUENCY, first, second)
        return 0.1 * (np.sin(phase) + share * np.sin(3 * phase))
    return wave


@pytest.mark.parametrize("first, second", [(0.03, 0.01), (0.01, 0.03)])
def test_worst_window_is_kept(tmp_path, first, second):
    path = record(tmp_path / "wave.txt", stepped(first, second), sine(1e-3), points=40000)
    figures = spectrum.analyse(*spectrum.read_record(path), FREQUENCY)
    assert figures["thd_pct"] == pytest.approx(3.0, abs=0.1)


# BROKEN INPUT

def test_missing_record_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/spectrum.py"), "absent.txt", "--frequency", "600"],
                            cwd=tmp_path, capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "thd_pct" not in result.stdout


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.48 0 0\n1e-5 garbled 1e-5 0\n")
    with pytest.raises(ValueError):
        spectrum.read_record(path)


def test_three_columns_fail(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.zeros((100, 3)))
    with pytest.raises(ValueError):
        spectrum.read_record(path)


def test_short_record_fails(tmp_path):
    path = record(tmp_path / "wave.txt", sine(0.1), sine(1e-3), duration=2 / FREQUENCY)
    with pytest.raises(ValueError):
        spectrum.analyse(*spectrum.read_record(path), FREQUENCY)


def test_silent_input_fails(tmp_path):
    path = record(tmp_path / "wave.txt", sine(0.1), lambda time: 0 * time)
    with pytest.raises(ValueError):
        spectrum.analyse(*spectrum.read_record(path), FREQUENCY)


# TAGGED NAMES

def test_tag_goes_before_the_unit(tmp_path):
    record(tmp_path / "wave.txt", sine(0.1, 0.01, offset=0.48), sine(1e-3))
    result = subprocess.run([sys.executable, str(ROOT / "benches/spectrum.py"), "wave.txt", "--frequency", "600",
                             "--tag", "4mvpp"], cwd=tmp_path, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0
    names = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(names) == {"thd_4mvpp_pct", "gain_4mvpp_db", "thd_spread_4mvpp_pct"}
    assert float(names["thd_4mvpp_pct"]) == pytest.approx(1.0, abs=0.05)
