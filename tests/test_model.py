import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import model  # noqa: E402

SUPPLY = 1.2
HALF = SUPPLY / 2


def ramp(start, stop, step=1e-12):
    count = int(round((stop - start) / step)) + 1
    return [start + step * index for index in range(count)]


def edge(time, at, low=0.0, high=SUPPLY, rise=20e-12):
    return [low if t < at else high if t > at + rise else low + (high - low) * (t - at) / rise for t in time]


# bitline

def bitline_columns(current=40e-6, capacitance=45e-15, write_time=200e-12, falling="v(xdut.bl)"):
    time = ramp(0, 4e-9)
    word_line = [max(a, b) for a, b in zip(edge(time, 1e-9), edge(time, 3e-9))]
    word_line = [w if not (1.5e-9 < t < 3e-9) else 0.0 for t, w in zip(time, word_line)]
    read = 1e-9 + 10e-12
    falling_line = [SUPPLY - current / capacitance * (t - read) if read < t < 1.5e-9 else
                    SUPPLY - current / capacitance * 0.49e-9 if 1.5e-9 <= t < 3e-9 else SUPPLY for t in time]
    q = [0.0 if t < 3e-9 + 10e-12 + write_time else SUPPLY for t in time]
    steady = [SUPPLY] * len(time)
    lines = {"v(xdut.bl)": steady, "v(xdut.blb)": steady}
    lines[falling] = falling_line
    return {"time": time, "v(vdd)": steady, "v(wl0)": word_line, "v(xdut.bl)": lines["v(xdut.bl)"],
            "v(xdut.blb)": lines["v(xdut.blb)"], "v(xdut.xcell0.q)": q, "i(vprobe_bl)": [current] * len(time)}


def test_bitline_known_answer():
    figures = model.bitline_figures(bitline_columns())
    assert figures["iread"] == pytest.approx(40e-6, rel=1e-3)
    assert figures["cbl"] == pytest.approx(45e-15, rel=0.02)
    assert figures["twrite"] == pytest.approx(200e-12 + 10e-12, abs=3e-12)


def test_bitline_capacitance_follows_slope():
    assert model.bitline_figures(bitline_columns(capacitance=90e-15))["cbl"] == pytest.approx(90e-15, rel=0.02)


def test_bitline_wrong_side_fails():
    with pytest.raises(ValueError):
        model.bitline_figures(bitline_columns(falling="v(xdut.blb)"))


def test_bitline_missing_column_fails():
    columns = bitline_columns()
    del columns["i(vprobe_bl)"]
    with pytest.raises(ValueError):
        model.bitline_figures(columns)


# preamplifier

def test_preamp_known_answer():
    thermal = model.BOLTZMANN * 298.15 / model.CHARGE
    figures = model.preamp_figures({"itail_a": 20e-6, "gain": 2.5, "steered_v": 0.2, "bandwidth_hz": 1e9}, 25.0)
    assert figures["rload"] == pytest.approx(10e3)
    assert figures["slope"] == pytest.approx(0.2 / (2 * thermal * 2.5))
    assert figures["tau_preamp"] == pytest.approx(159.15e-12, rel=1e-3)
    small = model.preamplified(1e-4, figures, 25.0)
    assert small / 1e-4 == pytest.approx(2.5, rel=1e-3)
    assert model.preamplified(1.0, figures, 25.0) == pytest.approx(0.2, rel=1e-3)
    assert model.preamplified(-0.05, figures, 25.0) == pytest.approx(-model.preamplified(0.05, figures, 25.0))


def test_preamp_swapped_sign_fails():
    with pytest.raises(ValueError):
        model.preamp_figures({"itail_a": 20e-6, "gain": 2.5, "steered_v": -0.2, "bandwidth_hz": 1e9}, 25.0)


def test_echoed_figures():
    log = "noise\nitail_a = 2.3E-05\ngain = 2.5\n"
    assert model.echoed(log, ("itail_a", "gain")) == {"itail_a": 2.3e-05, "gain": 2.5}
    with pytest.raises(ValueError):
        model.echoed(log, ("itail_a", "gain", "steered_v"))
    with pytest.raises(ValueError):
        model.echoed("gain = 2.5x\n", ("gain",))
    with pytest.raises(ValueError):
        model.echoed("gain = nan\n", ("gain",))
    with pytest.raises(ValueError):
        model.echoed("gain = 1\ngain = 2\n", ("gain",))


# sense latch

T0 = 60e-12
TAU = 20e-12


def law(latch_in):
    return T0 + TAU * math.log(HALF / latch_in)


def latch_columns(inputs=(0.06, -0.055, 0.2, -0.19), output=150e-12, swap_at=None):
    time = ramp(0, 12e-9)
    edges = (2.1e-9, 4.1e-9, 8.1e-9, 10.1e-9)
    sae = [0.0] * len(time)
    for start in edges:
        pulse = edge(time, start - 10e-12)
        sae = [max(a, b if t < start + 1.2e-9 else 0.0) for a, b, t in zip(sae, pulse, time)]
    prep, pren = [SUPPLY - 0.2] * len(time), [SUPPLY - 0.2] * len(time)
    outp, outn, dout = [SUPPLY] * len(time), [SUPPLY] * len(time), [0.0] * len(time)
    for index, (start, latch_in) in enumerate(zip(edges, inputs)):
        decide = start + law(abs(latch_in))
        falls = outn if latch_in > 0 else outp
        if swap_at == index:
            falls = outp if latch_in > 0 else outn
        for i, t in enumerate(time):
            if start - 1.5e-9 < t < start + 1.3e-9:
                prep[i] = SUPPLY - 0.2 + latch_in / 2
                pren[i] = SUPPLY - 0.2 - latch_in / 2
            if decide <= t < start + 1.2e-9:
                falls[i] = 0.0
            if t >= decide + output:
                dout[i] = SUPPLY if latch_in > 0 else 0.0
    return {"time": time, "v(vdds)": [SUPPLY] * len(time), "v(sae)": sae, "v(xcore.prep)": prep,
            "v(xcore.pren)": pren, "v(outp)": outp, "v(outn)": outn, "v(dout)": dout}


def test_latch_points_known_answer():
    points = model.latch_points(latch_columns())
    assert [p["label"] for p in points] == ["low", "low", "high", "high"]
    assert points[1]["latch_in"] == pytest.approx(0.055, rel=1e-3)
    assert points[0]["delay"] == pytest.approx(law(0.06), abs=2e-12)
    assert points[2]["output"] == pytest.approx(150e-12, abs=2e-12)


def test_latch_wrong_decision_fails():
    with pytest.raises(ValueError):
        model.latch_points(latch_columns(swap_at=2))


def test_latch_wrong_input_sign_fails():
    with pytest.raises(ValueError):
        model.latch_points(latch_columns(inputs=(0.06, 0.055, 0.2, -0.19)))


def test_latch_missing_edge_fails():
    columns = latch_columns()
    with pytest.raises(ValueError):
        model.latch_points(columns, polarities=(+1, -1, +1, -1, +1), labels=("low",) * 5)


def test_fit_known_answer_both_orders():
    points = [
        {"label": "low", "latch_in": 0.06, "delay": law(0.06)},
        {"label": "low", "latch_in": 0.055, "delay": law(0.055)},
        {"label": "high", "latch_in": 0.2, "delay": law(0.2)},
        {"label": "high", "latch_in": 0.19, "delay": law(0.19)},
    ]
    for order in (points, points[::-1]):
        fit = model.fit_latch(order, HALF)
        assert fit["t0"] == pytest.approx(T0, rel=1e-6)
        assert fit["tau_latch"] == pytest.approx(TAU, rel=1e-6)
        assert fit["latch_low"] == pytest.approx(0.055)
        assert fit["latch_high"] == pytest.approx(0.19)


def test_fit_garbled_fails():
    rising = [{"label": "low", "latch_in": 0.06, "delay": 50e-12}, {"label": "high", "latch_in": 0.2, "delay": 80e-12}]
    with pytest.raises(ValueError):
        model.fit_latch(rising, HALF)
    with pytest.raises(ValueError):
        model.fit_latch(rising[:1], HALF)


def test_error_pct():
    assert model.error_pct(115.0, 100.0) == pytest.approx(15.0)
    assert model.error_pct(85.0, 100.0) == pytest.approx(15.0)
    assert model.error_pct(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        model.error_pct(100.0, 0.0)


def test_parameter_file_needs_every_parameter():
    values = {key: 1.0 for _, key, _ in model.PARAMETERS}
    assert "localparam real T0 = 1.000000e+00;" in model.parameter_file(values, "tt")
    del values["tau_latch"]
    with pytest.raises(ValueError):
        model.parameter_file(values, "tt")


def test_compose_drops_supplied_cells(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells" / "column.sp").write_text(".include cells/bitcell.sp\n.subckt column A\n.ends column\n")
    (tmp_path / "cells" / "bitcell.sp").write_text(".subckt bitcell A\n.ends bitcell\n")
    (tmp_path / "benches" / "deck.sp").write_text("title\n.include cells/column.sp\n.param split=0.05\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bitcell A\n.ends bitcell\n")
    text = model.compose("benches/deck.sp", str(tmp_path), "header.spice", str(netlist), {"split": 0.1})
    lines = text.splitlines()
    assert lines[0] == "title"
    assert ".subckt column A" in lines
    assert ".subckt bitcell A" not in lines
    assert ".param split=0.1" in lines


# latch input of the transistors in the sense deck

SENSE_DECK = """sense bench
.control
save v(vdd) v(sae) v(outp)
tran 2p 7.5n
wrdata sense.dat v(vdd) v(sae) v(outp)
.endc
.end
"""


def test_sense_deck_adds_probes_and_renames_output():
    text = model.sense_deck(SENSE_DECK, "sense_20mv.dat", model.LATCH_PROBES)
    lines = text.splitlines()
    assert "save v(vdd) v(sae) v(outp) v(xcore.prep) v(xcore.pren)" in lines
    assert "wrdata sense_20mv.dat v(vdd) v(sae) v(outp) v(xcore.prep) v(xcore.pren)" in lines
    plain = model.sense_deck(SENSE_DECK, "sense_200mv.dat").splitlines()
    assert "save v(vdd) v(sae) v(outp)" in plain
    assert "wrdata sense_200mv.dat v(vdd) v(sae) v(outp)" in plain


@pytest.mark.parametrize("deck", [
    SENSE_DECK.replace("save v(vdd) v(sae) v(outp)\n", ""),
    SENSE_DECK.replace("wrdata sense.dat v(vdd) v(sae) v(outp)\n", ""),
    SENSE_DECK.replace("tran 2p 7.5n", "save v(dout)"),
    SENSE_DECK.replace("wrdata sense.dat", "wrdata"),
])
def test_sense_deck_garbled_fails(deck):
    with pytest.raises(ValueError):
        model.sense_deck(deck, "sense.dat", model.LATCH_PROBES)


def sense_columns(first=0.12, second=-0.11, kick=0.05):
    """Two SAE rises at 2.1 and 5.6 ns; the split is held until SAE starts, then the latch kicks it."""
    time = ramp(0, 7.5e-9, 2e-12)
    edges = (2.1e-9, 5.6e-9)
    sae = [0.0] * len(time)
    for start in edges:
        pulse = edge(time, start - 25e-12, rise=50e-12)
        sae = [max(level, high if t < start + 1.3e-9 else 0.0) for level, high, t in zip(sae, pulse, time)]
    prep, pren = [], []
    for t in time:
        split = first if t < 3.6e-9 else second
        if any(start - 25e-12 <= t < start + 1e-9 for start in edges):
            split += kick if split > 0 else -kick
        prep.append(1.0 + split / 2)
        pren.append(1.0 - split / 2)
    return {"time": time, "v(vdd)": [SUPPLY] * len(time), "v(sae)": sae, "v(xcore.prep)": prep, "v(xcore.pren)": pren}


def test_sense_latch_inputs_known_answer():
    inputs = model.sense_latch_inputs(sense_columns())
    # 50 ps before SAE crosses half supply, ahead of the latch's kick
    assert inputs[0] == pytest.approx(0.12, abs=1e-6)
    assert inputs[1] == pytest.approx(-0.11, abs=1e-6)


def test_sense_latch_inputs_wrong_sign_or_missing_fails():
    with pytest.raises(ValueError):
        model.sense_latch_inputs(sense_columns(first=-0.12))
    with pytest.raises(ValueError):
        model.sense_latch_inputs(sense_columns(second=0.11))
    columns = sense_columns()
    del columns["v(xcore.pren)"]
    with pytest.raises(ValueError):
        model.sense_latch_inputs(columns)
    columns = sense_columns()
    columns["v(sae)"] = [0.0] * len(columns["time"])
    with pytest.raises(ValueError):
        model.sense_latch_inputs(columns)


def test_latch_input_error_worst_of_both_orders():
    assert model.latch_input_error([0.11, -0.10], [0.10, -0.10]) == pytest.approx(10.0)
    assert model.latch_input_error([0.10, -0.11], [0.10, -0.10]) == pytest.approx(10.0)
    assert model.latch_input_error([0.05, -0.10], [0.10, -0.10]) == pytest.approx(50.0)
    assert model.latch_input_error([0.20, -0.10], [0.10, -0.10]) == pytest.approx(100.0)


def test_latch_input_error_garbled_fails():
    with pytest.raises(ValueError):
        model.latch_input_error([0.1, 0.1], [0.1, -0.1])
    with pytest.raises(ValueError):
        model.latch_input_error([0.1], [0.1, -0.1])
    with pytest.raises(ValueError):
        model.latch_input_error([], [])


def test_model_log_needs_both_latch_inputs():
    log = "delay_ps = 95.2\ndout_ps = 255.7\naccess_ns = 1.2443\npreamp_split_mv = 118.8\npreamp_split_blb_mv = -118.8\nerrors = 0\n"
    assert model.model_figures(log)["preamp_split_blb_mv"] == pytest.approx(-118.8)
    with pytest.raises(ValueError):
        model.model_figures(log.replace("preamp_split_blb_mv = -118.8\n", ""))
    with pytest.raises(RuntimeError):
        model.model_figures(log.replace("errors = 0", "errors = 1"))
