#!/usr/bin/env python3
"""Figures of the column bench from the waveforms that its deck writes.

The deck runs the 16-word checkerboard (1 in word 0): 16 writes in address order,
then 16 reads in address order, three clock cycles each. Read k is the second
rise of word line k. Its window runs to the next read's word-line rise (the last
one to the end of the run), and DOUT must cross half the supply toward word k's
data inside it. The word line rises after the clock edge that starts cycle 1, so
the first clock rise after it starts cycle 2, at which the sequencer raises SAE.
"""

import math
import os
import sys

WORDS = 16
PRECHARGE_LEAD = 100e-12
ENABLE_PINS = ("i(vpae_pin)", "i(vsae_pin)", "i(vrst_b_pin)", "i(vpre_bs_pin)")


def expected_bit(word):
    return 1 if word % 2 == 0 else 0


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise ValueError(f"{path}: no header line starting with 'time'")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsed line") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: value not finite")
            for name, value in zip(header, values):
                columns[name].append(value)
    if len(columns["time"]) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    return columns


def column(columns, name):
    if name not in columns:
        raise ValueError(f"missing waveform {name}")
    return columns[name]


def crossings(time, wave, level, direction):
    """Times where wave crosses level, rising (+1) or falling (-1), linearly interpolated."""
    found = []
    for i in range(1, len(time)):
        before, after = wave[i - 1] - level, wave[i] - level
        if direction > 0 and before < 0 <= after or direction < 0 and before >= 0 > after:
            found.append(time[i - 1] + (time[i] - time[i - 1]) * before / (before - after))
    return found


def value_at(time, wave, when):
    for i in range(1, len(time)):
        if time[i] >= when:
            span = time[i] - time[i - 1]
            share = (when - time[i - 1]) / span if span > 0 else 1.0
            return wave[i - 1] + share * (wave[i] - wave[i - 1])
    return wave[-1]


def integral(time, wave, start, stop):
    """Trapezoidal integral of wave from start to stop."""
    total = 0.0
    for i in range(1, len(time)):
        left, right = max(time[i - 1], start), min(time[i], stop)
        if right <= left:
            continue
        slope = (wave[i] - wave[i - 1]) / (time[i] - time[i - 1])
        at_left = wave[i - 1] + slope * (left - time[i - 1])
        at_right = wave[i - 1] + slope * (right - time[i - 1])
        total += 0.5 * (at_left + at_right) * (right - left)
    return total


def measure(columns):
    time = column(columns, "time")
    supply = max(column(columns, "v(vdd)"))
    half = supply / 2
    dout = column(columns, "v(dout)")

    read_rise = []
    for word in range(WORDS):
        rises = crossings(time, column(columns, f"v(wl{word})"), half, +1)
        if len(rises) != 2:
            raise ValueError(f"word line {word} rose {len(rises)} times, expected a write and a read")
        read_rise.append(rises[1])
    if read_rise != sorted(read_rise):
        raise ValueError("reads are not in address order")

    clock = crossings(time, column(columns, "v(clk)"), half, +1)
    if len(clock) < 2:
        raise ValueError("the clock rose fewer than twice")
    period = (clock[-1] - clock[0]) / (len(clock) - 1)

    errors = 0
    access = []
    clock_to_dout = []
    missing = []
    for word in range(WORDS):
        start = read_rise[word]
        stop = read_rise[word + 1] if word + 1 < WORDS else time[-1]
        bit = expected_bit(word)
        edges = [t for t in crossings(time, dout, half, +1 if bit else -1) if start <= t < stop]
        if edges:
            access.append(edges[0] - start)
            following = [t for t in clock if t > start]
            if not following or following[0] - start > period:
                raise ValueError(f"read {word}: no clock edge within a period after the word line rose")
            if edges[0] < following[0]:
                raise ValueError(f"read {word}: DOUT crossed before the clock edge that starts cycle 2")
            clock_to_dout.append(edges[0] - following[0])
        else:
            missing.append(word)
        if (value_at(time, dout, stop) > half) != bool(bit):
            errors += 1

    period = (read_rise[-1] - read_rise[0]) / (3 * (WORDS - 1))
    begin, end = read_rise[0] - period, read_rise[-1] + 2 * period
    current = column(columns, "i(vsense)")
    energy = -supply * integral(time, current, begin, end) / WORDS

    # an enable line takes its charge from the supply only while it flows into the pin
    for pin in ENABLE_PINS:
        into = [max(value, 0.0) for value in column(columns, pin)]
        energy += supply * integral(time, into, begin, end) / WORDS

    bl, blb = column(columns, "v(xdut.bl)"), column(columns, "v(xdut.blb)")
    # word-line coupling lifts both bitlines as it rises, so the restore is judged just before
    ahead = [t - PRECHARGE_LEAD for t in read_rise]
    precharge = max(supply - min(value_at(time, bl, t), value_at(time, blb, t)) for t in ahead)
    pairp, pairn = column(columns, "v(xdut.xcore.pairp)"), column(columns, "v(xdut.xcore.pairn)")
    pair = max(abs(value_at(time, pairp, t) - value_at(time, pairn, t)) for t in ahead)

    figures = {"errors": errors}
    if not missing:
        figures["access_ns"] = max(access) * 1e9
        figures["clock_to_dout_ns"] = max(clock_to_dout) * 1e9
    figures["energy_fj"] = energy * 1e15
    figures["precharge_mv"] = precharge * 1e3
    figures["pair_residue_mv"] = pair * 1e3
    return figures, missing


def post(argv, name, data, measure):
    """Entry of a bench's post script: reads the deck's waveforms from the run folder
    (the first argument or SIGNOFF_DIR) and prints the figures, or fails with nothing
    printed."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(read_table(os.path.join(folder, data)))
    except (OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, missing = measure(read_table(os.path.join(folder, "column.dat")))
    except (OSError, ValueError) as error:
        print(f"column_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if missing:
        print(f"column_measure: no DOUT crossing inside the window of read {missing}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
