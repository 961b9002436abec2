#!/usr/bin/env python3
"""Merges the parallel MOS fingers of an extracted netlist into one multi-finger device each.

Magic writes every finger of a drawn MOS as its own device. Fingers that share gate, bulk, model,
width and length, and whose drain and source join the same two nets in either order, become one
device with the summed width, ng equal to the finger count, and summed junction areas and
perimeters, which the kit's MOS subcircuits take as given. Every other line, the wiring
capacitance among them, is copied unchanged.
"""

import argparse
import re
import sys
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    suffix = match.group(2).lower()
    if suffix not in SCALE:
        raise ValueError(f"unknown scale in {text!r}")
    return float(match.group(1)) * SCALE[suffix]


def parse_mos(line):
    """Name, nets (d g s b), model and parameters of a MOS line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "xXmM":
        return None
    bare = [field for field in fields[1:] if "=" not in field]
    if not MOS.intersection(bare):
        return None
    if len(bare) != 5 or bare[4] not in MOS:
        raise ValueError(f"MOS line without four nets and its model last: {line.strip()}")
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, text = field.partition("=")
            parameters[key.lower()] = text
    for key in ("w", "l") + JUNCTION:
        if key not in parameters:
            raise ValueError(f"MOS line has no {key}: {line.strip()}")
        value(parameters[key])
    if value(parameters.get("ng", "1")) != 1 or value(parameters.get("m", "1")) != 1:
        raise ValueError(f"MOS line is not a single finger: {line.strip()}")
    return fields[0], bare[:4], bare[4], parameters


def merge(lines):
    """The netlist lines with parallel fingers merged, in the order of each group's first finger."""
    groups, order, out = {}, [], []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        flipped = source < drain
        if flipped:
            drain, source = source, drain
        others = tuple(sorted((key, text) for key, text in parameters.items() if key not in ("w",) + JUNCTION))
        key = (model, drain, gate, source, bulk, round(value(parameters["w"]), 15), others)
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, "slot": len(out), **{item: 0.0 for item in JUNCTION}}
            order.append(key)
            out.append(None)
        group = groups[key]
        group["fingers"] += 1
        # a finger drawn the other way round brings its source junction to the merged drain
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if flipped else {item: item for item in JUNCTION}
        for item in JUNCTION:
            group[swap[item]] += value(parameters[item])
    for key in order:
        model, drain, gate, source, bulk, width, others = key
        group = groups[key]
        fingers = group["fingers"]
        extra = " ".join(f"{name}={text}" for name, text in others)
        junction = " ".join(f"{item}={group[item]:.6g}" for item in JUNCTION)
        out[group["slot"]] = (
            f"{group['name']} {drain} {gate} {source} {bulk} {model} w={width * fingers:.6g} ng={fingers} {junction} {extra}".rstrip()
        )
    return out, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="extracted netlist")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        lines = args.netlist.read_text().splitlines()
        if not any(line.split()[:1] and line.split()[0].lower() == ".subckt" for line in lines):
            raise ValueError(f"{args.netlist} holds no subcircuit")
        if any(line.startswith("+") for line in lines):
            raise ValueError(f"{args.netlist} has continuation lines, which this script does not read")
        fingers = sum(1 for line in lines if parse_mos(line))
        merged, devices = merge(lines)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not fingers:
        print(f"error: {args.netlist} holds no MOS device", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    header = f"* Written by tools/merge_fingers.py from {args.netlist}: {fingers} MOS fingers merged into {devices} devices"
    args.output.write_text("\n".join([header] + merged) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
