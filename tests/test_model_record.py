import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import model_record  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return str(path)


def test_sigma_known_answer_either_order(tmp_path):
    rows = ['offset_sigma,"tt, sigma of 30 samples",5.58,mV,schematic\n',
            'offset_sigma,"ff_hot, sigma of 30 samples",6.03,mV,schematic\n']
    assert model_record.offset_sigma(write(tmp_path, "".join(rows))) == pytest.approx(5.58)
    assert model_record.offset_sigma(write(tmp_path, "".join(rows[::-1]))) == pytest.approx(5.58)
    assert model_record.offset_sigma(write(tmp_path, "".join(rows)), "ff_hot") == pytest.approx(6.03)


def test_sigma_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError):
        model_record.offset_sigma(write(tmp_path, 'offset_shift,tt sample 1,0.1,mV,schematic\n'))
    with pytest.raises(ValueError):
        model_record.offset_sigma(write(tmp_path, 'offset_sigma,"tt, sigma of 30 samples",abc,mV,schematic\n'))
    with pytest.raises(ValueError):
        model_record.offset_sigma(write(tmp_path, 'offset_sigma,"tt, sigma of 30 samples",-1,mV,schematic\n'))
    with pytest.raises(OSError):
        model_record.offset_sigma(str(tmp_path / "absent.csv"))


def test_expected_errors_known_answer():
    # one sigma of split leaves 15.87 % of the reads to the offset
    assert model_record.expected_errors(5.0, 5.0, 1000) == pytest.approx(158.655, rel=1e-4)
    assert model_record.expected_errors(10.0, 5.0, 1000) == pytest.approx(22.750, rel=1e-3)
    assert model_record.expected_errors(0.0, 5.0, 1000) == pytest.approx(500.0)


def test_figures_missing_or_garbled_fails():
    log = "achieved_mv = 6.3\nreads = 200\nerrors = 18\nlate = 0\nslowest_ps = 223.6\n"
    assert model_record.figures(log)["errors"] == 18
    with pytest.raises(ValueError):
        model_record.figures(log.replace("late = 0\n", ""))
    with pytest.raises(ValueError):
        model_record.figures(log.replace("errors = 18", "errors = x"))


def test_offsets_follow_the_seed_and_sigma():
    first = model_record.draw_offsets(5.0, 20000, 7)
    assert first == model_record.draw_offsets(5.0, 20000, 7)
    assert first != model_record.draw_offsets(5.0, 20000, 8)
    mean = sum(first) / len(first)
    sigma = (sum((value - mean) ** 2 for value in first) / len(first)) ** 0.5
    # volts, from a sigma given in mV
    assert sigma == pytest.approx(5e-3, rel=0.03)
    assert abs(mean) < 2e-4
    doubled = model_record.draw_offsets(10.0, 20000, 7)
    assert doubled[5] == pytest.approx(2 * first[5])
    with pytest.raises(ValueError):
        model_record.draw_offsets(5.0, 0, 7)


def test_offsets_file_lists_every_offset():
    text = model_record.offsets_file([1.5e-3, -2.25e-3, 7e-9], 5.0, 7)
    lines = text.splitlines()
    assert "localparam int READS = 3;" in lines
    # read 0 sits in the lowest 32 bits, at the right
    assert "    32'sd7, -32'sd2250000, 32'sd1500000" in lines
    with pytest.raises(ValueError):
        model_record.offsets_file([3.0], 5.0, 7)


def test_split_run_reads_every_column(tmp_path):
    root = os.path.join(os.path.dirname(__file__), "..")
    params = os.path.join(root, "model", "typical")
    program = model_record.compile_record(root, params, str(tmp_path / "narrow"), 5.0, 4, 3)
    found = model_record.run_split(program, str(tmp_path / "narrow"), 30, 4, 3)
    assert found["reads"] == 4
    assert found["errors"] == 0
    assert found["achieved_mv"] == pytest.approx(30, abs=2)
    with pytest.raises(RuntimeError):
        model_record.run_split(program, str(tmp_path / "narrow"), 30, 5, 3)
    # at a split far inside the offsets every read goes the offset's way
    program = model_record.compile_record(root, params, str(tmp_path / "wide"), 500.0, 6, 3)
    found = model_record.run_split(program, str(tmp_path / "wide"), 1, 6, 3)
    assert 0 < found["errors"] < 6
