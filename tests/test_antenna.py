import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "antenna.py"
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(CASES))

import antenna  # noqa: E402
import antenna_layouts  # noqa: E402


def run(*arguments, env=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, cwd=ROOT, env=env
    )


# report parser

def test_clean_report():
    assert antenna.read_report(CASES / "antenna_clean.lyrdb") == (0, 6, [])


def test_three_items_in_two_rules():
    # the third item has a multiplicity of 2 and still counts once
    violations, rules, violated = antenna.read_report(CASES / "antenna_three.lyrdb")
    assert violations == 3
    assert rules == 6
    assert violated == ["Ant.b_Metal1", "Ant.b_Metal2"]


def test_missing_report(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no antenna report"):
        antenna.read_report(tmp_path / "core_core_antenna.lyrdb")


def test_truncated_report():
    with pytest.raises(antenna.AntennaError, match="cannot read"):
        antenna.read_report(CASES / "antenna_truncated.lyrdb")


@pytest.mark.parametrize(
    "text, message",
    [
        ("antenna_violations = 0\n", "cannot read"),
        ("<html><body/></html>", "not a KLayout report"),
        ("<report-database><categories/></report-database>", "lacks its categories or items"),
        ("<report-database><categories/><items/></report-database>", "names no rules"),
    ],
)
def test_garbled_report(tmp_path, text, message):
    path = tmp_path / "core_core_antenna.lyrdb"
    path.write_text(text)
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.read_report(path)


def test_item_of_unknown_rule(tmp_path):
    text = (CASES / "antenna_three.lyrdb").read_text().replace("'Ant.b_Metal2'", "'Ant.x'")
    path = tmp_path / "core_core_antenna.lyrdb"
    path.write_text(text)
    with pytest.raises(antenna.AntennaError, match="unknown rule 'Ant.x'"):
        antenna.read_report(path)


# exit code against the report

@pytest.mark.parametrize("returncode, violations", [(0, 0), (1, 3)])
def test_exit_agrees(returncode, violations):
    antenna.check_exit(returncode, violations)


@pytest.mark.parametrize("returncode, violations", [(1, 0), (0, 3), (2, 0), (-9, 0)])
def test_exit_disagrees(returncode, violations):
    with pytest.raises(antenna.AntennaError, match="exited"):
        antenna.check_exit(returncode, violations)


# the kit's deck on two small layouts

@pytest.mark.parametrize("diode, violations", [(False, 7), (True, 0)])
def test_deck_known_answers(tmp_path, diode, violations):
    # a gate over the Metal1 ratio fails Ant.b on every metal above it too
    gds = tmp_path / "case.gds"
    antenna_layouts.write(gds, diode)
    completed = run(gds, antenna_layouts.CELL, tmp_path / "run")
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines() == [f"antenna_violations = {violations}", "antenna_rules = 31"]


def test_unknown_cell_fails(tmp_path):
    gds = tmp_path / "case.gds"
    antenna_layouts.write(gds, True)
    completed = run(gds, "no_such_cell", tmp_path / "run")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "no antenna report" in completed.stderr


def test_missing_layout_fails(tmp_path):
    completed = run(tmp_path / "missing.gds", "core", tmp_path / "run")
    assert completed.returncode != 0
    assert completed.stdout == ""


def test_missing_kit_fails(tmp_path):
    gds = tmp_path / "case.gds"
    antenna_layouts.write(gds, True)
    env = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path / "nokit")}
    completed = run(gds, antenna_layouts.CELL, tmp_path / "run", env=env)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "no antenna deck" in completed.stderr


def test_run_folder_is_needed(tmp_path):
    env = {"PATH": "/usr/bin:/bin"}
    completed = run(tmp_path / "case.gds", "core", env=env)
    assert completed.returncode != 0
    assert completed.stdout == ""
