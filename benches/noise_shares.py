#!/usr/bin/env python3
"""Each block's share of the input-referred noise, from the per-device totals that the noise bench prints."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(inoise_total\S*(?: [^=]*)?) = (\S+)$")


def read_totals(path):
    """Per-device input-referred totals (Vrms) of one noise2 print, keyed by device path."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        if not line.strip() or not line.startswith("inoise_total"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path}: unparsed line {line!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise ValueError(f"{path}: unparsed value in {line!r}") from error
    if "inoise_total" not in values:
        raise ValueError(f"{path} holds no inoise_total")
    total = values.pop("inoise_total")
    names = [name[len("inoise_total_"):] for name in values if name.startswith("inoise_total_")]
    # a device total is the name that its own components extend
    devices = {name: values["inoise_total_" + name] for name in names
               if any(other.startswith(name + "_") for other in names)}
    if not devices:
        raise ValueError(f"{path} holds no per-device totals")
    return total, devices


def block_of(device):
    """Block instance under the preamplifier (xdut), preamp for its own devices, fixture for the bench's."""
    parts = device.split(".")
    if "xdut" not in parts:
        return "fixture"
    index = parts.index("xdut")
    if index + 2 >= len(parts):
        return "preamp"
    instance = parts[index + 1]
    return instance[1:] if instance.startswith("x") else instance


def shares(devices):
    groups = {}
    for device, value in devices.items():
        block = block_of(device)
        groups[block] = groups.get(block, 0.0) + value ** 2
    return {block: math.sqrt(power) for block, power in sorted(groups.items())}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", help="FILE@OFFSET_MV, one noise2 print for each offset")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        runs = {}
        for record in args.records:
            name, separator, offset = record.rpartition("@")
            if not separator:
                raise ValueError(f"record {record!r} is not FILE@OFFSET_MV")
            runs[float(offset)] = read_totals(folder / name)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    worst = max(runs, key=lambda record: runs[record][0])
    total, devices = runs[worst]
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed - total) > 0.02 * total:
        print(f"error: device totals add to {summed:.4g} V against {total:.4g} V", file=sys.stderr)
        return 1
    print(f"noise_worst_offset_mv = {worst:g}")
    print(f"noise_worst_uvrms = {total * 1e6:.6g}")
    for block, value in shares(devices).items():
        print(f"share_{block}_uvrms = {value * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
