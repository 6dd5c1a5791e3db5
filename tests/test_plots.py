import os
import shutil
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

SENSE_VALUES = ROOT / "tests" / "cases" / "plots_sense_values.csv"
HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# values.csv and sweeps

def test_sense_sweep_known_answer():
    curves = plots.sweep(plots.read_values(SENSE_VALUES), "sense_delay", "split", plots.SENSE_CORNERS, plots.SPLITS)
    assert curves["tt"] == [106.722, 102.067, 96.2437, 90.2299, 88.2851]
    assert curves["ss_cold"][2] == 150.926
    assert curves["ff_hot"][-1] == 70.2424


def test_sweep_keeps_order_of_points(tmp_path):
    # rows given in reverse order still come back in the order of the points
    text = HEADER + "".join(f"gain,tt droop={droop},{index},V/V,schematic\n"
                            for index, droop in reversed(list(enumerate((0, 0.1, 0.2)))))
    rows = plots.read_values(write(tmp_path / "values.csv", text))
    assert plots.sweep(rows, "gain", "droop", ("tt",), (0.0, 0.1, 0.2)) == {"tt": [0.0, 1.0, 2.0]}


def test_sweep_missing_point_fails():
    rows = [row for row in plots.read_values(SENSE_VALUES) if row[1] != "ss_cold split=0.1"]
    with pytest.raises(plots.PlotError, match="ss_cold split=0.1"):
        plots.sweep(rows, "sense_delay", "split", plots.SENSE_CORNERS, plots.SPLITS)


def test_sweep_twice_given_fails():
    rows = plots.read_values(SENSE_VALUES)
    rows.append(("sense_delay", "tt split=0.05", 1.0))
    with pytest.raises(plots.PlotError, match="twice"):
        plots.sweep(rows, "sense_delay", "split", plots.SENSE_CORNERS, plots.SPLITS)


def test_sweep_unexpected_point_fails():
    rows = plots.read_values(SENSE_VALUES)
    rows.append(("sense_delay", "tt split=0.07", 1.0))
    with pytest.raises(plots.PlotError, match="outside"):
        plots.sweep(rows, "sense_delay", "split", plots.SENSE_CORNERS, plots.SPLITS)


def test_sweep_run_without_the_parameter_fails():
    rows = [("sense_delay", corner, 96.2) for corner in plots.SENSE_CORNERS]
    with pytest.raises(plots.PlotError, match="split alone"):
        plots.sweep(rows, "sense_delay", "split", plots.SENSE_CORNERS, plots.SPLITS)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    HEADER + "sense_delay,tt split=0.02,abc,ps,schematic\n",
    HEADER + "sense_delay,tt split=0.02,nan,ps,schematic\n",
    HEADER + "sense_delay,tt split=0.02,96.2\n",
    "sense_delay,tt split=0.02,96.2,ps,schematic\n",
    "",
])
def test_garbled_values_file_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_values(write(tmp_path / "values.csv", text))


def test_garbled_place_fails():
    with pytest.raises(plots.PlotError):
        plots.sweep([("sense_delay", "tt split", 96.2)], "sense_delay", "split", ("tt",), (0.05,))


# offsets

def offset_run(folder, offsets, corner="tt", sigma=None):
    for sample, offset in enumerate(offsets, start=1):
        write(folder / "spec" / "offset" / f"{corner}_sample_{sample}" / "run.log",
              f"sae_time = 5.0e-10\noffset_mv = {offset}\nshift_mv = 0.1\ncm_error_mv = 1.0\n")
    sigma = statistics.stdev(offsets) if sigma is None else sigma
    write(folder / "spec" / "values.csv",
          HEADER + f'offset_sigma,"{corner}, sigma of {len(offsets)} samples",{sigma},mV,schematic\n'
          + f"offset_shift,{corner} sample 1,0.1,mV,schematic\n")
    return folder


def test_offsets_known_answer(tmp_path):
    run = offset_run(tmp_path, [-4.0, 0.0, 4.0])
    offsets, sigma = plots.offset_sets(run, ("tt",), samples=3)["tt"]
    assert offsets == [-4.0, 0.0, 4.0]
    assert sigma == pytest.approx(4.0)


def test_offsets_read_in_sample_order(tmp_path):
    # sample 10 lists before sample 2 by name
    values = [float(sample) for sample in range(1, 11)]
    run = offset_run(tmp_path, values)
    assert plots.sample_offsets(run, "tt", samples=10) == values


def test_offset_sigma_unlike_the_logs_fails(tmp_path):
    run = offset_run(tmp_path, [-4.0, 0.0, 4.0], sigma=2.0)
    with pytest.raises(plots.PlotError, match="sigma"):
        plots.offset_sets(run, ("tt",), samples=3)


def test_offset_sample_missing_fails(tmp_path):
    run = offset_run(tmp_path, [-4.0, 0.0, 4.0])
    shutil.rmtree(run / "spec" / "offset" / "tt_sample_2")
    with pytest.raises(plots.PlotError, match="samples"):
        plots.offset_sets(run, ("tt",), samples=3)


def test_offset_extra_sample_fails(tmp_path):
    run = offset_run(tmp_path, [-4.0, 0.0, 4.0, 1.0])
    with pytest.raises(plots.PlotError, match="samples"):
        plots.sample_offsets(run, "tt", samples=3)


def test_offset_other_corner_fails(tmp_path):
    run = offset_run(tmp_path, [-4.0, 0.0, 4.0])
    with pytest.raises(plots.PlotError):
        plots.offset_sets(run, ("ff_hot",), samples=3)


@pytest.mark.parametrize("log", ["shift_mv = 0.1\n", "offset_mv = 1.0\noffset_mv = 2.0\n", "offset_mv = fast\n"])
def test_offset_garbled_log_fails(tmp_path, log):
    run = offset_run(tmp_path, [-4.0, 0.0, 4.0])
    write(run / "spec" / "offset" / "tt_sample_3" / "run.log", log)
    with pytest.raises(plots.PlotError):
        plots.offset_sets(run, ("tt",), samples=3)


# model

MODEL_LOG = "delay_ps = 95.491\ndout_ps = 255.947\naccess_ns = 1.2443\npreamp_split_mv = 116.498\npreamp_split_blb_mv = -116.498\nerrors = 0\n"


def test_model_delay_known_answer():
    assert plots.model_delay(MODEL_LOG, "log") == 95.491


def test_model_wrong_read_fails():
    with pytest.raises(plots.PlotError, match="wrong"):
        plots.model_delay(MODEL_LOG.replace("errors = 0", "errors = 1"), "log")


@pytest.mark.parametrize("log", [MODEL_LOG.replace("delay_ps = 95.491\n", ""), MODEL_LOG.replace("errors = 0\n", ""), ""])
def test_model_log_without_a_figure_fails(log):
    with pytest.raises(plots.PlotError):
        plots.model_delay(log, "log")


def test_model_run_without_parameters_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="column_params.svh"):
        plots.model_curves(tmp_path / "model", tmp_path / "work", corners=("tt",), splits=(0.05,))


# whole script

def test_missing_runs_draw_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main([str(tmp_path / "runs"), "--out", str(out)]) == 1
    assert "plots:" in capsys.readouterr().err
    assert os.listdir(out) == []


def test_model_curves_known_answer(tmp_path):
    # parameters of the model bench at tt, which gave 95.5 ps at the 50 mV split
    parameters = tmp_path / "model" / "spec" / "model" / "tt"
    parameters.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "plots_column_params_tt.svh", parameters / "column_params.svh")
    curves = plots.model_curves(tmp_path / "model", tmp_path / "work", corners=("tt",), splits=(0.05, 0.2))
    assert curves["tt"][0] == pytest.approx(95.5, rel=0.05)
    assert curves["tt"][1] < curves["tt"][0]


# enable order from the sense run's waveforms

def sense_run(tmp_path, columns):
    from test_column_measure import write_table
    folder = tmp_path / "sense" / "spec" / "sense" / f"{plots.ENABLE_CORNER}_split_{plots.ENABLE_SPLIT:g}"
    folder.mkdir(parents=True)
    write_table(folder / "sense.dat", columns)
    return tmp_path / "sense"


def test_enable_waves_known_answer(tmp_path):
    sys.path.insert(0, str(ROOT / "tests"))
    from test_sense_measure import waveforms
    edges, figures = plots.enable_waves(sense_run(tmp_path, waveforms()))
    assert figures["order_rise_ps"] == pytest.approx(40, abs=6)
    assert figures["order_fall_ps"] == pytest.approx(40, abs=6)
    for name in ("rise", "fall"):
        time, traces = edges[name]
        assert time[0] >= plots.ENABLE_WINDOW[0] and time[-1] <= plots.ENABLE_WINDOW[1]
        assert set(traces) == {"SAE", "ISO", "SAED", "OUTP", "OUTN"}
    # ISO is high 40 ps after the rise and SAED 80 ps after it, both low 100 ps before
    def at(name, picoseconds):
        time, traces = edges[name]
        index = min(range(len(time)), key=lambda i: abs(time[i] - 1e-12 * picoseconds))
        return {label: wave[index] for label, wave in traces.items()}

    assert at("rise", -100)["ISO"] == 0 and at("rise", 60)["ISO"] == pytest.approx(1.2)
    assert at("rise", 60)["SAED"] == 0 and at("rise", 100)["SAED"] == pytest.approx(1.2)
    assert at("fall", 60)["SAED"] == 0 and at("fall", 60)["ISO"] == pytest.approx(1.2)


def test_enable_waves_missing_run_or_trace_fails(tmp_path):
    sys.path.insert(0, str(ROOT / "tests"))
    from test_sense_measure import waveforms
    with pytest.raises(plots.PlotError, match="missing"):
        plots.enable_waves(tmp_path / "sense")
    columns = waveforms()
    del columns["v(xcore.saed)"]
    with pytest.raises(plots.PlotError, match="saed"):
        plots.enable_waves(sense_run(tmp_path, columns))
