import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import column_measure  # noqa: E402

VDD = 1.2
WORDS = 16
STEP = 10e-12


CLOCK_LEAD = 0.15e-9


def waveforms(access=1.2e-9, wrong=(), late=(), current=-20e-6, bl_low=0.0, enable=None, pair=None):
    """Sixteen writes then sixteen reads, 3 ns an operation, read k's word line at 51.5 + 3k ns,
    0.15 ns after the clock edge that starts cycle 1, so cycle 2 starts 0.85 ns after it.
    pair maps a read to PAIRP - PAIRN over the 0.5 ns before its word line; the pair
    gates part by 300 mV while every word line is high."""
    count = int(100e-9 / STEP) + 1
    time = [i * STEP for i in range(count)]
    columns = {"time": time, "v(vdd)": [VDD] * count, "i(vsense)": [current] * count}
    for pin in column_measure.ENABLE_PINS:
        columns[pin] = [0.0] * count
    if enable:
        pin, level = enable
        columns[pin] = [level] * count
    columns["v(clk)"] = [VDD if (t + CLOCK_LEAD - 1.5e-9) % 1e-9 < 0.5e-9 else 0.0 for t in time]

    def pulse(start, width):
        return [VDD if start <= t < start + width else 0.0 for t in time]

    for word in range(WORDS):
        write, read = pulse(3.5e-9 + 3e-9 * word, 1e-9), pulse(51.5e-9 + 3e-9 * word, 1e-9)
        columns[f"v(wl{word})"] = [max(a, b) for a, b in zip(write, read)]

    edges = [(51.5e-9 + 3e-9 * word + (access if word not in late else 3.5e-9), word) for word in range(WORDS)]
    dout = []
    for t in time:
        level = 0.0
        for edge, word in sorted(edges):
            if edge <= t:
                bit = column_measure.expected_bit(word)
                level = VDD * (1 - bit if word in wrong else bit)
        dout.append(level)
    columns["v(dout)"] = dout
    columns["v(xdut.bl)"] = [VDD - bl_low] * count
    columns["v(xdut.blb)"] = [VDD] * count

    split = [0.0] * count
    for word, value in (pair or {}).items():
        rise = 51.5e-9 + 3e-9 * word
        split = [value if rise - 0.5e-9 <= t < rise else level for t, level in zip(time, split)]
    high = [any(columns[f"v(wl{word})"][i] > VDD / 2 for word in range(WORDS)) for i in range(count)]
    split = [0.3 if on else level for on, level in zip(high, split)]
    columns["v(xdut.xcore.pairp)"] = [VDD] * count
    columns["v(xdut.xcore.pairn)"] = [VDD - level for level in split]
    return columns


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_known_access_energy_and_precharge():
    figures, missing = column_measure.measure(waveforms(access=1.2e-9, current=-20e-6, bl_low=0.015))
    assert missing == []
    assert figures["errors"] == 0
    assert figures["access_ns"] == pytest.approx(1.2, abs=0.02)
    # from the edge that starts cycle 2, not from the one before it or the word line
    assert figures["clock_to_dout_ns"] == pytest.approx(0.35, abs=0.02)
    # 20 uA at 1.2 V over one 3 ns read
    assert figures["energy_fj"] == pytest.approx(72.0, rel=0.02)
    assert figures["precharge_mv"] == pytest.approx(15.0, abs=0.5)


def test_known_pair_residue_before_the_word_line():
    figures, _ = column_measure.measure(waveforms(pair={word: 0.0004 for word in range(WORDS)}))
    assert figures["pair_residue_mv"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("word", [0, 15])
def test_largest_pair_residue_in_either_order(word):
    # the larger residue carries the other sign, so a signed maximum would miss it
    residues = {other: 0.0002 for other in range(WORDS)}
    residues[word] = -0.0009
    figures, _ = column_measure.measure(waveforms(pair=residues))
    assert figures["pair_residue_mv"] == pytest.approx(0.9, abs=0.01)


def test_missing_pair_gate_waveform_fails():
    columns = waveforms()
    del columns["v(xdut.xcore.pairn)"]
    with pytest.raises(ValueError):
        column_measure.measure(columns)


def test_slowest_read_sets_access_in_either_order():
    slow_first = waveforms(access=1.2e-9)
    figures, _ = column_measure.measure(slow_first)
    assert figures["access_ns"] == pytest.approx(1.2, abs=0.02)
    for late_word in (0, 15):
        columns = waveforms(access=1.0e-9)
        columns_slow = waveforms(access=1.4e-9)
        mixed = dict(columns)
        start, stop = 51.5e-9 + 3e-9 * late_word, 51.5e-9 + 3e-9 * (late_word + 1)
        mixed["v(dout)"] = [
            slow if start <= t < stop else fast
            for t, fast, slow in zip(columns["time"], columns["v(dout)"], columns_slow["v(dout)"])
        ]
        figures, missing = column_measure.measure(mixed)
        assert missing == []
        assert figures["access_ns"] == pytest.approx(1.4, abs=0.02)
        assert figures["clock_to_dout_ns"] == pytest.approx(0.55, abs=0.02)


def test_dout_before_the_sense_edge_fails():
    with pytest.raises(ValueError):
        column_measure.measure(waveforms(access=0.7e-9))


def test_clock_missing_or_stopped_fails():
    columns = waveforms()
    del columns["v(clk)"]
    with pytest.raises(ValueError):
        column_measure.measure(columns)
    columns = waveforms()
    # the clock stops high after the writes
    columns["v(clk)"] = [VDD if t > 50e-9 else level for t, level in zip(columns["time"], columns["v(clk)"])]
    with pytest.raises(ValueError):
        column_measure.measure(columns)


def test_wrong_read_counts_and_loses_its_crossing():
    figures, missing = column_measure.measure(waveforms(wrong=(5,)))
    assert figures["errors"] >= 1
    assert 5 in missing
    assert "access_ns" not in figures


def test_crossing_outside_window_is_missing():
    figures, missing = column_measure.measure(waveforms(late=(7,)))
    assert missing == [7]
    assert "access_ns" not in figures


def test_energy_sign_follows_supply_current():
    figures, _ = column_measure.measure(waveforms(current=-40e-6))
    assert figures["energy_fj"] == pytest.approx(144.0, rel=0.02)
    figures, _ = column_measure.measure(waveforms(current=+40e-6))
    assert figures["energy_fj"] == pytest.approx(-144.0, rel=0.02)


def test_enable_charge_adds_only_while_flowing_into_the_pin():
    # 10 uA into SAE at 1.2 V over one 3 ns read adds 36 fJ to the 72 fJ of the sense supply
    figures, _ = column_measure.measure(waveforms(enable=("i(vsae_pin)", 10e-6)))
    assert figures["energy_fj"] == pytest.approx(108.0, rel=0.02)
    # current out of a pin returns charge to ground, not to the supply
    figures, _ = column_measure.measure(waveforms(enable=("i(vpae_pin)", -10e-6)))
    assert figures["energy_fj"] == pytest.approx(72.0, rel=0.02)


def test_missing_enable_current_fails():
    columns = waveforms()
    del columns["i(vrst_b_pin)"]
    with pytest.raises(ValueError):
        column_measure.measure(columns)


def test_missing_waveform_fails(tmp_path):
    columns = waveforms()
    del columns["v(wl3)"]
    with pytest.raises(ValueError):
        column_measure.measure(columns)


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/column_measure.py"), str(folder)],
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_table(tmp_path / "column.dat", waveforms())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "errors = 0" in result.stdout
    assert "access_ns = " in result.stdout
    assert "clock_to_dout_ns = " in result.stdout


def test_script_fails_on_missing_crossing(tmp_path):
    write_table(tmp_path / "column.dat", waveforms(wrong=(2,)))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "access_ns" not in result.stdout


def test_script_fails_on_missing_file(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_script_fails_on_garbled_file(tmp_path):
    write_table(tmp_path / "column.dat", waveforms())
    text = (tmp_path / "column.dat").read_text().splitlines()
    text[500] = "garbled line"
    (tmp_path / "column.dat").write_text("\n".join(text) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_integral_of_a_ramp_over_part_of_its_samples():
    time, wave = [0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 4.0, 6.0]
    assert column_measure.integral(time, wave, 0.5, 1.5) == pytest.approx(2.0)
    assert column_measure.integral(time, wave, 1.5, 0.5) == 0.0
