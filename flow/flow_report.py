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
    slacks = {}
    for corner in ("slow", "fast"):
        constraints_clean(read(getattr(arguments, f"{corner}_check")), corner)
        slacks[corner] = worst_slacks(read(getattr(arguments, corner)))
        result[f"{corner}_slack_ns"] = min(slacks[corner])
    for corner in ("slow", "fast"):
        result[f"{corner}_setup_ns"], result[f"{corner}_hold_ns"] = slacks[corner]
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
