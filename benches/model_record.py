#!/usr/bin/env python3
"""Read errors of the model against bitline split, outside CI.

Every read is a column of its own, whose offset parameter is drawn here, with a
fixed seed, from the offset_sigma row at tt of a sign-off run's values.csv. The
columns are compiled once, and each split runs them as its own Icarus process
with its own seed for the data, so every split reads the same offsets. The
Gaussian expectation beside each count is the share of offsets that would turn
the achieved split over.
"""

import argparse
import concurrent.futures
import csv
import math
import os
import random
import subprocess
import sys

from model import echoed

SPLITS_MV = (1, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30)


def offset_sigma(path, corner="tt"):
    """Offset sigma in mV of the offset_sigma row at one corner."""
    found = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") == "offset_sigma" and row.get("where", "").startswith(f"{corner},"):
                try:
                    found.append(float(row["value"]))
                except (TypeError, ValueError):
                    raise ValueError(f"{path}: unparsed offset_sigma value {row.get('value')!r}") from None
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} offset_sigma rows at {corner}, expected 1")
    if not found[0] > 0:
        raise ValueError(f"{path}: offset sigma {found[0]} is not positive")
    return found[0]


def figures(log, names=("achieved_mv", "reads", "errors", "late", "slowest_ps")):
    return echoed(log, names)


def expected_errors(split_mv, sigma_mv, reads):
    """Reads whose offset exceeds the split, against it: reads x Q(split / sigma)."""
    return reads * 0.5 * math.erfc(split_mv / sigma_mv / math.sqrt(2))


def draw_offsets(sigma_mv, reads, seed):
    """Input offsets in volts, one a read, from a seeded normal draw."""
    if reads < 1:
        raise ValueError("at least one read is needed")
    draw = random.Random(seed)
    return [1e-3 * draw.gauss(0.0, sigma_mv) for _ in range(reads)]


def offsets_file(offsets, sigma_mv, seed):
    """READS and OFFSET_NV for the record testbench: the offsets in nV, 32 bits each, read 0 at the right."""
    nanovolts = [round(offset * 1e9) for offset in offsets]
    if any(abs(value) >= 2 ** 31 for value in nanovolts):
        raise ValueError("an offset does not fit 32 bits of nanovolts")
    words = [f"{'-' if value < 0 else ''}32'sd{abs(value)}" for value in reversed(nanovolts)]
    lines = [f"// written by benches/model_record.py: {len(offsets)} offsets, sigma {sigma_mv:.6g} mV, seed {seed}",
             f"localparam int READS = {len(offsets)};",
             f"localparam logic [32 * READS - 1:0] OFFSET_NV = {{"]
    lines += [f"    {', '.join(words[start:start + 8])}{',' if start + 8 < len(words) else ''}" for start in range(0, len(words), 8)]
    lines += ["};"]
    return "\n".join(lines) + "\n"


OFFSET_SEED = 1000


def compile_record(root, params, folder, sigma_mv, reads, seed=OFFSET_SEED):
    """The record testbench with one column a read, each with its own drawn offset."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "record_offsets.svh"), "w") as handle:
        handle.write(offsets_file(draw_offsets(sigma_mv, reads, seed), sigma_mv, seed))
    program = os.path.join(folder, "model_record_tb.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", params, "-I", folder, "-o", program,
                               os.path.join(root, "tb/model_record_tb.sv"), os.path.join(root, "model/column.sv")],
                              capture_output=True, text=True, timeout=7200)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog: {compiled.stderr.strip()}")
    return program


def run_split(program, folder, split_mv, reads, seed):
    result = subprocess.run(["vvp", "-n", program, f"+split_mv={split_mv}", f"+seed={seed}"],
                            capture_output=True, text=True, timeout=7200)
    with open(os.path.join(folder, f"split_{split_mv}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"split {split_mv} mV: vvp exited with {result.returncode}")
    found = figures(result.stdout)
    if found["reads"] != reads:
        raise RuntimeError(f"split {split_mv} mV: {found['reads']:.0f} reads, expected {reads}")
    return found


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--values", required=True, help="values.csv of a run with the offset_sigma row at tt")
    parser.add_argument("--params", required=True, help="folder that holds column_params.svh")
    parser.add_argument("--out", required=True)
    parser.add_argument("--reads", type=int, default=2000)
    parser.add_argument("--jobs", type=int, default=8)
    arguments = parser.parse_args(argv[1:])

    root = os.getcwd()
    try:
        sigma = offset_sigma(arguments.values)
        os.makedirs(arguments.out, exist_ok=True)
        program = compile_record(root, arguments.params, arguments.out, sigma, arguments.reads)
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            runs = {split: pool.submit(run_split, program, arguments.out, split, arguments.reads, 1000 + index)
                    for index, split in enumerate(SPLITS_MV)}
            results = {split: run.result() for split, run in runs.items()}
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"model_record: {error}", file=sys.stderr)
        return 1

    lines = [
        f"Model read errors against bitline split, {arguments.reads} columns read at every split, offset sigma "
        f"{sigma:.3g} mV (offset_sigma at tt in {arguments.values}), parameters from {arguments.params}.",
        "",
        "| Split set (mV) | Split at SAE (mV) | Errors | Error rate | Gaussian expectation | Decided after 1 ns | Slowest decision (ps) |",
        "|---|---|---|---|---|---|---|",
    ]
    for split, result in results.items():
        expectation = expected_errors(result["achieved_mv"], sigma, result["reads"])
        lines.append(f"| {split} | {result['achieved_mv']:.2f} | {result['errors']:.0f} | "
                     f"{result['errors'] / result['reads']:.4f} | {expectation:.1f} | {result['late']:.0f} | "
                     f"{result['slowest_ps']:.1f} |")
    text = "\n".join(lines) + "\n"
    with open(os.path.join(arguments.out, "model-record.md"), "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
