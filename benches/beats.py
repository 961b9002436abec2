#!/usr/bin/env python3
"""Baseline shift after QRS-like beats against a first-order high-pass at the measured lower edge."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

GRID = 200001


def read_record(path):
    """Time, output and differential input of a two-vector wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 4 or table.shape[0] < 16:
        raise ValueError(f"{path} must hold 4 columns and at least 16 rows, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds values that are not numbers")
    time, output, time_again, source = table.T
    if not np.allclose(time, time_again) or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path} has a garbled time axis")
    return time, output, source


def read_ac(path):
    """Midband gain (V/V) and lower edge (Hz) that the deck wrote."""
    try:
        gain, f_low = (float(text) for text in Path(path).read_text().split())
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read the gain and lower edge from {path}: {error}") from error
    if not (gain > 0 and f_low > 0 and math.isfinite(gain) and math.isfinite(f_low)):
        raise ValueError(f"{path} holds a gain of {gain} and a lower edge of {f_low}")
    return gain, f_low


def highpass(time, signal, f_low, at):
    """Output at time at of a first-order high-pass with corner f_low, fed with signal from rest at time[0].

    y(t) = x(t) - w * integral from time[0] to t of exp(-w (t - tau)) x(tau) dtau, with w = 2 pi f_low.
    """
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at:g} s lies outside the record")
    omega = 2 * math.pi * f_low
    grid = np.linspace(time[0], at, GRID)
    samples = np.interp(grid, time, signal)
    return float(np.interp(at, time, signal) - omega * np.trapezoid(np.exp(-omega * (at - grid)) * samples, grid))


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at:g} s lies outside a record that ends at {time[-1]:g} s")
    return float(np.interp(at, time, values))


def beat_figures(beat, rest, gain, f_low, beat_end, after):
    """Measured and expected shift (V at the input) of one beat run against the rest run."""
    time, output, source = beat
    rest_time, rest_output, _ = rest
    source = source - source[0]
    peak = float(np.max(np.abs(source)))
    if peak <= 0:
        raise ValueError("the beat run has no beat at its input")
    tail = time >= beat_end
    if not np.any(tail) or np.max(np.abs(source[tail])) > 1e-3 * peak:
        raise ValueError(f"the input is not back at rest at {beat_end:g} s")
    at = beat_end + after
    measured = (value_at(time, output, at) - value_at(rest_time, rest_output, at)) / gain
    expected = highpass(time, source, f_low, at)
    if expected == 0:
        raise ValueError("the high-pass gives no shift")
    swing = float(np.max(np.abs(output - np.interp(time, rest_time, rest_output))))
    return {"peak": peak, "shift": measured, "expected": expected, "ratio": measured / expected, "swing": swing}


def largest(results):
    """The entry of the beat with the largest peak."""
    if not results:
        raise ValueError("no beat run")
    return max(results, key=lambda result: result["peak"])


def figures(beats, rest, gain, f_low, beat_end, after):
    results = [beat_figures(beat, rest, gain, f_low, beat_end, after) for beat in beats]
    rest_time, rest_output, _ = rest
    at = beat_end + after
    drift = value_at(rest_time, rest_output, at) - rest_output[0]
    lines = {}
    for result in results:
        size = f"{result['peak'] * 1e3:.3g}".replace(".", "p")
        lines[f"shift_{size}mv_uv"] = result["shift"] * 1e6
        lines[f"expected_{size}mv_uv"] = result["expected"] * 1e6
        lines[f"excess_{size}mv_pct"] = 100 * (abs(result["ratio"]) - 1)
        lines[f"swing_{size}mv_mv"] = result["swing"] * 1e3
    top = largest(results)
    lines["beat_shift_uv"] = top["shift"] * 1e6
    lines["beat_expected_uv"] = top["expected"] * 1e6
    lines["beat_excess_pct"] = 100 * (abs(top["ratio"]) - 1)
    lines["rest_drift_mv"] = drift * 1e3
    lines["rest_drift_uv"] = drift / gain * 1e6
    lines["rest_drift_share_pct"] = 100 * abs(drift / gain / top["expected"])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("beats", nargs="+", help="wrdata files of v(out) and the differential input, one per beat")
    parser.add_argument("--rest", required=True, help="wrdata file of the same run without a beat")
    parser.add_argument("--ac", required=True, help="file with the midband gain (V/V) and the lower edge (Hz)")
    parser.add_argument("--beat-end", type=float, required=True, help="time at which every beat has ended (s)")
    parser.add_argument("--after", type=float, default=0.4, help="time after the beat end at which the shift is read (s)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        gain, f_low = read_ac(folder / args.ac)
        rest = read_record(folder / args.rest)
        beats = [read_record(folder / name) for name in args.beats]
        result = figures(beats, rest, gain, f_low, args.beat_end, args.after)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
