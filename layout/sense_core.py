"""Sense core layout: bias, preamplifier and sense latch with the kit's PCells.

Writes build/gds/sense_core.gds and prints the cell's width and height.
Run as: klayout -zz -r layout/sense_core.py (make gds).
"""
import os

import klayout.db as db

# device sizes per instance: width and length in um, fingers
SIZES = {
    "pair": (3.6, 0.18, 1),
    "load": (1.33, 1.0, 1),
    "tail": (2.0, 1.0, 1),
    "diode": (2.0, 1.0, 1),
    "switch": (2.0, 0.13, 1),
    "latch_tail": (2.0, 0.13, 2),
    "latch_input": (4.0, 0.15, 4),
    "latch_cross": (4.0, 0.2, 4),
    "reset": (0.6, 0.13, 1),
    "antenna": (0.48, 0.48, 1),
}

WIDTH = 6.2
OUT = "build/gds/sense_core.gds"

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sense_core")
LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2),
    "m1text": (8, 25), "m2text": (10, 25), "m3text": (30, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
c = WIDTH / 2


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(name, x1, x2, y, width):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vline(name, x, y1, y2, width):
    box(name, x - width / 2, y1, x + width / 2, y2)


def pin(metal, text, x, y):
    box(metal + "pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer[metal + "text"]).insert(db.DText(text, x, y))


def contact(x, y):
    box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("m1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def around(name, x, y, half_x, half_y):
    box(name, x - half_x, y - half_y, x + half_x, y + half_y)


def via1(x, y, narrow=False):
    """Via1; narrow takes the least side enclosure, for the crossover between two tracks."""
    around("via1", x, y, 0.095, 0.095)
    around("m1", x, y, *((0.105, 0.145) if narrow else (0.155, 0.155)))
    around("m2", x, y, *((0.1, 0.145) if narrow else (0.145, 0.145)))


def via2(x, y):
    around("via2", x, y, 0.095, 0.095)
    around("m2", x, y, 0.145, 0.145)
    around("m3", x, y, 0.145, 0.145)


def stack(x, y, vertical=True):
    via1(x, y)
    via2(x, y)
    # a lone Metal2 square is under the minimum area
    if vertical:
        box("m2", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    else:
        box("m2", x - 0.25, y - 0.145, x + 0.25, y + 0.145)


def mirror(x):
    return 2 * c - x


def um(value):
    return f"{round(value, 4):g}u"


def pitch(length):
    return length + 0.38


def span(length, fingers):
    return 0.3 + fingers * pitch(length)


def finger(name):
    width, length, fingers = SIZES[name]
    return width / fingers, length


def place(kind, params, x, y, angle=0):
    cell = layout.create_cell(kind, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, angle, False, x, y)))


def antenna_diode(kind, x, y):
    """A kit antenna diode, its diffusion lower left at (x, y); metal1 covers the
    whole diffusion because the cell's own metal1 leaves too little around its
    contacts (M1.c1)."""
    width, length, _ = SIZES["antenna"]
    place(kind, {"w": um(width), "l": um(length)}, x, y)
    box("m1", x, y, x + width, y + length)


def mos(kind, name, fingers, x, y):
    """Active lower left at (x, y); returns the source and drain columns and the gate spans."""
    width, length = finger(name)
    place(kind, {"w": um(width * fingers), "l": um(length), "ng": str(fingers)}, x, y)
    columns = [x + 0.15 + i * pitch(length) for i in range(fingers + 1)]
    return columns, [(x + 0.19, x + 0.19 + length) for x in columns[:-1]]


def unit(width, length, x, y):
    """Two fingers with horizontal gates, active lower left at (x, y); returns the stripe rows."""
    place("nmos", {"w": um(width), "l": um(length), "ng": "2"}, x + width / 2, y, 90)
    return [y + 0.15 + i * pitch(length) for i in range(3)]


def gate_bar(gates, edge, y):
    for x1, x2 in gates:
        box("poly", x1, edge, x2, y)
    box("poly", gates[0][0], y - 0.15, gates[-1][1], y + 0.15)


def middle(gate):
    return (gate[0] + gate[1]) / 2


def ptap(y):
    place("ptap1", {"w": um(WIDTH - 0.4), "l": "0.4u"}, 0.2, y - 0.2)
    hline("m1", 0, WIDTH, y, 0.5)
    vss_rails.append(y)


def ntap(y):
    place("ntap1", {"w": um(WIDTH - 0.48), "l": "1u"}, 0.24, y - 0.5)
    hline("m1", 0, WIDTH, y, 0.9)
    vdd_rails.append(y)


vss_x = 0.26
vdd_x = WIDTH - 0.26
vss_rails = []
vdd_rails = []

# bottom rail and bias lines
ptap(0.25)
pae_y = 1.0
vdd_stub_y = 1.55
ibias_y = 2.1
hline("m2", 0, WIDTH, pae_y, 0.3)
hline("m2", 0, WIDTH, ibias_y, 0.3)

# tail and diode unit columns
# Each unit is drawn as two fingers of half its width with the gates horizontal,
# and the dummies get narrower fingers, so that T D T and both dummies fit the width.
unit_w, unit_l, _ = SIZES["diode"]
half = unit_w / 2
tail_left = c - half / 2 - 0.21 - half
dummy_finger = 0.5
dummy_left = tail_left - 0.56 - dummy_finger
tail_x = tail_left + 0.2
cs_x = tail_left + half - 0.2
src_x = c - 0.3
ibias_x = c + 0.3

# tail switches, replica switch and gate tie
switch_w, switch_l = finger("switch")
switch_pitch = pitch(switch_l)
switch_y = ibias_y + 0.8
switch_mid = switch_y + switch_w / 2
pad_y = switch_y - 0.36
for x in (tail_x, mirror(tail_x)):
    left = x < c
    columns, gates = mos("nmos", "switch", 1, x - 0.15 - switch_pitch if left else x - 0.15, switch_y)
    gate_bar(gates, switch_y, pad_y)
    box("poly", gates[0][0], pad_y - 0.15, x, pad_y + 0.15)
    contact(x, pad_y)
    vline("m1", x, pae_y, pad_y, 0.26)
    via1(x, pae_y)
    vline("m1", columns[0] if left else columns[1], vss_rails[0], switch_y, 0.16)
    via1(x, switch_mid)
columns, replica_gate = mos("nmos", "switch", 1, src_x - 0.15 - switch_pitch, switch_y)
vline("m1", columns[0], vss_rails[0], switch_y, 0.16)
via1(src_x, switch_mid)
columns, tie_gate = mos("nmos", "switch", 1, ibias_x - 0.15, switch_y)
vbn_x = columns[1]
via1(ibias_x, switch_mid)
gate_bar(replica_gate + tie_gate, switch_y, pad_y)
contact(c, pad_y)
vline("m1", c, vdd_stub_y, pad_y, 0.26)
via1(c, vdd_stub_y)
hline("m2", c, vdd_x, vdd_stub_y, 0.3)
via2(vdd_x, vdd_stub_y)

# tail and diode units in two rows, T D T with dummies at both ends
vbn_y = switch_y + switch_w + 0.51
row_b = vbn_y + 0.35
unit_h = span(unit_l, 2)
row_a = row_b + unit_h + 0.21
rows_top = row_a + unit_h
for y in (row_b, row_a):
    unit(2 * dummy_finger, unit_l, dummy_left, y)
    unit(2 * dummy_finger, unit_l, mirror(dummy_left + dummy_finger), y)
    for x, name in ((tail_left, "tail"), (c - half / 2, "diode"), (mirror(tail_left + half), "tail")):
        stripes = unit(*finger(name), x, y)
    for x in (tail_x, mirror(tail_x), src_x):
        via1(x, stripes[0])
        via1(x, stripes[2])
    for x in (cs_x, mirror(cs_x), ibias_x):
        via1(x, stripes[1])

# unit sources, drains and the tail node strap
top_stripe = stripes[2]
cs_y = rows_top + 0.4
for x in (tail_x, mirror(tail_x)):
    vline("m2", x, switch_mid, top_stripe, 0.2)
    via2(x, switch_mid)
hline("m3", tail_x, mirror(tail_x), switch_mid, 0.3)
vline("m2", src_x, switch_mid, top_stripe, 0.2)
vline("m2", ibias_x, ibias_y, stripes[1], 0.2)
for x in (cs_x, mirror(cs_x)):
    vline("m2", x, row_b + 0.15 + pitch(unit_l), cs_y, 0.2)
    via2(x, cs_y)
hline("m3", cs_x, mirror(cs_x), cs_y, 0.3)

# unit gates: vbn strips beside the tail units, vss strips beside the dummies
for sign in (-1, 1):
    vline("poly", c + sign * (c - tail_left + 0.135), vbn_y, rows_top, 0.13)
    contact(c + sign * (c - tail_left + 0.22), vbn_y)
    vline("poly", c + sign * (c - dummy_left + 0.135), row_b, rows_top + 0.37, 0.13)
    dummy_contact = c + sign * (c - dummy_left + 0.05)
    contact(dummy_contact, rows_top + 0.37)
    box("m1", dummy_contact + sign * 0.13, row_b, c + sign * (c - dummy_left - dummy_finger), rows_top + 1.0)
hline("m1", tail_left - 0.35, mirror(tail_left - 0.35), vbn_y, 0.26)
vline("m1", vbn_x, switch_y, vbn_y, 0.16)
ptap(rows_top + 1.0)

# sense latch, pmos half: reset row and cross-coupled pmos
ntap(vss_rails[-1] + 1.5)
cross_w, cross_l = finger("latch_cross")
cross_span = span(cross_l, 4)
reset_w = finger("reset")[0]
reset_pitch = pitch(finger("reset")[1])
reset_y = vdd_rails[0] + 1.3
sae_y = reset_y - 0.36
pmos_y = reset_y + reset_w + 0.6
nmos_y = pmos_y + cross_w + 1.2
near_y = pmos_y + cross_w + 0.34
far_y = pmos_y + cross_w + 0.86
drain_y = nmos_y + cross_w + 0.35
box("nwell", 0, vdd_rails[0] - 0.74, WIDTH, pmos_y + cross_w + 0.55)

# columns run from the outer edge inwards on both halves
# Both halves take their own output on the near track and the other output's
# gates on the far track, so each output runs half its length on each track
# and the two see the same wiring; the tracks cross once at the centre line.
for sign in (-1, 1):
    x = c - 0.105 - cross_span if sign < 0 else c + 0.105
    pmos_columns, _ = mos("pmos", "latch_cross", 4, x, pmos_y)
    columns, gates = mos("nmos", "latch_cross", 4, x, nmos_y)
    if sign > 0:
        pmos_columns, columns = pmos_columns[::-1], columns[::-1]
    output = columns[3]
    reset_columns, reset_gates = mos("pmos", "reset", 2, min(output, output + sign * 2 * reset_pitch) - 0.15, reset_y)
    if sign > 0:
        reset_columns = reset_columns[::-1]
    drain = reset_columns[0]

    # reset gates to SAE, sources to the rail
    # The SAE line stops short of the centre so that the common-source lines
    # cross no SAE metal on their way up.
    hline("m2", drain - sign * 0.3, c + sign * c, sae_y, 0.3)
    gate_bar(reset_gates, reset_y, sae_y)
    box("poly", drain, sae_y - 0.15, reset_columns[1], sae_y + 0.15)
    contact(drain, sae_y)
    via1(drain, sae_y)
    vline("m1", reset_columns[1], vdd_rails[0], reset_y, 0.16)
    vline("m1", output, reset_y + reset_w, pmos_y, 0.16)

    # gates run through the n-p gap, outputs cross over on metal2
    for x1, x2 in gates:
        box("poly", x1, pmos_y + cross_w, x2, nmos_y)
    for x in (columns[1], columns[3]):
        vline("m1", x, pmos_y + cross_w, nmos_y, 0.16)
        via1(x, near_y)
    box("poly", gates[0][0], far_y - 0.15, gates[-1][1], far_y + 0.15)
    contact(columns[2], far_y)
    via1(columns[2], far_y)

    # antenna diode of these gates beside the reset row, on the edge finger
    # pulled down below the pmos
    edge_gate = gates[0] if sign < 0 else gates[-1]
    tap = c + sign * (c - 0.525)
    tap_y = pmos_y - 0.39
    box("poly", edge_gate[0], tap_y, edge_gate[1], pmos_y)
    box("poly", min(tap - 0.15, edge_gate[0]), tap_y - 0.15, max(tap + 0.15, edge_gate[1]), tap_y + 0.15)
    box("cont", tap - 0.08, tap_y - 0.08, tap + 0.08, tap_y + 0.08)
    vline("m1", tap, reset_y, tap_y + 0.13, 0.26)
    antenna_diode("dpantenna", c + sign * (c - 0.55) - 0.24, reset_y - 0.29)
    for x in pmos_columns[0::2]:
        via1(x, pmos_y + cross_w / 2)

    # input pair drain bar over the nmos, down to its reset device
    for x in columns[0::2]:
        vline("m1", x, nmos_y + cross_w, drain_y, 0.16)
    hline("m1", columns[0], columns[4], drain_y, 0.32)
    # the drain line up to the bar keeps 0.7 um from SAE on one side and CS on the other
    riser = c + sign * 1.48
    reset_mid = reset_y + reset_w / 2
    via1(drain, reset_mid)
    hline("m2", drain, riser, reset_mid, 0.29)
    via2(riser, reset_mid)
    stack(riser, drain_y, vertical=False)
    vline("m3", riser, reset_mid, drain_y, 0.2)
outer = c - 0.105 - cross_span + 0.15
hline("m2", outer, vdd_x, pmos_y + cross_w / 2, 0.3)
via2(vdd_x, pmos_y + cross_w / 2)
# crossover: OUTP jogs on metal2 at the centre line, OUTN passes under it on metal1
jump = 0.42
hline("m2", outer + pitch(cross_l), c - jump, near_y, 0.2)
# the crossover via sits close to the last output column, so fill the notch between them
hline("m2", outer + 3 * pitch(cross_l), c - jump, near_y, 0.29)
hline("m1", outer + 3 * pitch(cross_l), c - jump, near_y, 0.29)
hline("m2", outer + 2 * pitch(cross_l), c + 0.1, far_y, 0.2)
vline("m2", c, near_y - 0.1, far_y + 0.1, 0.2)
hline("m2", c - 0.1, mirror(outer + pitch(cross_l)), near_y, 0.2)
hline("m2", c + jump, mirror(outer + 2 * pitch(cross_l)), far_y, 0.2)
via1(c - jump, near_y, narrow=True)
via1(c + jump, far_y, narrow=True)
vline("m1", c - jump, near_y, far_y + 0.08, 0.16)
hline("m1", c - jump - 0.08, c + jump, far_y, 0.16)
pin("m2", "OUTN", c + jump + 0.4, far_y)
pin("m2", "OUTP", c + 0.4, near_y)

# latch input pair, A B B A | B A A B
# Two islands of four fingers, the right one the mirror of the left with the
# inputs swapped: the pattern is common-centroid, each input has one edge finger
# in each island, and each drain has two island ends and one inner column.
input_w, input_l = finger("latch_input")
island = span(input_l, 4)
island_gap = 0.56
input_y = drain_y + 0.69
input_top = input_y + input_w
west, west_gates = mos("nmos", "latch_input", 4, c - island_gap / 2 - island, input_y)
east, east_gates = mos("nmos", "latch_input", 4, c + island_gap / 2, input_y)
input_gates = west_gates + east_gates

# island ends down to their own drain bar, the inner drains cross over in the row
# Each crossing track has a source strap on one side and the other drain on the
# other, and the straps shield the gate tracks above from both drains. The
# latch inputs see the drains and the tail through a few aF only, which is
# what keeps the systematic offset down.
for x in (west[0], west[4], east[0], east[4]):
    vline("m1", x, drain_y, input_y, 0.16)
source_low = input_y - 0.05
cross_low = source_low + 0.5
cross_high = cross_low + 0.5
source_high = cross_high + 0.5
for (x1, x2), y in (((west[2], east[0]), cross_low), ((east[2], west[4]), cross_high)):
    via1(x1, y)
    via1(x2, y)
    hline("m2", x1, x2, y, 0.2)
for y in (source_low, source_high):
    for x in (west[1], west[3], east[1], east[3], c):
        via1(x, y)
    hline("m2", west[1], east[3], y, 0.2)
vline("m1", c, source_low, source_high, 0.16)

# Every gate is contacted and its metal1 runs up to the far track, so both
# inputs carry the same metal1; A lands on the near track, B on the far one.
# A third source strap above the far track gives B the neighbour that the
# second one gives A.
input_pad = source_high + 0.47
input_near = source_high + 0.5
input_far = input_near + 0.5
tail_top = input_far + 0.5
pair_pitch = pitch(SIZES["pair"][1])
latch_inputs = {"A": c - 2 * pair_pitch, "B": c + 2 * pair_pitch}
for j, gate in enumerate(input_gates):
    x = middle(gate)
    box("poly", gate[0], input_top, gate[1], input_pad)
    contact(x, input_pad)
    vline("m1", x, input_pad, input_far, 0.26)
    via1(x, input_near if "ABBABAAB"[j] == "A" else input_far)
for j in (0, 7):
    x = middle(input_gates[j])
    vline("m1", x, input_far, input_far + 0.4, 0.26)
    antenna_diode("dantenna", x - 0.24, input_far + 0.335)
hline("m2", middle(input_gates[0]), middle(input_gates[6]), input_near, 0.29)
hline("m2", middle(input_gates[1]), middle(input_gates[7]), input_far, 0.29)
via2(latch_inputs["A"], input_near)
via2(latch_inputs["B"], input_far)
hline("m2", west[1], east[3], tail_top, 0.2)
via1(c, tail_top)
for x in (west[1], west[3], east[1], east[3]):
    around("m2", x, tail_top, 0.145, 0.145)

tail_w, tail_l = finger("latch_tail")
tail_y = tail_top + 0.34
tail_columns, tail_gates = mos("nmos", "latch_tail", 2, c - span(tail_l, 2) / 2, tail_y)
vline("m1", c, source_high, tail_y, 0.16)
sae_bar = tail_y + tail_w + 0.35
gate_bar(tail_gates, tail_y + tail_w, sae_bar)

# SAE climbs on two mirrored lines near the cell edges, clear of the output
# crossover on the centre line, and reaches the tail gates on poly, which
# passes far below the metal3 of the common source and the latch inputs
sae_x = 0.78
hline("poly", sae_x, mirror(sae_x), sae_bar, 0.2)
for x in (sae_x, mirror(sae_x)):
    vline("m3", x, sae_y, sae_bar, 0.2)
    via2(x, sae_y)
    contact(x, sae_bar)
    stack(x, sae_bar)
ptap(sae_bar + 0.6)
for x in (tail_columns[0], tail_columns[2]):
    vline("m1", x, tail_y + tail_w, vss_rails[-1], 0.16)

# cs around the latch to the tail units, joined on metal3 above the SAE poly
rail = vss_rails[-1]
hline("m3", c - 0.6, c + 0.6, rail, 0.3)
for x in (c - 0.6, c + 0.6):
    vline("m3", x, cs_y, rail + 0.15, 0.2)

# preamplifier pair, A B B A over B A A B
pair_w, pair_l = finger("pair")
row_span = span(pair_l, 4)
row2 = rail + 1.92
row1 = row2 + pair_w + 0.54
pair_top = row1 + pair_w
columns2, gates2 = mos("nmos", "pair", 4, c - row_span / 2, row2)
columns1, gates1 = mos("nmos", "pair", 4, c - row_span / 2, row1)
centres = [middle(gate) for gate in gates1]
prep_x, inp_x, cs_col, inn_x, pren_x = columns1
step = pair_w / 4
straps = (
    (row1 + pair_w / 2 - step, [columns1[0], columns1[4]], pren_x, prep_x, pren_x),
    (row1 + pair_w / 2 + step, [columns1[2]], prep_x, prep_x, cs_col),
    (row2 + pair_w / 2 + step, [columns2[0], columns2[4]], prep_x, prep_x, pren_x),
    (row2 + pair_w / 2 - step, [columns2[2]], pren_x, cs_col, pren_x),
    (row1 + pair_w / 2, [columns1[1], columns1[3]], cs_col, inp_x, inn_x),
    (row2 + pair_w / 2, [columns2[1], columns2[3]], cs_col, inp_x, inn_x),
)
for y, vias, up, x1, x2 in straps:
    hline("m2", x1, x2, y, 0.29)
    for x in vias:
        via1(x, y)
    via2(up, y)
vline("m3", cs_col, rail, row1 + pair_w / 2, 0.2)

# pair gates, outer fingers to the far track and inner ones to the near track
for gates, edge, direction, near_x, far_x in ((gates1, pair_top, 1, inn_x, inp_x), (gates2, row2, -1, inp_x, inn_x)):
    pad = edge + direction * 0.33
    near = pad + direction * 0.47
    far = pad + direction * 0.99
    for j, (x1, x2) in enumerate(gates):
        box("poly", x1, edge, x2, pad)
        contact(centres[j], pad)
        track = far if j in (0, 3) else near
        vline("m1", centres[j], pad, track, 0.26)
        via1(centres[j], track)

        # above the quad an outer finger of INP and an inner one of INN run on
        # to their diodes, which stand mirrored under the bitlines in the
        # loads' well
        if direction > 0 and j in (0, 2):
            vline("m1", centres[j], track, pair_top + 2.14, 0.26)
            antenna_diode("dpantenna", (inp_x if j == 0 else inn_x) - 0.24, pair_top + 1.66)
    hline("m2", centres[0], centres[3], far, 0.29)
    hline("m2", min(centres[1], near_x), max(centres[2], near_x), near, 0.29)
    via2(far_x, far)
    via2(near_x, near)
    if direction < 0:
        bitline_bottom = {"INP": near, "INN": far}

box("nwell", inp_x - 0.55, pair_top + 1.35, inn_x + 0.55, pair_top + 2.45)
box("psd", inp_x - 0.64, pair_top + 1.48, inn_x + 0.64, pair_top + 2.84)

# pair dummies, every terminal on vss
dummy_span = span(pair_l, 1)
rail = pair_top + 0.33 + 0.99 + 0.62
for x in (c - row_span / 2 - 0.21 - dummy_span, c + row_span / 2 + 0.21):
    for y in (row2, row1):
        _, gates = mos("nmos", "pair", 1, x, y)
    for y1, y2 in ((row2 - 0.33, row2), (row1 - 0.54, row1), (pair_top, pair_top + 0.33)):
        box("poly", gates[0][0], y1, gates[0][1], y2)
    contact(middle(gates[0]), row2 - 0.33)
    contact(middle(gates[0]), pair_top + 0.33)
    box("m1", x + 0.07, vss_rails[-1], x + dummy_span - 0.07, rail)

# The loads' gates reach VSS through the dummies' strips, so that no substrate
# tie separates the quad from the loads' well and the bitline diodes fit there.
# The quad is within 11 um of the tie below it.

# triode loads, mirrored
load_w, load_l = finger("load")
load_y = rail + 0.9
load_mid = load_y + load_w / 2
for x in (prep_x, pren_x):
    left = x < c
    columns, gates = mos("pmos", "load", 1, 0.35 if left else WIDTH - 0.35 - span(load_l, 1), load_y)
    source, drain = columns if left else columns[::-1]
    gate_bar(gates, load_y, load_y - 0.33)
    contact(middle(gates[0]), load_y - 0.33)
    vline("m1", middle(gates[0]), rail, load_y - 0.33, 0.26)
    vline("m1", source, load_y, load_y + load_w + 1.0, 0.16)
    via1(drain, load_mid)
    via2(x, load_mid)
    box("m2", min(drain, x) - 0.145, load_mid - 0.25, max(drain, x) + 0.145, load_mid + 0.25)
    vline("m3", x, input_near - 0.145, load_mid, 0.2)
ntap(load_y + load_w + 1.24)
box("nwell", 0, rail + 0.45, WIDTH, vdd_rails[-1] + 0.74)

# bitlines from the top edge
height = vdd_rails[-1] + 0.74
for x, name in ((inp_x, "INP"), (inn_x, "INN")):
    vline("m3", x, bitline_bottom[name], height, 0.2)
    pin("m3", name, x, height - 0.2)

# supply straps at the cell edges
for y in vss_rails:
    stack(vss_x, y)
for y in vdd_rails:
    stack(vdd_x, y)
vline("m3", vss_x, vss_rails[0], vss_rails[-1], 0.3)
vline("m3", vdd_x, vdd_stub_y, vdd_rails[-1], 0.3)
pin("m1", "VSS", 1.0, vss_rails[0])
pin("m1", "VDD", 1.0, vdd_rails[-1])
pin("m2", "PAE", 0.2, pae_y)
pin("m2", "IBIAS", 0.2, ibias_y)
pin("m2", "SAE", 0.2, sae_y)

size = top.dbbox()
print(f"sense_core: {size.width():.2f} x {size.height():.2f} um")
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
