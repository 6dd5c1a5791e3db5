import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"

VDD = 1.2
KT = 8.617333e-5 * 298.15
BITLINE = 30e-15


def subcircuits(text):
    return {name.lower(): ports.upper().split() for name, ports in re.findall(r"(?mi)^\.subckt\s+(\S+)[ \t]*(.*)$", text)}


def run_deck(tmp_path, deck, stand_in, params):
    """Run a bench with its cells swapped for a stand-in. Returns (exit code, printed figures, log)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    for path in (MODELS, STDCELLS, CASES / stand_in):
        if not path.is_file():
            pytest.fail(f"{path} is missing")
    osdi = sorted(OSDI.glob("*.osdi"))
    if not osdi:
        pytest.fail(f"no osdi models in {OSDI}")

    # stand-in must match the cells it replaces
    title, body = (ROOT / "benches" / deck).read_text().split("\n", 1)
    includes = re.findall(r"(?m)^\.include (cells/\S+)$", body)
    assert includes, f"{deck} includes no cells"
    replaced = {}
    for include in includes:
        replaced |= subcircuits((ROOT / include).read_text())
    offered = subcircuits((CASES / stand_in).read_text())
    for name, ports in replaced.items():
        assert offered.get(name) == ports, f"{stand_in} does not define {name} with ports {' '.join(ports)}"

    header = [f".lib {MODELS} mos_tt", f".include {STDCELLS}", f".param vdd={VDD}", ".temp 25"]
    header += [f".param {name}={value!r}" for name, value in params.items()]
    header.append(f".include {CASES / stand_in}")
    body = re.sub(r"(?m)^\.include cells/\S+\n", "", body)
    (tmp_path / deck).write_text("\n".join([title, *header, body]))

    # one thread, the kit's compact models
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=tmp_path, timeout=120,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    log = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout):
        assert name not in figures, f"{name} printed twice"
        figures[name] = value
    return result.returncode, figures, log


def clean(code, figures, log, names):
    assert code == 0, log[-2000:]
    problems = [line for line in log.splitlines() if re.match(r"\s*(error|warning)\b", line, re.I)]
    assert problems == []
    assert set(figures) >= set(names), f"missing {set(names) - set(figures)}"
    return {name: float(figures[name]) for name in names}


# preamplifier

PREAMP = dict(pair_vgs=0.5, tail_level=0.05, tail_current=20e-6, tail_slope=0.5, tail_knee=0.3,
              gain_at_1v=3.0, gain_slope=5.0, out_cm=0.95, out_offset=0.04)
PREAMP_FIGURES = ["gain_vdd", "gain_droop", "pair_vds_kt", "tail_margin_mv", "itail_ua", "vocm_v"]


@pytest.mark.parametrize("offset", [0.04, -0.04], ids=["outn_low", "outp_low"])
def test_preamp_known_answers(tmp_path, offset):
    figures = clean(*run_deck(tmp_path, "preamp.sp", "preamp_known.sp", PREAMP | {"out_offset": offset}), PREAMP_FIGURES)
    assert figures["gain_vdd"] == pytest.approx(3 + 5 * (VDD - 1), rel=1e-3)
    assert figures["gain_droop"] == pytest.approx(3 + 5 * (VDD - 0.2 - 1), rel=1e-3)
    assert figures["pair_vds_kt"] == pytest.approx((0.95 - 0.04 / 2 - (VDD - 0.5)) / KT, rel=1e-3)
    assert figures["itail_ua"] == pytest.approx(20 * (1 + 0.5 * (VDD - 0.5 - 0.05 - 0.6)), rel=1e-3)
    assert figures["vocm_v"] == pytest.approx(0.95, abs=1e-4)

    # the knee is crossed at 0.98 of its voltage, the margin is taken at the drooped inputs
    assert figures["tail_margin_mv"] == pytest.approx(1000 * ((VDD - 0.2 - 0.5 - 0.05) - 0.98 * 0.3), abs=0.5)


# A knee of 2 V leaves the tail in triode over the whole sweep. A pair_vgs of
# 0.8 V keeps the tail below 0.55 V, so the tangent cannot be taken.
@pytest.mark.parametrize("change", [{"tail_knee": 2.0}, {"pair_vgs": 0.8}], ids=["no_knee", "short_sweep"])
def test_preamp_tail_without_saturation_fails(tmp_path, change):
    code, figures, log = run_deck(tmp_path, "preamp.sp", "preamp_known.sp", PREAMP | change)
    assert code != 0
    assert "error: a measure did not run" in log
    assert figures == {}


# latches

LATCH = dict(latch_time=100e-12, latch_skew=0.25, dout_rise=60e-12, dout_fall=100e-12)
LATCH_FIGURES = ["latch_ps_50mv", "latch_ps_100mv", "latch_ps_200mv", "dout_ps", "errors"]


@pytest.mark.parametrize("order", [
    {},
    {"latch_skew": -0.25, "dout_rise": 100e-12, "dout_fall": 60e-12},
], ids=["positive_split_slow", "negative_split_slow"])
def test_latch_known_answers(tmp_path, order):
    figures = clean(*run_deck(tmp_path, "latch.sp", "latch_known.sp", LATCH | order), LATCH_FIGURES)

    # slower polarity of each split, 100 ps at 100 mV scaled by 1/|split|
    assert figures["latch_ps_50mv"] == pytest.approx(100 * 2 * 1.25, abs=2)
    assert figures["latch_ps_100mv"] == pytest.approx(100 * 1.25, abs=2)
    assert figures["latch_ps_200mv"] == pytest.approx(100 * 0.5 * 1.25, abs=2)

    # slower dout edge
    assert figures["dout_ps"] == pytest.approx(100, abs=2)
    assert figures["errors"] == 0


def test_latch_that_never_decides_fails(tmp_path):
    code, figures, log = run_deck(tmp_path, "latch.sp", "latch_known.sp", LATCH | {"latch_time": 1e-6})
    assert {name: figures.get(name) for name in LATCH_FIGURES} == dict.fromkeys(LATCH_FIGURES, "failed")


# bitcell, precharge and write driver

CELL = dict(read_current=20e-6, leak_current=50e-9, bump_q=0.04, bump_qb=0.07, write_trip=0.08,
            precharge_bl=36e-6, precharge_blb=40e-6, write_bl=150e-6, write_blb=120e-6)
CELL_FIGURES = ["iread_ua", "split_300ps_mv", "split_1ns_mv", "leak_droop_mv", "read_bump_mv", "write_ok", "write_ps",
                "write_pull_ps", "precharge_mv", "hold_ok"]
CELL_SWAPPED = dict(bump_q=0.07, bump_qb=0.04, precharge_bl=40e-6, precharge_blb=36e-6, write_bl=120e-6, write_blb=150e-6)


def pull_time(current, level):
    return BITLINE * (VDD - level) / current


@pytest.mark.parametrize("order", [{}, CELL_SWAPPED], ids=["bl_slow", "blb_slow"])
def test_cell_known_answers(tmp_path, order):
    given = CELL | order
    figures = clean(*run_deck(tmp_path, "cell.sp", "cell_known.sp", given), CELL_FIGURES)
    leak = 50e-9

    # first read, cell 0 pulls bl while 15 cells leak from blb
    assert figures["iread_ua"] == pytest.approx(20, rel=1e-3)
    assert figures["split_300ps_mv"] == pytest.approx(1e3 * (20e-6 - 15 * leak) * 300e-12 / BITLINE, abs=1.5)
    assert figures["split_1ns_mv"] == pytest.approx(1e3 * (20e-6 - 15 * leak) * 1e-9 / BITLINE, abs=6)
    assert figures["leak_droop_mv"] == pytest.approx(1e3 * 15 * leak * 0.8e-9 / BITLINE, abs=0.2)
    assert figures["read_bump_mv"] == pytest.approx(70, abs=0.5)

    # The write of 1 into cell 0 pulls blb against 15 leaking cells, the write of
    # 0 into cell 1 pulls bl alone. The flip adds about 1 ps to the trip time.
    pulls = [pull_time(given["write_blb"] + 15 * leak, 0.1), pull_time(given["write_bl"], 0.1)]
    trips = [pull_time(given["write_blb"] + 15 * leak, 0.08), pull_time(given["write_bl"], 0.08)]
    assert figures["write_pull_ps"] == pytest.approx(1e12 * max(pulls), abs=1)
    assert figures["write_ps"] == pytest.approx(1e12 * max(trips), abs=3)
    assert figures["write_ok"] == 1

    # After the writes every cell leaks from blb, then cell 1 alone from bl. Each
    # low bitline climbs from ground for 0.8 ns.
    restored = [(given["precharge_blb"] - 16 * leak) * 0.8e-9 / BITLINE, (given["precharge_bl"] - leak) * 0.8e-9 / BITLINE]
    assert figures["precharge_mv"] == pytest.approx(1e3 * (VDD - min(restored)), abs=1.5)
    assert figures["hold_ok"] == 1


def test_cell_that_is_never_written_fails(tmp_path):
    code, figures, log = run_deck(tmp_path, "cell.sp", "cell_known.sp", CELL | {"write_trip": -1.0})
    assert code != 0
    assert "error: a written cell did not flip" in log
    assert figures["write_ok"] == "0"


def test_cell_read_disturb_fails_hold(tmp_path):
    code, figures, log = run_deck(tmp_path, "cell.sp", "cell_known.sp", CELL | {"bump_qb": 0.7})
    assert float(figures["read_bump_mv"]) == pytest.approx(700, abs=0.5)
    assert figures["hold_ok"] == "0"
