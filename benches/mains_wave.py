#!/usr/bin/env python3
"""Figures of the mains transient: the 50 Hz component of the output referred to the input, and the driver's swing."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ["out", "body", "vcm", "driver_current", "drive_p", "drive_n"]


def read_wave(path):
    """Time and the named traces of a wrdata record, one time and value column pair for each trace."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if rows.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path} holds {rows.shape[1]} columns, not {2 * len(COLUMNS)}")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path} holds a value that is not a number")
    time = rows[:, 0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path} has no increasing time axis")
    return time, {name: rows[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def window(time, frequency, periods):
    """Samples of the last whole periods of the record."""
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise ValueError(f"the record is {time[-1] - time[0]:.4g} s long, shorter than {periods} periods")
    return time >= start


def fit_sine(time, values, frequency):
    """Amplitude of the sine at frequency and the rms of what is left, with an offset and a linear drift taken out."""
    phase = 2 * math.pi * frequency * time
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time), time - time[0]])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    return math.hypot(coefficients[0], coefficients[1]), float(np.sqrt(np.mean(residual ** 2)))


def figures(wave, rest, gain, frequency=50.0, periods=10):
    if not gain > 0:
        raise ValueError(f"the differential gain {gain} is not positive")
    result = {}
    for name, (time, traces) in (("wave", wave), ("rest", rest)):
        keep = window(time, frequency, periods)
        out, _ = fit_sine(time[keep], traces["out"][keep], frequency)
        result[f"{name}_uvpp"] = 2e6 * out / gain
        if name == "wave":
            body, body_left = fit_sine(time[keep], traces["body"][keep], frequency)
            current, current_left = fit_sine(time[keep], traces["driver_current"][keep], frequency)
            result["body_mvpp"] = 2e3 * body
            result["body_residual_pct"] = 100 * body_left / (body / math.sqrt(2)) if body > 0 else math.inf
            result["driver_ua_peak"] = 1e6 * float(np.max(np.abs(traces["driver_current"][keep])))
            result["driver_residual_pct"] = 100 * current_left / (current / math.sqrt(2)) if current > 0 else math.inf
            for node in ("drive_p", "drive_n", "vcm"):
                result[f"{node}_min_v"] = float(np.min(traces[node][keep]))
                result[f"{node}_max_v"] = float(np.max(traces[node][keep]))
    return result


def read_gain(path):
    try:
        return float(Path(path).read_text().split()[0])
    except (OSError, ValueError, IndexError) as error:
        raise ValueError(f"cannot read the gain from {path}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave")
    parser.add_argument("rest")
    parser.add_argument("gain", help="file that holds the differential gain at 50 Hz")
    parser.add_argument("--periods", type=int, default=10)
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(read_wave(folder / args.wave), read_wave(folder / args.rest),
                         read_gain(folder / args.gain), periods=args.periods)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    names = {"wave_uvpp": "mains_tran_uvpp", "rest_uvpp": "mains_rest_uvpp"}
    for name, value in result.items():
        print(f"{names.get(name, 'mains_' + name)} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
