#!/usr/bin/env python3
"""Plots the gain response and the input noise density of a signoff run into doc/."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
OFFSETS = {"m50": "-50 mV", "zero": "0 mV", "p50": "+50 mV"}


def curve(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2:
        raise ValueError(f"{path} is not one wrdata vector")
    return table[:, 0], table[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="spec folder of the run, for example build/signoff/preamp/spec")
    args = parser.parse_args(argv)

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=90)
    for corner in CORNERS:
        frequency, gain = curve(args.run / "ac" / corner / "ac_response.txt")
        axis.semilogx(frequency, gain, label=corner)
    axis.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(10, 45))
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/ac_response.png")

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=90)
    for label, text in OFFSETS.items():
        frequency, density = curve(args.run / "noise" / "tt" / f"noise_density_{label}.txt")
        axis.loglog(frequency, density * 1e9, label=f"tt, offset {text}")
    axis.set(xlabel="frequency (Hz)", ylabel="input noise (nV/√Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/noise_density.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
