#!/usr/bin/env python3
"""Gain and harmonic distortion of a steady sine from an ngspice wrdata record."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

HARMONICS = range(2, 10)
SAMPLES_PER_PERIOD = 256


def read_record(path):
    """Time, output and input columns of a two-vector wrdata file (the scale repeats before each vector)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 4 or table.shape[0] < 16:
        raise ValueError(f"{path} must hold 4 columns and at least 16 rows, found {table.shape}")
    time, output, time_again, source = table.T
    if not np.allclose(time, time_again) or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path} has a garbled time axis")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(source))):
        raise ValueError(f"{path} holds values that are not numbers")
    return time, output, source


def tones(time, signal, frequency, start, periods):
    """Amplitudes of the fundamental and harmonics over whole periods from start, on a uniform grid."""
    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) / (SAMPLES_PER_PERIOD * frequency)
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples - samples.mean()) * 2 / count
    return np.abs(spectrum[periods * np.arange(1, 10)])


def analyse(time, output, source, frequency, periods=2, windows=2):
    """THD (harmonics 2 to 9) and gain of the last windows of whole periods; the worst THD is kept."""
    length = periods * windows / frequency
    if time[-1] - time[0] < length * (1 - 1e-9):
        raise ValueError(f"record of {time[-1] - time[0]:.3g} s is shorter than {length:.3g} s")
    results = []
    for window in range(windows):
        start = time[-1] - length + window * periods / frequency
        out = tones(time, output, frequency, start, periods)
        inp = tones(time, source, frequency, start, periods)
        if out[0] <= 0 or inp[0] <= 0:
            raise ValueError("no fundamental in the record")
        thd = 100 * np.sqrt(np.sum(out[1:] ** 2)) / out[0]
        gain = 20 * np.log10(out[0] / inp[0])
        results.append((thd, gain))
    worst = max(results, key=lambda result: result[0])
    return {"thd_pct": worst[0], "gain_db": results[-1][1], "thd_spread_pct": abs(results[0][0] - results[-1][0])}


def tagged(name, tag):
    """thd_pct with tag 4mvpp becomes thd_4mvpp_pct."""
    if not tag:
        return name
    stem, _, unit = name.rpartition("_")
    return f"{stem}_{tag}_{unit}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file with v(out) and the differential input, in the run folder")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--periods", type=int, default=2, help="whole periods in each window")
    parser.add_argument("--tag", help="word put before the unit of every figure name (thd_TAG_pct)")
    args = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / args.record
    try:
        figures = analyse(*read_record(path), args.frequency, args.periods)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{tagged(name, args.tag)} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
