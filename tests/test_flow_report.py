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


CHECKS = """check removal 0.7619
check hold 0.1735
check output_hold 0.3689
check data_check_setup 0.0236
check recovery 0.0167
check output_setup 0.0465
check setup 0.0562
"""

PORTS = """clock_period 1.0000
port_input addr[0] max 0.0541 0.7805
port_input addr[0] min 0.2563 0.4509
port_input addr[1] max 0.0245 0.7805
port_input addr[1] min 0.3655 0.4509
port_input rst_n max 0.0236 0.7805
port_input rst_n min none
port_output sae max 0.8515
port_output sae min 0.7529
port_output wl[0] max 0.8380
port_output wl[0] min 0.7419
port_output wl[1] max 0.8525
port_output wl[1] min 0.7314
"""

RESET = """reset_assert_pins 3
reset_assert direct 0.4088 reset_stage[0]$_DFF_PN0_/RESET_B
reset_assert direct -0.0413 wl[15]$_DFF_PN0_/RESET_B
reset_assert through_clear 0.0236 wl[14]$_DFF_PN0_/RESET_B
"""


def timing_log(slacks):
    return slacks + CHECKS + PORTS + RESET


def write_run(folder, slow="worst slack max -0.3320\nworst slack min 0.3429\n", fast="worst slack max 0.2803\nworst slack min 0.1530\n"):
    slow, fast = timing_log(slow), timing_log(fast)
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
    # each kind of check on its own: output setup and register hold are the worse of their pairs
    assert float(printed["slow_setup_ns"]) == pytest.approx(0.0465, abs=1e-6)
    assert float(printed["slow_hold_ns"]) == pytest.approx(0.1735, abs=1e-6)
    assert float(printed["slow_recovery_ns"]) == pytest.approx(0.0167, abs=1e-6)
    assert float(printed["slow_removal_ns"]) == pytest.approx(0.7619, abs=1e-6)
    assert float(printed["fast_reset_assert_ns"]) == pytest.approx(-0.0413, abs=1e-6)
    assert printed["fast_reset_through_clear"] == "1"
    assert float(printed["slow_clock_to_wl_max_ns"]) == pytest.approx(0.8525, abs=1e-6)
    assert printed["cells"] == "180"
    assert float(printed["area_um2"]) == pytest.approx(3975)


@pytest.mark.parametrize("setup, hold", [(-0.12, 0.05), (0.05, -0.12), (0.3, 0.07), (0.07, 0.3)])
def test_worse_of_setup_and_hold_in_either_order(tmp_path, capsys, setup, hold):
    report = f"worst slack max {setup}\nworst slack min {hold}\n"
    status, printed = run(write_run(tmp_path, slow=report, fast=report), capsys)
    assert status == 0
    for corner in ("slow", "fast"):
        assert float(printed[f"{corner}_slack_ns"]) == pytest.approx(min(setup, hold), abs=1e-6)


@pytest.mark.parametrize("register, output", [(0.05, 0.2), (0.2, 0.05), (-0.1, 0.3)])
def test_setup_and_hold_take_registers_and_outputs_in_either_order(register, output):
    checks = flow_report.check_slacks(CHECKS.replace("check setup 0.0562", f"check setup {register}")
                                      .replace("check output_setup 0.0465", f"check output_setup {output}")
                                      .replace("check hold 0.1735", f"check hold {output}")
                                      .replace("check output_hold 0.3689", f"check output_hold {register}"))
    slacks = flow_report.split_slacks(checks)
    assert slacks["setup"] == pytest.approx(min(register, output))
    assert slacks["hold"] == pytest.approx(min(register, output))
    # recovery stands apart from setup, removal from hold
    assert slacks["recovery"] == pytest.approx(0.0167)
    assert slacks["removal"] == pytest.approx(0.7619)


@pytest.mark.parametrize("text", [
    CHECKS.replace("check recovery 0.0167\n", ""),
    CHECKS.replace("check data_check_setup 0.0236\n", ""),
    CHECKS + "check recovery 0.2\n",
    CHECKS + "check gated_clock_setup 0.2\n",
    CHECKS.replace("check hold 0.1735", "check hold INF"),
    CHECKS.replace("check hold 0.1735", "check hold 0,17"),
    CHECKS.replace("check hold 0.1735", "check hold 0.17 ns"),
])
def test_missing_or_garbled_checks_fail(text):
    with pytest.raises(ReportError):
        flow_report.check_slacks(text)


def test_reset_assertion_worst_in_either_order():
    assert flow_report.reset_assertion(RESET) == (pytest.approx(-0.0413), 1)
    lines = RESET.splitlines()
    reordered = "\n".join([lines[0]] + lines[1:][::-1]) + "\n"
    assert flow_report.reset_assertion(reordered) == (pytest.approx(-0.0413), 1)
    through = RESET.replace("through_clear 0.0236", "through_clear -0.2760")
    assert flow_report.reset_assertion(through) == (pytest.approx(-0.276), 1)


@pytest.mark.parametrize("text", [
    RESET.replace("reset_assert_pins 3", "reset_assert_pins 4"),
    RESET.replace("reset_assert_pins 3\n", ""),
    RESET.replace("reset_assert_pins 3", "reset_assert_pins 0").split("reset_assert direct")[0],
    RESET.replace("through_clear 0.0236 wl[14]", "unreached wl[14]"),
    RESET.replace("wl[14]", "wl[15]"),
    RESET.replace("direct -0.0413", "direct nan"),
    RESET.replace("direct -0.0413", "sideways -0.0413"),
])
def test_missing_or_garbled_reset_report_fails(text):
    with pytest.raises(ReportError):
        flow_report.reset_assertion(text)


def test_port_timing_known_answer():
    timing = flow_report.port_timing(PORTS)
    # setup: a period less the assumed arrival and the slack; hold: the arrival less the slack
    assert timing["input_setup_addr_ns"] == pytest.approx(1.0 - 0.7805 - 0.0245)
    assert timing["input_hold_addr_ns"] == pytest.approx(0.4509 - 0.2563)
    assert timing["input_setup_rst_n_ns"] == pytest.approx(1.0 - 0.7805 - 0.0236)
    assert "input_hold_rst_n_ns" not in timing
    # a bus at its worst bit, latest on the late side and earliest on the early side
    assert timing["clock_to_wl_max_ns"] == pytest.approx(0.8525)
    assert timing["clock_to_wl_min_ns"] == pytest.approx(0.7314)
    assert timing["clock_to_sae_min_ns"] == pytest.approx(0.7529)
    swapped = PORTS.replace("wl[0] max 0.8380", "wl[0] max 0.8725").replace("wl[0] min 0.7419", "wl[0] min 0.7214")
    timing = flow_report.port_timing(swapped)
    assert timing["clock_to_wl_max_ns"] == pytest.approx(0.8725)
    assert timing["clock_to_wl_min_ns"] == pytest.approx(0.7214)


@pytest.mark.parametrize("text", [
    PORTS.replace("clock_period 1.0000\n", ""),
    PORTS.replace("port_output sae min 0.7529\n", ""),
    PORTS.replace("port_output sae min 0.7529", "port_output sae min none"),
    PORTS.replace("port_input addr[0] max 0.0541 0.7805", "port_input addr[0] max none"),
    PORTS.replace("port_input addr[0] max 0.0541 0.7805", "port_input addr[0] max 0.0541"),
    PORTS.replace("port_output sae max 0.8515", "port_output sae max 0.8515 0.1"),
    PORTS + "port_output sae max 0.9\n",
    PORTS.replace("0.8515", "x"),
    PORTS.replace("port_output", "port_outlet"),
])
def test_missing_or_garbled_port_timing_fails(text):
    with pytest.raises(ReportError):
        flow_report.port_timing(text)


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
