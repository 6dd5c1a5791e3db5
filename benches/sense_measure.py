#!/usr/bin/env python3
"""Figures of the sense bench from the waveforms that its deck writes.

The deck fires SAE twice with the bitlines floating: first with BL above BLB, so
OUTN must fall, then with BLB above BL, so OUTP must fall. The split sources
stay connected to the bitlines until the gates open, so their levels are the
intended bitline levels. ISO is the isolation switches' gate and SAED the
latch enable, both inside the core.
"""

import sys

from column_measure import column, crossings, post, value_at

KICKBACK_WINDOW = 1.0e-9
SAE_EDGE = 50e-12
DECISION_WINDOW = 1.3e-9
ENABLE_WINDOW = 1.0e-9
ISO = "v(xcore.iso)"
SAED = "v(xcore.saed)"


def decision(columns, falls, holds, edge, level, window=DECISION_WINDOW):
    """Time at which the output that must fall crosses level within the window after
    sense enable; the other output crossing first is a wrong decision."""
    time = column(columns, "time")
    fall = [t for t in crossings(time, column(columns, falls), level, -1) if edge <= t < edge + window]
    wrong = [t for t in crossings(time, column(columns, holds), level, -1) if edge <= t < edge + window]
    if not fall:
        raise ValueError(f"{falls} did not fall within {window * 1e9:.1f} ns of sense enable at {edge * 1e9:.3f} ns")
    if wrong and wrong[0] < fall[0]:
        raise ValueError(f"wrong decision at {edge * 1e9:.3f} ns: {holds} fell first")
    return fall[0]


def first_after(time, wave, level, direction, edge, window=ENABLE_WINDOW, name="wave"):
    found = [t for t in crossings(time, wave, level, direction) if edge <= t < edge + window]
    if not found:
        sense = "rose" if direction > 0 else "fell"
        raise ValueError(f"{name} did not cross half supply within {window * 1e9:.1f} ns after SAE {sense} at {edge * 1e9:.3f} ns")
    return found[0]


def enable_order(columns, half):
    """SAE to SAED on each rise, and the margins by which the switches open before
    the latch fires (ISO before SAED on the rise) and the latch resets before they
    reconnect (SAED before ISO on the fall); a reversed order gives a negative margin."""
    time = column(columns, "time")
    sae, iso, saed = column(columns, "v(sae)"), column(columns, ISO), column(columns, SAED)
    rises, falls = crossings(time, sae, half, +1), crossings(time, sae, half, -1)
    if len(falls) != len(rises):
        raise ValueError(f"sense enable rose {len(rises)} times and fell {len(falls)} times")
    enable, rise_margin, fall_margin = [], [], []
    for edge in rises:
        saed_rise = first_after(time, saed, half, +1, edge, name="SAED")
        enable.append(saed_rise - edge)
        rise_margin.append(saed_rise - first_after(time, iso, half, +1, edge, name="ISO"))
    for edge in falls:
        saed_fall = first_after(time, saed, half, -1, edge, name="SAED")
        fall_margin.append(first_after(time, iso, half, -1, edge, name="ISO") - saed_fall)
    return max(enable), min(rise_margin), min(fall_margin)


def measure(columns):
    time = column(columns, "time")
    supply = max(column(columns, "v(vdd)"))
    half = supply / 2
    sense = crossings(time, column(columns, "v(sae)"), half, +1)
    if len(sense) != 2:
        raise ValueError(f"sense enable rose {len(sense)} times, expected 2")

    delays, outputs, kicks, cm_errors = [], [], [], []
    for edge, (falls, holds, dout_bit) in zip(sense, (("v(outn)", "v(outp)", 1), ("v(outp)", "v(outn)", 0))):
        delays.append(decision(columns, falls, holds, edge, half) - edge)

        dout = crossings(time, column(columns, "v(dout)"), half, +1 if dout_bit else -1)
        dout = [t for t in dout if edge <= t < edge + DECISION_WINDOW]
        if not dout:
            raise ValueError(f"DOUT did not go to {dout_bit} after sense enable at {edge * 1e9:.3f} ns")
        outputs.append(dout[0] - edge)

        start = edge - SAE_EDGE
        levels, intended = [], []
        for line, source in (("v(bl)", "v(bl_source)"), ("v(blb)", "v(blb_source)")):
            wave = column(columns, line)
            before = value_at(time, wave, start)
            inside = [v for t, v in zip(time, wave) if start <= t <= start + KICKBACK_WINDOW]
            kicks.append(max(abs(v - before) for v in inside))
            levels.append(before)
            intended.append(value_at(time, column(columns, source), start))

        # common mode as sense enable starts to rise, against the sources'
        cm_errors.append(abs(sum(levels) - sum(intended)) / 2)

    enable, rise_margin, fall_margin = enable_order(columns, half)
    return {
        "delay_ps": max(delays) * 1e12,
        "kickback_mv": max(kicks) * 1e3,
        "dout_ps": max(outputs) * 1e12,
        "cm_error_mv": max(cm_errors) * 1e3,
        "enable_ps": enable * 1e12,
        "order_rise_ps": rise_margin * 1e12,
        "order_fall_ps": fall_margin * 1e12,
    }


if __name__ == "__main__":
    sys.exit(post(sys.argv, "sense_measure", "sense.dat", measure))
