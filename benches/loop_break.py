#!/usr/bin/env python3
"""Writes a deck whose copy of one subcircuit has a loop broken at one device terminal.

The terminal is moved to a new net, and a 0 V source with an AC value of 1 joins it back to the
net it came from, so the operating point is that of the closed loop. The copy is named NAME_broken
and is placed after the deck's title line. In an extracted netlist, whose devices are renumbered,
the instance is found by its nets instead of its name.
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subcircuit(text, name):
    """The lines of subcircuit name, from .subckt to .ends."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return lines[start:end + 1]
            raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"no subcircuit {name}")


def named_by_nets(lines, nets):
    """The name of the one instance whose nets are exactly nets, in order."""
    found = []
    for line in lines[1:]:
        fields = line.split(";")[0].split()
        if not fields or fields[0][0] not in "xXmM":
            continue
        bare = [field for field in fields[1:] if "=" not in field]
        if bare[:-1] == nets:
            found.append(fields[0])
    if len(found) != 1:
        raise ValueError(f"{len(found)} instances on nets {' '.join(nets)}, not one")
    return found[0]


def broken(lines, instance, terminal):
    """The subcircuit renamed NAME_broken, with terminal (1 for the first net) of instance on a new net."""
    header = lines[0].split()
    name = header[1]
    out = [" ".join([header[0], f"{name}_broken"] + header[2:])]
    found = False
    for line in lines[1:]:
        fields = line.split(";")[0].split()
        if fields and fields[0].lower() == instance.lower():
            if found:
                raise ValueError(f"instance {instance} appears twice")
            nets = [field for field in fields[1:] if "=" not in field]
            # the last bare field of an instance line is its model or subcircuit name
            if terminal < 1 or terminal >= len(nets):
                raise ValueError(f"{instance} has no terminal {terminal}")
            net = fields[terminal]
            fields[terminal] = f"{net}_break"
            out.append(" ".join(fields))
            out.append(f"vbreak {net}_break {net} dc 0 ac 1")
            found = True
            continue
        out.append(line)
    if not found:
        raise ValueError(f"no instance {instance} in {name}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", required=True, help="FILE:SUBCIRCUIT")
    choice = parser.add_mutually_exclusive_group(required=True)
    choice.add_argument("--instance")
    choice.add_argument("--nets", help="the instance's nets in order, comma-separated")
    parser.add_argument("--terminal", type=int, required=True, help="1 for the first net of the instance")
    parser.add_argument("--deck", required=True, help="deck that instantiates SUBCIRCUIT_broken")
    parser.add_argument("--out", required=True, help="deck to write, in the run folder")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        path, separator, name = args.cell.rpartition(":")
        if not separator or not path:
            raise ValueError(f"cell {args.cell!r} is not FILE:SUBCIRCUIT")
        lines = subcircuit((ROOT / path).read_text(), name)
        instance = args.instance or named_by_nets(lines, args.nets.split(","))
        cell = broken(lines, instance, args.terminal)
        deck = (ROOT / args.deck).read_text().splitlines()
        if not deck or not deck[0].strip() or deck[0].startswith("."):
            raise ValueError("deck has no title line")
        if not any(re.search(rf"\b{re.escape(name)}_broken\b", line) for line in deck[1:]):
            raise ValueError(f"deck does not use {name}_broken")
        (folder / args.out).write_text("\n".join(deck[:1] + cell + deck[1:]) + "\n")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
