#!/usr/bin/env python3
"""Figures of the sense bench from the waveforms that its deck writes.

The deck fires SAE twice with the bitlines floating: first with BL above BLB, so
OUTN must fall, then with BLB above BL, so OUTP must fall. The split sources
stay connected to the bitlines until the gates open, so their levels are the
intended bitline levels.
"""

import os
import sys

from column_measure import column, crossings, read_table, value_at

KICKBACK_WINDOW = 1.0e-9
SAE_EDGE = 50e-12
DECISION_WINDOW = 1.3e-9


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

    return {
        "delay_ps": max(delays) * 1e12,
        "kickback_mv": max(kicks) * 1e3,
        "dout_ps": max(outputs) * 1e12,
        "cm_error_mv": max(cm_errors) * 1e3,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(read_table(os.path.join(folder, "sense.dat")))
    except (OSError, ValueError) as error:
        print(f"sense_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
