import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
SEARCH = Path(__file__).resolve().parents[1] / "benches" / "offset_search.ctl"


def search(tmp_path, threshold, mode=1, clip=False, flags=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (CASES / "offset_search_comparator.sp").read_text()
    deck = deck.replace("THRESHOLD", repr(threshold)).replace("MODE", str(mode))
    deck = deck.replace("CLIP", "set search_clip" if clip else "")
    deck = deck.replace("../../benches/offset_search.ctl", str(SEARCH))
    path = tmp_path / "search.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    found = re.findall(r"^offset_mv = (\S+)$", result.stdout, re.MULTILINE)
    if flags is not None:
        flags.extend(int(value) for value in re.findall(r"^outside = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, [float(value) for value in found]


@pytest.mark.parametrize("threshold_mv", [3.7, -21.3, 0.4, 47.0])
def test_finds_known_threshold(tmp_path, threshold_mv):
    code, found = search(tmp_path, threshold_mv / 1000)
    assert code == 0
    assert found == [pytest.approx(threshold_mv, abs=0.1)]


def test_threshold_outside_range_fails(tmp_path):
    code, found = search(tmp_path, 0.08)
    assert code != 0
    assert found == []


def test_undecided_output_fails(tmp_path):
    code, found = search(tmp_path, 0.003, mode=0)
    assert code != 0
    assert found == []


@pytest.mark.parametrize("threshold_mv, edge_mv", [(80.0, 60.0), (-75.0, -60.0)])
def test_clip_returns_the_nearer_edge_and_sets_the_flag(tmp_path, threshold_mv, edge_mv):
    flags = []
    code, found = search(tmp_path, threshold_mv / 1000, clip=True, flags=flags)
    assert code == 0
    assert found == [pytest.approx(edge_mv, abs=1e-6)]
    assert flags == [1]


@pytest.mark.parametrize("threshold_mv", [-21.3, 47.0])
def test_clip_inside_the_range_finds_the_threshold_and_clears_the_flag(tmp_path, threshold_mv):
    flags = []
    code, found = search(tmp_path, threshold_mv / 1000, clip=True, flags=flags)
    assert code == 0
    assert found == [pytest.approx(threshold_mv, abs=0.1)]
    assert flags == [0]


def test_without_clip_a_threshold_below_the_range_still_fails(tmp_path):
    code, found = search(tmp_path, -0.08)
    assert code != 0
    assert found == []


def test_clip_does_not_hide_an_undecided_output(tmp_path):
    code, found = search(tmp_path, 0.003, mode=0, clip=True)
    assert code != 0
    assert found == []
