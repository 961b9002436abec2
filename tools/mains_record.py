#!/usr/bin/env python3
"""Runs the mains transient of tools/recovery.toml at one corner and types out doc/mains.md."""

import argparse
import subprocess
import sys
from datetime import date
from pathlib import Path

from recovery import parse_result

ROOT = Path(__file__).resolve().parent.parent
LIMIT_UVPP = 1000.0
ROWS = [
    ("mains_tran_uvpp", "output referred to the input, 50 Hz component", "uV p-p"),
    ("mains_rest_uvpp", "the same with the generator off", "uV p-p"),
    ("mains_body_mvpp", "body, 50 Hz component", "mV p-p"),
    ("mains_body_residual_pct", "body, rms left after the 50 Hz fit", "% of the fundamental"),
    ("mains_driver_ua_peak", "driver output current, peak", "uA"),
    ("mains_driver_residual_pct", "driver output current, rms left after the 50 Hz fit", "% of the fundamental"),
    ("mains_vcm_min_v", "vcm, lowest", "V"),
    ("mains_vcm_max_v", "vcm, highest", "V"),
    ("mains_drive_p_min_v", "drive_p, lowest", "V"),
    ("mains_drive_p_max_v", "drive_p, highest", "V"),
    ("mains_drive_n_min_v", "drive_n, lowest", "V"),
    ("mains_drive_n_max_v", "drive_n, highest", "V"),
]


def page(corner, figures, reason, commit):
    lines = [
        "# Mains test in transient",
        "",
        f"Typed out by tools/mains_record.py from `make mains` on commit {commit}, {date.today().isoformat()}, at {corner}."
        " Schematic blocks with the extracted Gm1. The generator (10 V rms at 50 Hz through 200 pF to the floating body)"
        " runs for 300 ms from the operating point at -50 mV of split offset, with 51 kOhm and 47 nF in the inp lead"
        " and in the bias electrode. The figures are read over the last 10 periods, with a 50 Hz sine, an offset and a"
        " linear drift fitted to each trace.",
        "",
    ]
    if figures is None:
        lines += [f"The run gave no figure: {reason}", ""]
        return "\n".join(lines), True
    lines += ["| figure | value | unit |", "|---|---|---|"]
    for name, text, unit in ROWS:
        lines.append(f"| {text} | {figures[name]:.4g} | {unit} |")
    met = figures["mains_tran_uvpp"] <= LIMIT_UVPP
    lines += ["", f"The input-referred figure is {'within' if met else 'above'} the limit of {LIMIT_UVPP:g} uV p-p.", ""]
    return "\n".join(lines), not met


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "mains.md")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "mains")
    args = parser.parse_args(argv)
    args.runs.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    command = ["signoff", "sim", "tools/recovery.toml", "mains_record", "--corner", args.corner,
               "--out", str(args.runs / f"mains_record_{args.corner}")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (args.runs / f"mains_record_{args.corner}.log").write_text(output)
    try:
        figures, reason = parse_result("mains_record", args.corner, output, [name for name, _, _ in ROWS])
    except ValueError as error:
        figures, reason = None, str(error)
    text, failed = page(args.corner, figures, reason, commit or "unknown")
    args.out.write_text(text)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
