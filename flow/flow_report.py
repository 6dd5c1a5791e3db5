#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROUTE_MARKER = "violation type:"
ROUTE_BOX = re.compile(r"\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+$")
ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", re.MULTILINE)
AREA = re.compile(r"^Design area ([\d.]+) um\^2 [\d.]+% utilization\.$", re.MULTILINE)
CELLS = re.compile(r"^cells (\d+)$", re.MULTILINE)
CHECK = re.compile(r"^check (\S+) (\S+)$")
ROLES = {"setup", "output_setup", "hold", "output_hold", "recovery", "removal", "data_check_setup"}
REQUIRED_ROLES = ROLES - {"output_hold", "output_setup"}
PERIOD = re.compile(r"^clock_period (\S+)$", re.MULTILINE)
PORT = re.compile(r"^port_(input|output) (\S+) (max|min) (?:(none)|(\S+)(?: (\S+))?)$")
RESET_PINS = re.compile(r"^reset_assert_pins (\d+)$", re.MULTILINE)
RESET_PIN = re.compile(r"^reset_assert (?:(direct|through_clear) (\S+)|(unreached)) (\S+)$")
BUS = re.compile(r"^(\w+)\[\d+\]$")


class ReportError(ValueError):
    pass


def read(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None


def only(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ReportError(f"{what}: found {len(found)} times, expected once")
    return found[0]


def route_markers(text):
    """Markers in detailed routing's DRC report; each is a 'violation type:' line with its box indented below."""
    markers, boxes = 0, 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith(ROUTE_MARKER):
            if markers != boxes:
                raise ReportError(f"route DRC report line {number}: the marker before it has no box")
            markers += 1
        elif not line[0].isspace() or not markers:
            raise ReportError(f"route DRC report line {number} is neither a marker nor its detail: {line.strip()[:60]}")
        elif line.lstrip().startswith("bbox"):
            if not ROUTE_BOX.match(line):
                raise ReportError(f"route DRC report line {number}: unreadable box: {line.strip()[:60]}")
            boxes += 1
    if markers != boxes:
        raise ReportError(f"route DRC report: {markers} markers but {boxes} boxes")
    return markers


def route_metric(text):
    """The detailed router's own final count, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics: {error}") from None
    count = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"route metrics: no count under {ROUTE_METRIC}")
    return count


def route_violations(report, metrics):
    markers = route_markers(report)
    count = route_metric(metrics)
    if markers != count:
        raise ReportError(f"route DRC report holds {markers} markers, the router counted {count}")
    return markers


def kit_markers(text):
    """Markers of a KLayout report database, by category; every category must be one the deck defines."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError("DRC report: not a KLayout report database with categories and items")
    defined = set()

    def collect(node, prefix):
        for category in node.findall("category"):
            name = (category.findtext("name") or "").strip()
            if not name:
                raise ReportError("DRC report: a category without a name")
            defined.add(prefix + name)
            inner = category.find("categories")
            if inner is not None:
                collect(inner, prefix + name + ".")

    collect(root.find("categories"), "")
    counts = dict.fromkeys(defined, 0)
    for item in root.find("items").findall("item"):
        name = ".".join(part.strip("'") for part in re.findall(r"'[^']*'|[^.]+", (item.findtext("category") or "").strip()))
        if name not in counts:
            raise ReportError(f"DRC report: a marker in category '{name}', which the deck does not define")
        counts[name] += 1
    return counts


def kit_violations(full, without_density):
    """Markers of the kit's deck with its global density rules off, and the density markers of the full run.

    The density rules are the categories that only the full run defines. Every other rule
    must have found as much in both runs.
    """
    everything = kit_markers(full)
    rules = kit_markers(without_density)
    unknown = set(rules) - set(everything)
    if unknown:
        raise ReportError(f"DRC report without density rules defines rules the full run lacks: {sorted(unknown)[:3]}")
    differ = [name for name in rules if rules[name] != everything[name]]
    if differ:
        raise ReportError(f"the two DRC runs disagree on {differ[:3]}")
    density = sum(count for name, count in everything.items() if name not in rules)
    return sum(rules.values()), density


def antenna_nets(text):
    return int(only(ANTENNA_NETS, text, "antenna check's net count"))


def worst_slacks(text):
    """Worst setup and hold slack, in ns, from OpenSTA's report_worst_slack -max and -min."""
    found = {}
    for side, value in SLACK.findall(text):
        if side in found:
            raise ReportError(f"worst slack {side}: reported twice")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"worst slack {side}: unreadable value {value}") from None
        if not math.isfinite(slack):
            raise ReportError(f"worst slack {side} is {value}: no path is constrained")
        found[side] = slack
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"worst slack {side}: not reported")
    return found["max"], found["min"]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: unreadable value {text}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}")
    return value


def check_slacks(text):
    """Worst slack of each kind of check, from the timing script's 'check ROLE SLACK' lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("check "):
            continue
        match = CHECK.match(line)
        if not match:
            raise ReportError(f"unreadable check line: {line[:60]}")
        role, value = match.groups()
        if role not in ROLES:
            raise ReportError(f"check of an unknown kind: {role}")
        if role in found:
            raise ReportError(f"check {role}: reported twice")
        found[role] = number(value, f"check {role}")
    missing = REQUIRED_ROLES - set(found)
    if missing:
        raise ReportError(f"checks not reported: {', '.join(sorted(missing))}")
    return found


def split_slacks(checks):
    """Setup (registers and outputs), hold (registers and outputs), recovery and removal."""
    setup = min(checks[role] for role in ("setup", "output_setup") if role in checks)
    hold = min(checks[role] for role in ("hold", "output_hold") if role in checks)
    return {"setup": setup, "hold": hold, "recovery": checks["recovery"], "removal": checks["removal"]}


def reset_assertion(text):
    """Worst slack from RST_N falling to a clear pin against the next edge, and how many pins
    were reached only through another register's clear. Every clear pin must be reached."""
    count = int(only(RESET_PINS, text, "reset clear pin count"))
    if count < 1:
        raise ReportError("no clear pin is driven by the reset")
    slacks, through = {}, 0
    for line in text.splitlines():
        if not line.startswith("reset_assert "):
            continue
        match = RESET_PIN.match(line)
        if not match:
            raise ReportError(f"unreadable reset line: {line[:60]}")
        route, value, unreached, pin = match.groups()
        if unreached:
            raise ReportError(f"RST_N falling reaches no path to {pin}")
        if pin in slacks:
            raise ReportError(f"reset clear pin {pin}: reported twice")
        slacks[pin] = number(value, f"reset clear pin {pin}")
        through += route == "through_clear"
    if len(slacks) != count:
        raise ReportError(f"{len(slacks)} reset clear pins timed, {count} driven by the reset")
    return min(slacks.values()), through


def port_timing(text):
    """Input setup and hold and clock to output at the ports, in ns from the clock's edge at CLK.

    An input must arrive a setup time before the edge that takes it and hold for a hold
    time after that edge. The arrival that the constraints assume, plus the slack, is the
    latest or earliest it may move. Buses are taken at their worst bit.
    """
    period = number(only(PERIOD, text, "clock period"), "clock period")
    if period <= 0:
        raise ReportError("clock period must be positive")
    found = {}
    for line in text.splitlines():
        if not line.startswith("port_"):
            continue
        match = PORT.match(line)
        if not match:
            raise ReportError(f"unreadable port line: {line[:60]}")
        kind, port, side, none, first, second = match.groups()
        if (kind, port, side) in found:
            raise ReportError(f"port {port} {side}: reported twice")
        if none:
            found[(kind, port, side)] = None
            continue
        if (kind == "input") != (second is not None):
            raise ReportError(f"port {port}: {'slack and arrival' if kind == 'input' else 'one arrival'} expected")
        if kind == "input":
            slack, arrival = number(first, f"port {port} slack"), number(second, f"port {port} arrival")
            found[(kind, port, side)] = period - arrival - slack if side == "max" else arrival - slack
        else:
            found[(kind, port, side)] = number(first, f"port {port} arrival")

    timing = {}
    for (kind, port, side), value in found.items():
        if (kind, port, "min" if side == "max" else "max") not in found:
            raise ReportError(f"port {port}: {'min' if side == 'max' else 'max'} not reported")
        bus = BUS.match(port)
        name = (bus.group(1) if bus else port).lower()
        if kind == "input":
            key = f"input_{'setup' if side == 'max' else 'hold'}_{name}_ns"
            worse = max
        else:
            key = f"clock_to_{name}_{side}_ns"
            worse = max if side == "max" else min
        if value is None:
            if kind == "output" or side == "max":
                raise ReportError(f"port {port}: no {side} path")
            continue
        timing[key] = worse(timing[key], value) if key in timing else value
    if not any(key.startswith("clock_to_") for key in timing) or not any(key.startswith("input_") for key in timing):
        raise ReportError("no port timing reported")
    return timing


def constraints_clean(text, corner):
    if text.strip():
        raise ReportError(f"check_setup at the {corner} corner: {text.strip().splitlines()[0][:80]}")


def layout_size(text):
    return int(only(CELLS, text, "cell count")), float(only(AREA, text, "design area"))


def figures(arguments):
    route = route_violations(read(arguments.route_drc), read(arguments.route_metrics))
    kit, density = kit_violations(read(arguments.kit_drc), read(arguments.kit_drc_no_density))
    layout = read(arguments.layout)
    antennas = antenna_nets(layout)
    cells, area = layout_size(layout)
    result = {"violations": route + kit + antennas}
    logs, details = {}, {}
    for corner in ("slow", "fast"):
        constraints_clean(read(getattr(arguments, f"{corner}_check")), corner)
        logs[corner] = read(getattr(arguments, corner))
        result[f"{corner}_slack_ns"] = min(worst_slacks(logs[corner]))
    for corner in ("slow", "fast"):
        for kind, slack in split_slacks(check_slacks(logs[corner])).items():
            details[f"{corner}_{kind}_ns"] = slack
        details[f"{corner}_reset_assert_ns"], details[f"{corner}_reset_through_clear"] = reset_assertion(logs[corner])
        for name, value in port_timing(logs[corner]).items():
            details[f"{corner}_{name}"] = value
    result.update(details)
    result.update(route_markers=route, drc_markers=kit, antenna_nets=antennas, density_markers=density, cells=cells, area_um2=area)
    return result


def main(argv):
    parser = argparse.ArgumentParser(description="Figures of the sequencer's flow run.")
    for name in ("route-drc", "route-metrics", "kit-drc", "kit-drc-no-density", "layout", "slow", "slow-check", "fast", "fast-check"):
        parser.add_argument(f"--{name}", required=True)
    arguments = parser.parse_args(argv)
    try:
        result = figures(arguments)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
