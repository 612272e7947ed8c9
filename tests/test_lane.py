# ------------------------------------------------------------------------------
# test_lane.py    known answers for the lane bench measurements
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lanebench.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

UI = lane.UI


# ------------------------------------------------------------------------------
# Folded phase
# ------------------------------------------------------------------------------

def test_circular_mean_plain():
    assert lane.circular_mean([100e-12, 120e-12], UI) == pytest.approx(110e-12, abs=1e-15)


def test_circular_mean_across_the_wrap():
    # 490 ps and 10 ps average to 0, not to 250 ps
    folded = lane.circular_mean([490e-12, 10e-12], UI)
    assert min(folded, UI - folded) < 1e-15


def test_circular_mean_whole_periods_drop_out():
    assert lane.circular_mean([130e-12 + 3 * UI, 130e-12 - 2 * UI], UI) == pytest.approx(130e-12, abs=1e-15)


# ------------------------------------------------------------------------------
# Words at the CKW edge
# ------------------------------------------------------------------------------

def word_waveform(words, vdd=1.2, period=4e-9, start=lane.RESET_RX + 0.5e-9):
    """CKW rising mid-word, and bits that change on its falling edge."""
    time = np.arange(0, start + (len(words) + 1) * period, 10e-12)
    clock = np.where(((time - start) % period) < period / 2, 0.0, vdd)
    clock[time < start] = 0.0
    wave = {"time": time, "word": clock}
    for bit in range(8):
        level = np.zeros_like(time)
        for index, word in enumerate(words):
            inside = (time >= start + index * period) & (time < start + (index + 1) * period)
            level[inside] = vdd * (word >> bit & 1)
        wave[f"bit{bit}"] = level
    return wave


def test_received_words_order_and_skip():
    words = [0x00] * lane.SKIP_WORDS + [0x01, 0x80, 0xF0]
    # words ahead of the des8 start-up allowance are dropped
    assert lane.received_words(word_waveform(words), 1.2)[:3] == [0x01, 0x80, 0xF0]


def test_received_words_without_clock_fails():
    wave = word_waveform([0x55] * 4)
    wave["word"] = np.zeros_like(wave["word"])
    with pytest.raises(lane.BenchError):
        lane.received_words(wave, 1.2)


def test_words_file_is_hex_with_w0_in_bit_0(tmp_path):
    path = tmp_path / "words.hex"
    lane.write_words(path, [0x01, 0x80, 0xff, 0x0a])
    assert path.read_text() == "01\n80\nff\n0a\n"


# ------------------------------------------------------------------------------
# Bit comparison
# ------------------------------------------------------------------------------

SENT = lane.prbs.training_bits(24, start=lane.PATTERN_START)


def test_compare_counts_planted_errors_across_the_marker():
    received = SENT[21:300].copy()
    received[[5, 50, 51]] ^= 1
    assert lane.compare(received, SENT) == (21, 3, 279)


def test_compare_flipped_lane_errs_on_every_bit():
    received = 1 - SENT[21:300]
    assert lane.compare(received, SENT) == (21, 279, 279)


def test_compare_short_sent_stream_fails():
    with pytest.raises(ValueError):
        lane.compare(SENT[:100], SENT[:150])


def test_victim_marker_inside_the_first_words():
    # slot 63 is the fifth word sent, so its ones start at bit 64
    victim = lane.lane_streams(40)["tx"]
    assert list(victim[64:80]) == [1] * 8 + [0] * 8
    assert lane.COMPARED_WORDS * 8 >= 254


@pytest.mark.parametrize("phase", [0.05e-9, 1.3e-9, 2.6e-9, 3.95e-9])
def test_window_captures_the_compared_words_at_any_word_phase(phase):
    # the run ends TAIL after the window, and CKW may rise anywhere in a word
    start, stop = lane.window()
    period = lane.WORD
    time = np.arange(0.0, stop, 5e-12)
    clock = np.where(((time - phase) % period) < period / 2, 1.2, 0.0)
    wave = {"time": time, "word": clock, **{f"bit{bit}": np.zeros_like(time) for bit in range(8)}}
    assert len(lane.received_words(wave, 1.2, start)) * 8 >= 254


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------

def sine(line, time):
    """Value of an ngspice SIN source line at the given times."""
    offset, amplitude, frequency, delay, _, phase = (float(field) for field in line.split("SIN(")[1][:-1].split())
    angle = np.where(time < delay, 0.0, 2 * np.pi * frequency * (time - delay)) + np.radians(phase)
    return offset + amplitude * np.sin(angle)


def test_bench_clocks_rest_at_a_rail_until_power_up():
    lines = {line.split()[0]: line for line in lane.clocks(1.2).splitlines()}
    before = np.linspace(0.0, lane.POWERUP - lane.CLOCK / 4, 50)
    assert sine(lines["Vck1g"], before) == pytest.approx(0.0, abs=1e-9)
    assert sine(lines["Vck1gb"], before) == pytest.approx(1.2, abs=1e-9)


def test_bench_clocks_cross_mid_rail_half_an_edge_after_power_up():
    time = np.arange(0.0, lane.POWERUP + 3 * lane.CLOCK, 0.1e-12)
    lines = {line.split()[0]: line for line in lane.clocks(1.2).splitlines()}
    for name, sense in (("Vck1g", 1), ("Vck1gb", -1)):
        level = sine(lines[name], time) - 0.6
        crossing = time[np.flatnonzero(np.diff(np.sign(level)) == 2 * sense)[0]]
        assert crossing == pytest.approx(lane.POWERUP + lane.EDGE / 2, abs=0.2e-12)


def test_resets_held_through_power_up():
    assert lane.RESET_TX > lane.POWERUP and lane.RESET_RX > lane.RESET_TX


# ------------------------------------------------------------------------------
# Codes on tie cells
# ------------------------------------------------------------------------------

def test_code_bits_lsb_first():
    assert lane.code_bits(39, 7, "code") == [1, 1, 1, 0, 0, 1, 0]
    assert lane.code_bits(16, 5, "trim") == [0, 0, 0, 0, 1]


@pytest.mark.parametrize("value", [-1, 128, 2.5, True])
def test_code_out_of_range_fails(value):
    with pytest.raises(lane.BenchError):
        lane.code_bits(value, 7, "code")


def test_lane_rx_pins_follow_the_codes():
    line = [text for text in lane.lane_rx(39, 1, 16, "rstb_rx").splitlines() if text.startswith("Xrx ")][0]
    pins = line.split()[6:23]
    expected = [1, 1, 1, 0, 0, 1, 0] + [1, 0, 0, 0, 0] + [0, 0, 0, 0, 1]
    assert pins == ["rx_hi" if level else "rx_lo" for level in expected]
    assert line.split()[23:25] == ["rx_lo", "rstb_rx"]


# ------------------------------------------------------------------------------
# Energy accounting
# ------------------------------------------------------------------------------

def test_energy_shares_and_units():
    bits = 200
    found = {f"e_{name}": 4e-12 * bits for name, *_ in lane.ACCOUNTS}
    found |= {"e_vterm_v": 2e-12 * bits, "e_vterm_c": 16e-12 * bits}
    parts = lane.energy(found, bits)
    assert parts["ser8"] == pytest.approx(4.0)
    assert parts["tx_div"] == pytest.approx(4.0 / 16)
    assert parts["vterm_v"] == pytest.approx(2.0)
    assert parts["vterm_c"] == pytest.approx(1.0)


def test_energy_missing_account_fails():
    found = {f"e_{name}": 1e-12 for name, *_ in lane.ACCOUNTS[1:]}
    with pytest.raises(lane.BenchError):
        lane.energy(found, 200)


def test_energy_empty_window_fails():
    found = {f"e_{name}": 1e-12 for name, *_ in lane.ACCOUNTS} | {"e_vterm_v": 0.0, "e_vterm_c": 0.0}
    with pytest.raises(lane.BenchError):
        lane.energy(found, 0)


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def test_missing_header_is_named(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, str(tmp_path / "x"))
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(lane.BenchError, match="SIGNOFF_HEADER"):
        lane.environment()


def test_missing_corner_is_named(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(lane.BenchError, match="SIGNOFF_CORNER"):
        lane.environment()


def test_absent_netlist_file_fails(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(lane.BenchError, match="not a file"):
        lane.environment()


# ------------------------------------------------------------------------------
# Phase of each slicer on its own clock
# ------------------------------------------------------------------------------

def slicer_wave(offset, high=UI, count=200):
    """Data toggling every UI and one slicer clock rising offset after every second crossing."""
    time = np.arange(0.0, count * UI, 1e-12)
    data = np.where(np.floor(time / UI) % 2 == 0, 0.1, -0.1)
    clock = np.where(((time - offset) % (2 * UI)) < high, 1.2, 0.0)
    clock[time < offset] = 0.0
    return {"time": time, "data": data, "slicer0": clock}


def test_slicer_phase_known_answer():
    assert lane.slicer_phase(slicer_wave(180e-12), "slicer0", 1.2) == pytest.approx(180e-12, abs=2e-12)
    assert lane.slicer_phase(slicer_wave(360e-12), "slicer0", 1.2) == pytest.approx(360e-12, abs=2e-12)


def test_slicer_phase_takes_rising_edges_only():
    # A 300 ps high phase puts the falling edges 200 ps before the rising ones
    # once folded, so counting them would pull the phase off 180 ps.
    wave = slicer_wave(180e-12, high=300e-12)
    assert lane.slicer_phase(wave, "slicer0", 1.2) == pytest.approx(180e-12, abs=2e-12)


def test_slicer_phase_needs_edges():
    wave = slicer_wave(180e-12)
    wave["slicer0"] = np.zeros_like(wave["time"])
    with pytest.raises(lane.BenchError):
        lane.slicer_phase(wave, "slicer0", 1.2)
