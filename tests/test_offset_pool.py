import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import offset_pool  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "offset_pool"
SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "offset_pool.py"
DRAWS = ("first", "second", "third")


def values(folder, name):
    return str(folder / name / "spec" / "values.csv")


def run(capsys, paths, corner=None):
    argv = ["offset_pool.py", *paths] + (["--corner", corner] if corner else [])
    code = offset_pool.main(argv)
    out = capsys.readouterr().out
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures


def failed(capsys, paths, corner=None):
    code = offset_pool.main(["offset_pool.py", *paths] + (["--corner", corner] if corner else []))
    captured = capsys.readouterr()
    return code != 0 and captured.out == "" and captured.err.startswith("offset_pool: ")


@pytest.fixture
def copied(tmp_path):
    shutil.copytree(CASES, tmp_path / "runs")
    return tmp_path / "runs"


def log(folder, name, sample):
    return folder / name / "spec" / "offset" / sample / "run.log"


# chi-square

@pytest.mark.parametrize("probability, freedom, expected", [
    (0.975, 1, 5.02389), (0.95, 2, 5.99146), (0.5, 1, 0.454936),
    (0.025, 10, 3.24697), (0.975, 10, 20.4832),
    (0.025, 29, 16.0471), (0.975, 29, 45.7223),
    (0.025, 100, 74.2219), (0.975, 100, 129.561),
])
def test_chi_square_quantiles_known(probability, freedom, expected):
    assert offset_pool.chi_square_quantile(probability, freedom) == pytest.approx(expected, rel=2e-5)


def test_chi_square_cdf_two_degrees_is_exponential():
    for x in (0.1, 1.0, 4.0, 30.0):
        assert offset_pool.chi_square_cdf(x, 2) == pytest.approx(1 - math.exp(-x / 2), rel=1e-12)


def test_interval_of_thirty_samples():
    low, high = offset_pool.sigma_interval(1.0, 30)
    assert low == pytest.approx(0.796, abs=0.001)
    assert high == pytest.approx(1.344, abs=0.001)
    low, high = offset_pool.sigma_interval(4.75, 30)
    assert (low, high) == (pytest.approx(3.78, abs=0.01), pytest.approx(6.39, abs=0.01))


def test_quantile_outside_range_fails():
    with pytest.raises(ValueError):
        offset_pool.chi_square_quantile(1.0, 29)
    with pytest.raises(ValueError):
        offset_pool.chi_square_quantile(0.5, 0)


# pooling

def test_known_pool(capsys):
    code, figures = run(capsys, [values(CASES, name) for name in DRAWS])
    assert code == 0
    # ten offsets summing to 19 mV with squares summing to 173 mV^2
    sigma = math.sqrt((173 - 19 ** 2 / 10) / 9)
    assert figures["samples"] == 10
    assert figures["pooled_sigma_mv"] == pytest.approx(sigma, abs=1e-4)
    # table quantiles for 9 degrees of freedom
    assert figures["pooled_sigma_low_mv"] == pytest.approx(sigma * math.sqrt(9 / 19.0228), abs=2e-4)
    assert figures["pooled_sigma_high_mv"] == pytest.approx(sigma * math.sqrt(9 / 2.70039), abs=2e-4)
    assert figures["draw_1_sigma_mv"] == pytest.approx(math.sqrt(38 / 6), abs=1e-4)
    assert figures["draw_10001_sigma_mv"] == pytest.approx(3.0, abs=1e-4)
    assert figures["draw_20001_sigma_mv"] == pytest.approx(math.sqrt(46 / 3), abs=1e-4)


def test_pool_is_about_the_common_mean(capsys):
    # the draws' means are -1.33, 5 and 2 mV, so a sigma within draws would be 3.31 mV
    code, figures = run(capsys, [values(CASES, name) for name in DRAWS])
    assert code == 0
    assert figures["pooled_sigma_mv"] == pytest.approx(3.9001, abs=1e-4)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1), (1, 2, 0), (2, 1, 0)])
def test_draws_in_any_order(capsys, order):
    _, reference = run(capsys, [values(CASES, name) for name in DRAWS])
    code, figures = run(capsys, [values(CASES, DRAWS[index]) for index in order])
    assert code == 0
    assert figures == reference


def test_corner_chosen(capsys):
    code, figures = run(capsys, [values(CASES, "first")], corner="tt")
    assert code == 0
    assert figures["samples"] == 2
    assert figures["pooled_sigma_mv"] == pytest.approx(math.sqrt(2), abs=1e-4)
    assert figures["draw_1_sigma_mv"] == pytest.approx(math.sqrt(2), abs=1e-4)


def test_script_prints_figures():
    result = subprocess.run([sys.executable, str(SCRIPT), *(values(CASES, name) for name in DRAWS)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "samples = 10\n" in result.stdout


# failures

def test_missing_file_fails(capsys, tmp_path):
    assert failed(capsys, [values(CASES, "first"), str(tmp_path / "absent.csv")])


def test_missing_corner_fails(capsys):
    assert failed(capsys, [values(CASES, name) for name in DRAWS], corner="ss_cold")
    assert failed(capsys, [values(CASES, name) for name in DRAWS], corner="tt")


def test_missing_sample_log_fails(capsys, copied):
    log(copied, "second", "ff_hot_sample_10002").unlink()
    assert failed(capsys, [values(copied, name) for name in DRAWS])


def test_missing_or_extra_sample_run_fails(capsys, copied):
    shutil.copytree(log(copied, "second", "ff_hot_sample_10002").parent, log(copied, "second", "ff_hot_sample_10004").parent)
    assert failed(capsys, [values(copied, name) for name in DRAWS])
    shutil.rmtree(log(copied, "third", "ff_hot_sample_20001").parent)
    assert failed(capsys, [values(copied, "first"), values(copied, "third")])


@pytest.mark.parametrize("old, new", [
    ("ff_hot sample 2,0.3,mV,configured", "ff_hot sample 2,0.3,mV"),
    ("ff_hot sample 2,0.3,", "ff_hot sample 2,abc,"),
    ("sense_delay,tt,331.2,", "sense_delay,tt,nan,"),
    ("row,where,value,unit,netlist", "row;where;value;unit;netlist"),
    ("sigma of 3 samples", "sigma of 4 samples"),
    ('"ff_hot, sigma of 3 samples",2.5', '"ff_hot, sigma of 3 samples",5.0'),
])
def test_garbled_values_fail(capsys, copied, old, new):
    path = Path(values(copied, "first"))
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    assert failed(capsys, [values(copied, name) for name in DRAWS])


@pytest.mark.parametrize("old, new", [
    ("offset_mv = 5.0", "offset_mv = 5.0.1"),
    ("offset_mv = 5.0", "offset_mv = "),
    ("offset_mv = 5.0\n", ""),
    ("offset_mv = 5.0\n", "offset_mv = 5.0\noffset_mv = 5.0\n"),
    ("offset_mv = 5.0", "offset_mv = 5.5"),
])
def test_garbled_sample_log_fails(capsys, copied, old, new):
    path = log(copied, "second", "ff_hot_sample_10002")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    assert failed(capsys, [values(copied, name) for name in DRAWS])


def test_single_sample_fails(capsys, copied):
    path = Path(values(copied, "first"))
    kept = [line for line in path.read_text().splitlines(keepends=True)
            if not line.startswith("offset_") or "ff_hot sample 1," in line]
    kept.insert(1, 'offset_sigma,"ff_hot, sigma of 1 samples",0.0,mV,configured\n')
    path.write_text("".join(kept))
    for sample in ("ff_hot_sample_2", "ff_hot_sample_3"):
        shutil.rmtree(log(copied, "first", sample).parent)
    assert failed(capsys, [values(copied, "first"), values(copied, "second")])


def test_repeated_samples_fail(capsys, copied):
    assert failed(capsys, [values(CASES, "first"), values(CASES, "second"), values(CASES, "first")])

    # a third draw that shares one sample with the first
    log(copied, "third", "ff_hot_sample_20002").parent.rename(log(copied, "third", "ff_hot_sample_2").parent)
    assert failed(capsys, [values(copied, name) for name in DRAWS])
    assert run(capsys, [values(copied, "second"), values(copied, "third")])[0] == 0


def test_script_fails_without_figures(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), values(CASES, "first"), str(tmp_path / "absent.csv")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
