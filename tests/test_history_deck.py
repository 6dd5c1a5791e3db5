import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from test_block_decks import MODELS, OSDI, STDCELLS, VDD, subcircuits

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "history_known.sp"
NETLISTS = ("cells/sense_core.sp", "cells/output_latch.sp", "benches/bitline_load.sp", "benches/bitline_tg.sp")


def run_history(tmp_path, offset, history, decide=1):
    """Run the history bench with its core, loads and gates swapped for the ideal stand-in.
    Returns (exit code, printed figures, log)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    for path in (MODELS, STDCELLS, STAND_IN):
        if not path.is_file():
            pytest.fail(f"{path} is missing")
    osdi = sorted(OSDI.glob("*.osdi"))
    if not osdi:
        pytest.fail(f"no osdi models in {OSDI}")

    # stand-in must match what it replaces
    title, body = (ROOT / "benches/history.sp").read_text().split("\n", 1)
    offered = subcircuits(STAND_IN.read_text())
    for netlist in NETLISTS:
        line = f".include {netlist}\n"
        assert line in body, f"history.sp no longer includes {netlist}"
        body = body.replace(line, "")
        for name, ports in subcircuits((ROOT / netlist).read_text()).items():
            if name in ("bitcell", "precharge", "write_driver"):
                continue
            assert offered.get(name) == ports, f"stand-in does not define {name} with ports {' '.join(ports)}"
    assert ".include benches/offset_search.ctl" in body
    body = body.replace(".include benches/offset_search.ctl", f".include {ROOT / 'benches/offset_search.ctl'}")

    params = {"offset": offset, "history": history, "decide": decide}
    header = [f".lib {MODELS} mos_tt", f".include {STDCELLS}", f".param vdd={VDD}", ".temp 25"]
    header += [f".param {name}={value!r}" for name, value in params.items()]
    header.append(f".include {STAND_IN}")
    (tmp_path / "history.sp").write_text("\n".join([title, *header, body]))

    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    result = subprocess.run(["ngspice", "-b", "history.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=300,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    log = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout):
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return result.returncode, figures, log


def clean(code, log):
    assert code == 0, log[-2000:]
    assert [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.I)] == []


# the search steps by 40 mV / 2048, about 0.02 mV

@pytest.mark.parametrize("offset, history", [(1.7e-3, 0.45e-3), (-2.3e-3, -0.6e-3)], ids=["leans_to_last", "leans_away"])
def test_known_history_and_offset(tmp_path, offset, history):
    code, figures, log = run_history(tmp_path, offset, history)
    clean(code, log)
    assert figures["read_history_mv"] == pytest.approx(history * 1e3, abs=0.03)
    assert figures["history_offset_mv"] == pytest.approx(offset * 1e3, abs=0.03)


@pytest.mark.parametrize("offset, history", [(10e-3, 12e-3), (-10e-3, 12e-3)], ids=["after_zeros_above", "after_ones_below"])
def test_threshold_outside_the_range_prints_its_full_width(tmp_path, offset, history):
    code, figures, log = run_history(tmp_path, offset, history)
    clean(code, log)
    assert figures == {"read_history_mv": pytest.approx(40.0)}
    assert "outside the search range" in log


def test_undecided_step_stops_the_run(tmp_path):
    code, figures, log = run_history(tmp_path, 0.0, 0.5e-3, decide=0)
    assert code != 0
    assert "undecided" in log
    assert "read_history_mv" not in figures
