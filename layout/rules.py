#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing of IHP SG13G2, measured on one drawn cell."""

import math
import sys
from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"

LAYERS = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "cont": (6, 0),
    "ind": (27, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# (line wider than, parallel run over, space at least) in um
WIDE_RULES = {
    "metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "topmetal2": [(5.0, 50.0, 5.0)],
}

NEEDED = ["activ"] + list(WIDE_RULES)

# a circle of 360 vertices deviates from the true radius by less than 1 nm at 20 um
CIRCLE_VERTICES = 360

DISTANCE_STEP_UM = 0.01


class InputError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no such file: {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"no cell {cell_name} in {path}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise InputError(f"no cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise InputError(f"several top cells in {path} ({names}); name one")
    return layout, tops[0]


def flat_regions(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
            continue

        # a label alone would make the region look non-empty
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
        regions[name] = db.Region(shapes).merged()
    return regions


def to_dbu(value_um, dbu):
    return int(round(value_um / dbu))


def circle(radius):
    return db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_VERTICES)


def reach(ties, radius):
    return ties.minkowski_sum(circle(radius)).merged()


def latchup(regions, dbu):
    substrate_excluded = regions["nwell"] | regions["pwell_block"]
    nplus = (regions["activ"] - regions["psd"] - regions["nsd_block"] - substrate_excluded).merged()
    pplus = ((regions["activ"] & regions["psd"]) - substrate_excluded).merged()

    # a P+ island ties the substrate only through a contact under Metal1
    contacts = regions["cont"] & regions["metal1"]
    ties = pplus.overlapping(contacts)

    figures = {}
    if nplus.is_empty():
        figures["lub_violations"] = 0
    elif ties.is_empty():
        figures["lub_violations"] = nplus.count()
    else:
        uncovered = nplus - reach(ties, to_dbu(TIE_REACH_UM, dbu))
        figures["lub_violations"] = nplus.overlapping(uncovered).count()
        figures["lub_tie_distance_um"] = largest_tie_distance(nplus, ties, dbu)
    figures["lub_nplus_regions"] = nplus.count()
    figures["lub_tie_regions"] = ties.count()
    return figures


def largest_tie_distance(nplus, ties, dbu):
    if (nplus - ties).is_empty():
        return 0.0

    # bisection on the reach radius, since the farthest N+ point need not be a vertex
    box = (nplus + ties).bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    step = max(1, to_dbu(DISTANCE_STEP_UM, dbu))
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return round(high * dbu, 2)


def line_of(edge):
    dx, dy = edge.dx(), edge.dy()
    divisor = math.gcd(dx, dy) or 1
    dx, dy = dx // divisor, dy // divisor
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dx * edge.p1.y - dy * edge.p1.x


def edges_by_line(edges):
    lines = {}
    for edge in edges.each():
        lines.setdefault(line_of(edge), []).append(edge)
    return {line: db.Edges(pieces) for line, pieces in lines.items()}


def longest_piece(edge, lines):
    on_line = lines.get(line_of(edge))
    if on_line is None:
        return 0
    pieces = (db.Edges([edge]) & on_line).merged()
    return max((piece.length() for piece in pieces.each()), default=0)


def wide_markers(metal, rule, dbu):
    width, run, space = (to_dbu(value, dbu) for value in rule)

    # an opening by half the width leaves only the parts wider than the limit
    half = width // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return db.Region()
    wide_boundary = edges_by_line(metal.edges() & wide.edges())

    # A two-layer separation check against the wide parts is avoided because its
    # shielding drops the gap between two wide lines. The space check covers gaps
    # and notches alike, and a pair counts where one side runs beside a wide part.
    pairs = metal.space_check(space, False, db.Metrics.Projection, None, run + 1, None)
    markers = db.Region()
    for pair in pairs.each():
        beside = max(longest_piece(pair.first, wide_boundary), longest_piece(pair.second, wide_boundary))
        if beside > run:
            markers.insert(pair.polygon(0))
    return markers


def wide_metal(regions, dbu):
    figures = {}
    total = 0
    for layer, limits in WIDE_RULES.items():
        metal = regions[layer]
        markers = db.Region()
        for rule in limits:
            markers += wide_markers(metal, rule, dbu)
        if layer == "topmetal2":
            markers -= regions["ind"]
        count = markers.merged().count()
        figures[f"wide_metal_{layer}"] = count
        total += count
    figures["wide_metal_violations"] = total
    return figures


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    regions = flat_regions(layout, cell)
    if all(regions[name].is_empty() for name in NEEDED):
        wanted = ", ".join(f"{layer}/{datatype}" for layer, datatype in (LAYERS[name] for name in NEEDED))
        raise InputError(f"cell {cell.name} in {path} has no shapes on {wanted}")

    figures = latchup(regions, layout.dbu)
    figures.update(wide_metal(regions, layout.dbu))
    return figures


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        figures = measure(*arguments)
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
