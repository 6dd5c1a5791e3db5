"""Sense core layout: bias, bitline isolation, preamplifier and sense latch with
the kit's PCells.

Writes build/gds/sense_core.gds and prints the cell's width and height.
Run as: klayout -zz -r layout/sense_core.py (make gds).
"""
import os

import klayout.db as db

# device sizes per instance: width and length in um, fingers
SIZES = {
    "pair": (1.8, 0.18, 1),
    "load": (1.0, 1.0, 1),
    "tail": (1.5, 1.0, 1),
    "diode": (2.0, 1.0, 1),
    "switch": (2.0, 0.13, 1),
    "equalizer": (0.3, 0.13, 1),
    "latch_tail": (2.0, 0.13, 2),
    "latch_input": (6.0, 0.15, 6),
    "latch_cross": (4.0, 0.2, 4),
    "reset": (0.6, 0.13, 1),
    "antenna": (0.48, 0.48, 1),
    "isolation": (0.3, 0.13, 1),
    "isolation_dummy": (0.15, 0.13, 1),
    "first_sae_n": (0.8, 0.13, 1),
    "first_saed_n": (0.15, 0.13, 1),
    "first_p": (4.0, 0.13, 2),
    "iso_n": (1.2, 0.13, 2),
    "iso_p": (2.4, 0.13, 2),
    "pass_n": (0.6, 0.13, 1),
    "pass_p": (1.2, 0.13, 1),
    "enable_n": (3.2, 0.13, 2),
    "enable_sae_p": (1.6, 0.13, 2),
    "enable_iso_p": (0.3, 0.13, 1),
    "saed_n": (1.5, 0.13, 4),
    "saed_p": (4.0, 0.13, 4),
}

WIDTH = 6.2
# gap between the two rows of a split finger, where the poly of both rows meets
ROW_GAP = 0.36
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
    x1, y1, x2, y2 = (round(value * 200) / 200 for value in (x1, y1, x2, y2))
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(name, x1, x2, y, width):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vline(name, x, y1, y2, width):
    box(name, x - width / 2, y1, x + width / 2, y2)


def route(name, points, width):
    """Straight segments through the points, each extended by half the width so
    that the corners are square."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def pin(metal, text, x, y):
    box(metal + "pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer[metal + "text"]).insert(db.DText(text, x, y))


def contact(x, y, narrow=False):
    """Poly pad with its contact; narrow keeps the metal1 to the contact's width,
    for pads that sit close beside a source or drain column."""
    box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if narrow:
        box("m1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)
    else:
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


def pitch(length, width=1.0):
    # the kit draws fingers under 0.3 um as dog bones with wider contact heads
    return length + (0.44 if width < 0.3 else 0.38)


def span(length, fingers, width=1.0):
    return 0.3 + fingers * pitch(length, width)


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
    step = pitch(length, width)
    offset = 0.22 if width < 0.3 else 0.19
    columns = [x + 0.15 + i * step for i in range(fingers + 1)]
    return columns, [(x + offset, x + offset + length) for x in columns[:-1]]


def double_row(kind, name, fingers, x, y):
    """The same fingers twice, one row above the other, with the gates running on
    across the gap and the columns joined in metal1: each finger is two devices
    of the schematic."""
    width, _ = finger(name)
    columns, gates = mos(kind, name, fingers, x, y)
    mos(kind, name, fingers, x, y + width + ROW_GAP)
    for column in columns:
        vline("m1", column, y + width - 0.1, y + width + ROW_GAP + 0.1, 0.16)
    return columns, gates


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


# supply straps on metal3 at the very edges, as far from the SAED lines as the stacks allow
vss_x = 0.16
vdd_x = WIDTH - 0.16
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
tail_half = finger("tail")[0] / 2
tail_left = c - half / 2 - 0.21 - tail_half
dummy_finger = 0.5
dummy_left = tail_left - 0.56 - dummy_finger
cs_x = tail_left + tail_half - 0.2
# source straps at a fixed metal2 spacing from the drain straps
tail_x = cs_x - 0.5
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
    for x, name in ((tail_left, "tail"), (c - half / 2, "diode"), (mirror(tail_left + tail_half), "tail")):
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
sae_x = 0.97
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

    # reset gates to SAED, sources to the rail
    # The SAED line stops short of the centre so that the common-source lines
    # cross no SAED metal on their way up.
    hline("m2", drain - sign * 0.3, c + sign * (c - sae_x + 0.145), sae_y, 0.3)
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

# latch input pair, A B B A A B in two rows
# Six fingers, each drawn as two rows of the same gate, the pattern the mirror
# of itself with the inputs swapped. Each input has one end finger and a pair
# of inner ones, and each drain one end column and one inner column.
input_w, input_l = finger("latch_input")
island = span(input_l, 6)
input_y = drain_y + 0.69
input_top = input_y + 2 * input_w + ROW_GAP
drains, input_gates = double_row("nmos", "latch_input", 6, c - island / 2, input_y)
sources = drains[1::2]
pattern = "ABBAAB"

# island ends down to their own drain bar, the inner drains cross over in the rows
# Each crossing track has a source strap on one side and the other drain on the
# other, and the straps shield the gate tracks above from both drains. The
# latch inputs see the drains and the tail through a few aF only, which is
# what keeps the systematic offset down.
for x in (drains[0], drains[6]):
    vline("m1", x, drain_y, input_y, 0.16)
# the upper source strap keeps the same distance below the near track as the
# third strap above the far one
source_low = input_y + 0.3
source_high = input_top - 0.14
cross_low = source_low + (source_high - source_low) / 3
cross_high = source_high - (source_high - source_low) / 3
for (x1, x2), y in (((drains[2], drains[6]), cross_low), ((drains[4], drains[0]), cross_high)):
    via1(x1, y)
    via1(x2, y)
    hline("m2", x1, x2, y, 0.2)
for y in (source_low, source_high):
    for x in sources:
        via1(x, y)
    hline("m2", drains[0] - 0.1, drains[6] + 0.1, y, 0.2)

# Every gate is contacted and its metal1 runs up to the far track, so both
# inputs carry the same metal1; A lands on the near track, B on the far one.
# A third source strap above the far track gives B the neighbour that the
# second one gives A.
input_pad = input_top + 0.33
input_near = input_pad + 0.03
input_far = input_near + 0.5
tail_top = input_far + 0.5
pair_pitch = pitch(SIZES["pair"][1])
latch_inputs = {"A": c - 2 * pair_pitch, "B": c + 2 * pair_pitch}
for j, gate in enumerate(input_gates):
    x = middle(gate)
    box("poly", gate[0], input_top, gate[1], input_pad)
    contact(x, input_pad)
    vline("m1", x, input_pad, input_far, 0.26)
    via1(x, input_near if pattern[j] == "A" else input_far)
for j in (0, 5):
    x = middle(input_gates[j])
    vline("m1", x, input_far, input_far + 0.4, 0.26)
    antenna_diode("dantenna", x - 0.24, input_far + 0.335)
hline("m2", middle(input_gates[0]), middle(input_gates[4]), input_near, 0.29)
hline("m2", middle(input_gates[1]), middle(input_gates[5]), input_far, 0.29)
via2(latch_inputs["A"], input_near)
via2(latch_inputs["B"], input_far)
hline("m2", drains[0] - 0.1, drains[6] + 0.1, tail_top, 0.2)

# the tail node climbs on metal3 over the gate tracks, since the gate
# contacts leave no room for metal1 on the centre line
via2(c, source_high)
via2(c, tail_top)

tail_w, tail_l = finger("latch_tail")
tail_y = tail_top + 0.34
tail_columns, tail_gates = mos("nmos", "latch_tail", 2, c - span(tail_l, 2) / 2, tail_y)
stack(c, tail_y + 0.3)
vline("m3", c, source_high, tail_y + 0.3, 0.2)
sae_bar = tail_y + tail_w + 0.35
gate_bar(tail_gates, tail_y + tail_w, sae_bar)

# SAED comes down from the timing chain on two mirrored lines near the cell
# edges, clear of the output crossover on the centre line, and reaches the tail
# gates on poly, which passes far below the metal3 of the common source and the
# latch inputs
hline("poly", sae_x, mirror(sae_x), sae_bar, 0.2)
for x in (sae_x, mirror(sae_x)):
    vline("m3", x, sae_y, sae_bar, 0.2)
    via2(x, sae_y)
    contact(x, sae_bar)
    stack(x, sae_bar)
ptap(sae_bar + 0.6)
for x in (tail_columns[0], tail_columns[2]):
    vline("m1", x, tail_y + tail_w, vss_rails[-1], 0.16)

# cs around the latch to the tail units, joined on metal3 above the SAED poly
rail = vss_rails[-1]
hline("m3", c - 0.6, c + 0.6, rail, 0.3)
for x in (c - 0.6, c + 0.6):
    vline("m3", x, cs_y, rail + 0.15, 0.2)

# preamplifier pair, A B B A over B A A B
# Every finger is split into two rows, so each quarter of the quad holds two
# instances of the schematic's eight a side.
pair_w, pair_l = finger("pair")
pair_h = 2 * pair_w + ROW_GAP
row_span = span(pair_l, 4)
row2 = rail + 1.92
row1 = row2 + pair_h + 0.54
pair_top = row1 + pair_h
columns2, gates2 = double_row("nmos", "pair", 4, c - row_span / 2, row2)
columns1, gates1 = double_row("nmos", "pair", 4, c - row_span / 2, row1)
centres = [middle(gate) for gate in gates1]
prep_x, inp_x, cs_col, inn_x, pren_x = columns1
step = pair_h / 4
straps = (
    (row1 + pair_h / 2 - step, [columns1[0], columns1[4]], pren_x, prep_x, pren_x),
    (row1 + pair_h / 2 + step, [columns1[2]], prep_x, prep_x, cs_col),
    (row2 + pair_h / 2 + step, [columns2[0], columns2[4]], prep_x, prep_x, pren_x),
    (row2 + pair_h / 2 - step, [columns2[2]], pren_x, cs_col, pren_x),
    (row1 + pair_h / 2, [columns1[1], columns1[3]], cs_col, inp_x, inn_x),
    (row2 + pair_h / 2, [columns2[1], columns2[3]], cs_col, inp_x, inn_x),
)
for y, vias, up, x1, x2 in straps:
    hline("m2", x1, x2, y, 0.29)
    for x in vias:
        via1(x, y)
    via2(up, y)
vline("m3", cs_col, rail, row1 + pair_h / 2, 0.2)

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

        # above the quad an outer finger of PAIRP and an inner one of PAIRN
        # run on to their diodes, which stand mirrored under the gate lines in
        # the loads' well
        if direction > 0 and j in (0, 2):
            vline("m1", centres[j], track, pair_top + 2.14, 0.26)
            antenna_diode("dpantenna", (inp_x if j == 0 else inn_x) - 0.24, pair_top + 1.66)
    hline("m2", centres[0], centres[3], far, 0.29)
    hline("m2", min(centres[1], near_x), max(centres[2], near_x), near, 0.29)
    via2(far_x, far)
    via2(near_x, near)
    if direction < 0:
        gate_bottom = {"PAIRP": near, "PAIRN": far}

box("nwell", inp_x - 0.55, pair_top + 1.35, inn_x + 0.55, pair_top + 2.45)
box("psd", inp_x - 0.64, pair_top + 1.48, inn_x + 0.64, pair_top + 2.84)

# pair dummies, every terminal on vss
dummy_span = span(pair_l, 1)
rail = pair_top + 0.33 + 0.99 + 0.62
for x in (c - row_span / 2 - 0.21 - dummy_span, c + row_span / 2 + 0.21):
    for y in (row2, row1):
        _, gates = double_row("nmos", "pair", 1, x, y)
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
sources = []
for x in (prep_x, pren_x):
    left = x < c
    columns, gates = mos("pmos", "load", 1, 0.35 if left else WIDTH - 0.35 - span(load_l, 1), load_y)
    source, drain = columns if left else columns[::-1]
    gate_bar(gates, load_y, load_y - 0.33)
    contact(middle(gates[0]), load_y - 0.33)
    vline("m1", middle(gates[0]), rail, load_y - 0.33, 0.26)
    sources.append(source)
    via1(drain, load_mid)
    via2(x, load_mid)
    box("m2", min(drain, x) - 0.145, load_mid - 0.25, max(drain, x) + 0.145, load_mid + 0.25)
    vline("m3", x, input_near - 0.145, load_mid, 0.2)

# equalizers on the centre line, between the bitline diodes and the well tie
# Each equalizer is one finger in two rows astride the centre line, its left
# column on the P side and its right one on the N side, so that the pair's
# swapped source and drain are drawn as one mirror-symmetric device.
eq_w, eq_l = finger("equalizer")
eq_x = c - span(eq_l, 1) / 2
eq_h = 2 * eq_w + ROW_GAP
eq_y = pair_top + 2.39
eq_in_y = eq_y + eq_h + ROW_GAP
(prep_eq, pren_eq), eq_gates = double_row("pmos", "equalizer", 1, eq_x, eq_y)
double_row("pmos", "equalizer", 1, eq_x, eq_in_y)

# outputs into the loads' drain straps, pair gates into their lines
eq_out_y = load_mid - 0.2
eq_in_mid = eq_in_y + eq_h / 2
for x, load_x, line_x in ((prep_eq, prep_x, inp_x), (pren_eq, pren_x, inn_x)):
    via1(x, eq_out_y)
    hline("m2", x, load_x, eq_out_y, 0.2)
    via1(x, eq_in_mid)
    hline("m2", x, line_x, eq_in_mid, 0.29)
    via2(line_x, eq_in_mid)

# PRE_B across the whole width above the equalizers, contacted on the centre line
eq_top = eq_in_y + eq_h
pre_y = eq_top + 0.33
gate_bar(eq_gates, eq_top, pre_y)
contact(c, pre_y)
via1(c, pre_y, narrow=True)
hline("m1", c - 0.2, c + 0.2, pre_y, 0.26)
hline("m2", 0, WIDTH, pre_y, 0.2)
box("psd", inp_x - 0.64, eq_y - 0.3, inn_x + 0.64, eq_top + 0.3)

ntap(max(load_y + load_w + 1.24, pre_y + 0.8))
for x in sources:
    vline("m1", x, load_y, vdd_rails[-1], 0.16)
box("nwell", 0, rail + 0.45, WIDTH, vdd_rails[-1] + 0.74)

# timing chain of the isolation switches
# The SAED driver stands on the centre line, with the NOR that makes first on
# its left and the NAND that makes enable_b on its right. Above the substrate
# tie the pass gate that makes ISOB stands on the left and the ISO inverter on
# the right. SAE crosses both pair gate lines once, straight, and first crosses
# in metal1 under the VDD plate.
y0 = vdd_rails[-1]
p1 = y0 + 0.85
p1_top = p1 + finger("first_p")[0]
saed_y = p1_top + 0.335
join_y = saed_y + 0.47
upper_y = join_y + 0.44
n1 = upper_y + 0.33
n1_top = n1 + finger("enable_n")[0]
ptap(n1_top + 0.55)
chain_tie = vss_rails[-1]
n2 = chain_tie + 0.55
n2_top = n2 + finger("pass_n")[0]
tie_low = n2_top + 0.33
first_y = tie_low + 0.5
tie_high = first_y + 0.47
p2 = tie_high + 0.33
p2_top = p2 + finger("pass_p")[0]
box("nwell", 0, y0, WIDTH, p1_top + 0.5)


def poly_between(gates, low, high):
    for x1, x2 in gates:
        box("poly", x1, low, x2, high)


# first = nor(sae, saed): series pmos, sae next to VDD and saed next to first
nor_x = 0.31
(nor_vdd, _, nor_first), nor_gates = mos("pmos", "first_p", 2, nor_x, p1)
(nor_vss, first_x), _ = mos("nmos", "first_sae_n", 1, nor_x, n1)
(_, nor_vss2), saed_gate = mos("nmos", "first_saed_n", 1, nor_x + pitch(finger("first_sae_n")[1]), n1)
poly_between([nor_gates[0]], p1, n1)
# the saed gates of the two rows sit 0.03 um apart, so they join on a wider bar
poly_between([nor_gates[1]], p1, n1 - 0.18)
box("poly", nor_gates[1][0], p1 + finger("first_p")[0] + 0.18, saed_gate[0][1], n1 - 0.1)
vline("m1", nor_vdd, y0, p1, 0.16)
for x in (nor_vss, nor_vss2):
    vline("m1", x, n1, chain_tie, 0.16)
route("m1", [(nor_first, p1), (nor_first, join_y), (first_x, join_y), (first_x, n1)], 0.16)
contact(middle(nor_gates[0]), saed_y)
sae_lane = middle(nor_gates[0]) - 0.095
via1(sae_lane, saed_y)
saed_contact = saed_gate[0][1] + 0.05
contact(saed_contact, upper_y)

# first leaves upwards between the nor's VSS columns
first_lane = first_x + 0.16
first_low = n1 + finger("first_sae_n")[0] + 0.2
route("m1", [(first_x, n1), (first_x, first_low), (first_lane, first_low)], 0.16)
via1(first_lane, first_low, narrow=True)

# saed driver, four fingers astride the centre line
_, saed_l = finger("saed_p")
# the pmos stands at the top of the row, so the gates and the SAED columns stay short
drv_y = p1_top - finger("saed_p")[0]
drv_columns, drv_gates = mos("pmos", "saed_p", 4, c - span(saed_l, 4) / 2, drv_y)
mos("nmos", "saed_n", 4, c - span(saed_l, 4) / 2, n1)
poly_between(drv_gates, drv_y, n1)
for x in drv_columns[0::2]:
    vline("m1", x, y0, drv_y, 0.16)
    vline("m1", x, n1, chain_tie, 0.16)
for x in drv_columns[1::2]:
    vline("m1", x, drv_y, n1, 0.16)

# saed out to both lines and back to the nor
# The two stacks stand mirrored just outside the VDD plate.
saed_stack = 1.9
hline("m1", saed_stack, mirror(saed_stack), saed_y, 0.16)
for x in (saed_stack, mirror(saed_stack)):
    stack(x, saed_y)
route("m1", [(saed_stack, saed_y), (saed_stack, upper_y), (saed_contact, upper_y)], 0.16)

# enable_b = nand(sae, iso), iso next to the output in the nmos stack
# The sae pmos is two fingers about enable_b, which keeps that node's drain
# small, and its second gate reaches the first on a bar below the device,
# because the nand's iso gate takes the straight way up. The iso pmos stands
# above it with its gate clear of that second gate's end, and both sit at the
# top of the row to keep enable_b short.
nand_x = 4.51
(nand_vss, _, nand_out), nand_gates = mos("nmos", "enable_n", 2, nand_x, n1)
sae_p_w, _ = finger("enable_sae_p")
iso_p_y = p1_top - finger("enable_iso_p")[0]
sae_p_y = iso_p_y - 0.54 - sae_p_w
(nand_vdd, nand_eb, nand_vdd3), sae_p_gates = mos("pmos", "enable_sae_p", 2, nand_x, sae_p_y)
poly_between(sae_p_gates, sae_p_y - 0.32, sae_p_y)
box("poly", sae_p_gates[0][0], sae_p_y - 0.32, sae_p_gates[1][1], sae_p_y - 0.14)
iso_p_x = nand_x + 0.54
(nand_eb2, nand_vdd2), iso_p_gate = mos("pmos", "enable_iso_p", 1, iso_p_x, iso_p_y)
box("poly", nand_gates[0][0], sae_p_y, nand_gates[0][1], n1)
poly_between(iso_p_gate, iso_p_y, n1 - 0.18)
box("poly", nand_gates[1][0], iso_p_y + finger("enable_iso_p")[0] + 0.18, iso_p_gate[0][1], n1 - 0.17)
vline("m1", nand_vdd, y0, sae_p_y, 0.16)
vline("m1", nand_vdd3, y0, sae_p_y, 0.16)
vline("m1", nand_vdd2, y0, iso_p_y, 0.16)
vline("m1", nand_vss, n1, chain_tie, 0.16)
box("m1", nand_eb - 0.08, sae_p_y, nand_eb2 + 0.08, iso_p_y)
enable_pad = mirror(saed_stack)
box("poly", drv_gates[0][0], join_y - 0.1, enable_pad, join_y + 0.1)
contact(enable_pad, join_y)
route("m1", [(nand_eb2, iso_p_y), (nand_eb2, join_y), (enable_pad, join_y)], 0.16)
route("m1", [(nand_eb2, join_y), (nand_out, join_y), (nand_out, n1)], 0.16)
nand_sae = middle(nand_gates[0])
contact(nand_sae, upper_y)
via1(nand_sae, upper_y, narrow=True)
box("m1", nand_vss - 0.06, upper_y - 0.13, nand_sae + 0.13, upper_y + 0.13)
nand_iso = nand_gates[1][1] + 0.09
box("poly", nand_gates[1][0], saed_y - 0.15, nand_iso + 0.15, saed_y + 0.15)
contact(nand_iso, saed_y, narrow=True)
via1(nand_iso, saed_y, narrow=True)
box("m1", nand_iso - 0.105, saed_y - 0.145, nand_iso + 0.32, saed_y + 0.145)

# pass gate: its gates tie to the rails, so its two devices share no gate
pass_x = 0.98
(pass_first, pass_isob), pass_gates = mos("nmos", "pass_n", 1, pass_x, n2)
mos("pmos", "pass_p", 1, pass_x, p2)
pass_gate = middle(pass_gates[0])
box("poly", pass_gates[0][0], n2_top, pass_gates[0][1], tie_low)
box("poly", pass_gates[0][0], tie_high, pass_gates[0][1], p2)
contact(pass_gate, tie_low, narrow=True)
contact(pass_gate, tie_high, narrow=True)
vdd_tap = 2.4
hline("m1", pass_gate, vdd_tap, tie_low, 0.16)
via1(vdd_tap, tie_low)
hline("m1", vss_x, pass_gate, tie_high, 0.16)
stack(vss_x, tie_high)
vline("m1", vss_x, chain_tie, tie_high, 0.16)
for x in (pass_first, pass_isob):
    via1(x, n2 + finger("pass_n")[0] / 2)
    via1(x, p2 + finger("pass_p")[0] / 2)
vline("m2", first_lane, first_low, p2 + finger("pass_p")[0] / 2, 0.2)

# ISO inverter
# the outer columns are VSS in the nmos and VDD in the pmos
(iso_left, iso_out, iso_right), iso_gates = mos("nmos", "iso_n", 2, nand_x, n2)
mos("pmos", "iso_p", 2, nand_x, p2)
poly_between(iso_gates, n2, p2)
for x in (iso_left, iso_right):
    vline("m1", x, chain_tie, n2, 0.16)
iso_vdd_y = p2_top + 0.3
vline("m1", iso_left, p2_top, iso_vdd_y, 0.16)
box("m1", iso_left - 0.08, iso_vdd_y - 0.08, vdd_x, iso_vdd_y + 0.08)
box("m1", iso_right - 0.08, p2_top - 0.1, vdd_x, iso_vdd_y + 0.08)
stack(vdd_x, iso_vdd_y)
iso_pad = 4.35
box("poly", iso_pad, first_y - 0.1, iso_gates[1][1], first_y + 0.1)
contact(iso_pad, first_y)
iso_low = n2 + finger("iso_n")[0] / 2
via1(iso_out, iso_low)
via1(iso_out, p2 + finger("iso_p")[0] / 2)

# first across the centre line in metal1 under the plate
# The lane runs on past the ISO inverter's contact to the mirror of its left
# end, because first falls while the switches still conduct.
via1(first_lane, first_y)
hline("m1", first_lane, mirror(first_lane), first_y, 0.16)

# SAE from the left edge straight across to the nand, over the driver
route("m2", [(sae_lane, saed_y), (sae_lane, upper_y)], 0.2)
hline("m2", 0, nand_sae, upper_y, 0.2)
sae_pin_y = upper_y

# ISO down to the nand
iso_lane = nand_iso
hline("m2", iso_out, iso_lane + 0.1, iso_low, 0.29)
vline("m2", iso_lane, saed_y, iso_low, 0.2)

# isolation switches, each a column of dummy, switch and dummy on one diffusion
# The kit's devices stand on their side with their contact heads overlapping, so
# that the bitline dummy shares its inner head with the switch's bitline side
# and the gate-side dummy its head with the switch's other side. The three
# gate lines run straight across both columns, so both switches and all four
# dummies hang on the same ISO and ISOB poly, with mirrored pads at both ends.
column_y = p2_top + 0.3
columns = {"PAIRP": inp_x, "PAIRN": inn_x}
dummy_w, dummy_l = finger("isolation_dummy")
switch_w, switch_l = finger("isolation")
gate_side = column_y + 0.15
gate_shared = column_y + 0.72
line_shared = column_y + 1.23
line_side = column_y + 1.8
levels = {"dummy": column_y + 0.435, "switch": column_y + 0.975, "bitline_dummy": column_y + 1.515}
for x in columns.values():
    dummy = {"w": um(dummy_w), "l": um(dummy_l), "ng": "1"}
    switch = {"w": um(switch_w), "l": um(switch_l), "ng": "1"}
    place("pmos", dummy, x + 0.15, column_y, 90)
    place("pmos", switch, x + 0.15, column_y + 0.57, 90)
    place("pmos", dummy, x + 0.15, column_y + 1.08, 90)
    for y1_, y2_ in ((gate_side, gate_shared), (line_shared, line_side)):
        via1(x, y1_)
        via1(x, y2_)
        vline("m2", x, y1_, y2_, 0.2)
for y in levels.values():
    hline("poly", inp_x, inn_x, y, 0.13)
iso_x = inp_x - 0.54
isob_x = inp_x - 1.09
for sign in (-1, 1):
    pad_x = c + sign * (c - iso_x)
    joint_x = c + sign * (c - isob_x)
    hline("poly", pad_x, inp_x if sign < 0 else inn_x, levels["switch"], 0.13)
    contact(pad_x, levels["switch"])
    via1(pad_x, levels["switch"])
    for name in ("dummy", "bitline_dummy"):
        hline("poly", joint_x - sign * 0.1, inp_x if sign < 0 else inn_x, levels[name], 0.13)
    route("poly", [(joint_x, levels["dummy"]), (joint_x, levels["bitline_dummy"])], 0.2)
    contact(joint_x, levels["dummy"])

# ISO up to the right-hand pad, ISOB up to the left-hand joint
# ISO is driven from the right and ISOB from the left, and each takes a
# mirrored stub on the other side down to the top of the chain, so that both
# pair gate lines see the same ISO and ISOB wiring where the switches release
# their charge.
route("m2", [(iso_out, iso_low), (iso_out, levels["switch"]), (mirror(iso_x), levels["switch"])], 0.2)
route("m2", [(mirror(iso_out), p2_top), (mirror(iso_out), levels["switch"]), (iso_x, levels["switch"])], 0.2)
vline("m2", pass_isob, n2 + finger("pass_n")[0] / 2, levels["dummy"], 0.2)
vline("m2", mirror(pass_isob), p2_top, levels["dummy"], 0.2)
for x in (pass_isob, mirror(pass_isob)):
    via1(x, levels["dummy"])
hline("m1", isob_x, pass_isob, levels["dummy"], 0.26)
hline("m1", mirror(pass_isob), mirror(isob_x), levels["dummy"], 0.26)
top_rail = column_y + 2.9
ntap(top_rail)
box("psd", 0.6, p2 - 0.3, WIDTH - 0.6, column_y + 2.05)
box("nwell", 0, p2 - 0.5, WIDTH, vdd_rails[-1] + 0.74)

# SAED up both sides to the driver's stacks
# Through the latch the lines keep midway between the supply straps and the
# latch's drain risers, and above it midway between the straps and the
# preamplifier's output risers.
line_x = 1.15
for sign in (-1, 1):
    route("m3", [(c + sign * (c - sae_x), sae_bar), (c + sign * (c - line_x), sae_bar),
                 (c + sign * (c - line_x), saed_y), (c + sign * (c - saed_stack), saed_y)], 0.2)

# a VDD metal2 plate under the pair gate lines through the chain band, so that
# no chain node sees them from below or beside
# The plate stops short of the driver, whose nodes switch only once the
# switches are open, and takes VDD from the ISO inverter's source column.
plate_x = 2.0
box("m2", plate_x, n1 + 0.05, mirror(plate_x), column_y - 0.21)
box("m2", mirror(plate_x), p2 + 0.2, iso_left + 0.145, p2 + 0.6)
via1(iso_left, p2 + 0.4)

# metal3 shields beside the pair gate lines through the chain band, the left
# one on VSS and the right one on VDD through the edge straps
# Chain nodes beside the plate's edges still reached the pair gate lines over
# it, ISO on one side and ISOB on the other, which gave about 0.3 mV of
# systematic offset.
shield_x = 1.9
shield_low = saed_y + 0.4
for sign, strap in ((-1, vss_x), (1, vdd_x)):
    x = c + sign * (c - shield_x)
    vline("m3", x, shield_low, column_y - 0.2, 0.2)
    hline("m3", strap, x, shield_low + 0.1, 0.2)

# pair gate lines from the quad up to the switch columns, bitlines from the top edge
height = vdd_rails[-1] + 0.74
for name, x in columns.items():
    via2(x, gate_side)
    vline("m3", x, gate_bottom[name], gate_side, 0.2)
for name, x in (("INP", inp_x), ("INN", inn_x)):
    via2(x, line_side)
    vline("m3", x, line_side, height, 0.2)
    pin("m3", name, x, height - 0.2)

# supply straps at the cell edges
# the chain's tie reaches the strap through the pass gate's tie above it
for y in vss_rails:
    if y != chain_tie:
        stack(vss_x, y)
for y in vdd_rails:
    stack(vdd_x, y)
vline("m3", vss_x, vss_rails[0], tie_high, 0.2)
vline("m3", vdd_x, vdd_stub_y, vdd_rails[-1], 0.2)
pin("m1", "VSS", 1.0, vss_rails[0])
pin("m1", "VDD", 1.0, vdd_rails[-1])
pin("m2", "PAE", 0.2, pae_y)
pin("m2", "IBIAS", 0.2, ibias_y)
pin("m2", "SAE", 0.2, sae_pin_y)
pin("m2", "PRE_B", 0.2, pre_y)

size = top.dbbox()
print(f"sense_core: {size.width():.2f} x {size.height():.2f} um")
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
