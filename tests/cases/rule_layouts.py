"""Small GDS layouts for the tests of the layout rule script, written at test time."""

import random
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0)}
TOPMETAL2 = (134, 0)

CELL = "rules_case"


# drawing helpers, coordinates in um

def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def island(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def tie(x1, y1, x2, y2, contact=True, metal=True):
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    shapes = island(x1, y1, x2, y2)
    if contact:
        shapes.append((CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)))
    if metal:
        shapes.append((METAL["metal1"], (x - 0.15, y - 0.15, x + 0.15, y + 0.15)))
    return shapes


def wide_pair(layer, width, space, run, length=None, below=False, neighbour_width=0.16):
    """A wide line along x and a neighbour beside it over the given run."""
    length = length if length is not None else run + 2.0
    line = (layer, (0.0, 0.0, length, width))
    start = 1.0
    if below:
        neighbour = (layer, (start, -space - neighbour_width, start + run, -space))
    else:
        neighbour = (layer, (start, width + space, start + run, width + space + neighbour_width))
    return [line, neighbour]


def partly_wide(layer, wide_length):
    """A 0.2 um line, 0.5 um wide over its first stretch, with a neighbour 0.21 um below."""
    return [
        (layer, (0, 0, 4, 0.2)),
        (layer, (0, 0, wide_length, 0.5)),
        (layer, (0, -0.37, 4, -0.21)),
    ]


def draw(cell, shapes):
    layout = cell.layout()
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write_flat(path, shapes, cell_name=CELL):
    layout = new_layout()
    draw(layout.create_cell(cell_name), shapes)
    layout.write(str(path))


# latch-up tie cases

def latchup_cases():
    cases = {
        "lub_far": nplus(0, 0, 2, 1) + tie(-19.1, 0, -18.1, 1),
        "lub_near": nplus(0, 0, 2, 1) + tie(-18.9, 0, -17.9, 1),
        "lub_diagonal_far": nplus(0, 0, 1, 1) + tie(-14.2, -14.2, -13.2, -13.2),
        "lub_diagonal_near": nplus(0, 0, 1, 1) + tie(-14.1, -14.1, -13.1, -13.1),
        "lub_long": nplus(0, 0, 30, 1) + tie(-2, 0, -1, 1),
        "lub_no_tie": nplus(0, 0, 2, 1) + nplus(5, 0, 7, 1),
        "lub_well_only": [(NWELL, (-1, -1, 3, 2))] + nplus(0, 0, 2, 1) + tie(40, 0, 41, 1),
    }

    # P+ inside the well is no substrate tie, and N+ inside the well is exempt
    cases["lub_false_tie"] = (
        nplus(0, 0, 2, 1)
        + [(NWELL, (4, -2, 10, 3))]
        + tie(5, 0, 6, 1)
        + nplus(7, 0, 8, 1)
        + tie(-26, 0, -25, 1)
    )

    # a P+ island counts only with a contact under Metal1
    far_tie = tie(-31, 0, -30, 1)
    cases["lub_floating_island"] = nplus(0, 0, 2, 1) + island(5, 0, 6, 1) + far_tie
    cases["lub_island_no_metal"] = nplus(0, 0, 2, 1) + tie(5, 0, 6, 1, metal=False) + far_tie
    cases["lub_island_no_contact"] = nplus(0, 0, 2, 1) + tie(5, 0, 6, 1, contact=False) + far_tie
    cases["lub_contacted_island"] = nplus(0, 0, 2, 1) + tie(5, 0, 6, 1) + far_tie

    # two regions at 7 um and 16 um from one tie, in both orders
    cases["lub_two_regions"] = tie(0, 0, 1, 1) + nplus(6, 0, 8, 1) + nplus(-16, 0, -14, 1)
    cases["lub_two_regions_mirrored"] = tie(0, 0, 1, 1) + nplus(-7, 0, -5, 1) + nplus(15, 0, 17, 1)
    return cases


# wide-metal spacing cases

def metal_cases():
    metal1 = METAL["metal1"]
    cases = {
        "metal1_violation": wide_pair(metal1, 0.31, 0.21, 1.01),
        "metal1_violation_below": wide_pair(metal1, 0.31, 0.21, 1.01, below=True),
        "metal1_inside": wide_pair(metal1, 0.31, 0.22, 1.01),
        "metal1_narrow": wide_pair(metal1, 0.30, 0.21, 3.0),
        "metal1_short_run": wide_pair(metal1, 0.5, 0.21, 1.0),
        "metal1_both_wide": wide_pair(metal1, 0.5, 0.21, 3.0, neighbour_width=0.8),
        "metal1_notch": [(metal1, (0, 0, 0.5, 3)), (metal1, (0.71, 0, 1.21, 3)), (metal1, (0, 0, 1.21, 0.5))],
        "metal1_corner": [(metal1, (0, 0, 3, 0.5)), (metal1, (3.1, 0.6, 6, 1.1))],
        "metal1_touching": [(metal1, (0, 0, 3, 0.5)), (metal1, (3, 0, 6, 0.5)), (metal1, (1, 0.4, 2, 1.5))],
        "metal1_narrow_pair": wide_pair(metal1, 0.16, 0.2, 3.0) + [(metal1, (0, 3, 3, 3.5))],
        "metal1_partly_wide": partly_wide(metal1, 1.2),
        "metal1_partly_wide_short": partly_wide(metal1, 0.8),
        "metal1_wide10": wide_pair(metal1, 10.01, 0.5, 10.01),
        "metal1_wide10_inside": wide_pair(metal1, 10.01, 0.6, 10.01),
        "metal1_wide10_narrow": wide_pair(metal1, 10.0, 0.5, 12.0),
        "metal1_wide10_short_run": wide_pair(metal1, 10.01, 0.5, 10.0),
        "metal1_wide10_close": wide_pair(metal1, 12.0, 0.2, 11.0),
        "metal5_wide10": wide_pair(METAL["metal5"], 10.01, 0.5, 10.01),
    }
    for name in ("metal2", "metal3", "metal4", "metal5"):
        layer = METAL[name]
        cases[f"{name}_violation"] = wide_pair(layer, 0.40, 0.23, 2.0)
        cases[f"{name}_inside"] = wide_pair(layer, 0.40, 0.24, 2.0)
        cases[f"{name}_narrow"] = wide_pair(layer, 0.39, 0.23, 2.0)

    cases["topmetal2_violation"] = wide_pair(TOPMETAL2, 5.01, 4.9, 50.01, neighbour_width=2.0)
    cases["topmetal2_inside"] = wide_pair(TOPMETAL2, 5.01, 5.0, 50.01, neighbour_width=2.0)
    cases["topmetal2_narrow"] = wide_pair(TOPMETAL2, 5.0, 4.9, 52.0, neighbour_width=2.0)
    cases["topmetal2_short_run"] = wide_pair(TOPMETAL2, 5.01, 4.9, 50.0, neighbour_width=2.0)
    cases["topmetal2_inductor"] = cases["topmetal2_violation"] + [(IND, (-5, -5, 60, 20))]
    return cases


# inputs with a structure of their own

def write_hierarchy(path):
    layout = new_layout()
    top = layout.create_cell(CELL)
    child = layout.create_cell("rules_child")
    draw(child, wide_pair(METAL["metal1"], 0.31, 0.21, 1.01))
    top.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, 90, False, 0, 0)))
    top.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, 0, True, 20, 0)))
    layout.write(str(path))


def write_two_tops(path):
    layout = new_layout()
    draw(layout.create_cell("rules_first"), wide_pair(METAL["metal1"], 0.31, 0.21, 1.01))
    draw(layout.create_cell("rules_second"), wide_pair(METAL["metal1"], 0.31, 0.22, 1.01))
    layout.write(str(path))


def write_no_layers(path):
    layout = new_layout()
    cell = layout.create_cell(CELL)
    draw(cell, [(GATPOLY, (0, 0, 1, 0.13))])
    cell.shapes(layout.layer(*METAL["metal1"])).insert(db.DText("VDD", db.DTrans(0, 0)))
    layout.write(str(path))


def write_empty(path):
    new_layout().write(str(path))


def write_truncated(path):
    write_flat(path, wide_pair(METAL["metal1"], 0.31, 0.21, 1.01))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])


def write_garbled(path):
    noise = random.Random(7)
    path.write_bytes(bytes(noise.randrange(256) for _ in range(2048)))


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, shapes in {**latchup_cases(), **metal_cases()}.items():
        paths[name] = folder / f"{name}.gds"
        write_flat(paths[name], shapes)
    for name, writer in [
        ("hierarchy", write_hierarchy),
        ("two_tops", write_two_tops),
        ("no_layers", write_no_layers),
        ("empty", write_empty),
        ("truncated", write_truncated),
        ("garbled", write_garbled),
    ]:
        paths[name] = folder / f"{name}.gds"
        writer(paths[name])
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_layouts.py FOLDER")
    for path in write_all(sys.argv[1]).values():
        print(path)
