#!/usr/bin/env python3
"""The kit's antenna deck on one drawn cell, with the violations counted from its report."""

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")


class AntennaError(Exception):
    pass


def read_report(path):
    """Returns the violations, the rules checked and the names of the violated rules."""
    path = Path(path)
    if not path.is_file():
        raise AntennaError(f"no antenna report: {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"cannot read {path}: {error}") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path} is not a KLayout report database")

    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise AntennaError(f"{path} lacks its categories or items section")
    rules = [category.findtext("name", "").strip() for category in categories.findall("category")]
    if not rules or "" in rules:
        raise AntennaError(f"{path} names no rules")

    # the deck quotes the rule name inside an item's category
    violated = []
    for item in items.findall("item"):
        name = item.findtext("category", "").strip().strip("'")
        if name not in rules:
            raise AntennaError(f"{path} holds an item of unknown rule {name!r}")
        violated.append(name)
    return len(violated), len(rules), sorted(set(violated))


def check_exit(returncode, violations):
    # run_drc.py exits 1 on violations as well as on its own errors, so the code
    # must agree with the report
    if returncode == 0 and violations == 0:
        return
    if returncode == 1 and violations > 0:
        return
    raise AntennaError(f"the deck exited {returncode} with {violations} violations in its report")


def run_deck(gds, cell, run_dir):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise AntennaError("PDK_ROOT is not set")
    deck = Path(pdk) / DECK
    if not deck.is_file():
        raise AntennaError(f"no antenna deck at {deck}")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise AntennaError(f"no such file: {gds}")

    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{gds.stem}_{cell}_antenna.lyrdb"
    report.unlink(missing_ok=True)

    # one thread, as every tool here runs
    command = [
        sys.executable, str(deck), f"--path={gds}", f"--topcell={cell}",
        "--antenna_only", f"--run_dir={run_dir}", "--density_thr=1",
    ]
    with (run_dir / "antenna.log").open("w") as log:
        completed = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=run_dir)

    violations, rules, violated = read_report(report)
    check_exit(completed.returncode, violations)
    return violations, rules, violated


def main(arguments):
    if len(arguments) not in (2, 3):
        print("usage: antenna.py GDS CELL [RUN_DIR]", file=sys.stderr)
        return 2
    gds, cell = arguments[:2]
    if len(arguments) == 3:
        run_dir = Path(arguments[2])
    elif os.environ.get("SIGNOFF_DIR"):
        run_dir = Path(os.environ["SIGNOFF_DIR"]) / "antenna"
    else:
        print("antenna: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        violations, rules, violated = run_deck(gds, cell, run_dir)
    except AntennaError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    if violated:
        print(f"antenna: violated rules {', '.join(violated)}", file=sys.stderr)
    print(f"antenna_violations = {violations}")
    print(f"antenna_rules = {rules}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
