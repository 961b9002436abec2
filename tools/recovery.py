#!/usr/bin/env python3
"""Runs a recovery or beat bench of tools/recovery.toml at every corner and types out its results page."""

import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import beats  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
LIMIT_S = 0.5
EXCESS_PCT = 10
DRIFT_SHARE_PCT = 10
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = {
    "powerup": {"powerup_fast_s": "10 us supply ramp", "powerup_slow_s": "10 ms supply ramp"},
    "step": {"step_up_s": "+50 mV on one electrode", "step_down_s": "-50 mV on one electrode"},
}
DRIFT = {"powerup": "powerup_rest_drift_mv", "step": "step_rest_drift_mv"}
BEAT_SIZES = ["1", "2", "3"]
BEAT_RUNS = {"beats_rest": "0", "beats_1mv": "1m", "beats_2mv": "2m", "beats_3mv": "3m"}
BEAT_METHOD = "trapezoidal integration and a 100 us step limit"
BEAT_END_S = 0.08
BEAT_AFTER_S = 0.4
BEAT_RUN_FIGURES = ["gain_db", "f_low_hz", "out_end_v"]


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
    missing = [name for name in (expected_names(bench) if names is None else names) if name not in figures]
    if missing:
        raise ValueError(f"{bench} at {corner} printed no {', '.join(missing)}")
    return figures, None


def expected_names(bench):
    if bench in BEAT_RUNS:
        return BEAT_RUN_FIGURES
    return list(FIGURES[bench]) + [DRIFT[bench]]


def beat_folder(runs, bench, corner):
    return runs / f"{bench}_{corner}" / "spec" / bench / corner


def beat_result(runs, corner, outputs):
    """Figures of the beat records at CORNER, or the reason that there are none."""
    for bench in BEAT_RUNS:
        try:
            figures, reason = parse_result(bench, corner, outputs[bench])
        except ValueError as error:
            return None, str(error)
        if figures is None:
            return None, f"{bench}: {reason}"
    rest = beat_folder(runs, "beats_rest", corner)
    try:
        gain, f_low = beats.read_ac(rest / "beats_ac.txt")
        records = [beats.read_record(beat_folder(runs, bench, corner) / f"beats_{label}.txt")
                   for bench, label in BEAT_RUNS.items() if bench != "beats_rest"]
        figures = beats.figures(records, beats.read_record(rest / "beats_0.txt"), gain, f_low, BEAT_END_S, BEAT_AFTER_S)
    except ValueError as error:
        return None, str(error)
    figures["gain_db"] = 20 * math.log10(gain)
    figures["f_low_hz"] = f_low
    return figures, None


def worst(values):
    """The longest recovery, or None if any run gave no figure."""
    if any(value is None for value in values):
        return None
    return max(values)


def run(bench, corner, folder, again=False):
    if again:
        log = folder / f"{bench}_{corner}.log"
        return log.read_text() if log.exists() else f"{bench} {corner}: no log of an earlier run\n"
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
        "Beside the times stands the drift of out in a rest run of the same deck, method and step without the"
        " ramp or step (out at the end of the record minus out at its start), which is numerical for the most part.",
        "",
        "| corner | " + " | ".join(names.values()) + " | rest run drift |",
        "|---|" + "---|" * (len(names) + 1),
    ]
    failed = False
    reasons = []
    for corner in CORNERS:
        figures, reason = results[corner]
        if figures is None:
            lines.append(f"| {corner} | " + " | ".join(["not run"] * (len(names) + 1)) + " |")
            reasons.append(f"- {corner}: {reason}")
            failed = True
            continue
        cells = []
        for name in names:
            value = figures[name]
            met = value <= LIMIT_S
            failed |= not met
            cells.append(f"{value * 1e3:.1f} ms" + ("" if met else " (missed)"))
        cells.append(f"{figures[DRIFT[bench]]:+.2f} mV")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    values = [results[corner][0][name] if results[corner][0] else None for corner in CORNERS for name in names]
    longest = worst(values)
    lines += ["", f"Longest: {longest * 1e3:.1f} ms." if longest is not None else "Longest: unknown, a run gave no figure."]
    if reasons:
        lines += ["", "Runs that gave no figure:", ""] + reasons
    lines.append("")
    return "\n".join(lines), failed


def beats_page(results, commit):
    lines = [
        "# Baseline shift after beats",
        "",
        f"Typed out by tools/recovery.py from `make beats` on commit {commit}, {date.today().isoformat()}. Schematic"
        " blocks with the extracted Gm1. At each corner benches/beats.sp runs four times from the operating point at"
        f" zero offset, each a record of 600 ms with {BEAT_METHOD}: a rest run, and one run each with an 80 ms"
        " triangle of 1, 2 and 3 mV peak on the inp electrode from t = 0.",
        "",
        "The shift is out of the beat run minus out of the rest run 0.4 s after the beat has ended (t = 480 ms),"
        " divided by the midband gain. The expected shift is that of a first-order high-pass with its corner at the"
        " lower edge f_low, which the same deck measures as the ac bench does. After the beat it is"
        " y(t) = -w * integral of exp(-w (t - tau)) x(tau) dtau, with w = 2 pi f_low and x the differential input"
        " that the run recorded, and benches/beats.py integrates it numerically."
        f" The shift of the largest beat may exceed the expected one by at most {EXCESS_PCT}%. The rest run's own"
        " drift (out at 480 ms minus out at the start) must stay below"
        f" {DRIFT_SHARE_PCT}% of the expected shift, or the figure is not trusted.",
        "",
        "| corner | f_low | gain | expected | shift | excess | rest drift at out | at the input | share | status |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    failed = False
    reasons = []
    for corner in CORNERS:
        figures, reason = results.get(corner, (None, "not run"))
        if figures is None:
            lines.append(f"| {corner} | " + " | ".join(["not run"] * 9) + " |")
            reasons.append(f"- {corner}: {reason}")
            failed = True
            continue
        status = beat_status(figures)
        failed |= status != "met"
        lines.append(
            f"| {corner} | {figures['f_low_hz']:.4g} Hz | {figures['gain_db']:.2f} dB"
            f" | {figures['beat_expected_uv']:.1f} uV | {figures['beat_shift_uv']:.1f} uV"
            f" | {figures['beat_excess_pct']:+.1f}% | {figures['rest_drift_mv']:+.2f} mV"
            f" | {figures['rest_drift_uv']:+.1f} uV | {figures['rest_drift_share_pct']:.1f}% | {status} |")
    lines += ["", "Each beat on its own (shift against expected, in uV at the input, and the largest excursion of out"
              " from the rest run):", "",
              "| corner | " + " | ".join(f"{size} mV peak" for size in BEAT_SIZES) + " |",
              "|---|" + "---|" * len(BEAT_SIZES)]
    for corner in CORNERS:
        figures, _ = results.get(corner, (None, "not run"))
        if figures is None:
            lines.append(f"| {corner} | " + " | ".join(["not run"] * len(BEAT_SIZES)) + " |")
            continue
        cells = [f"{figures[f'shift_{size}mv_uv']:.1f} / {figures[f'expected_{size}mv_uv']:.1f}"
                 f" ({figures[f'excess_{size}mv_pct']:+.1f}%), {figures[f'swing_{size}mv_mv']:.0f} mV"
                 for size in BEAT_SIZES]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    if reasons:
        lines += ["", "Runs that gave no figure:", ""] + reasons
    lines.append("")
    return "\n".join(lines), failed


def beat_status(figures):
    """met, missed, or drift too large when the rest run moves by a tenth of the expected shift or more."""
    if figures["rest_drift_share_pct"] >= DRIFT_SHARE_PCT:
        return "drift too large"
    if figures["beat_excess_pct"] > EXCESS_PCT:
        return "missed"
    return "met"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(FIGURES) + ["beats"])
    parser.add_argument("--corner", action="append", choices=CORNERS, help="run only these corners; the others read not run")
    parser.add_argument("--again", action="store_true", help="type the page out again from the logs of the last runs")
    parser.add_argument("--jobs", type=int, default=len(CORNERS), help="ngspice runs at a time")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "recovery")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "recovery")
    args = parser.parse_args(argv)
    args.runs.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    corners = args.corner or CORNERS
    results = {corner: (None, "not run") for corner in CORNERS}
    if args.bench == "beats":
        cases = [(bench, corner) for corner in corners for bench in BEAT_RUNS]
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            outputs = dict(zip(cases, pool.map(lambda case: run(*case, args.runs, args.again), cases)))
        for corner in corners:
            results[corner] = beat_result(args.runs, corner, {bench: outputs[bench, corner] for bench in BEAT_RUNS})
        text, failed = beats_page(results, commit or "unknown")
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            outputs = dict(zip(corners, pool.map(lambda corner: run(args.bench, corner, args.runs, args.again), corners)))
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
