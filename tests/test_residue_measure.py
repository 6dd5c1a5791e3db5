import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import residue_measure  # noqa: E402
from test_column_measure import write_table  # noqa: E402

VDD = 1.2
STEP = 5e-12
RISES = (1.05e-9, 4.05e-9, 7.05e-9)
HOLD = 50e-12


def waveforms(preamp=(0.0008, -0.0005), pair=(0.0003, -0.0002), data=(1, 0, 1), swing=1.1):
    """Three reads 3 ns apart with word lines from 1.05, 4.05 and 7.05 ns. Within 50 ps of
    the second and third word lines, PREP - PREN and PAIRP - PAIRN hold the residues given;
    elsewhere they are 40 and 60 mV, and each read pulls its low bitline down by swing."""
    count = int(7.3e-9 / STEP) + 1
    time = [i * STEP for i in range(count)]
    columns = {"time": time, "v(vdd)": [VDD] * count}
    for word, rise in enumerate(RISES):
        columns[f"v(wl{word})"] = [VDD if rise <= t < rise + 0.95e-9 else 0.0 for t in time]

    bl, blb, dout = [VDD] * count, [VDD] * count, [0.0] * count
    for i, t in enumerate(time):
        for rise, bit in zip(RISES, data):
            if rise <= t < rise + 2e-9:
                if bit:
                    blb[i] = VDD - swing
                else:
                    bl[i] = VDD - swing
            if t >= rise + 1.5e-9:
                dout[i] = VDD * bit
    columns["v(xdut.bl)"], columns["v(xdut.blb)"], columns["v(dout)"] = bl, blb, dout

    def split(residues, elsewhere):
        wave = [elsewhere] * count
        for rise, value in zip(RISES[1:], residues):
            wave = [value if abs(t - rise) <= HOLD else level for t, level in zip(time, wave)]
        return wave

    columns["v(xdut.xcore.prep)"] = [VDD - 0.2] * count
    columns["v(xdut.xcore.pren)"] = [VDD - 0.2 - level for level in split(preamp, 0.04)]
    columns["v(xdut.xcore.pairp)"] = [VDD] * count
    columns["v(xdut.xcore.pairn)"] = [VDD - level for level in split(pair, 0.06)]
    return columns


def test_known_residues():
    figures = residue_measure.measure(waveforms())
    assert figures["residue_preamp_mv"] == pytest.approx(0.8, abs=0.01)
    assert figures["residue_pair_mv"] == pytest.approx(0.3, abs=0.01)


def test_larger_residue_in_either_order():
    # the larger residue carries the negative sign in the second order
    figures = residue_measure.measure(waveforms(preamp=(0.0002, -0.0011), pair=(-0.0001, 0.0007)))
    assert figures["residue_preamp_mv"] == pytest.approx(1.1, abs=0.01)
    assert figures["residue_pair_mv"] == pytest.approx(0.7, abs=0.01)
    figures = residue_measure.measure(waveforms(preamp=(-0.0011, 0.0002), pair=(0.0007, -0.0001)))
    assert figures["residue_preamp_mv"] == pytest.approx(1.1, abs=0.01)
    assert figures["residue_pair_mv"] == pytest.approx(0.7, abs=0.01)


def test_read_with_wrong_data_fails():
    with pytest.raises(ValueError):
        residue_measure.measure(waveforms(data=(1, 1, 1)))


def test_read_without_full_swing_fails():
    with pytest.raises(ValueError):
        residue_measure.measure(waveforms(swing=0.3))


def test_word_line_that_never_rises_fails():
    columns = waveforms()
    columns["v(wl2)"] = [0.0] * len(columns["time"])
    with pytest.raises(ValueError):
        residue_measure.measure(columns)


@pytest.mark.parametrize("name", ["v(xdut.xcore.pren)", "v(xdut.xcore.pairp)", "v(wl1)", "v(dout)"])
def test_missing_waveform_fails(name):
    columns = waveforms()
    del columns[name]
    with pytest.raises(ValueError):
        residue_measure.measure(columns)


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/residue_measure.py"), str(folder)],
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_table(tmp_path / "residue.dat", waveforms())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "residue_preamp_mv = 0.8" in result.stdout
    assert "residue_pair_mv = 0.3" in result.stdout


def test_script_fails_on_missing_file(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_script_fails_on_garbled_file(tmp_path):
    write_table(tmp_path / "residue.dat", waveforms())
    text = (tmp_path / "residue.dat").read_text().splitlines()
    text[300] = "garbled line"
    (tmp_path / "residue.dat").write_text("\n".join(text) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
