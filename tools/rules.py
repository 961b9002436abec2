#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing of an SG13G2 layout, measured on its GDS."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# RULES
# Latch-up: every part of N+ active outside an n-well within this distance of a substrate tie (um)
TIE_DISTANCE = 20.0
# Wide-metal spacing: (layers, line wider than, parallel run above, space at least), all in um
SPACING = [
    ("metal1_wide", ["Metal1"], 0.3, 1.0, 0.22),
    ("metal_wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("metal1_10um", ["Metal1"], 10.0, 10.0, 0.6),
    ("metal_10um", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("topmetal2_wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]


def load(path):
    """The flattened top cell of a GDS file."""
    if not Path(path).is_file():
        raise ValueError(f"no layout file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def tie_violations(layout, top):
    """N+ active outside the n-wells that lies farther than the tie distance from every substrate tie."""
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    # Growing in small octagonal steps keeps the reach close to a true radius.
    reach = ties
    step = 0.5
    grown = 0.0
    while grown < TIE_DISTANCE - 1e-9:
        amount = min(step, TIE_DISTANCE - grown)
        reach = reach.sized(round(amount / layout.dbu), round(amount / layout.dbu), 2)
        grown += amount
    return nplus - reach


def spacing_violations(layout, top, layers, width, run, space):
    """Edge pairs closer than the space where one side is wider than width over a run above run."""
    dbu = layout.dbu
    found = kdb.EdgePairs()
    for name in layers:
        metal = region(layout, top, METALS[name])
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        found += metal.separation_check(wide, round(space / dbu), False, kdb.Metrics.Projection, None,
                                        round(run / dbu) + 1, None)
    return found


def measure(path):
    layout, top = load(path)
    figures = {"lu_b_violations": tie_violations(layout, top).count()}
    for name, layers, width, run, space in SPACING:
        figures[f"{name}_violations"] = spacing_violations(layout, top, layers, width, run, space).count()
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, count in figures.items():
        print(f"{name} = {count}")
    total = sum(figures.values())
    print(f"rules {'clean' if total == 0 else 'violated'}: {total} violations")
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
