#!/usr/bin/env python3
"""Runs a recovery bench of tools/recovery.toml at every corner and types out its results page."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
LIMIT_S = 0.5
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = {
    "powerup": {"powerup_fast_s": "10 us supply ramp", "powerup_slow_s": "10 ms supply ramp"},
    "step": {"step_up_s": "+50 mV on one electrode", "step_down_s": "-50 mV on one electrode"},
}


def parse_result(bench, corner, output, names=None):
    """Figures of the line that signoff sim prints for BENCH at CORNER, or the reason it gave none."""
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} result lines for {bench} at {corner}")
    figures = {}
    for field in lines[0].split(", "):
        # a figure printed more than once comes as a range, of which the longer time counts
        match = re.fullmatch(rf"([A-Za-z_][A-Za-z0-9_]*)=({NUMBER})(?:\.\.({NUMBER}))?", field.strip())
        if not match:
            return None, lines[0].strip()
        values = [float(text) for text in match.groups()[1:] if text is not None]
        figures[match.group(1)] = max(values)
    missing = [name for name in (FIGURES[bench] if names is None else names) if name not in figures]
    if missing:
        raise ValueError(f"{bench} at {corner} printed no {', '.join(missing)}")
    return figures, None


def worst(values):
    """The longest recovery, or None if any run gave no figure."""
    if any(value is None for value in values):
        return None
    return max(values)


def run(bench, corner, folder):
    command = ["signoff", "sim", "tools/recovery.toml", bench, "--corner", corner, "--out", str(folder / f"{bench}_{corner}")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{bench}_{corner}.log").write_text(result.stdout + result.stderr)
    return result.stdout + result.stderr


def page(bench, results, commit):
    names = FIGURES[bench]
    title = {"powerup": "Power-up", "step": "Step recovery"}[bench]
    lines = [
        f"# {title}",
        "",
        f"Typed out by tools/recovery.py from `make {bench}` on commit {commit}, {date.today().isoformat()}. Schematic"
        " blocks with the extracted Gm1, the step limit of benches/pace.inc, records of 600 ms."
        f" The figure is the time until out is back within vref ± 0.1 V for the rest of the record, against {LIMIT_S:g} s.",
        "",
        "| corner | " + " | ".join(names.values()) + " |",
        "|---|" + "---|" * len(names),
    ]
    failed = False
    reasons = []
    for corner in CORNERS:
        figures, reason = results[corner]
        if figures is None:
            lines.append(f"| {corner} | " + " | ".join(["not run"] * len(names)) + " |")
            reasons.append(f"- {corner}: {reason}")
            failed = True
            continue
        cells = []
        for name in names:
            value = figures[name]
            met = value <= LIMIT_S
            failed |= not met
            cells.append(f"{value * 1e3:.1f} ms" + ("" if met else " (missed)"))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    values = [results[corner][0][name] if results[corner][0] else None for corner in CORNERS for name in names]
    longest = worst(values)
    lines += ["", f"Longest: {longest * 1e3:.1f} ms." if longest is not None else "Longest: unknown, a run gave no figure."]
    if reasons:
        lines += ["", "Runs that gave no figure:", ""] + reasons
    lines.append("")
    return "\n".join(lines), failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "recovery")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "recovery")
    args = parser.parse_args(argv)
    args.runs.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        outputs = dict(zip(CORNERS, pool.map(lambda corner: run(args.bench, corner, args.runs), CORNERS)))
    results = {}
    for corner, output in outputs.items():
        try:
            results[corner] = parse_result(args.bench, corner, output)
        except ValueError as error:
            results[corner] = (None, str(error))
    text, failed = page(args.bench, results, commit or "unknown")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / f"{args.bench}.md").write_text(text)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
