import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402

ROUTE_REPORT = """violation type: Metal Spacing
\tsrcs: net:_065_
\tbbox = (50.2950, 58.1050) - (50.5000, 58.2800) on Layer Metal2
violation type: Short
\tsrcs: net:_065_ net:_070_
\tbbox = (50.3000, 58.1050) - (50.5000, 58.2800) on Layer Metal3
"""

LAYOUT_LOG = """[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
Design area 3975 um^2 60% utilization.
cells 180
"""


def database(categories, markers):
    """A KLayout report database that defines the categories and holds one item per marker."""
    defined = "".join(f"<category><name>{name}</name><description/><categories/></category>" for name in categories)
    items = "".join(f"<item><category>'{name}'</category><cell>sequencer</cell><values/></item>" for name in markers)
    return f'<?xml version="1.0"?><report-database><categories>{defined}</categories><cells/><items>{items}</items></report-database>'


FULL_DRC = database(["M1.b", "AFil.g/g1", "M1.j/k"], ["M1.b", "AFil.g/g1", "M1.j/k"])
RULES_DRC = database(["M1.b"], ["M1.b"])


def write_run(folder, slow="worst slack max -0.3320\nworst slack min 0.3429\n", fast="worst slack max 0.2803\nworst slack min 0.1530\n"):
    files = {
        "route_drc": ROUTE_REPORT,
        "route_metrics": '{"detailedroute__route__drc_errors": 2}',
        "kit_drc": FULL_DRC,
        "kit_drc_no_density": RULES_DRC,
        "layout": LAYOUT_LOG,
        "slow": slow,
        "slow_check": "",
        "fast": fast,
        "fast_check": "",
    }
    arguments = []
    for name, text in files.items():
        path = folder / name
        path.write_text(text)
        arguments += ["--" + name.replace("_", "-"), str(path)]
    return arguments


def run(arguments, capsys):
    status = flow_report.main(arguments)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return status, printed


def test_known_run(tmp_path, capsys):
    status, printed = run(write_run(tmp_path), capsys)
    assert status == 0
    # two routing markers, one kit rule and one antenna net; the two density markers stand apart
    assert printed["violations"] == "4"
    assert printed["density_markers"] == "2"
    assert float(printed["slow_slack_ns"]) == pytest.approx(-0.332, abs=1e-6)
    assert float(printed["fast_slack_ns"]) == pytest.approx(0.153, abs=1e-6)
    assert float(printed["slow_hold_ns"]) == pytest.approx(0.3429, abs=1e-6)
    assert printed["cells"] == "180"
    assert float(printed["area_um2"]) == pytest.approx(3975)


@pytest.mark.parametrize("setup, hold", [(-0.12, 0.05), (0.05, -0.12), (0.3, 0.07), (0.07, 0.3)])
def test_worse_of_setup_and_hold_in_either_order(tmp_path, capsys, setup, hold):
    report = f"worst slack max {setup}\nworst slack min {hold}\n"
    status, printed = run(write_run(tmp_path, slow=report, fast=report), capsys)
    assert status == 0
    for corner in ("slow", "fast"):
        assert float(printed[f"{corner}_slack_ns"]) == pytest.approx(min(setup, hold), abs=1e-6)
        assert float(printed[f"{corner}_setup_ns"]) == pytest.approx(setup, abs=1e-6)
        assert float(printed[f"{corner}_hold_ns"]) == pytest.approx(hold, abs=1e-6)


@pytest.mark.parametrize("report", [
    "",
    "worst slack max 0.2\n",
    "worst slack min 0.2\n",
    "worst slack max INF\nworst slack min INF\n",
    "worst slack max 0.2\nworst slack max 0.1\nworst slack min 0.3\n",
    "worst slack max 0,2\nworst slack min 0.3\n",
])
def test_missing_or_garbled_slack_fails(report):
    with pytest.raises(ReportError):
        flow_report.worst_slacks(report)


def test_route_markers():
    assert flow_report.route_markers(ROUTE_REPORT) == 2
    assert flow_report.route_markers("") == 0
    assert flow_report.route_violations(ROUTE_REPORT, '{"detailedroute__route__drc_errors": 2}') == 2


@pytest.mark.parametrize("report", [
    "violation: Short\n",
    "violation type: Short\n\tsrcs: net:a\n",
    "violation type: Short\n\tbbox = (1, 2) - (3\n",
    "\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer Metal2\n",
    "DRC report unavailable\n",
])
def test_garbled_route_report_fails(report):
    with pytest.raises(ReportError):
        flow_report.route_markers(report)


@pytest.mark.parametrize("metrics", ['{"detailedroute__route__drc_errors": 0}', "{}", "not json", '{"detailedroute__route__drc_errors": "2"}'])
def test_route_count_must_agree_with_the_router(metrics):
    with pytest.raises(ReportError):
        flow_report.route_violations(ROUTE_REPORT, metrics)


def test_kit_markers_apart_from_density():
    assert flow_report.kit_violations(FULL_DRC, RULES_DRC) == (1, 2)
    clean = database(["M1.b", "AFil.g/g1"], [])
    assert flow_report.kit_violations(clean, database(["M1.b"], [])) == (0, 0)


@pytest.mark.parametrize("full, rules", [
    ("<report-database>", RULES_DRC),
    ("<other/>", RULES_DRC),
    (database(["M1.b"], ["M2.a"]), RULES_DRC),
    (FULL_DRC, database(["M1.b"], [])),
    (FULL_DRC, database(["M1.b", "M9.z"], ["M1.b"])),
])
def test_garbled_or_inconsistent_kit_report_fails(full, rules):
    with pytest.raises(ReportError):
        flow_report.kit_violations(full, rules)


def test_antennas_and_size():
    assert flow_report.antenna_nets(LAYOUT_LOG) == 1
    assert flow_report.layout_size(LAYOUT_LOG) == (180, 3975.0)
    with pytest.raises(ReportError):
        flow_report.antenna_nets("Design area 3975 um^2 60% utilization.\n")


def test_constraint_warnings_fail(tmp_path, capsys):
    arguments = write_run(tmp_path)
    (tmp_path / "slow_check").write_text("Warning: There are 2 unconstrained endpoints.\n")
    status, printed = run(arguments, capsys)
    assert status == 1 and printed == {}


@pytest.mark.parametrize("missing", ["route_drc", "route_metrics", "kit_drc", "layout", "slow", "fast_check"])
def test_missing_report_fails_without_figures(tmp_path, capsys, missing):
    arguments = write_run(tmp_path)
    (tmp_path / missing).unlink()
    status, printed = run(arguments, capsys)
    assert status == 1 and printed == {}
