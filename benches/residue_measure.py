#!/usr/bin/env python3
"""Figures of the residue bench from the waveforms that its deck writes.

The deck reads words 0, 1 and 2, which hold 1, 0 and 1, one read every three
clocks. When the word line of read k crosses half supply, read k - 1 must have
pulled its low bitline below half supply and left its data on DOUT. The splits
of the preamplifier outputs and of the pair gates at that moment are what the
read before left behind.
"""

import sys

from column_measure import column, crossings, post, value_at

DATA = (1, 0, 1)
PREP, PREN = "v(xdut.xcore.prep)", "v(xdut.xcore.pren)"
PAIRP, PAIRN = "v(xdut.xcore.pairp)", "v(xdut.xcore.pairn)"


def word_line_rises(columns, half):
    time = column(columns, "time")
    rises = []
    for word in range(len(DATA)):
        found = crossings(time, column(columns, f"v(wl{word})"), half, +1)
        if len(found) != 1:
            raise ValueError(f"word line {word} rose {len(found)} times, expected once")
        rises.append(found[0])
    if rises != sorted(rises):
        raise ValueError("word lines did not rise in address order")
    return rises


def measure(columns):
    time = column(columns, "time")
    supply = max(column(columns, "v(vdd)"))
    half = supply / 2
    rises = word_line_rises(columns, half)
    dout = column(columns, "v(dout)")
    bl, blb = column(columns, "v(xdut.bl)"), column(columns, "v(xdut.blb)")
    prep, pren = column(columns, PREP), column(columns, PREN)
    pairp, pairn = column(columns, PAIRP), column(columns, PAIRN)

    preamp, pair = [], []
    for word in range(1, len(DATA)):
        start, edge = rises[word - 1], rises[word]
        bit = DATA[word - 1]

        low = blb if bit else bl
        swing = min(v for t, v in zip(time, low) if start <= t <= edge)
        if swing > half:
            raise ValueError(f"read {word - 1}: the low bitline stayed above half supply ({swing:.3f} V)")
        if (value_at(time, dout, edge) > half) != bool(bit):
            raise ValueError(f"read {word - 1}: DOUT does not hold {bit} when word line {word} rises")

        preamp.append(abs(value_at(time, prep, edge) - value_at(time, pren, edge)))
        pair.append(abs(value_at(time, pairp, edge) - value_at(time, pairn, edge)))

    return {
        "residue_preamp_mv": max(preamp) * 1e3,
        "residue_pair_mv": max(pair) * 1e3,
    }


if __name__ == "__main__":
    sys.exit(post(sys.argv, "residue_measure", "residue.dat", measure))
