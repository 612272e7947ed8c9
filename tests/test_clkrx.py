# ------------------------------------------------------------------------------
# test_clkrx.py    known answers for the clkrx bench figures
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lustrel.runs import BenchError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("clkrx_bench", ROOT / "benches" / "clkrx.py")
clkrx = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(clkrx)

VDD   = 1.2
DELAY = 400e-12
RAMP  = 20e-12


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def edges_of(stop, duty=None):
    """Rising and falling CK edge times, each high time longer and each low time shorter by duty(k)."""
    duty = duty or (lambda k: 0.0)
    rising, falling = [], []
    for k in range(int(stop / clkrx.CLOCK) + 2):
        start = k * clkrx.CLOCK + DELAY
        rising.append(start)
        falling.append(start + clkrx.HALF + duty(k))
    return np.array(rising), np.array(falling)


def square(time, rising, falling, rail):
    """Full-swing clock with linear edges centred on the given times."""
    level = np.zeros_like(time)
    for up, down in zip(rising, falling):
        level += np.clip((time - up) / RAMP + 0.5, 0, 1) - np.clip((time - down) / RAMP + 0.5, 0, 1)
    return level * rail


def wave(stop, swing=150, duty=None, rail=None, change=None):
    """A run as benches/clkrx.sp writes it. change edits the CK edges."""
    time = np.arange(0.0, stop, 1e-12)
    rail = np.full_like(time, VDD) if rail is None else rail(time)
    rising, falling = edges_of(stop, duty)
    if change:
        rising, falling = change(rising, falling)
    ck = square(time, rising, falling, rail)
    return {"time": time, "din": swing / 2e3 * np.sin(2 * np.pi * time / clkrx.CLOCK),
            "ck": ck, "ckb": rail - ck, "rail": rail, "supply": np.full_like(time, 1.5e-3)}


def stepped(size):
    def rail(time):
        return VDD + size * np.clip((time - clkrx.SETTLE) / 50e-12, 0, 1)
    return rail


def rippled(frequency, peak_to_peak=clkrx.RIPPLE):
    def rail(time):
        after = time > clkrx.SETTLE
        return VDD + after * peak_to_peak / 2 * np.sin(2 * np.pi * frequency * (time - clkrx.SETTLE))
    return rail


def runs(**edits):
    waves = {
        "amp201":    wave(6.2e-9, swing=201),
        "amp220":    wave(6.2e-9, swing=220),
        "step_down": wave(17e-9, rail=stepped(-clkrx.RAIL_STEP)),
        "step_up":   wave(17e-9, rail=stepped(clkrx.RAIL_STEP)),
        "tone_125m": wave(23e-9, rail=rippled(clkrx.TONES["125m"])),
        "tone_1g":   wave(23e-9, rail=rippled(clkrx.TONES["1g"])),
    }
    waves.update(edits)
    return waves


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_clean_clock():
    found = clkrx.figures(runs(), VDD)
    assert found["delay_ps"] == pytest.approx(400, abs=0.5)
    assert found["edge_errors"] == 0
    assert found["dcd_ps"] == pytest.approx(0, abs=0.2)
    assert found["dcd_ps_ripple"] == pytest.approx(0, abs=0.2)
    assert found["rail_step_down_mv"] == pytest.approx(-50, abs=0.1)
    assert found["rail_step_up_mv"] == pytest.approx(50, abs=0.1)
    assert found["ripple_1g_mvpp"] == pytest.approx(50, abs=0.5)
    assert found["supply_ua"] == pytest.approx(1500)


def test_duty_error_is_half_the_difference_of_high_and_low():
    found = clkrx.figures(runs(amp201=wave(6.2e-9, swing=201, duty=lambda k: 7e-12)), VDD)
    assert found["dcd_ps_201"] == pytest.approx(7, abs=0.2)
    assert found["dcd_ps_150"] == pytest.approx(0, abs=0.2)
    assert found["dcd_ps"] == pytest.approx(7, abs=0.2)


def test_short_high_counts_as_much_as_long_high():
    found = clkrx.figures(runs(amp220=wave(6.2e-9, swing=220, duty=lambda k: -9e-12)), VDD)
    assert found["dcd_ps_220"] == pytest.approx(9, abs=0.2)


def test_worst_cycle_in_either_order():
    for first, second in ((4e-12, 12e-12), (12e-12, 4e-12)):
        def duty(k):
            return first if k % 2 else second
        tone = wave(23e-9, duty=duty, rail=rippled(clkrx.TONES["1g"]))
        found = clkrx.figures(runs(tone_1g=tone), VDD)
        assert found["dcd_ps_tone_1g"] == pytest.approx(12, abs=0.2)
        assert found["dcd_ps_ripple"] == pytest.approx(12, abs=0.2)
        assert found["dcd_ps_tone_125m"] == pytest.approx(0, abs=0.2)


def test_cycle_holding_a_step_is_left_to_the_tones():
    # the cycle that starts just before the step is 30 ps off, the next 8 ps
    def duty(k):
        return {5: 30e-12, 7: 8e-12}.get(k, 0.0)
    found = clkrx.figures(runs(step_up=wave(17e-9, duty=duty, rail=stepped(clkrx.RAIL_STEP))), VDD)
    assert found["dcd_ps_step_up"] == pytest.approx(8, abs=0.2)


def test_lost_cycle_after_step():
    # one CK fall and the rise after it are missing, on CKB too
    def drop(rising, falling):
        return np.delete(rising, 10), np.delete(falling, 9)
    found = clkrx.figures(runs(step_down=wave(17e-9, rail=stepped(-clkrx.RAIL_STEP), change=drop)), VDD)
    assert found["edges_step_down"] == 4
    assert found["edge_errors"] == 4


def test_glitch_under_tone():
    # a 20 ps low pulse a quarter period after the rise of cycle 12
    def glitch(rising, falling):
        moment = rising[12] + clkrx.HALF / 2
        rising = np.sort(np.append(rising, moment + 20e-12))
        falling = np.sort(np.append(falling, moment))
        return rising, falling
    tone = wave(23e-9, rail=rippled(clkrx.TONES["125m"]), change=glitch)
    found = clkrx.figures(runs(tone_125m=tone), VDD)
    assert found["edges_tone_125m"] == 4
    assert found["dcd_ps_tone_125m"] > 100


def test_clock_stopped_by_a_step():
    def stop(rising, falling):
        return rising[rising < 8e-9], falling[falling < 8e-9]
    found = clkrx.figures(runs(step_down=wave(17e-9, rail=stepped(-clkrx.RAIL_STEP), change=stop)), VDD)
    assert found["edges_step_down"] == 2 * 16
    assert found["dcd_ps_step_down"] == pytest.approx(500)
    assert found["dcd_ps"] == pytest.approx(500)


def test_inverted_output_reads_half_a_period_late():
    def invert(rising, falling):
        return falling, rising + clkrx.CLOCK
    found = clkrx.figures(runs(step_down=wave(17e-9, rail=stepped(-clkrx.RAIL_STEP), change=invert)), VDD)
    assert found["delay_ps"] == pytest.approx(900, abs=0.5)


# ------------------------------------------------------------------------------
# Stimulus checks
# ------------------------------------------------------------------------------

def test_input_at_twice_the_swing_fails():
    with pytest.raises(BenchError, match="mVpp"):
        clkrx.figures(runs(step_down=wave(17e-9, swing=300, rail=stepped(-clkrx.RAIL_STEP))), VDD)


def test_step_of_the_wrong_sign_fails():
    with pytest.raises(BenchError, match="step"):
        clkrx.figures(runs(step_down=wave(17e-9, rail=stepped(clkrx.RAIL_STEP))), VDD)


def test_half_the_ripple_fails():
    with pytest.raises(BenchError, match="mVpp"):
        clkrx.figures(runs(tone_1g=wave(23e-9, rail=rippled(clkrx.TONES["1g"], clkrx.RIPPLE / 2))), VDD)


def test_run_cut_short_fails():
    with pytest.raises(BenchError, match="ends before"):
        clkrx.figures(runs(step_up=wave(15.8e-9, rail=stepped(clkrx.RAIL_STEP))), VDD)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such waveform file"):
        clkrx.read(tmp_path / "amp201.txt")


def test_garbled_file(tmp_path):
    path = tmp_path / "amp201.txt"
    path.write_text("0 0 0 0 1.2 0\n1e-12 0 oops 0 1.2 0\n")
    with pytest.raises(ValueError, match="non-numeric"):
        clkrx.read(path)


def test_file_with_a_column_missing(tmp_path):
    path = tmp_path / "amp201.txt"
    path.write_text("0 0 0 0 1.2\n1e-12 0 0 0 1.2\n")
    with pytest.raises(BenchError, match="vectors"):
        clkrx.read(path)


def test_main_needs_every_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(ValueError, match="no such waveform file"):
        clkrx.main()
