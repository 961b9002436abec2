#!/usr/bin/env python3
"""Runs the datasheet benches of tools/characterise.toml at every corner and types out doc/characterisation.csv."""

import argparse
import concurrent.futures
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tools/characterise.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SOURCE = "schematic blocks, extracted Gm1"
SAMPLES = 30
WORKERS = 3  # other work shares the 8 cores
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COLUMNS = ["bench", "figure", "point", "corner", "min", "typical", "max", "unit", "source", "run"]
NOT_RUN = "not run"

# Benches with mismatch run twice at each corner: once without mismatch for the typical figure and once
# over the fixed-seed samples for min and max.
BENCHES = {
    "input": {
        "points": ["m50", "zero", "p50"],
        "figures": {
            "ibias_p_pa": "pA",
            "ibias_n_pa": "pA",
            "zdiff_mohm": "MOhm",
            "zcm_mohm": "MOhm",
        },
        "mismatch": False,
    },
    "psrr": {
        "points": ["m50", "zero", "p50"],
        "figures": {"psrr_50hz_db": "dB", "psrr_1khz_db": "dB"},
        "mismatch": False,
    },
    "out_offset": {
        "points": ["zero"],
        "figures": {"out_offset_mv": "mV"},
        "mismatch": True,
    },
    "cmrr": {
        "points": ["m50", "zero", "p50", "bias_m50", "bias_p50"],
        "figures": {"cmrr_db": "dB", "cmrr_intrinsic_db": "dB"},
        "mismatch": True,
    },
    # THD over the input range at 600 Hz and zero offset; the point is the peak on each electrode
    "thd_2mvpp": {"points": ["500u"], "figures": {"thd_2mvpp_pct": "%"}, "mismatch": False},
    "thd_4mvpp": {"points": ["1m"], "figures": {"thd_4mvpp_pct": "%"}, "mismatch": False},
    "thd_5mvpp": {"points": ["1250u"], "figures": {"thd_5mvpp_pct": "%"}, "mismatch": False},
}


def parse_result(bench, corner, output, mismatch=False):
    """Figures of the line that signoff sim prints for BENCH at CORNER, each as the list of its printed values,
    or None and the line itself when a field is not a figure."""
    prefix = f"{bench} {corner} mismatch: " if mismatch else f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} result lines for {bench} at {corner}" + (" over mismatch" if mismatch else ""))
    if not lines[0].strip():
        return None, "(empty)"
    figures = {}
    for field in lines[0].split(", "):
        # over mismatch a figure comes as both ends of its spread and its sigma
        match = re.fullmatch(rf"([A-Za-z_][A-Za-z0-9_]*)=({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma {NUMBER}\))?", field.strip())
        if not match:
            return None, lines[0].strip()
        if match.group(3) is not None and not mismatch:
            return None, lines[0].strip()
        figures[match.group(1)] = [float(text) for text in match.groups()[1:] if text is not None]
    return figures, None


def spread(values):
    """Smallest and largest of the printed values."""
    if not values:
        raise ValueError("no values")
    return min(values), max(values)


def key(bench, name, point):
    # offset_walk prints the figures of a single point under their own names
    return name if len(BENCHES[bench]["points"]) == 1 else f"{name}_{point}"


def runs():
    """Every run as (bench, corner, samples); the longest first so that they pack onto the workers."""
    planned = []
    for bench, entry in BENCHES.items():
        for corner in CORNERS:
            if entry["mismatch"]:
                planned.append((bench, corner, SAMPLES))
            planned.append((bench, corner, 0 if entry["mismatch"] else None))
    return sorted(planned, key=lambda run: (run[2] or 0) * len(BENCHES[run[0]]["points"]), reverse=True)


def folder_name(bench, corner, samples):
    return f"{bench}_{corner}" + ("_mismatch" if samples else "")


def command(bench, corner, samples, folder):
    line = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder / folder_name(bench, corner, samples)), "-j", "1"]
    if samples is not None:
        line += ["--samples", str(samples)]
    return line


def simulate(bench, corner, samples, folder):
    """Output and exit status of one signoff sim run, or a line of our own when it did not start."""
    try:
        result = subprocess.run(command(bench, corner, samples, folder), cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return f"error: signoff sim did not start: {error}", 1
    (folder / f"{folder_name(bench, corner, samples)}.log").write_text(result.stdout + result.stderr)
    return result.stdout + result.stderr, result.returncode


def outcome(bench, corner, samples, output, returncode):
    """Figures of one run, or None and the reason it gave none."""
    if returncode != 0:
        last = next((line for line in reversed(output.splitlines()) if line.strip()), "no output")
        return None, f"signoff sim exited {returncode}: {last.strip()}"
    try:
        figures, line = parse_result(bench, corner, output, mismatch=bool(samples))
    except ValueError as error:
        return None, str(error)
    if figures is None:
        return None, f"unparsed result line: {line}"
    return figures, None


def number(value):
    return f"{value:.4g}"


def rows(bench, corner, results, commit):
    """CSV rows of BENCH at CORNER from its runs, given as {samples: (figures, reason, command text)}."""
    entry = BENCHES[bench]
    typical_run = results[0 if entry["mismatch"] else None]
    spread_run = results.get(SAMPLES) if entry["mismatch"] else None
    named = [typical_run] + ([spread_run] if spread_run else [])
    run_text = " and ".join(text for _, _, text in named) + f", on {commit}"
    table, failed = [], False
    for name, unit in entry["figures"].items():
        for point in entry["points"]:
            label = key(bench, name, point)
            reasons = []
            figures, reason, _ = typical_run
            nominal = figures.get(label) if figures else None
            if nominal is None:
                reasons.append(reason or f"printed no {label}")
            elif len(nominal) != 1:
                reasons.append(f"{label} printed as a spread without mismatch")
            samples = []
            if spread_run:
                figures, reason, _ = spread_run
                samples = figures.get(label) if figures else None
                if samples is None:
                    reasons.append(reason or f"printed no {label} over mismatch")
            if reasons:
                failed = True
                cells = ["", f"{NOT_RUN}: " + "; ".join(dict.fromkeys(reasons)), ""]
            elif spread_run:
                # the run without mismatch counts as one more sample, so typical never lies outside min and max
                low, high = spread(samples + nominal)
                cells = [number(low), number(nominal[0]), number(high)]
            else:
                cells = ["", number(nominal[0]), ""]
            table.append([bench, name, point, corner, *cells, unit, SOURCE, run_text])
    return table, failed


def merged(path, table, chosen):
    """The rows of a run of some benches, after the rows of the other benches that PATH already holds."""
    if not path.exists():
        return table
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != COLUMNS:
            raise ValueError(f"{path} does not start with the columns {','.join(COLUMNS)}")
        kept = []
        for line, row in enumerate(reader, start=2):
            if len(row) != len(COLUMNS):
                raise ValueError(f"{path}, line {line}: {len(row)} cells")
            if row[0] not in chosen:
                kept.append(row)
    return kept + table


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if not head:
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="*", help="these benches only (default: all)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "characterisation.csv")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "characterise")
    args = parser.parse_args(argv)
    unknown = [bench for bench in args.bench if bench not in BENCHES]
    if unknown:
        parser.error(f"no bench {', '.join(unknown)} in {CONFIG}")
    chosen = args.bench or list(BENCHES)
    args.runs.mkdir(parents=True, exist_ok=True)
    commit = revision()

    # RUNS
    planned = [run for run in runs() if run[0] in chosen]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outputs = dict(zip(planned, pool.map(lambda run: simulate(*run, args.runs), planned)))

    # TABLE
    table, failed = [], False
    for bench in chosen:
        for corner in CORNERS:
            results = {}
            for run, (output, returncode) in outputs.items():
                if run[:2] != (bench, corner):
                    continue
                figures, reason = outcome(*run, output, returncode)
                text = " ".join(command(*run, args.runs.relative_to(ROOT) if args.runs.is_relative_to(ROOT) else args.runs))
                results[run[2]] = (figures, reason, text)
            bench_rows, bench_failed = rows(bench, corner, results, commit)
            table += bench_rows
            failed |= bench_failed
    if args.bench:
        # a run of some benches keeps the rows of the others, each with its own run
        try:
            table = merged(args.out, table, chosen)
        except ValueError as error:
            print(f"characterise: {error}", file=sys.stderr)
            return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    with args.out.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        writer.writerows(table)

    for row in table:
        if row[5].startswith(NOT_RUN):
            print(f"{row[0]} {row[1]} {row[2]} {row[3]}: {row[5]}", file=sys.stderr)
    print(f"{len(table)} rows in {args.out}" + (", some not run" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
