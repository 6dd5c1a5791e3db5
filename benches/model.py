#!/usr/bin/env python3
"""The bitline parameters come from the cell schematics with the extracted core on
the bitlines, and the preamplifier, bias and latch parameters from the extracted
core. The transistor sense delay and latch input are the sense bench's deck run
once more at each split, and none of their figures feeds a parameter.
"""

import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from column_measure import column, crossings, read_table, value_at  # noqa: E402
import sense_measure  # noqa: E402

SPLIT = 0.05
SIDE_SPLITS = (0.02, 0.2)
LATCH_PROBES = ("v(xcore.prep)", "v(xcore.pren)")
REFERENCE_CURRENT = 10e-6
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
LATCH_POLARITIES = (+1, -1, +1, -1)
LATCH_SPLITS = ("low", "low", "high", "high")
SETTLED_BEFORE_SAE = 50e-12
DECISION_WINDOW = 1.2e-9
SPLIT_START = 0.010
SPLIT_STOP = 0.050
TIMEOUT = 900

ECHO = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


# decks

def subcircuits(netlist_text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.MULTILINE | re.IGNORECASE)}


def inline(path, root, supplied, seen=()):
    """Deck text with its includes typed in, less the cells that the netlist supplies."""
    if path in seen:
        raise ValueError(f"{path} includes itself")
    lines = []
    with open(os.path.join(root, path)) as handle:
        for line in handle:
            match = re.match(r"^\s*\.include\s+\"?([^\s\"]+)\"?", line, re.IGNORECASE)
            if not match:
                lines.append(line.rstrip("\n"))
                continue
            included = match.group(1)
            name = os.path.splitext(os.path.basename(included))[0].lower()
            if included.startswith("cells/") and name in supplied:
                continue
            lines.extend(inline(included, root, supplied, seen + (path,)))
    return lines


def compose(deck, root, header, netlist, parameters=None):
    with open(netlist) as handle:
        supplied = subcircuits(handle.read())
    body = inline(deck, root, supplied)
    title, rest = body[0], body[1:]
    lines = [title, f".include \"{header}\"", f".include \"{netlist}\""]
    for name, value in (parameters or {}).items():
        rest = [re.sub(rf"(\.param\b.*\b{name}\s*=\s*)\S+", rf"\g<1>{value}", line) for line in rest]
    return "\n".join(lines + rest) + "\n"


def sense_deck(text, data, probes=()):
    """Sense deck text that writes its waveforms to the named file, with more nodes saved."""
    lines, found = [], set()
    for line in text.splitlines():
        words = line.split()
        command = words[0].lower() if words else ""
        if command in ("save", "wrdata"):
            if command in found:
                raise ValueError(f"deck has more than one {command} line")
            if any(probe in words for probe in probes):
                raise ValueError(f"{command} line already holds {', '.join(probes)}")
            found.add(command)
            if command == "wrdata":
                if len(words) < 3 or not words[1].endswith(".dat"):
                    raise ValueError(f"unexpected wrdata line: {line.strip()[:60]}")
                words[1] = data
            line = " ".join(words + list(probes))
        lines.append(line)
    missing = {"save", "wrdata"} - found
    if missing:
        raise ValueError(f"deck has no {' or '.join(sorted(missing))} line")
    return "\n".join(lines) + "\n"


def run_deck(text, folder, name):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{name}: ngspice ran past {TIMEOUT} s") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}")
    failed = [line for line in log.splitlines() if FAILURE.search(line)]
    if failed:
        raise RuntimeError(f"{name}: {failed[0].strip()}")
    return log


def echoed(log, names):
    """The figures a deck echoes as 'name = number'; every name must be there once, and finite."""
    found = {}
    for line in log.splitlines():
        match = ECHO.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{match.group(1)}: unparsed value {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{match.group(1)}: value not finite")
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)}: echoed twice")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return found


# bitline

def bitline_figures(columns):
    """Read current, bitline capacitance and write time of cell 0.

    The first word-line pulse reads cell 0, which holds 0, so BL falls. The
    capacitance is the probe's read current times the time that the split
    takes from 10 to 50 mV, over those 40 mV. The second pulse writes 1, and
    the write time runs from the word line to the cell's q node at half supply.
    """
    time = column(columns, "time")
    half = max(column(columns, "v(vdd)")) / 2
    rises = crossings(time, column(columns, "v(wl0)"), half, +1)
    if len(rises) != 2:
        raise ValueError(f"word line rose {len(rises)} times, expected 2")
    read, write = rises

    split = [high - low for high, low in zip(column(columns, "v(xdut.blb)"), column(columns, "v(xdut.bl)"))]
    starts = [t for t in crossings(time, split, SPLIT_START, +1) if t > read]
    stops = [t for t in crossings(time, split, SPLIT_STOP, +1) if t > read]
    if not starts or not stops or stops[0] > write:
        raise ValueError("the read split did not reach 50 mV with BL falling")
    start, stop = starts[0], stops[0]

    probe = column(columns, "i(vprobe_bl)")
    window = [(t, i) for t, i in zip(time, probe) if start <= t <= stop]
    if len(window) < 2:
        raise ValueError("too few samples between 10 and 50 mV of split")
    charge = sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(window, window[1:]))
    current = charge / (window[-1][0] - window[0][0])
    if current <= 0:
        raise ValueError("no read current into the probe cell")
    capacitance = current * (stop - start) / (SPLIT_STOP - SPLIT_START)

    flips = [t for t in crossings(time, column(columns, "v(xdut.xcell0.q)"), half, +1) if t > write]
    if not flips:
        raise ValueError("cell 0 was not written")
    return {"iread": current, "cbl": capacitance, "twrite": flips[0] - write}


# preamplifier

def preamp_figures(figures, temp_c):
    """Tail current, gain, load resistance, slope factor and time constant.

    The preamplifier's split is I_tail R tanh(dV / (2 n kT/q)), so the fully
    steered split gives I_tail R and the small-signal gain gives n.
    """
    itail, gain, steered, bandwidth = (figures[name] for name in ("itail_a", "gain", "steered_v", "bandwidth_hz"))
    if itail <= 0 or gain <= 0 or steered <= 0 or bandwidth <= 0:
        raise ValueError("preamplifier figures must be positive (a swapped input or a dead tail)")
    thermal = BOLTZMANN * (temp_c + 273.15) / CHARGE
    return {
        "itail": itail,
        "gain": gain,
        "rload": steered / itail,
        "slope": steered / (2 * thermal * gain),
        "tau_preamp": 1 / (2 * math.pi * bandwidth),
    }


def preamplified(split, preamp, temp_c):
    thermal = BOLTZMANN * (temp_c + 273.15) / CHARGE
    return preamp["itail"] * preamp["rload"] * math.tanh(split / (2 * preamp["slope"] * thermal))


# sense latch

def latch_points(columns, polarities=LATCH_POLARITIES, labels=LATCH_SPLITS):
    """Latch input, decision delay and output latch delay at each sense enable.

    A positive polarity has BL above BLB, so OUTN must fall first and DOUT rise.
    """
    time = column(columns, "time")
    half = max(column(columns, "v(vdds)")) / 2
    edges = crossings(time, column(columns, "v(sae)"), half, +1)
    if len(edges) != len(polarities):
        raise ValueError(f"sense enable rose {len(edges)} times, expected {len(polarities)}")
    prep, pren = column(columns, "v(xcore.prep)"), column(columns, "v(xcore.pren)")
    points = []
    for edge, polarity, label in zip(edges, polarities, labels):
        start = edge - SETTLED_BEFORE_SAE
        latch_in = value_at(time, prep, start) - value_at(time, pren, start)
        if latch_in * polarity <= 0:
            raise ValueError(f"latch input {latch_in * 1e3:.2f} mV at {edge * 1e9:.3f} ns has the wrong sign")
        falls, holds = ("v(outn)", "v(outp)") if polarity > 0 else ("v(outp)", "v(outn)")
        fall = sense_measure.decision(columns, falls, holds, edge, half, DECISION_WINDOW)
        dout = [t for t in crossings(time, column(columns, "v(dout)"), half, polarity) if fall <= t < edge + DECISION_WINDOW]
        if not dout:
            raise ValueError(f"DOUT did not follow the decision at {edge * 1e9:.3f} ns")
        points.append({"label": label, "latch_in": abs(latch_in), "delay": fall - edge, "output": dout[0] - fall})
    return points


def fit_latch(points, threshold):
    """t0 and tau of t = t0 + tau ln(V_thr / dV) through the slower polarity at each input."""
    slowest = {}
    for point in points:
        label = point["label"]
        if label not in slowest or point["delay"] > slowest[label]["delay"]:
            slowest[label] = point
    if set(slowest) != {"low", "high"}:
        raise ValueError("the fit needs a low and a high latch input")
    low, high = slowest["low"], slowest["high"]
    if not high["latch_in"] > low["latch_in"] > 0:
        raise ValueError("the high latch input is not above the low one")
    if not low["delay"] > high["delay"] > 0:
        raise ValueError("the latch is not faster at the higher input")
    tau = (low["delay"] - high["delay"]) / math.log(high["latch_in"] / low["latch_in"])
    t0 = high["delay"] - tau * math.log(threshold / high["latch_in"])
    return {"t0": t0, "tau_latch": tau, "latch_low": low["latch_in"], "latch_high": high["latch_in"]}


def sense_latch_inputs(columns):
    """PREP - PREN at each of the sense deck's two decisions, BL high and then BLB high, taken
    as the model bench takes every latch input: 50 ps before SAE crosses half supply."""
    time = column(columns, "time")
    half = max(column(columns, "v(vdd)")) / 2
    edges = crossings(time, column(columns, "v(sae)"), half, +1)
    if len(edges) != 2:
        raise ValueError(f"sense enable rose {len(edges)} times in the sense deck, expected 2")
    prep, pren = column(columns, "v(xcore.prep)"), column(columns, "v(xcore.pren)")
    inputs = []
    for edge, polarity in zip(edges, (+1, -1)):
        start = edge - SETTLED_BEFORE_SAE
        split = value_at(time, prep, start) - value_at(time, pren, start)
        if split * polarity <= 0:
            raise ValueError(f"transistor latch input {split * 1e3:.2f} mV at {edge * 1e9:.3f} ns has the wrong sign")
        inputs.append(split)
    return inputs


def latch_input_error(model, transistors):
    """Worst relative error of the model's latch inputs against the transistors', in %."""
    if len(model) != len(transistors) or not model:
        raise ValueError("the model and the transistors must give the same decisions")
    worst = 0.0
    for modelled, measured in zip(model, transistors):
        if modelled * measured <= 0:
            raise ValueError(f"model latch input {modelled * 1e3:.2f} mV against {measured * 1e3:.2f} mV: sign differs")
        worst = max(worst, 100 * abs(modelled - measured) / abs(measured))
    return worst


# model

PARAMETERS = (
    ("SUPPLY", "supply", "V, corner supply"),
    ("TEMP_C", "temp_c", "C, corner temperature"),
    ("IBIAS_NOMINAL", "ibias", "A, reference current of the block decks"),
    ("IREAD", "iread", "A, cell read current, cells schematic, core extracted"),
    ("CBL", "cbl", "F, bitline capacitance, cells schematic, core extracted"),
    ("TWRITE", "twrite", "s, word line to the written cell's q at half supply"),
    ("ITAIL", "itail", "A, preamplifier tail current, extracted core"),
    ("RLOAD", "rload", "ohm, fully steered split over the tail current, extracted core"),
    ("GAIN", "gain", "V/V, preamplifier small-signal gain, extracted core"),
    ("TAU_PREAMP", "tau_preamp", "s, preamplifier time constant from its bandwidth, extracted core"),
    ("T0", "t0", "s, sense latch integration time, extracted core"),
    ("TAU_LATCH", "tau_latch", "s, sense latch regeneration time constant, extracted core"),
    ("TOUT", "tout", "s, output latch from the sense latch output to DOUT, schematic behind the extracted core"),
)


def parameter_file(values, corner):
    lines = [f"// written by benches/model.py from the block simulations at {corner}"]
    for name, key, note in PARAMETERS:
        if key not in values or not math.isfinite(values[key]):
            raise ValueError(f"parameter {name} is missing")
        lines.append(f"localparam real {name} = {values[key]:.6e};  // {note}")
    return "\n".join(lines) + "\n"


def compile_model(root, parameters, program):
    """The model's read testbench with the column_params.svh of the parameters folder."""
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", parameters, "-o", program,
         os.path.join(root, "tb/model_sense_tb.sv"), os.path.join(root, "model/column.sv")],
        capture_output=True, text=True, timeout=TIMEOUT)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog: {compiled.stderr.strip()}")


def model_figures(log):
    """The figures that the read testbench prints, which must have read every word right."""
    figures = echoed(log, ("delay_ps", "dout_ps", "access_ns", "preamp_split_mv", "preamp_split_blb_mv", "errors"))
    if figures["errors"] != 0:
        raise RuntimeError(f"the model read {figures['errors']:.0f} words wrong")
    return figures


def run_model(program, folder, split, name="model_sense_tb"):
    result = subprocess.run(["vvp", "-n", program, f"+split={split}"], capture_output=True, text=True, timeout=TIMEOUT)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode}")
    return model_figures(log)


def error_pct(model, transistors):
    if transistors <= 0:
        raise ValueError("transistor sense delay must be positive")
    return 100 * abs(model - transistors) / transistors


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        supply = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: corner settings missing or unreadable: {error}", file=sys.stderr)
        return 1

    try:
        # bitline, cells schematic
        log = run_deck(compose("benches/model/cell.sp", root, header, netlist), folder, "cell")
        bitline = bitline_figures(read_table(os.path.join(folder, "cell.dat")))

        # preamplifier, extracted core
        log = run_deck(compose("benches/model/preamp.sp", root, header, netlist), folder, "preamp")
        preamp = preamp_figures(echoed(log, ("itail_a", "gain", "steered_v", "bandwidth_hz")), temp_c)

        # sense latch, extracted core driven by its preamplifier
        run_deck(compose("benches/model/latch.sp", root, header, netlist), folder, "latch")
        points = latch_points(read_table(os.path.join(folder, "latch.dat")))
        latch = fit_latch(points, supply / 2)
        target = preamplified(SPLIT, preamp, temp_c)
        if not latch["latch_low"] < target < latch["latch_high"]:
            raise ValueError(f"latch inputs {latch['latch_low'] * 1e3:.1f} and {latch['latch_high'] * 1e3:.1f} mV "
                             f"do not bracket the preamplified split of {target * 1e3:.1f} mV")
        tout = max(point["output"] for point in points)

        values = {"supply": supply, "temp_c": temp_c, "ibias": REFERENCE_CURRENT, "tout": tout}
        values.update(bitline)
        values.update(preamp)
        values.update(latch)
        with open(os.path.join(folder, "column_params.svh"), "w") as handle:
            handle.write(parameter_file(values, corner))

        # the model, then the transistors at the same split, with their latch inputs
        program = os.path.join(folder, "model_sense_tb.vvp")
        compile_model(root, folder, program)
        model = run_model(program, folder, SPLIT)
        deck = compose("benches/sense.sp", root, header, netlist, {"split": SPLIT})
        run_deck(sense_deck(deck, "sense.dat", LATCH_PROBES), folder, "sense")
        columns = read_table(os.path.join(folder, "sense.dat"))
        transistors = sense_measure.measure(columns)
        transistor_inputs = sense_latch_inputs(columns)
        model_inputs = [1e-3 * model["preamp_split_mv"], 1e-3 * model["preamp_split_blb_mv"]]
        input_error = latch_input_error(model_inputs, transistor_inputs)

        # sense delay at a small and a large split
        sides = {}
        for split in SIDE_SPLITS:
            label = f"{1e3 * split:.0f}mv"
            modelled = run_model(program, folder, split, f"model_sense_tb_{label}")
            deck = compose("benches/sense.sp", root, header, netlist, {"split": split})
            run_deck(sense_deck(deck, f"sense_{label}.dat"), folder, f"sense_{label}")
            measured = sense_measure.measure(read_table(os.path.join(folder, f"sense_{label}.dat")))
            sides[label] = (modelled["delay_ps"], measured["delay_ps"], error_pct(modelled["delay_ps"], measured["delay_ps"]))
        delay_error = error_pct(model["delay_ps"], transistors["delay_ps"])
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {
        "error_pct": delay_error,
        "delay_ps": model["delay_ps"],
        "transistor_delay_ps": transistors["delay_ps"],
        "latch_input_error_pct": input_error,
        "latch_input_bl_mv": model_inputs[0] * 1e3,
        "latch_input_blb_mv": -model_inputs[1] * 1e3,
        "transistor_latch_input_bl_mv": transistor_inputs[0] * 1e3,
        "transistor_latch_input_blb_mv": -transistor_inputs[1] * 1e3,
        "dout_ps": model["dout_ps"],
        "access_ns": model["access_ns"],
        "preamp_split_mv": model["preamp_split_mv"],
        "iread_ua": values["iread"] * 1e6,
        "cbl_ff": values["cbl"] * 1e15,
        "twrite_ps": values["twrite"] * 1e12,
        "itail_ua": values["itail"] * 1e6,
        "gain": values["gain"],
        "rload_kohm": values["rload"] * 1e-3,
        "slope_factor": values["slope"],
        "tau_preamp_ps": values["tau_preamp"] * 1e12,
        "t0_ps": values["t0"] * 1e12,
        "tau_latch_ps": values["tau_latch"] * 1e12,
        "latch_low_mv": values["latch_low"] * 1e3,
        "latch_high_mv": values["latch_high"] * 1e3,
        "tout_ps": values["tout"] * 1e12,
    }
    for label, (modelled, measured, error) in sides.items():
        figures[f"error_{label}_pct"] = error
        figures[f"delay_{label}_ps"] = modelled
        figures[f"transistor_delay_{label}_ps"] = measured
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
