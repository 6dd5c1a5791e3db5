#!/usr/bin/env python3
"""Offset sigma pooled over several draws of mismatch samples at one corner.

Each draw is a run of the offset bench whose values.csv is given. values.csv
holds the offset_sigma row but not each sample's offset, so the offset is read
from the run log of every sample beside it (offset/CORNER_sample_SEED/run.log),
and the draw's sigma from those logs must agree with its offset_sigma row.
The pooled sigma is the sample standard deviation of all offsets about their
common mean, and its 95 % interval comes from the chi-square distribution with
N - 1 degrees of freedom. Draws are named by their first sample.
"""

import argparse
import csv
import math
import os
import re
import statistics
import sys

BENCH = "offset"
FIGURE = "offset_mv"
SIGMA_ROW = "offset_sigma"
HEADER = ["row", "where", "value", "unit", "netlist"]
CONFIDENCE = 0.95
SIGMA_AGREEMENT = 1e-6

SIGMA_WHERE = re.compile(r"^(\S+), sigma of (\d+) samples$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*{FIGURE}\s*=\s*(\S+)\s*$")


# chi-square distribution

def lower_gamma_regularized(shape, x):
    """P(shape, x), by its series below shape + 1 and by the continued fraction of Q above."""
    if shape <= 0:
        raise ValueError("the shape of the gamma function must be positive")
    if x <= 0:
        return 0.0
    scale = math.exp(shape * math.log(x) - x - math.lgamma(shape))
    if x < shape + 1:
        term = total = 1.0 / shape
        denominator = shape
        for _ in range(10000):
            denominator += 1
            term *= x / denominator
            total += term
            if abs(term) < abs(total) * 1e-16:
                return total * scale
        raise ArithmeticError(f"incomplete gamma series did not converge at a = {shape}, x = {x}")

    # modified Lentz
    tiny = 1e-300
    b = x + 1 - shape
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for index in range(1, 10000):
        a = -index * (index - shape)
        b += 2
        d = a * d + b
        d = tiny if abs(d) < tiny else d
        c = b + a / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        step = d * c
        fraction *= step
        if abs(step - 1) < 1e-16:
            return 1.0 - scale * fraction
    raise ArithmeticError(f"incomplete gamma fraction did not converge at a = {shape}, x = {x}")


def chi_square_cdf(x, freedom):
    return lower_gamma_regularized(freedom / 2, x / 2)


def chi_square_quantile(probability, freedom):
    """The x at which the chi-square distribution reaches probability, by bisection."""
    if not 0 < probability < 1 or freedom <= 0:
        raise ValueError(f"no chi-square quantile for p = {probability} with {freedom} degrees of freedom")
    low, high = 0.0, max(1.0, 2.0 * freedom)
    while chi_square_cdf(high, freedom) < probability:
        low, high = high, 2 * high
    for _ in range(200):
        middle = (low + high) / 2
        if chi_square_cdf(middle, freedom) < probability:
            low = middle
        else:
            high = middle
        if high - low <= 1e-13 * high:
            break
    return (low + high) / 2


def sigma_interval(sigma, samples, confidence=CONFIDENCE):
    """Interval of a sample standard deviation of this many samples."""
    freedom = samples - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(freedom / chi_square_quantile(1 - tail, freedom)),
            sigma * math.sqrt(freedom / chi_square_quantile(tail, freedom)))


# runs

def number(text, where):
    if not re.fullmatch(NUMBER, text.strip()) or not math.isfinite(float(text)):
        raise ValueError(f"{where}: {text!r} is not a number")
    return float(text)


def read_values(path):
    """Rows of a values.csv as (row, where, value), every line checked."""
    rows = []
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}: the first line is not {','.join(HEADER)}")
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise ValueError(f"{path}, line {line_number}: {len(fields)} fields, expected {len(HEADER)}")
        rows.append((fields[0], fields[1], number(fields[2], f"{path}, line {line_number}")))
    return rows


def sample_offset(log):
    with open(log) as handle:
        found = [match.group(1) for match in map(FIGURE_LINE.match, handle) if match]
    if len(found) != 1:
        raise ValueError(f"{log}: {len(found)} lines '{FIGURE} = number', expected 1")
    return number(found[0], log)


def read_draw(path, corner):
    """The sample numbers and offsets in mV of one run at one corner."""
    rows = read_values(path)
    sigmas = [(int(match.group(2)), value) for row, where, value in rows
              if row == SIGMA_ROW and (match := SIGMA_WHERE.match(where)) and match.group(1) == corner]
    if len(sigmas) != 1:
        raise ValueError(f"{path}: {len(sigmas)} {SIGMA_ROW} rows at {corner}, expected 1")
    count, sigma = sigmas[0]

    # run folders as signoff names them, one a sample
    runs = os.path.join(os.path.dirname(os.path.abspath(path)), BENCH)
    folder = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    seeds = sorted(int(match.group(1)) for match in map(folder.match, os.listdir(runs)) if match)
    if len(seeds) != count:
        raise ValueError(f"{runs}: {len(seeds)} sample runs at {corner}, but {SIGMA_ROW} counts {count}")
    if count < 2:
        raise ValueError(f"{path}: {count} sample at {corner}, and a sigma needs two or more")
    offsets = [sample_offset(os.path.join(runs, f"{corner}_sample_{seed}", "run.log")) for seed in seeds]
    found = statistics.stdev(offsets)
    if abs(found - sigma) > SIGMA_AGREEMENT * max(abs(sigma), 1e-9):
        raise ValueError(f"{path}: the sample logs give a sigma of {found:.6g} mV, the {SIGMA_ROW} row {sigma:.6g} mV")
    return dict(zip(seeds, offsets))


def pool(draws):
    """Figures of the pooled draws, each draw a mapping of sample number to offset."""
    draws = sorted(draws, key=min)
    seen = set()
    for draw in draws:
        repeated = seen & draw.keys()
        if repeated:
            raise ValueError(f"samples {', '.join(map(str, sorted(repeated)))} stand in more than one draw")
        seen |= draw.keys()
    offsets = [offset for draw in draws for offset in draw.values()]
    sigma = statistics.stdev(offsets)
    low, high = sigma_interval(sigma, len(offsets))
    figures = {"samples": len(offsets), "pooled_sigma_mv": sigma, "pooled_sigma_low_mv": low, "pooled_sigma_high_mv": high}
    for draw in draws:
        figures[f"draw_{min(draw)}_sigma_mv"] = statistics.stdev(draw.values())
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="offset sigma pooled over draws of mismatch samples")
    parser.add_argument("values", nargs="+", help="values.csv of each offset run, its sample run logs beside it")
    parser.add_argument("--corner", default="ff_hot")
    arguments = parser.parse_args(argv[1:])

    try:
        figures = pool([read_draw(path, arguments.corner) for path in arguments.values])
    except (OSError, ValueError, ArithmeticError) as error:
        print(f"offset_pool: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
