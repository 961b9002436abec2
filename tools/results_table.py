#!/usr/bin/env python3
"""Types out the results table of the README from the figures of a signoff run."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def rows_of(config):
    data = tomllib.loads((ROOT / config).read_text())
    rows = list(data.get("spec", []))
    if "include" in data:
        rows = tomllib.loads((ROOT / data["include"]).read_text()).get("spec", []) + rows
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of the run")
    parser.add_argument("--config", default="signoff/preamp.toml")
    args = parser.parse_args(argv)
    figures = {}
    with open(args.values) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",").split("_sample")[0].split("_tramp")[0]
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    print("| row | limit | unit | " + " | ".join(CORNERS) + " | status |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in rows_of(args.config):
        values = figures.get(row["name"], {})
        cells, verdict = [], "not measured"
        worst_ok = True
        for corner in CORNERS:
            found = values.get(corner)
            if not found:
                cells.append("")
                continue
            low, high = min(found), max(found)
            cells.append(f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}")
            worst_ok &= all(meets(row, value) for value in found)
        if values:
            verdict = "met" if worst_ok else "missed"
        if row.get("stretch"):
            verdict += " (stretch)"
        print(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {verdict} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
