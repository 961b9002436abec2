#!/usr/bin/env python3
"""Types out benches/pace.inc for the power-up and step decks."""

import argparse
from pathlib import Path


def pace_source(step, end, per_line=8):
    """A PWL source with a corner every step up to end; each corner is a breakpoint."""
    count = round(end / step)
    corners = [f"{k * step:.6g} {k % 2}" for k in range(count + 1)]
    lines = ["vpace pace 0 pwl("]
    for first in range(0, len(corners), per_line):
        lines.append("+ " + " ".join(corners[first:first + per_line]))
    lines.append("+ )")
    lines.append("rpace pace 0 1meg")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path)
    parser.add_argument("--step", type=float, default=2.5e-6)
    parser.add_argument("--end", type=float, default=40e-3)
    args = parser.parse_args(argv)
    if args.step <= 0 or args.end <= args.step:
        parser.error("the step must be positive and shorter than the end")
    header = [
        "* Typed out by benches/pace.py, so edit the script and run it again",
        "* Every corner of vpace is a breakpoint, so the time step stays at or below "
        f"{args.step * 1e6:g} us for the first {args.end * 1e3:g} ms.",
        "* With the 200 us step limit alone, ngspice accepted a long step across a comparator",
        "* edge of the slew boost and then stopped with \"timestep too small\".",
    ]
    args.out.write_text("\n".join(header + pace_source(args.step, args.end)) + "\n")


if __name__ == "__main__":
    main()
