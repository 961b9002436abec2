#!/usr/bin/env python3
"""Runs a preamplifier deck about operating points at electrode offsets that a cold .op does not reach.

A cold operating point with the offset loop closed converges only within about 10 mV of zero offset.
For each point a DC sweep first walks the offset source up from zero in small steps, its last node
voltages become nodesets, and the deck's own control section then runs about that point.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


def parse_point(text):
    """LABEL:SOURCE=VALUE"""
    match = re.fullmatch(r"([A-Za-z0-9_]+):([A-Za-z0-9_]+)=([-+0-9.eE]+)", text)
    if not match:
        raise ValueError(f"point {text!r} is not LABEL:SOURCE=VALUE")
    return match.group(1), match.group(2), float(match.group(3))


def split_deck(text):
    """Netlist lines and control lines of a deck, with includes made absolute."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith("."):
        raise ValueError("deck has no title line")
    body, control, inside = [], [], False
    for line in lines[1:]:
        stripped = line.strip().lower()
        if stripped == ".control":
            inside = True
            continue
        if stripped == ".endc":
            inside = False
            continue
        if stripped == ".end":
            continue
        if inside:
            control.append(line)
            continue
        include = re.match(r"^\.include\s+(\S+)", line.strip(), re.IGNORECASE)
        if include and not Path(include.group(1)).is_absolute():
            line = f".include {ROOT / include.group(1)}"
        body.append(line)
    if not control:
        raise ValueError("deck has no control section")
    return lines[0], body, control


def walk_steps(value, step):
    """Equal steps from zero to value, none larger than step."""
    if step <= 0:
        raise ValueError("the walk step must be positive")
    return max(1, math.ceil(abs(value) / step - 1e-9))


def write(path, title, body, control):
    header = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    path.write_text("\n".join([title] + header + body + [".control"] + control + [".endc", ".end", ""]))


def simulate(folder, name, transient_op=False):
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / (Path(name).stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|no such vector|simulation\(s\) aborted", result.stdout, re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {name}, see {Path(name).stem}.log")
    # When every stepping method fails, ngspice takes the end of a short transient as the operating
    # point. That point is not a DC solution, so it is refused.
    if not transient_op and re.search(r"transient op", result.stdout + result.stderr, re.IGNORECASE):
        raise RuntimeError(f"the operating point of {name} fell back to a transient, see {Path(name).stem}.log")
    return result.stdout


def figures_of(output):
    """The "name = number" lines of an ngspice log."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def nodesets_from(folder, nodes, name):
    """The node voltages that wrnodev wrote, as a nodeset include."""
    if not nodes.exists():
        raise RuntimeError(f"{name} wrote no node voltages")
    lines = [re.sub(r"^\.ic\b", ".nodeset", line) for line in nodes.read_text().splitlines() if line.startswith(".ic")]
    if not lines:
        raise RuntimeError(f"{name} gave no node voltages")
    path = folder / f"nodeset_{nodes.stem[len('nodes_'):]}.inc"
    path.write_text("\n".join(lines) + "\n")
    return path


def start_point(folder, title, body, start):
    """Operating point at zero offset and the corner's temperature, reached from 27 C by a temperature sweep."""
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    guess = [f".include {start}"] if start else []
    count = walk_steps(temperature - 27, 3)
    sweep = "op" if temperature == 27 else f"dc temp 27 {temperature:g} {(temperature - 27) / count:.6g}"
    write(folder / "walk_start.sp", title, body + guess, ["set num_threads=1", sweep, "wrnodev nodes_start.txt"])
    simulate(folder, "walk_start.sp")
    return nodesets_from(folder, folder / "nodes_start.txt", "the walk to the corner's temperature")


def run_point(folder, title, body, control, label, source, value, step, start):
    """Figures that the deck prints about the operating point at SOURCE = value."""
    nodes = folder / f"nodes_{label}.txt"
    guess = [f".include {start.name}"]
    if value == 0:
        walk = ["set num_threads=1", "op", f"wrnodev {nodes.name}"]
    else:
        count = walk_steps(value, step)
        walk = ["set num_threads=1", f"dc {source} 0 {value:.6g} {value / count:.6g}", f"wrnodev {nodes.name}"]
    write(folder / f"walk_{label}.sp", title, body + guess, walk)
    simulate(folder, f"walk_{label}.sp")
    nodesets_from(folder, nodes, f"the walk to {label}")
    point = body + [f".include nodeset_{label}.inc"]
    steps = [f"alter {source} dc = {value:.6g}"] + [line.replace("{label}", label) for line in control]
    write(folder / f"point_{label}.sp", title, point, steps)
    figures = figures_of(simulate(folder, f"point_{label}.sp"))
    if not figures:
        raise RuntimeError(f"point {label} printed no figures")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--point", action="append", required=True, help="LABEL:SOURCE=VALUE")
    parser.add_argument("--step", type=float, default=0.005, help="largest step of the walk (V)")
    parser.add_argument("--figure", action="append", default=[], help="NAME that each point must print")
    parser.add_argument("--start", type=Path, help="nodesets that guide the cold operating point at zero offset")
    parser.add_argument("--span", action="append", default=[], help="OUT=NAME:LABEL,LABEL,...  largest minus smallest")
    parser.add_argument("--max", action="append", default=[], help="OUT=NAME  largest over every point")
    parser.add_argument("--min", action="append", default=[], help="OUT=NAME  smallest over every point")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        points = [parse_point(text) for text in args.point]
        title, body, control = split_deck((ROOT / args.deck).read_text())
        start = (ROOT / args.start) if args.start else None
        if start and not start.exists():
            raise ValueError(f"no nodeset file {args.start}")
        start = start_point(folder, title, body, start)
        results = {}
        for label, source, value in points:
            figures = run_point(folder, title, body, control, label, source, value, args.step, start)
            missing = [name for name in args.figure if name not in figures]
            if missing:
                raise RuntimeError(f"point {label} did not print {', '.join(missing)}")
            results[label] = figures
        lines = []
        for label, figures in results.items():
            # a single point prints its figures under their own names
            suffix = "" if len(results) == 1 else f"_{label}"
            lines += [f"{name}{suffix} = {value:.6g}" for name, value in figures.items()]
        for rule in args.span:
            out, _, rest = rule.partition("=")
            name, _, labels = rest.partition(":")
            values = [results[label][name] for label in labels.split(",")]
            lines.append(f"{out} = {max(values) - min(values):.6g}")
        for rules, pick in ((args.max, max), (args.min, min)):
            for rule in rules:
                out, _, name = rule.partition("=")
                lines.append(f"{out} = {pick(figures[name] for figures in results.values()):.6g}")
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
