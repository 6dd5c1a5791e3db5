#!/usr/bin/env python3
"""Curves of the datasheet, from the sense, model, offset and preamp runs in one folder (build/plots),
and the enable order from the sense run's waveforms.

Every input is read and checked before anything is drawn, so a missing or
unreadable run leaves the pictures as they were and exits non-zero.
"""

import argparse
import csv
import math
import os
import re
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model as column_model  # noqa: E402
import sense_measure  # noqa: E402
from column_measure import column, crossings, read_table  # noqa: E402

SENSE_CORNERS = ("tt", "ss_cold", "ff_hot")
SPLITS = (0.02, 0.03, 0.05, 0.1, 0.2)
OFFSET_CORNERS = ("tt", "ff_hot")
SAMPLES = 30
PREAMP_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
DROOPS = (0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3)
GAIN_MINIMUM = 2
ENABLE_CORNER = "ss_cold"
ENABLE_SPLIT = 0.05
ENABLE_TRACES = (("v(sae)", "SAE"), (sense_measure.ISO, "ISO"), (sense_measure.SAED, "SAED"),
                 ("v(outp)", "OUTP"), ("v(outn)", "OUTN"))
ENABLE_WINDOW = (-100e-12, 800e-12)
TIMEOUT = 300

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
ECHO = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728", "sf_cold": "#9467bd", "fs_hot": "#ff7f0e"}


class PlotError(Exception):
    pass


# values.csv

def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: unparsed value {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: value {text!r} is not finite")
    return value


def read_values(path):
    """(row, where, value) of every line of a values.csv that signoff sim leaves."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise PlotError(f"{path}: header {header}, expected {','.join(VALUES_HEADER)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
            rows.append((fields[0], fields[1], finite(fields[2], f"{path}:{number}")))
    return rows


def parse_where(where):
    """Corner and set parameters of a place such as 'tt split=0.02'."""
    words = where.split()
    if not words:
        raise PlotError("empty place in values.csv")
    parameters = {}
    for word in words[1:]:
        name, equals, text = word.partition("=")
        if not equals or not name:
            raise PlotError(f"{where!r}: unparsed setting {word!r}")
        parameters[name] = finite(text, where)
    return words[0], parameters


def sweep(rows, row, parameter, corners, points):
    """{corner: [value at each point]} of one row, which must hold exactly that grid once."""
    found = {}
    for name, where, value in rows:
        if name != row:
            continue
        corner, parameters = parse_where(where)
        if set(parameters) != {parameter}:
            raise PlotError(f"{row} at {where!r}: expected {parameter} alone to be set")
        matches = [point for point in points if math.isclose(parameters[parameter], point, abs_tol=1e-9)]
        if corner not in corners or not matches:
            raise PlotError(f"{row} at {where!r}: outside the expected corners and {parameter} values")
        key = (corner, matches[0])
        if key in found:
            raise PlotError(f"{row} at {where!r}: given twice")
        found[key] = value
    missing = [f"{corner} {parameter}={point:g}" for corner in corners for point in points if (corner, point) not in found]
    if missing:
        raise PlotError(f"{row}: missing at {', '.join(missing)}")
    return {corner: [found[(corner, point)] for point in points] for corner in corners}


def single(rows, row, where):
    found = [value for name, place, value in rows if name == row and place == where]
    if len(found) != 1:
        raise PlotError(f"{row} at {where!r}: {len(found)} values, expected 1")
    return found[0]


# logs

def echoed(text, name, where):
    """The one 'name = number' line of a log."""
    found = [match.group(2) for match in map(ECHO.match, text.splitlines()) if match and match.group(1) == name]
    if len(found) != 1:
        raise PlotError(f"{where}: {len(found)} lines of {name}, expected 1")
    return finite(found[0], where)


def read_text(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


# offset

def sample_offsets(run, corner, samples=SAMPLES):
    """offset_mv of every sample at one corner, from each sample's run.log."""
    folder = os.path.join(run, "spec", "offset")
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: missing")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    present = sorted(int(match.group(1)) for match in map(pattern.match, os.listdir(folder)) if match)
    if present != list(range(1, samples + 1)):
        raise PlotError(f"{folder}: {len(present)} samples at {corner}, expected samples 1 to {samples}")
    offsets = []
    for sample in present:
        log = os.path.join(folder, f"{corner}_sample_{sample}", "run.log")
        offsets.append(echoed(read_text(log), "offset_mv", log))
    return offsets


def offset_sigma(rows, corner, offsets):
    """The sigma row of values.csv, which must be the sample sigma of the logs' offsets."""
    reported = single(rows, "offset_sigma", f"{corner}, sigma of {len(offsets)} samples")
    computed = statistics.stdev(offsets)
    if not math.isclose(reported, computed, rel_tol=1e-3):
        raise PlotError(f"offset sigma at {corner}: values.csv gives {reported:.4g} mV, the run logs {computed:.4g} mV")
    return reported


def offset_sets(run, corners=OFFSET_CORNERS, samples=SAMPLES):
    rows = read_values(os.path.join(run, "spec", "values.csv"))
    sets = {}
    for corner in corners:
        offsets = sample_offsets(run, corner, samples)
        sets[corner] = (offsets, offset_sigma(rows, corner, offsets))
    return sets


# model

def enable_waves(run, corner=ENABLE_CORNER, split=ENABLE_SPLIT):
    """The first decision of a sense run around SAE's rise and fall: for each edge, the
    time from the edge and each trace inside the window, and the run's enable figures."""
    path = os.path.join(run, "spec", "sense", f"{corner}_split_{split:g}", "sense.dat")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    try:
        columns = read_table(path)
        time, sae = column(columns, "time"), column(columns, "v(sae)")
        half = max(column(columns, "v(vdd)")) / 2
        traces = {label: column(columns, name) for name, label in ENABLE_TRACES}
        figures = sense_measure.measure(columns)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    rises, falls = crossings(time, sae, half, +1), crossings(time, sae, half, -1)
    if not rises or not falls or falls[0] < rises[0]:
        raise PlotError(f"{path}: no rise and later fall of SAE")
    edges = {}
    for name, edge in (("rise", rises[0]), ("fall", falls[0])):
        inside = [i for i, t in enumerate(time) if ENABLE_WINDOW[0] <= t - edge <= ENABLE_WINDOW[1]]
        edges[name] = ([time[i] - edge for i in inside], {label: [wave[i] for i in inside] for label, wave in traces.items()})
    return edges, figures


def model_delay(text, where):
    """Sense delay that the model's read testbench prints."""
    try:
        return column_model.model_figures(text)["delay_ps"]
    except (ValueError, RuntimeError) as error:
        raise PlotError(f"{where}: {error}") from None


def run_tool(command, where):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise PlotError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise PlotError(f"{where}: ran past {TIMEOUT} s") from None
    if result.returncode != 0:
        raise PlotError(f"{where}: {command[0]} exited with {result.returncode}: {(result.stderr or result.stdout).strip()[-300:]}")
    return result.stdout + result.stderr


def model_curves(run, work, corners=SENSE_CORNERS, splits=SPLITS):
    """Model sense delay at each split, with each corner's parameters from a model bench run."""
    curves = {}
    for corner in corners:
        parameters = os.path.join(run, "spec", "model", corner)
        if not os.path.isfile(os.path.join(parameters, "column_params.svh")):
            raise PlotError(f"{os.path.join(parameters, 'column_params.svh')}: missing")
        os.makedirs(work, exist_ok=True)
        program = os.path.join(work, f"{corner}.vvp")
        try:
            column_model.compile_model(ROOT, parameters, program)
        except (OSError, RuntimeError, subprocess.TimeoutExpired) as error:
            raise PlotError(f"model at {corner}: {error}") from None
        delays = []
        for split in splits:
            where = f"model at {corner}, split {split:g} V"
            log = run_tool(["vvp", "-n", program, f"+split={split}"], where)
            with open(os.path.join(work, f"{corner}_split_{split:g}.log"), "w") as handle:
                handle.write(log)
            delays.append(model_delay(log, where))
        curves[corner] = delays
    return curves


# drawing

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 10, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def figure(plt):
    return plt.subplots(figsize=(6.4, 4.2), dpi=100)


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, format="png", dpi=100)
    plt.close(fig)


def draw_sense(plt, transistors, model, path):
    fig, axes = figure(plt)
    splits = [1e3 * split for split in SPLITS]
    for corner in SENSE_CORNERS:
        colour = COLOURS[corner]
        axes.plot(splits, transistors[corner], "o-", color=colour, label=f"{corner}, extracted")
        axes.plot(splits, model[corner], "x--", color=colour, label=f"{corner}, model")
    axes.set_xscale("log")
    axes.set_xticks(splits)
    axes.set_xticklabels([f"{split:g}" for split in splits])
    axes.minorticks_off()
    axes.set_xlabel("bitline split (mV)")
    axes.set_ylabel("sense delay, slower polarity (ps)")
    axes.legend(ncol=3, fontsize=8, loc="upper right")
    save(plt, fig, path)


def draw_offsets(plt, sets, path):
    fig, axes = figure(plt)
    edges = [-18 + 2 * index for index in range(19)]
    corners = list(sets)
    axes.hist([sets[corner][0] for corner in corners], bins=edges, color=[COLOURS[corner] for corner in corners],
              label=[f"{corner}, sigma {sets[corner][1]:.2f} mV" for corner in corners])
    axes.set_xticks(range(-15, 16, 5))
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel(f"samples of {SAMPLES}")
    axes.legend(loc="upper right")
    save(plt, fig, path)


def draw_gain(plt, gains, path):
    fig, axes = figure(plt)
    droops = [1e3 * droop for droop in DROOPS]
    for corner in PREAMP_CORNERS:
        axes.plot(droops, gains[corner], "o-", color=COLOURS[corner], label=corner)
    axes.axhline(GAIN_MINIMUM, color="black", linestyle=":", linewidth=1)
    axes.set_ylim(GAIN_MINIMUM - 0.2, max(max(gain) for gain in gains.values()) + 0.4)
    axes.set_xlabel("bitline common mode below VDD (mV)")
    axes.set_ylabel("preamplifier gain (V/V)")
    axes.legend(ncol=5, fontsize=8, loc="upper center")
    save(plt, fig, path)


def draw_enable(plt, waves, path):
    edges, figures = waves
    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.6), dpi=100, sharey=True)
    styles = {"SAE": "k-", "ISO": "C0-", "SAED": "C3-", "OUTP": "C2--", "OUTN": "C1--"}
    titles = {"rise": f"SAE rises: ISO {figures['order_rise_ps']:.0f} ps before SAED",
              "fall": f"SAE falls: SAED {figures['order_fall_ps']:.0f} ps before ISO"}
    for axis, name in zip(axes, ("rise", "fall")):
        time, traces = edges[name]
        for label, wave in traces.items():
            axis.plot([1e12 * t for t in time], wave, styles[label], label=label, linewidth=1.2)
        axis.set_title(titles[name], fontsize=9)
        axis.set_xlabel(f"time from SAE {name} (ps)")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8, loc="center right")
    save(plt, fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from the runs in a folder.")
    parser.add_argument("runs", help="folder holding the sense, model, offset and preamp runs")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder of the pictures")
    arguments = parser.parse_args(argv)
    runs = arguments.runs

    try:
        transistors = sweep(read_values(os.path.join(runs, "sense", "spec", "values.csv")),
                            "sense_delay", "split", SENSE_CORNERS, SPLITS)
        model = model_curves(os.path.join(runs, "model"), os.path.join(runs, "model_sweep"))
        offsets = offset_sets(os.path.join(runs, "offset"))
        gains = sweep(read_values(os.path.join(runs, "preamp", "spec", "values.csv")),
                      "preamp_gain_droop", "droop", PREAMP_CORNERS, DROOPS)
        waves = enable_waves(os.path.join(runs, "sense"))
        plt = pyplot()
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # drawn beside the pictures first, so that a failed drawing replaces none of them
    pictures = (("sense_delay_split.png", draw_sense, (transistors, model)),
                ("offset_histogram.png", draw_offsets, (offsets,)),
                ("preamp_gain_cm.png", draw_gain, (gains,)),
                ("enable_order.png", draw_enable, (waves,)))
    try:
        for name, draw, data in pictures:
            draw(plt, *data, os.path.join(arguments.out, name + ".new"))
    except Exception:
        for name, _, _ in pictures:
            if os.path.exists(os.path.join(arguments.out, name + ".new")):
                os.remove(os.path.join(arguments.out, name + ".new"))
        raise
    for name, _, _ in pictures:
        os.replace(os.path.join(arguments.out, name + ".new"), os.path.join(arguments.out, name))
        print(f"{os.path.join(arguments.out, name)}: {os.path.getsize(os.path.join(arguments.out, name)) // 1000} kB")

    for corner in SENSE_CORNERS:
        pairs = ", ".join(f"{1e3 * split:g} mV {extracted:.1f} / {modelled:.1f}"
                          for split, extracted, modelled in zip(SPLITS, transistors[corner], model[corner]))
        print(f"sense delay {corner}, extracted / model (ps): {pairs}")
    for corner, (values, sigma) in offsets.items():
        print(f"offset {corner}: sigma {sigma:.2f} mV, mean {statistics.mean(values):.2f} mV, "
              f"{min(values):.2f} to {max(values):.2f} mV")
    for corner in PREAMP_CORNERS:
        print(f"preamp gain {corner}: " + ", ".join(f"{gain:.3f}" for gain in gains[corner]))
    figures = waves[1]
    print(f"enable order {ENABLE_CORNER}, {1e3 * ENABLE_SPLIT:g} mV: SAE to SAED {figures['enable_ps']:.1f} ps, "
          f"ISO before SAED {figures['order_rise_ps']:.1f} ps, SAED before ISO {figures['order_fall_ps']:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
