#!/usr/bin/env python3
"""Types out the pace sources: benches/pace.inc for the power-up and step decks, and with
--window, benches/boost_pace.inc for the boost bench."""

import argparse
from pathlib import Path


def corners_in(step, start, end):
    count = round((end - start) / step)
    return [start + k * step for k in range(count + 1)]


def pace_source(times, name="vpace", node="pace", per_line=8):
    """A PWL source with a corner at each time; each corner is a breakpoint."""
    corners = [f"{time:.7g} {k % 2}" for k, time in enumerate(times)]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(corners), per_line):
        lines.append("+ " + " ".join(corners[first:first + per_line]))
    lines.append("+ )")
    lines.append(f"r{name[1:]} {node} 0 1meg")
    return lines


def window(text):
    start, _, end = text.partition(":")
    start, end = float(start), float(end)
    if start < 0 or end <= start:
        raise argparse.ArgumentTypeError(f"window {text!r} is not START:END with END after START")
    return start, end


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path)
    parser.add_argument("--step", type=float, default=2.5e-6)
    parser.add_argument("--end", type=float, default=40e-3)
    parser.add_argument("--window", type=window, action="append", default=[],
                        help="START:END (s), paced in place of 0 to --end; may repeat")
    parser.add_argument("--name", default="vpace", help="the source's name, its node without the v")
    parser.add_argument("--why", default="With the 200 us step limit alone, ngspice accepted a long step across a comparator\n"
                        "* edge of the slew boost and then stopped with \"timestep too small\".")
    args = parser.parse_args(argv)
    if args.step <= 0 or args.end <= args.step:
        parser.error("the step must be positive and shorter than the end")
    windows = sorted(args.window) or [(0.0, args.end)]
    if any(later[0] <= earlier[1] for earlier, later in zip(windows, windows[1:])):
        parser.error("the windows overlap")
    times = [time for start, end in windows for time in corners_in(args.step, start, end)]
    if windows[0][0] > 0:
        times = [0.0] + times
    spans = ", ".join(f"from {start * 1e3:g} to {end * 1e3:g} ms" for start, end in windows)
    if not args.window:
        spans = f"for the first {args.end * 1e3:g} ms"
    header = [
        "* Typed out by benches/pace.py, so edit the script and run it again",
    ]
    if args.window:
        header.append("* from make paces")
    header += [
        f"* Every corner of {args.name} is a breakpoint, so the time step stays at or below "
        f"{args.step * 1e6:g} us {spans}.",
        f"* {args.why}",
    ]
    node = args.name[1:] if args.name.startswith("v") else args.name
    args.out.write_text("\n".join(header + pace_source(times, args.name, node)) + "\n")


if __name__ == "__main__":
    main()
