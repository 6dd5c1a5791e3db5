import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sense_measure  # noqa: E402
from test_column_measure import write_table  # noqa: E402

VDD = 1.2
STEP = 5e-12
SAE = (2.2e-9, 5.7e-9)


def waveforms(delays=(100e-12, 150e-12), kick=(0.012, 0.004), swap=False, dout_ok=True, lift=((0, 0), (0, 0)), level=VDD,
              iso=((40e-12, 90e-12), (40e-12, 90e-12)), saed=((80e-12, 50e-12), (80e-12, 50e-12))):
    """Two decisions: OUTN falls first, then OUTP, each after its delay; BL dips by kick[0], BLB by kick[1].

    ISO rises iso[k][0] after SAE rises and falls iso[k][1] after it falls, and SAED
    the same with saed[k].

    The sources hold BL at level and BLB 50 mV below. From 300 ps before decision k
    on, BL sits lift[k][0] and BLB lift[k][1] away from their sources.
    """
    count = int(7.5e-9 / STEP) + 1
    time = [i * STEP for i in range(count)]

    def high_between(start, stop):
        return [VDD if start <= t < stop else 0.0 for t in time]

    sae = [max(a, b) for a, b in zip(high_between(SAE[0], SAE[0] + 1.4e-9), high_between(SAE[1], SAE[1] + 1.4e-9))]
    outn = [VDD - a for a in high_between(SAE[0] + delays[0], SAE[0] + 1.4e-9)]
    outp = [VDD - a for a in high_between(SAE[1] + delays[1], SAE[1] + 1.4e-9)]
    if swap:
        outn, outp = outp, outn
    dout = high_between(SAE[0] + delays[0] + 60e-12, SAE[1] + delays[1] + 60e-12) if dout_ok else [0.0] * count

    def dipped(line, depth):
        source = level - 0.05 * line
        wave = [source - depth if any(edge <= t < edge + 0.3e-9 for edge in SAE) else source for t in time]
        for edge, offsets in zip(SAE, lift):
            wave = [v + offsets[line] if edge - 0.3e-9 <= t < edge + 1.4e-9 else v for t, v in zip(time, wave)]
        return wave

    def enable(delays):
        return [max(a, b) for a, b in zip(*(high_between(edge + rise, edge + 1.4e-9 + fall) for edge, (rise, fall) in zip(SAE, delays)))]

    return {
        "time": time, "v(vdd)": [VDD] * count, "v(sae)": sae, "v(outp)": outp, "v(outn)": outn,
        "v(bl)": dipped(0, kick[0]), "v(blb)": dipped(1, kick[1]),
        "v(bl_source)": [level] * count, "v(blb_source)": [level - 0.05] * count, "v(dout)": dout,
        "v(xcore.iso)": enable(iso), "v(xcore.saed)": enable(saed),
    }


def test_known_delay_kickback_and_dout():
    figures = sense_measure.measure(waveforms())
    assert figures["delay_ps"] == pytest.approx(150, abs=6)
    assert figures["kickback_mv"] == pytest.approx(12, abs=0.1)
    assert figures["dout_ps"] == pytest.approx(210, abs=6)


def test_slower_polarity_in_either_order():
    assert sense_measure.measure(waveforms(delays=(300e-12, 80e-12)))["delay_ps"] == pytest.approx(300, abs=6)
    assert sense_measure.measure(waveforms(delays=(80e-12, 300e-12)))["delay_ps"] == pytest.approx(300, abs=6)


def test_larger_kick_on_either_line():
    assert sense_measure.measure(waveforms(kick=(0.002, 0.009)))["kickback_mv"] == pytest.approx(9, abs=0.1)
    assert sense_measure.measure(waveforms(kick=(0.009, 0.002)))["kickback_mv"] == pytest.approx(9, abs=0.1)


def test_common_mode_error_known_answer():
    assert sense_measure.measure(waveforms())["cm_error_mv"] == pytest.approx(0, abs=0.01)
    assert sense_measure.measure(waveforms(lift=((0.006, 0), (0, 0))))["cm_error_mv"] == pytest.approx(3, abs=0.05)
    assert sense_measure.measure(waveforms(lift=((0.006, -0.006), (0, 0))))["cm_error_mv"] == pytest.approx(0, abs=0.05)
    assert sense_measure.measure(waveforms(lift=((-0.004, -0.004), (0, 0))))["cm_error_mv"] == pytest.approx(4, abs=0.05)


def test_common_mode_error_against_the_sources():
    figures = sense_measure.measure(waveforms(level=VDD - 0.2, lift=((0.002, 0.002), (0, 0))))
    assert figures["cm_error_mv"] == pytest.approx(2, abs=0.05)


def test_larger_common_mode_error_in_either_decision():
    assert sense_measure.measure(waveforms(lift=((0.002, 0.002), (-0.007, -0.007))))["cm_error_mv"] == pytest.approx(7, abs=0.05)
    assert sense_measure.measure(waveforms(lift=((-0.007, -0.007), (0.002, 0.002))))["cm_error_mv"] == pytest.approx(7, abs=0.05)


def test_enable_order_known_answers():
    figures = sense_measure.measure(waveforms())
    assert figures["enable_ps"] == pytest.approx(80, abs=6)
    assert figures["order_rise_ps"] == pytest.approx(40, abs=6)
    assert figures["order_fall_ps"] == pytest.approx(40, abs=6)


def test_reversed_order_gives_negative_margins():
    figures = sense_measure.measure(waveforms(iso=((90e-12, 40e-12),) * 2, saed=((60e-12, 70e-12),) * 2))
    assert figures["order_rise_ps"] == pytest.approx(-30, abs=6)
    assert figures["order_fall_ps"] == pytest.approx(-30, abs=6)


def test_slower_enable_and_thinner_margins_in_either_decision():
    slow = ((40e-12, 90e-12), (40e-12, 200e-12))
    late = ((80e-12, 50e-12), (220e-12, 50e-12))
    for iso, saed in ((slow, late), (slow[::-1], late[::-1])):
        figures = sense_measure.measure(waveforms(iso=iso, saed=saed))
        assert figures["enable_ps"] == pytest.approx(220, abs=6)
        assert figures["order_rise_ps"] == pytest.approx(40, abs=6)
        assert figures["order_fall_ps"] == pytest.approx(40, abs=6)


def test_missing_or_stuck_enable_fails():
    columns = waveforms()
    del columns["v(xcore.iso)"]
    with pytest.raises(ValueError, match="iso"):
        sense_measure.measure(columns)
    columns = waveforms()
    columns["v(xcore.saed)"] = [0.0] * len(columns["time"])
    with pytest.raises(ValueError, match="SAED"):
        sense_measure.measure(columns)


def test_missing_source_fails():
    columns = waveforms()
    del columns["v(blb_source)"]
    with pytest.raises(ValueError, match="blb_source"):
        sense_measure.measure(columns)


def test_wrong_decision_fails():
    with pytest.raises(ValueError, match="wrong decision|did not fall"):
        sense_measure.measure(waveforms(swap=True))


def test_dout_that_does_not_follow_fails():
    with pytest.raises(ValueError, match="DOUT"):
        sense_measure.measure(waveforms(dout_ok=False))


def test_script_fails_on_missing_and_garbled_input(tmp_path):
    script = [sys.executable, str(ROOT / "benches/sense_measure.py"), str(tmp_path)]
    result = subprocess.run(script, capture_output=True, text=True)
    assert result.returncode != 0 and "=" not in result.stdout

    write_table(tmp_path / "sense.dat", waveforms())
    result = subprocess.run(script, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "delay_ps = " in result.stdout

    lines = (tmp_path / "sense.dat").read_text().splitlines()
    lines[40] = lines[40].replace(" ", " x ", 1)
    (tmp_path / "sense.dat").write_text("\n".join(lines) + "\n")
    result = subprocess.run(script, capture_output=True, text=True)
    assert result.returncode != 0 and "=" not in result.stdout
