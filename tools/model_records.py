#!/usr/bin/env python3
"""Runs the model's long records at every corner and types out doc/model/."""

import argparse
import concurrent.futures
import csv
import re
import subprocess
import sys
from datetime import date
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from recovery import parse_result  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
RECORDS = {"thd": "record_thd.csv", "gain_offset": "record_gain_offset.csv", "noise_psd": "record_noise_psd.csv", "recovery": "record_recovery.csv"}
MODEL_FIGURES = ["model_gain_db", "model_f_low_hz", "model_f_high_hz", "model_noise_uvrms", "model_step_up_s", "model_step_down_s", "model_powerup_s", "f_high_error_pct"]
CHECK_AMPLITUDE_MVPP = 2.0


def run(bench, corner, folder):
    command = ["signoff", "sim", "tools/model.toml", bench, "--corner", corner, "--out", str(folder / f"{bench}_{corner}")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{bench}_{corner}.log").write_text(result.stdout + result.stderr)
    return result.stdout + result.stderr


def log_figures(path, names, output):
    """The NAME = VALUE lines that the model bench printed into its command.log. The result line of
    signoff sim shortens a long list of figures, so the log is read in its place."""
    if not path.exists():
        last = next((line for line in reversed(output.splitlines()) if line.strip()), "no output")
        raise ValueError(f"no {path.name}: {last.strip()}")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"([A-Za-z_]\w*) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{path.name}: {match.group(1)} is {match.group(2)!r}, no number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path.name} holds no {', '.join(missing)}")
    return figures


def read_record(path):
    if not path.exists():
        raise ValueError(f"no record {path.name}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path.name} is empty")
    return rows


UNNULLED = "record_offset_unnulled.csv"


def read_unnulled(path):
    """The offsets, in mV, at which the sweep could not null Gm1's output current, with vf left there in V."""
    if not path.exists():
        raise ValueError(f"no record {path.name}")
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["offset_mv", "vf_v"]:
            raise ValueError(f"{path.name} does not have the columns offset_mv,vf_v")
        try:
            return {int(row["offset_mv"]): float(row["vf_v"]) for row in reader}
        except (TypeError, ValueError):
            raise ValueError(f"{path.name} holds a row that is not two numbers") from None


def unnulled_text(corner, unnulled):
    points = ", ".join(f"{offset:+d} mV (vf at {vf:.3f} V)" for offset, vf in sorted(unnulled.items()))
    return (f"{corner}: the gain record leaves out {points}, where Gm1's output current could not be nulled with vf"
            " between 0.10 V and vdd - 0.06 V, the range of the Gmf block's Miller stage")


def model_thd(rows, amplitude):
    for row in rows:
        if float(row["amplitude_mvpp"]) == amplitude:
            return float(row["thd_pct"])
    raise ValueError(f"the THD record holds no {amplitude:g} mVpp")


def merge(name, runs):
    """One CSV with a corner column from the record of each corner."""
    lines = []
    for corner, rows in runs.items():
        if not lines:
            lines.append(",".join(["corner"] + list(rows[0])))
        lines += [",".join([corner] + list(row.values())) for row in rows]
    return "\n".join(lines) + "\n"


def page(results, thd_checks, failures, commit, limits=()):
    lines = [
        "# Model records",
        "",
        f"Typed out by tools/model_records.py from `make model-records` on commit {commit}, {date.today().isoformat()}."
        " The model takes its parameters from block decks at each corner (schematic blocks with the extracted Gm1),"
        " and the transistor figures come from the AC and THD decks of the whole preamplifier in the same runs."
        " The recovery times assume vf at 0 V at power-up, and out back within vref ± 0.1 V.",
        "",
        "| corner | gain (dB) | f_low (Hz) | f_high (Hz) | f_high error (%) | noise (uVrms) | step +50 / -50 mV (ms) | power-up (ms) | THD at 2 mVpp, model / transistors (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        figures = results.get(corner)
        if figures is None:
            lines.append(f"| {corner} | not run |" + " |" * 7)
            continue
        model, transistor = thd_checks.get(corner, (None, None))
        thd = f"{model:.3f} / {transistor:.3f}" if model is not None and transistor is not None else "not run"
        lines.append(
            f"| {corner} | {figures['model_gain_db']:.2f} | {figures['model_f_low_hz']:.4f} | {figures['model_f_high_hz']:.0f}"
            f" | {figures['f_high_error_pct']:.2f} | {figures['model_noise_uvrms']:.2f}"
            f" | {figures['model_step_up_s'] * 1e3:.1f} / {figures['model_step_down_s'] * 1e3:.1f}"
            f" | {figures['model_powerup_s'] * 1e3:.1f} | {thd} |"
        )
    if limits:
        lines += ["", "Offsets past the loop's range:", ""] + [f"- {text}" for text in limits]
    if failures:
        lines += ["", "Runs that gave no record:", ""] + [f"- {text}" for text in failures]
    lines += ["", "The curves are in thd.csv, gain_offset.csv, noise_psd.csv and recovery.csv, and the parameters of each corner in parameters.csv.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "model")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "model")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    args.runs.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip() or "unknown"
    jobs = [(bench, corner) for corner in CORNERS for bench in ("model", "thd")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        outputs = dict(zip(jobs, pool.map(lambda job: run(*job, args.runs), jobs)))

    results, thd_checks, failures, records, parameters, limits = {}, {}, [], {name: {} for name in RECORDS}, [], []
    for corner in CORNERS:
        try:
            folder = args.runs / f"model_{corner}" / "spec" / "model" / corner
            figures = log_figures(folder / "command.log", MODEL_FIGURES, outputs["model", corner])
            corner_records = {name: read_record(folder / file) for name, file in RECORDS.items()}
            unnulled = read_unnulled(folder / UNNULLED)
        except ValueError as error:
            failures.append(f"{corner}, model: {error}")
            continue
        results[corner] = figures
        if unnulled:
            limits.append(unnulled_text(corner, unnulled))
        for name, rows in corner_records.items():
            records[name][corner] = rows
        parameters += [f"{corner},{name},{value:.6g}" for name, value in figures.items()]
        try:
            transistor, reason = parse_result("thd", corner, outputs["thd", corner], names=["thd_pct"])
            if transistor is None:
                raise ValueError(reason)
            thd_checks[corner] = (model_thd(corner_records["thd"], CHECK_AMPLITUDE_MVPP), transistor["thd_pct"])
        except ValueError as error:
            failures.append(f"{corner}, thd: {error}")

    args.out.mkdir(parents=True, exist_ok=True)
    for name, runs in records.items():
        if runs:
            (args.out / f"{name}.csv").write_text(merge(name, runs))
    (args.out / "parameters.csv").write_text("\n".join(["corner,name,value"] + parameters) + "\n")
    text = page(results, thd_checks, failures, commit, limits)
    (args.out / "README.md").write_text(text)
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
