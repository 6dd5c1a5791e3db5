import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rule_layouts  # noqa: E402
import rules  # noqa: E402


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    return rule_layouts.write_all(tmp_path_factory.mktemp("rule_layouts"))


def run(path, *cell):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *cell], capture_output=True, text=True, cwd=ROOT)


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# latch-up tie

@pytest.mark.parametrize(
    "case, violations, distance",
    [
        ("lub_far", 1, 20.1),
        ("lub_near", 0, 19.9),
        ("lub_diagonal_far", 1, 20.08),
        ("lub_diagonal_near", 0, 19.94),
        ("lub_long", 1, 31.0),
        ("lub_false_tie", 1, 27.0),
        ("lub_two_regions", 0, 16.0),
        ("lub_two_regions_mirrored", 0, 16.0),
        ("lub_floating_island", 1, 32.0),
        ("lub_island_no_metal", 1, 32.0),
        ("lub_island_no_contact", 1, 32.0),
        ("lub_contacted_island", 0, 5.0),
    ],
)
def test_latchup_known_answers(layouts, case, violations, distance):
    figures = rules.measure(layouts[case])
    assert figures["lub_violations"] == violations
    assert figures["lub_tie_distance_um"] == pytest.approx(distance, abs=0.015)


def test_regions_and_ties_are_told_apart(layouts):
    figures = rules.measure(layouts["lub_false_tie"])
    assert figures["lub_nplus_regions"] == 1
    assert figures["lub_tie_regions"] == 1


def test_floating_island_is_no_tie(layouts):
    figures = rules.measure(layouts["lub_floating_island"])
    assert figures["lub_tie_regions"] == 1
    assert rules.measure(layouts["lub_contacted_island"])["lub_tie_regions"] == 2


def test_nplus_in_the_well_is_exempt(layouts):
    figures = rules.measure(layouts["lub_well_only"])
    assert figures["lub_violations"] == 0
    assert figures["lub_nplus_regions"] == 0
    assert "lub_tie_distance_um" not in figures


def test_no_tie_at_all_fails_every_region(layouts):
    figures = rules.measure(layouts["lub_no_tie"])
    assert figures["lub_violations"] == 2
    assert "lub_tie_distance_um" not in figures


# wide-metal spacing

@pytest.mark.parametrize(
    "case, layer, violations",
    [
        ("metal1_violation", "metal1", 1),
        ("metal1_violation_below", "metal1", 1),
        ("metal1_inside", "metal1", 0),
        ("metal1_narrow", "metal1", 0),
        ("metal1_short_run", "metal1", 0),
        ("metal1_both_wide", "metal1", 1),
        ("metal1_notch", "metal1", 1),
        ("metal1_corner", "metal1", 0),
        ("metal1_touching", "metal1", 0),
        ("metal1_narrow_pair", "metal1", 0),
        ("metal1_partly_wide", "metal1", 1),
        ("metal1_partly_wide_short", "metal1", 0),
        ("metal1_wide10", "metal1", 1),
        ("metal1_wide10_inside", "metal1", 0),
        ("metal1_wide10_narrow", "metal1", 0),
        ("metal1_wide10_short_run", "metal1", 0),
        ("metal1_wide10_close", "metal1", 1),
        ("metal5_wide10", "metal5", 1),
        ("topmetal2_violation", "topmetal2", 1),
        ("topmetal2_inside", "topmetal2", 0),
        ("topmetal2_narrow", "topmetal2", 0),
        ("topmetal2_short_run", "topmetal2", 0),
        ("topmetal2_inductor", "topmetal2", 0),
    ]
    + [(f"metal{n}_violation", f"metal{n}", 1) for n in range(2, 6)]
    + [(f"metal{n}_inside", f"metal{n}", 0) for n in range(2, 6)]
    + [(f"metal{n}_narrow", f"metal{n}", 0) for n in range(2, 6)],
)
def test_wide_metal_known_answers(layouts, case, layer, violations):
    figures = rules.measure(layouts[case])
    assert figures[f"wide_metal_{layer}"] == violations
    assert figures["wide_metal_violations"] == violations


def test_hierarchy_is_flattened(layouts):
    assert rules.measure(layouts["hierarchy"])["wide_metal_violations"] == 2
    assert rules.measure(layouts["hierarchy"], "rules_child")["wide_metal_violations"] == 1


def test_named_cell_among_several(layouts):
    assert rules.measure(layouts["two_tops"], "rules_first")["wide_metal_violations"] == 1
    assert rules.measure(layouts["two_tops"], "rules_second")["wide_metal_violations"] == 0


# command line

def test_command_prints_figures(layouts):
    completed = run(layouts["metal1_violation"])
    assert completed.returncode == 0, completed.stderr
    figures = parse(completed.stdout)
    assert figures["wide_metal_violations"] == 1
    assert figures["lub_violations"] == 0


@pytest.mark.parametrize(
    "case, cell, message",
    [
        ("missing", None, "no such file"),
        ("garbled", None, "not a GDS"),
        ("truncated", None, "cannot read"),
        ("empty", None, "no cell"),
        ("no_layers", None, "no shapes"),
        ("two_tops", None, "several top cells"),
        ("metal1_violation", "no_such_cell", "no cell no_such_cell"),
    ],
)
def test_bad_input_fails(layouts, tmp_path, case, cell, message):
    path = tmp_path / "missing.gds" if case == "missing" else layouts[case]
    completed = run(path, *([cell] if cell else []))
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert message in completed.stderr


def test_text_file_is_not_a_layout(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("lub_violations = 0\n")
    completed = run(path)
    assert completed.returncode != 0
    assert "not a GDS" in completed.stderr
