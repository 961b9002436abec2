#!/usr/bin/env python3
"""Gm1 core of the Malbiq preamplifier, drawn with kit PCells placed and wired by gdstk."""

import os
import sys
import tempfile

import gdstk

# DEVICES
# Every size and count lives here: model, total width (um), length (um), fingers, instances and
# nets (drain, gate, source, bulk), or for a resistor width, length, 1, instances and its two ends.
DEVICES = {
    "tail": ("pmos", 1920, 10, 192, 1, ("tail", "vtail", "vdd", "vdd")),
    "leg_p": ("rppd", 4, 43, 1, 1, ("tail", "source_p")),
    "leg_n": ("rppd", 4, 43, 1, 1, ("tail", "source_n")),
    "m1": ("pmos", 350, 10, 35, 4, ("drain_p", "inp", "source_p", "source_p")),
    "m2": ("pmos", 350, 10, 35, 4, ("drain_n", "inn", "source_n", "source_n")),
    "m6": ("pmos", 570, 7.1, 57, 1, ("vss", "vb1", "drain_p", "vwell")),
    "m7": ("pmos", 570, 7.1, 57, 4, ("cascode_p", "vb1", "drain_p", "vf")),
    "m8": ("pmos", 570, 7.1, 57, 4, ("cascode_n", "vb1", "drain_n", "vwell")),
    "m9": ("pmos", 570, 7.1, 57, 1, ("vss", "vb1", "drain_n", "vf")),
    "cascode_p": ("pmos", 400, 4, 40, 1, ("mirror_in", "vcp", "cascode_p", "cascode_p")),
    "cascode_n": ("pmos", 400, 4, 40, 1, ("out", "vcp", "cascode_n", "cascode_n")),
    "cascode_in": ("nmos", 180, 10, 18, 1, ("mirror_in", "vcn", "mirror_p", "vss")),
    "cascode_out": ("nmos", 180, 10, 18, 1, ("out", "boost", "mirror_n", "vss")),
    "mirror_p": ("nmos", 49, 78, 5, 4, ("mirror_p", "mirror_in", "vss", "vss")),
    "mirror_n": ("nmos", 49, 78, 5, 4, ("mirror_n", "mirror_in", "vss", "vss")),
    "boost": ("nmos", 4, 18, 1, 1, ("boost", "mirror_n", "vss", "vss")),
    "boost_load": ("pmos", 10, 40, 1, 1, ("boost", "vbl", "vdd", "vdd")),
}

PORTS = "inp inn out vf vwell vb1 vcp vcn vtail tail vbl vdd vss".split()

# FLOORPLAN
# Columns name the device that each column holds; the matched arrays are symmetric about their centre.
PAIR_COLUMNS = ["m1", "m2", "m2", "m1"]
ASYMMETRIC_COLUMNS = ["m7", "m8", "m7", "m8", "m6", "m9", "m8", "m7", "m8", "m7"]
CASCODE_COLUMNS = ["cascode_p", "cascode_n", "cascode_n", "cascode_p"]
MIRROR_ROWS = (["mirror_p", "mirror_p", "mirror_n", "mirror_n"], ["mirror_n", "mirror_n", "mirror_p", "mirror_p"])
MIRROR_CASCODE_ROWS = (["cascode_in", "cascode_out"], ["cascode_out", "cascode_in"])
UNIT_FINGERS = {"pair": 7, "asymmetric": 4, "cascode": 10, "mirror_cascode": 9, "tail": 32}

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL = (67, 25)  # Metal5 text

GRID = 0.005
TRUNK = 0.8  # Metal3
BUS = 1.0  # Metal4
RISER = 1.5  # Metal5
RING = 0.5  # substrate ring activ
RING_GAP = 1.0  # block content to ring
BAND_GAP = 1.5


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, size, space, x0, y0, x1, y1, most=None):
    """A centred array of square cuts inside a box."""
    pitch = size + space
    count_x = max(1, int((x1 - x0 + space) / pitch + 1e-6))
    count_y = max(1, int((y1 - y0 + space) / pitch + 1e-6))
    if most:
        count_x, count_y = min(count_x, most), min(count_y, most)
    start_x = snap((x0 + x1 - count_x * pitch + space) / 2)
    start_y = snap((y0 + y1 - count_y * pitch + space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            box(cell, layer, start_x + i * pitch, start_y + j * pitch, start_x + i * pitch + size, start_y + j * pitch + size)


def via(cell, level, x0, y0, x1, y1, most=None):
    cuts(cell, VIA[level], 0.19, 0.22, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, most)


def nets(name):
    return DEVICES[name][5]


# KIT PCELLS

class Kit:
    """Static copies of the kit PCells, made in KLayout and read into gdstk."""

    def __init__(self, library):
        self.library = library
        self.cells = {}
        root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path[:0] = [root, os.path.join(root, "pycell4klayout-api", "source", "python")]
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.pya = pya

    def get(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            pya = self.pya
            layout = pya.Layout()
            variant = layout.create_cell(kind, "SG13_dev", params)
            static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
            name = f"{kind}_{len(self.cells)}"
            static.name = name
            options = pya.SaveLayoutOptions()
            options.write_context_info = False
            options.add_cell(static.cell_index())
            with tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, "cell.gds")
                layout.write(path, options)
                cell = next(c for c in gdstk.read_gds(path).cells if c.name == name)
            self.library.add(cell)
            self.cells[key] = cell
        return self.cells[key]

    def mos(self, kind, finger, length, fingers):
        return self.get(kind, w=f"{finger * fingers:.6g}u", l=f"{length:.6g}u", ng=fingers)


def boxes(cell, layer):
    found = {tuple(tuple(round(v, 4) for v in corner) for corner in p.bounding_box())
             for p in cell.polygons if (p.layer, p.datatype) == layer}
    return sorted(found)


def mos_geometry(cell):
    """Activ, gate fingers and source/drain strips of a kit transistor."""
    activ = max(boxes(cell, ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    height = activ[1][1] - activ[0][1]
    polys = [b for b in boxes(cell, GATPOLY) if b[1][1] - b[0][1] > height]
    strips = [b for b in boxes(cell, METAL[1]) if abs(b[1][1] - b[0][1] - height) < 0.01]
    return activ, polys, strips


def strip_nets(owners):
    """Net of every source/drain strip, so that neighbouring fingers share theirs."""
    drain, _, source, _ = nets(owners[0])
    first = source
    if len(owners) > 1:
        after = set(nets(owners[1])[0:3:2])
        first = drain if source in after and drain not in after else source
    strips = [first]
    for owner in owners:
        drain, _, source, _ = nets(owner)
        if strips[-1] == source:
            strips.append(drain)
        elif strips[-1] == drain:
            strips.append(source)
        else:
            raise ValueError(f"fingers {owners} share no strip")
    return strips


# BLOCKS
# A block is drawn in its own cell at a local origin. It reports its Metal2 tracks and its
# columns, where the Metal3 trunks of its nets run over it.

class Block:
    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.tracks = []  # (net, x0, x1, y0, y1)
        self.columns = []  # (x0, x1, nets)
        self.fingers = {}  # device -> [(x, y, gate area)]

    def track(self, net, x0, x1, y0, y1):
        box(self.cell, METAL[2], x0, y0, x1, y1)
        self.tracks.append((net, x0, x1, y0, y1))

    def ring(self):
        """Substrate ring around everything drawn so far, joined to vss by a trunk on its left side."""
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        x0, y0, x1, y1 = x0 - RING_GAP - RING, y0 - RING_GAP - RING, x1 + RING_GAP + RING, y1 + RING_GAP + RING
        sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                 (x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING)]
        for index, (sx0, sy0, sx1, sy1) in enumerate(sides):
            box(self.cell, ACTIV, sx0, sy0, sx1, sy1)
            box(self.cell, PSD, sx0 - 0.03, sy0 - 0.03, sx1 + 0.03, sy1 + 0.03)
            reach = 0 if index < 2 else RING
            box(self.cell, METAL[1], sx0 + 0.05, sy0 - reach + 0.05, sx1 - 0.05, sy1 + reach - 0.05)
            if index < 2:
                cuts(self.cell, CONT, 0.16, 0.84, sx0 + 0.12, sy0 + 0.12, sx1 - 0.12, sy1 - 0.12)
            else:
                cuts(self.cell, CONT, 0.16, 0.84, sx0 + 0.12, sy0 + 0.4, sx1 - 0.12, sy1 - 0.4)
        # the left side carries the ring to its vss trunk
        sx0, sy0, sx1, sy1 = sides[2]
        cuts(self.cell, VIA[1], 0.19, 1.81, sx0 + 0.1, sy0 + 0.4, sx1 - 0.1, sy1 - 0.4)
        self.track("vss", sx0 - 0.25, sx1 + 0.25, sy0, sy1)
        self.columns.append((x0 - 0.15, x0 + RING + 0.15, ["vss"]))


class MosBlock(Block):
    """Rows of kit transistors in columns, with a gate bar and a tap strip above every row."""

    def __init__(self, kit, name, rows, dummies=True, same=(), mirrored=()):
        super().__init__(name)
        self.kit = kit
        sizes = {(DEVICES[d][0], DEVICES[d][1] / DEVICES[d][3], DEVICES[d][2]) for row in rows for unit in row for d in unit}
        assert len(sizes) == 1, f"{name} mixes transistor sizes"
        (self.kind, finger, self.length), = sizes
        self.thick = self.kind == "pmosHV"
        self.well = self.kind != "nmos"
        enclosure = 0.62 if self.thick else 0.31

        # column extents
        cells = [[kit.mos(self.kind, finger, self.length, len(unit)) for unit in row] for row in rows]
        width = [max(mos_geometry(row[c])[0][1][0] for row in cells if c < len(row)) for c in range(len(rows[0]))]
        bulk = [DEVICES[rows[0][c][0]][5][3] if self.well else "vss" for c in range(len(rows[0]))]
        # Gaps are made symmetric about the centre, so that mirrored columns keep one centroid.
        gaps = [2 * enclosure + 1.9 if bulk[c] != bulk[c - 1] else 1.0 for c in range(1, len(width))]
        gaps = [max(gap, opposite) for gap, opposite in zip(gaps, reversed(gaps))]
        starts, x = [], 0.0
        for c, w in enumerate(width):
            if c:
                x += gaps[c - 1]
            starts.append(snap(x))
            x += w
        # Dummies are at most 10 um long, because the mirror's 78 um would add a third to each row.
        dummy = kit.mos(self.kind, finger, min(self.length, 10), 1) if dummies else None
        dummy_width = mos_geometry(dummy)[0][1][0] if dummy else 0

        # rows
        pitch = finger + (2.1 if self.thick else 2.0)
        column_nets = [set([bulk[c]]) for c in range(len(width))]
        for r, row in enumerate(rows):
            y = snap(r * pitch)
            for c, unit in enumerate(row):
                # a short unit sits in the middle of its column, so that no centroid moves
                offset = snap((width[c] - mos_geometry(cells[r][c])[0][1][0]) / 2)
                column_nets[c] |= self.unit(cells[r][c], unit, starts[c] + offset, y, starts[c], starts[c] + width[c])
            left, right = 0.0, starts[-1] + width[-1]
            if dummy:
                left = snap(left - 0.5 - dummy_width)
                self.dummy(dummy, left, y)
                self.dummy(dummy, right + 0.5, y)
                right = snap(right + 0.5 + dummy_width)

            # taps, one strip per well
            tap = y + finger + 0.85
            groups = [[0]]
            for c in range(1, len(width)):
                if bulk[c] == bulk[c - 1]:
                    groups[-1].append(c)
                else:
                    groups.append([c])
            for group in groups:
                gx0 = left if group[0] == 0 else starts[group[0]]
                gx1 = right if group[-1] == len(width) - 1 else starts[group[-1]] + width[group[-1]]
                self.tap(gx0, gx1, tap, bulk[group[0]])
                if self.well:
                    # one pSD over the whole row of a well, because dummies sit closer than pSD.b
                    margin = 0.4 if self.thick else 0.3
                    box(self.cell, PSD, gx0 - 0.18, y - margin, gx1 + 0.18, y + finger + margin)
                if self.well and r == len(rows) - 1:
                    tap_enclosure = 0.62 if self.thick else 0.24
                    box(self.cell, NWELL, gx0 - enclosure, -enclosure, gx1 + enclosure, tap + 0.36 + tap_enclosure)
                    if self.thick:
                        box(self.cell, TGO, gx0 - enclosure, -enclosure, gx1 + enclosure, tap + 0.36 + tap_enclosure)
        for c in range(len(width)):
            self.columns.append((starts[c], starts[c] + width[c], sorted(column_nets[c])))
        check_matching(self, same, mirrored)
        self.ring()

    def unit(self, kit_cell, owners, x, y, start, end):
        """One kit transistor with its activ at (x, y) in the column from start to end; returns its nets."""
        cell = self.cell
        cell.add(gdstk.Reference(kit_cell, (x, y)))
        activ, polys, strips = mos_geometry(kit_cell)
        height = activ[1][1] - activ[0][1]
        gate = nets(owners[0])[1]
        assert all(nets(owner)[1] == gate for owner in owners), owners
        strip_net = strip_nets(owners)
        assert len(strip_net) == len(strips), (owners, len(strips))
        left, right = start, end

        # gate bar
        x0, x1 = x + polys[0][0][0], x + polys[-1][1][0]
        box(cell, GATPOLY, x0, y + height + 0.18, x1, y + height + 0.58)
        box(cell, METAL[1], x0, y + height + 0.23, x1, y + height + 0.53)
        for poly, owner in zip(polys, owners):
            px0, px1 = x + poly[0][0], x + poly[1][0]
            self.fingers.setdefault(owner, []).append(((px0 + px1) / 2, y + height / 2, (px1 - px0) * height))
            cuts(cell, CONT, 0.16, 0.18, px0 + 0.07, y + height + 0.30, px1 - 0.07, y + height + 0.46, most=6)
            cuts(cell, VIA[1], 0.19, 0.22, px0 + 0.1, y + height + 0.285, px1 - 0.1, y + height + 0.475, most=4)
        self.track(gate, left, right, y + height + 0.20, y + height + 0.56)

        # source and drain tracks over the activ
        order = list(dict.fromkeys(strip_net))
        span = height - 0.6
        size = min(1.0, (span - 0.6 * (len(order) - 1)) / len(order))
        for index, net in enumerate(order):
            if len(order) > 1:
                ty0 = y + 0.3 + index * (span - size) / (len(order) - 1)
            else:
                ty0 = y + (height - size) / 2
            ty0 = snap(ty0)
            ty1 = ty0 + size
            self.track(net, left, right, ty0, ty1)
            for strip, owner in zip(strips, strip_net):
                if owner == net:
                    centre = x + (strip[0][0] + strip[1][0]) / 2
                    box(cell, METAL[1], centre - 0.145, ty0, centre + 0.145, ty1)
                    cuts(cell, VIA[1], 0.19, 0.22, centre - 0.095, ty0 + 0.05, centre + 0.095, ty1 - 0.05)
        return set(order) | {gate}

    def dummy(self, kit_cell, x, y):
        """A one-finger transistor whose terminals all join the tap above it."""
        self.cell.add(gdstk.Reference(kit_cell, (x, y)))
        activ, polys, strips = mos_geometry(kit_cell)
        height = activ[1][1] - activ[0][1]
        px0, px1 = x + polys[0][0][0], x + polys[0][1][0]
        box(self.cell, GATPOLY, px0, y + height + 0.18, px1, y + height + 0.58)
        cuts(self.cell, CONT, 0.16, 0.18, px0 + 0.07, y + height + 0.30, px1 - 0.07, y + height + 0.46, most=6)
        box(self.cell, METAL[1], x + strips[0][0][0], y + height - 0.5, x + strips[-1][1][0], y + height + 1.18)

    def tap(self, x0, x1, y, net):
        box(self.cell, ACTIV, x0, y, x1, y + 0.36)
        if not self.well:
            box(self.cell, PSD, x0 - 0.03, y - 0.03, x1 + 0.03, y + 0.39)
        cuts(self.cell, CONT, 0.16, 0.84, x0 + 0.1, y + 0.1, x1 - 0.1, y + 0.26)
        box(self.cell, METAL[1], x0 + 0.02, y + 0.03, x1 - 0.02, y + 0.33)
        cuts(self.cell, VIA[1], 0.19, 0.81, x0 + 0.1, y + 0.085, x1 - 0.1, y + 0.275)
        self.track(net, x0, x1, y, y + 0.36)


class ResistorBlock(Block):
    """Resistors side by side, their first ends on one track along the bottom."""

    def __init__(self, kit, name, resistors):
        super().__init__(name)
        common = {nets(r)[0] for r in resistors}
        assert len(common) == 1, resistors
        x = 0.0
        for resistor in resistors:
            width, length = DEVICES[resistor][1], DEVICES[resistor][2]
            cell = kit.get("rppd", w=f"{width:.6g}u", l=f"{length:.6g}u", b=0)
            self.cell.add(gdstk.Reference(cell, (x, 0)))
            pads = boxes(cell, METAL[1])
            bottom, top = pads[0], pads[-1]
            for pad in (bottom, top):
                cuts(self.cell, VIA[1], 0.19, 0.22, x + pad[0][0] + 0.05, pad[0][1] + 0.055, x + pad[1][0] - 0.05, pad[1][1] - 0.055)
            self.track(nets(resistor)[1], x + top[0][0], x + top[1][0], top[0][1], top[1][1])
            self.columns.append((x + top[0][0], x + top[1][0], sorted(set(nets(resistor)))))
            last = (x + bottom[0][0], x + bottom[1][0], bottom[0][1], bottom[1][1])
            if x == 0:
                first = last
            x = snap(x + width + 2.0)
        self.track(common.pop(), first[0], last[1], first[2], first[3])
        self.ring()


def centroid(block, device):
    fingers = block.fingers[device]
    area = sum(a for _, _, a in fingers)
    return sum(x * a for x, _, a in fingers) / area, sum(y * a for _, y, a in fingers) / area


def check_matching(block, same=(), mirrored=()):
    """Devices of a pair share one centroid, or mirror each other about the block's middle line."""
    (x0, _), (x1, _) = block.cell.bounding_box()
    for first, second in list(same) + list(mirrored):
        (ax, ay), (bx, by) = centroid(block, first), centroid(block, second)
        if (first, second) in mirrored:
            ax = x0 + x1 - ax
        offset = max(abs(ax - bx), abs(ay - by))
        assert offset < 0.01, f"{block.name}: {second} lies {offset:.3f} um off {first}"


def column_rows(columns, unit):
    """Rows of a block whose columns each hold one device, cut into units of equal fingers."""
    shares = {name: columns.count(name) for name in columns}
    stacks = []
    for name in columns:
        fingers, rest = divmod(DEVICES[name][3] * DEVICES[name][4], shares[name])
        assert rest == 0, f"{name} does not split over {shares[name]} columns"
        sizes = [unit] * (fingers // unit) + ([fingers % unit] if fingers % unit else [])
        stacks.append([[name] * size for size in sizes])
    assert len({len(stack) for stack in stacks}) == 1, "columns of unequal height"
    return [[stack[level] for stack in stacks] for level in range(len(stacks[0]))]


def alternating_rows(patterns, device):
    """Rows that repeat the given finger patterns until the device's fingers are used up."""
    fingers = DEVICES[device][3] * DEVICES[device][4]
    per_row = patterns[0].count(device)
    return [[list(patterns[r % len(patterns)])] for r in range(fingers // per_row)]


def pattern_rows(patterns, fingers):
    """Rows of units of the given fingers, one unit per device named in each pattern."""
    return [[[device] * fingers for device in pattern] for pattern in patterns]


def single_unit(devices):
    return [[list(devices)]]


# ASSEMBLY

def assemble(bands, path):
    library = gdstk.Library("malbiq", unit=1e-6, precision=1e-9)
    kit = Kit(library)
    top = gdstk.Cell("gm1")
    placed = []  # (block, dx, dy, band)
    band_ranges = []
    y = 0.0
    for band in bands:
        blocks = [make(kit) for make in band]
        height = max(b.cell.bounding_box()[1][1] - b.cell.bounding_box()[0][1] for b in blocks)
        x = 0.0
        for block in blocks:
            (bx0, by0), (bx1, by1) = block.cell.bounding_box()
            dx, dy = snap(x - bx0), snap(y - by0)
            top.add(gdstk.Reference(block.cell, (dx, dy)))
            library.add(block.cell)
            placed.append((block, dx, dy, len(band_ranges)))
            x = snap(x + bx1 - bx0 + 1.0)
        band_ranges.append((y, snap(y + height)))
        y = snap(y + height + BAND_GAP)
    width = max(block.cell.bounding_box()[1][0] + dx for block, dx, dy, _ in placed)

    # TRUNKS
    trunks = {i: [] for i in range(len(band_ranges))}  # band -> (net, x0, x1)
    for block, dx, dy, band in placed:
        y0, y1 = band_ranges[band]
        tracks = [(net, tx0 + dx, tx1 + dx, ty0 + dy, ty1 + dy) for net, tx0, tx1, ty0, ty1 in block.tracks]
        for cx0, cx1, column_nets in block.columns:
            step = (cx1 - cx0) / len(column_nets)
            for index, net in enumerate(column_nets):
                centre = snap(cx0 + dx + (index + 0.5) * step)
                x0, x1 = centre - TRUNK / 2, centre + TRUNK / 2
                box(top, METAL[3], x0, y0, x1, y1)
                trunks[band].append((net, x0, x1))
                for tnet, tx0, tx1, ty0, ty1 in tracks:
                    if tnet == net and tx0 <= x0 and x1 <= tx1:
                        via(top, 2, x0, ty0, x1, ty1, most=40)

    # BUSES
    buses = []  # (net, y0, y1)
    for band, (y0, y1) in enumerate(band_ranges):
        band_nets = sorted({net for net, _, _ in trunks[band]})
        pitch = (y1 - y0) / len(band_nets)
        assert pitch >= BUS + 0.5, f"band {band} is too low for {len(band_nets)} buses"
        for index, net in enumerate(band_nets):
            by0 = snap(y0 + (index + 0.5) * pitch - BUS / 2)
            box(top, METAL[4], 0, by0, width, by0 + BUS)
            buses.append((net, by0, by0 + BUS))
            for tnet, x0, x1 in trunks[band]:
                if tnet == net:
                    via(top, 3, x0, by0, x1, by0 + BUS)

    # RISERS
    risers = []  # (net, x0, x1, y0, y1)
    shared = sorted({net for net, _, _ in buses if sum(1 for n, _, _ in buses if n == net) > 1} | set(PORTS))
    pitch = (width - 4) / len(shared)
    for index, net in enumerate(shared):
        centre = snap(2 + (index + 0.5) * pitch)
        spans = [(by0, by1) for n, by0, by1 in buses if n == net]
        assert spans, f"port {net} has no bus"
        ry0, ry1 = min(s[0] for s in spans), max(s[1] for s in spans)
        box(top, METAL[5], centre - RISER / 2, ry0, centre + RISER / 2, ry1)
        risers.append((net, centre - RISER / 2, centre + RISER / 2, ry0, ry1))
        for by0, by1 in spans:
            via(top, 4, centre - RISER / 2, by0, centre + RISER / 2, by1)
        if net in PORTS:
            top.add(gdstk.Label(net, (centre, (ry0 + ry1) / 2), layer=LABEL[0], texttype=LABEL[1]))

    library.add(top)
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"gm1: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(placed)} blocks")
    return {"placed": placed, "bands": band_ranges, "trunks": trunks, "buses": buses, "risers": risers}


FLOORPLAN = [
    [lambda kit: MosBlock(kit, "mirror", alternating_rows(MIRROR_ROWS, "mirror_p"), same=[("mirror_p", "mirror_n")])],
    [lambda kit: MosBlock(kit, "mirror_cascode", pattern_rows(MIRROR_CASCODE_ROWS, UNIT_FINGERS["mirror_cascode"]),
                          same=[("cascode_in", "cascode_out")]),
     lambda kit: MosBlock(kit, "boost", single_unit(["boost"]), dummies=False),
     lambda kit: MosBlock(kit, "boost_load", single_unit(["boost_load"]), dummies=False)],
    [lambda kit: MosBlock(kit, "cascode", column_rows(CASCODE_COLUMNS, UNIT_FINGERS["cascode"]),
                          same=[("cascode_p", "cascode_n")])],
    [lambda kit: MosBlock(kit, "asymmetric", column_rows(ASYMMETRIC_COLUMNS, UNIT_FINGERS["asymmetric"]),
                          same=[("m7", "m8")], mirrored=[("m6", "m9")])],
    [lambda kit: MosBlock(kit, "pair", column_rows(PAIR_COLUMNS, UNIT_FINGERS["pair"]), same=[("m1", "m2")])],
    [lambda kit: MosBlock(kit, "tail", column_rows(["tail"], UNIT_FINGERS["tail"]), dummies=False),
     lambda kit: ResistorBlock(kit, "legs", ["leg_p", "leg_n"])],
]


if __name__ == "__main__":
    assemble(FLOORPLAN, sys.argv[1])
