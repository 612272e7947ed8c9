# ------------------------------------------------------------------------------
# test_lane.py    known answers for the lane bench measurements
# ------------------------------------------------------------------------------

import importlib.util
import re
from typing import NamedTuple
from pathlib import Path

import numpy as np
import pytest

from lustrel import margin, prbs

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


# ------------------------------------------------------------------------------
# Sampling margin on the recorded line
# ------------------------------------------------------------------------------

PS = 1e-12
FIRST = 6e-9
SLOTS = 400


def line_bits(count=SLOTS + 40):
    return prbs.prbs7(count, 0x7F)


def line_level(time, bits, first=FIRST):
    """+-0.1 V NRZ of bits from first, -0.1 V ahead of it."""
    slot = np.floor((np.asarray(time) - first) / margin.UI).astype(int)
    inside = (slot >= 0) & (slot < len(bits))
    return np.where(inside & (bits[np.clip(slot, 0, len(bits) - 1)] == 1), 0.1, -0.1)


def recording(trained=100 * PS):
    start = FIRST - margin.RECORD_LEAD
    time = np.arange(start, FIRST + (SLOTS + 1) * margin.UI, 1 * PS)
    data = line_level(time, line_bits())
    edges = FIRST + trained + margin.CLOCK * np.arange(SLOTS // 2)
    return {"time": time, "line_p": 0.7 + data / 2, "line_n": 0.7 - data / 2, "first": FIRST, "count": SLOTS,
            "bits": line_bits()[:SLOTS], "shift": 0, "errors": 0, "edges0": edges, "edges1": edges + margin.UI,
            "phases": np.array([trained, trained + margin.UI]), "trims": np.array([0, 0]), "vdd": 1.2}


def deck_wave(found, direction, instant=150 * PS, lag=0.0, trained=100 * PS):
    """A sampler standing for slicer 0: it reads the replayed line instant after each sliding clock edge."""
    start = found["time"][0]
    time = np.arange(0.0, found["time"][-1] - start, 1 * PS)
    period = margin.CLOCK + 2 * direction * margin.SLIDE
    edges = FIRST + trained - start + period * np.arange(-2, SLOTS // 2 - 2)
    data = line_level(time + start - lag, line_bits())
    corners = (edges[:, None] + np.array([-10, 10, 490, 510]) * PS).ravel()
    clock = np.interp(time, corners, np.tile([0.0, 1.2, 1.2, 0.0], len(edges)))
    decided = line_level(edges + instant + start - lag, line_bits()) > 0
    settle = np.searchsorted(edges + 200 * PS, time, side="right") - 1
    out = np.where(settle >= 0, decided[np.clip(settle, 0, None)] * 1.2, 0.0)
    return {"time": time, "data": data, "clock0": clock, "out0": out}


def test_margin_decisions_map_the_slide_to_phase_and_slot():
    found = recording()
    phases, slots, outputs = margin.decisions(deck_wave(found, 1), found, 0, 1.2)
    steps = np.diff(phases)
    assert phases[0] == pytest.approx(100 * PS, abs=0.5 * PS)
    assert steps == pytest.approx(np.full(len(steps), 2 * margin.SLIDE), abs=0.05 * PS)
    assert (np.diff(slots) == 2).all()


def test_margin_left_deck_slides_down():
    found = recording()
    phases, _, _ = margin.decisions(deck_wave(found, -1), found, 0, 1.2)
    assert np.diff(phases) == pytest.approx(np.full(len(phases) - 1, -2 * margin.SLIDE), abs=0.05 * PS)
    # past half a clock period the phase keeps sliding, not folding back
    assert phases[-1] < -margin.CLOCK / 2 + 100 * PS


def measured_span(instant=150 * PS, lag=0.0):
    found = recording()
    parts = [margin.decisions(deck_wave(found, direction, instant, lag), found, 0, 1.2) for direction in (-1, 1)]
    phases, slots, outputs = (np.concatenate(column) for column in zip(*parts))
    index = margin.decided_slots(phases, slots, outputs, found["bits"], 100 * PS)
    valid, wrong, before, after = margin.judge(index, outputs, found["bits"])
    return margin.span(phases[valid], wrong, 100 * PS, "slicer 0", before, after)


def edge_near(found, true):
    """An edge from single decisions lies within half the gap between decisions that can go wrong there."""
    return abs(found - true) <= 10 * PS


def test_margin_span_of_a_sampler_with_a_known_instant():
    # sampling 150 ps after the edge, the slot is left at -150 ps and at 350 ps
    found = measured_span()
    assert edge_near(found.left, -150 * PS)
    assert edge_near(found.right, 350 * PS)
    assert edge_near(found.margin_left, 250 * PS)
    assert edge_near(found.margin_right, 250 * PS)


def test_margin_span_moves_with_the_instant():
    found = measured_span(instant=250 * PS)
    assert edge_near(found.left, -250 * PS)
    assert edge_near(found.right, 250 * PS)
    assert found.centre == pytest.approx(0.0, abs=15 * PS)


def test_margin_replay_lag_is_taken_out():
    # the line reaching the deck's pins 20 ps late must not move the span
    found = measured_span(lag=20 * PS)
    assert edge_near(found.left, -150 * PS)
    assert edge_near(found.right, 350 * PS)


def test_margin_decided_slot_follows_the_instant():
    found = recording()
    phases, slots, outputs = margin.decisions(deck_wave(found, 1, instant=450 * PS), found, 0, 1.2)
    index = margin.decided_slots(phases, slots, outputs, found["bits"], 100 * PS)
    assert (index == slots + 1).all()
    near = np.abs(phases - 100 * PS) < 20 * PS
    assert (outputs[near] == found["bits"][index[near]]).all()


def test_margin_decided_slot_tie_fails():
    # alternating bits cannot tell the slot before from the slot after
    bits = np.tile([0, 1], 40).astype(np.uint8)
    slots = np.arange(0, 60, 2)
    phases = 100 * PS + 2 * PS * np.arange(30)
    with pytest.raises(margin.BenchError, match="equally well"):
        margin.decided_slots(phases, slots, bits[slots], bits, 100 * PS)


def slide():
    """Phases, decided slots, outputs and bits of a clean slide both ways."""
    found = recording()
    parts = [margin.decisions(deck_wave(found, direction), found, 0, 1.2) for direction in (-1, 1)]
    phases, slots, outputs = (np.concatenate(column) for column in zip(*parts))
    index = margin.decided_slots(phases, slots, outputs, found["bits"], 100 * PS)
    return phases, index, outputs, found["bits"]


def slide_span(phases, index, outputs, bits):
    valid, wrong, before, after = margin.judge(index, outputs, bits)
    return margin.span(phases[valid], wrong, 100 * PS, "slicer 0", before, after)


def differs(index, bits):
    """Whether each decision's bit differs from the one before and from the one after, never at either end."""
    inner = (index >= 1) & (index < len(bits) - 1)
    kept = np.clip(index, 1, len(bits) - 2)
    return inner & (bits[kept] != bits[kept - 1]), inner & (bits[kept] != bits[kept + 1]), inner


def flipped(outputs, chosen):
    outputs = outputs.copy()
    outputs[chosen] ^= 1
    return outputs


def test_margin_clean_slide_gives_the_known_span():
    phases, index, outputs, bits = slide()
    found = slide_span(phases, index, outputs, bits)
    assert edge_near(found.left, -150 * PS)
    assert edge_near(found.right, 350 * PS)


@pytest.mark.parametrize("where", [-60, 40, 160, 280])
def test_margin_flip_of_a_bit_between_equal_neighbours_fails(where):
    # No slide can get a bit wrong whose neighbours both carry its value.
    phases, index, outputs, bits = slide()
    before, after, inner = differs(index, bits)
    chosen = np.flatnonzero(inner & ~before & ~after & (np.abs(phases - where * PS) < 20 * PS))[0]
    with pytest.raises(margin.BenchError, match="took neither its own bit nor the neighbouring one"):
        slide_span(phases, index, flipped(outputs, chosen), bits)


@pytest.mark.parametrize("side", ["left", "right"])
def test_margin_flip_to_the_neighbour_the_slide_does_not_reach_fails(side):
    # Below the trained phase a wrong decision that only the next bit
    # explains lies between the edges, and above it one that only the bit
    # before explains.
    phases, index, outputs, bits = slide()
    before, after, _ = differs(index, bits)
    if side == "left":
        candidates = after & ~before & (phases < 100 * PS) & (phases > -100 * PS)
    else:
        candidates = before & ~after & (phases > 100 * PS) & (phases < 300 * PS)
    chosen = np.flatnonzero(candidates)[0]
    with pytest.raises(margin.BenchError, match=f"at {phases[chosen] / PS:.1f} ps took neither"):
        slide_span(phases, index, flipped(outputs, chosen), bits)


def test_margin_flip_beyond_an_edge_fails():
    # Past the left edge the sample sits on the bit before, so a decision
    # whose bit equals that one cannot go wrong there.
    phases, index, outputs, bits = slide()
    before, _, inner = differs(index, bits)
    chosen = np.flatnonzero(inner & ~before & (phases < -250 * PS) & (phases > -350 * PS))[0]
    with pytest.raises(margin.BenchError, match="took neither"):
        slide_span(phases, index, flipped(outputs, chosen), bits)


# Seeds of the random flips below whose every flip within a UI of the
# trained phase took the neighbouring bit that the slide reaches, so the
# flips cannot be told from the data-dependent spread of an edge and the
# span reads narrower without a message (seed 13: left edge 74 ps against
# -154 ps). Listed misses.
RANDOM_FLIP_MISSES = {13}


def test_margin_random_flips_fail():
    # 2 % of the decisions flipped at random, one case for each seed
    phases, index, outputs, bits = slide()
    clean = slide_span(phases, index, outputs, bits)
    moved = set()
    for seed in range(20):
        flips = np.random.default_rng(seed).random(len(outputs)) < 0.02
        try:
            found = slide_span(phases, index, outputs ^ flips.astype(np.uint8), bits)
        except margin.BenchError:
            continue
        if found != clean:
            moved.add(seed)
    assert moved == RANDOM_FLIP_MISSES


def span_case(trained):
    phases = np.arange(-200, 400, 2) * PS
    wrong = (phases < -150 * PS) | (phases > 350 * PS)
    return phases, wrong, trained


def test_margin_span_known_edges_unequal_sides():
    found = margin.span(*span_case(150 * PS))
    assert found.left == pytest.approx(-151 * PS)
    assert found.right == pytest.approx(351 * PS)
    assert found.margin_left == pytest.approx(301 * PS)
    assert found.margin_right == pytest.approx(201 * PS)
    assert found.centre == pytest.approx(100 * PS)


def test_margin_span_edge_ends_at_a_decision_that_could_err():
    # On the right, decisions at 360 and 362 ps keep their bit in the next
    # slot, so the edge lies between 358 ps and the first error at 364 ps.
    phases = np.arange(300, 372, 2) * PS
    wrong = phases >= 364 * PS
    after = np.ones(len(phases), dtype=bool)
    after[(phases == 360 * PS) | (phases == 362 * PS)] = False
    left = np.array([-100 * PS, -98 * PS])
    found = margin.span(np.concatenate([left, phases]), np.concatenate([[True, False], wrong]), 330 * PS,
                        after=np.concatenate([[True, True], after]))
    assert found.right == pytest.approx(361 * PS)
    assert found.left == pytest.approx(-99 * PS)


def test_margin_judge_marks_the_bits_that_can_go_wrong():
    bits = np.array([0, 1, 1, 0, 0], dtype=np.uint8)
    valid, wrong, before, after = margin.judge(np.array([0, 1, 2, 3, 4]), np.array([0, 1, 0, 0, 0]), bits)
    assert valid.tolist() == [False, True, True, True, False]
    assert wrong.tolist() == [False, True, False]
    assert before.tolist() == [True, False, True]
    assert after.tolist() == [False, True, False]


def test_margin_span_ignores_decision_order():
    phases, wrong, trained = span_case(150 * PS)
    order = np.random.default_rng(3).permutation(len(phases))
    assert margin.span(phases[order], wrong[order], trained) == margin.span(phases, wrong, trained)


def test_margin_span_without_left_error_fails():
    phases, wrong, trained = span_case(150 * PS)
    with pytest.raises(margin.BenchError, match="left edge"):
        margin.span(phases, wrong & (phases > 0), trained)


def test_margin_span_without_right_error_fails():
    phases, wrong, trained = span_case(150 * PS)
    with pytest.raises(margin.BenchError, match="right edge"):
        margin.span(phases, wrong & (phases < 0), trained)


@pytest.mark.parametrize("garble", ["nan", "short", "empty"])
def test_margin_span_garbled_input_fails(garble):
    phases, wrong, trained = span_case(150 * PS)
    if garble == "nan":
        phases = phases.copy()
        phases[10] = np.nan
    elif garble == "short":
        wrong = wrong[:-1]
    else:
        phases, wrong = phases[:0], wrong[:0]
    with pytest.raises(margin.BenchError):
        margin.span(phases, wrong, trained)


def test_margin_phase_error_sign_and_fold():
    assert margin.phase_error(260 * PS, 240 * PS) == pytest.approx((20 * PS, 20 * PS))
    assert margin.phase_error(240 * PS, 260 * PS) == pytest.approx((20 * PS, -20 * PS))
    # 490 ps and 10 ps are 20 ps apart across the fold, the model earlier
    assert margin.phase_error(490 * PS, 10 * PS) == pytest.approx((20 * PS, -20 * PS))


@pytest.mark.parametrize("order", [1, -1])
def test_margin_worst_phase_error_either_order(order):
    models = [210 * PS, 230 * PS][::order]
    centres = [200 * PS, 200 * PS]
    assert margin.worst_phase_error(models, centres) == pytest.approx((30 * PS, 30 * PS))


def test_margin_worst_phase_error_needs_both():
    with pytest.raises(margin.BenchError):
        margin.worst_phase_error([200 * PS], [])


def test_margin_slot_bits_finds_the_alignment():
    sent = line_bits()
    time = np.arange(FIRST - 2e-9, FIRST + 101 * margin.UI, 5 * PS)
    data = line_level(time, sent[7:])
    bits, shift, errors = margin.slot_bits(time, data, FIRST, 100, sent)
    assert (shift, errors) == (7, 0)
    assert (bits == sent[7:107]).all()


def test_margin_slot_bits_inverted_line_errs():
    sent = line_bits()
    time = np.arange(FIRST - 2e-9, FIRST + 101 * margin.UI, 5 * PS)
    _, _, errors = margin.slot_bits(time, -line_level(time, sent[7:]), FIRST, 100, sent)
    assert errors > 50


def test_margin_clock_reference_across_the_fold():
    edges = FIRST + 995 * PS + margin.CLOCK * np.arange(40) + np.tile([-3, 3], 20) * PS
    reference = margin.clock_reference(edges, FIRST)
    assert reference == pytest.approx(FIRST + 995 * PS, abs=0.1 * PS)


def test_margin_clock_reference_needs_edges():
    with pytest.raises(margin.BenchError):
        margin.clock_reference(FIRST + margin.CLOCK * np.arange(4), FIRST)


def test_margin_sine_start_lands_on_the_edge():
    delay = margin.sine_start(4.1e-9, 1.002e-9)
    assert margin.CLOCK_START <= delay < margin.CLOCK_START + 1.002e-9
    cycles = (4.1e-9 - delay - 1.002e-9 / 4) / 1.002e-9
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    with pytest.raises(margin.BenchError):
        margin.sine_start(2.1e-9, 1e-9)


def test_margin_recording_round_trip(tmp_path):
    found = recording()
    path = tmp_path / margin.RECORDING
    np.savez_compressed(path, **found)
    loaded = margin.load(path)
    assert loaded["count"] == SLOTS and (loaded["bits"] == found["bits"]).all()


def test_margin_recording_missing_or_garbled_fails(tmp_path):
    with pytest.raises(margin.BenchError, match="no margin recording"):
        margin.load(tmp_path / "absent.npz")
    found = recording()
    del found["edges1"]
    np.savez_compressed(tmp_path / "short.npz", **found)
    with pytest.raises(margin.BenchError, match="edges1"):
        margin.load(tmp_path / "short.npz")
    found = recording()
    found["errors"] = 3
    np.savez_compressed(tmp_path / "closed.npz", **found)
    with pytest.raises(margin.BenchError, match="3 slots"):
        margin.load(tmp_path / "closed.npz")


def test_margin_print_model_against_the_lane_own_edge(capsys):
    # slicer 0: edge 200 ps in a span from -100 to 300 ps, the model's edge at 100 ps
    # (230 ps phase less its 130 ps instant); slicer 1: model 30 ps late on both
    spans = [margin.Span(-100 * PS, 300 * PS, 200 * PS), margin.Span(-130 * PS, 370 * PS, 120 * PS)]
    lane.print_margin({"corner": "typical"}, (spans, 90.0), [230 * PS, 280 * PS], (130 * PS, 130 * PS))
    printed = lane.values(capsys.readouterr().out)
    assert printed["margin_left_slicer0_ps"] == pytest.approx(300)
    assert printed["margin_right_slicer0_ps"] == pytest.approx(100)
    assert printed["span_centre_slicer1_ps"] == pytest.approx(250)
    assert printed["span_own_slicer0_ps"] == pytest.approx(330)
    assert printed["model_against_centre_slicer0_ps"] == pytest.approx(0)
    assert printed["model_against_own_slicer0_ps"] == pytest.approx(-100)
    assert printed["model_against_own_slicer1_ps"] == pytest.approx(30)
    assert printed["centring_error_slicer0_ps"] == pytest.approx(100)
    assert printed["centring_error_slicer1_ps"] == pytest.approx(0)
    assert printed["model_phase_error_ps"] == pytest.approx(100)
    assert printed["model_phase_error_signed_ps"] == pytest.approx(-100)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_margin_print_takes_the_worse_of_both_differences(capsys, order):
    # model on the lane's own edge, which sits 40 ps early of its centre, against
    # a slicer whose model is 25 ps late of both
    spans = [margin.Span(-100 * PS, 380 * PS, 100 * PS), margin.Span(-100 * PS, 300 * PS, 100 * PS)]
    models = [230 * PS, 255 * PS]
    picked = [spans[index] for index in order], [models[index] for index in order]
    lane.print_margin({"corner": "typical"}, (picked[0], 90.0), picked[1], (130 * PS, 130 * PS))
    printed = lane.values(capsys.readouterr().out)
    assert printed["model_phase_error_ps"] == pytest.approx(40)
    assert printed["model_phase_error_signed_ps"] == pytest.approx(-40)


def test_margin_print_needs_every_slicer():
    spans = [margin.Span(-100 * PS, 300 * PS, 100 * PS)]
    with pytest.raises(lane.BenchError):
        lane.print_margin({"corner": "typical"}, (spans, 90.0), [230 * PS, 230 * PS], (130 * PS, 130 * PS))


def test_margin_deck_clock_slides_from_the_trained_edge():
    found = recording()
    found["trims"] = np.array([16, 3])
    text = margin.deck(found, "left", -1, 1.2, chain=150 * PS)
    source = re.search(r"^Vck\s+ck_src\s+0 SIN\(([^)]*)\)", text, re.MULTILINE).group(1).split()
    frequency, delay, phase = float(source[2]), float(source[3]), float(source[5])
    period = margin.CLOCK - 2 * margin.SLIDE
    assert frequency == pytest.approx(1 / period)
    assert phase == -90
    # a rising crossing of the sine falls the chain's delay ahead of the trained edge
    target = FIRST + 100 * PS - found["time"][0] - 150 * PS
    cycles = (target - delay - period / 4) / period
    assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_margin_deck_trims_lsb_first():
    found = recording()
    found["trims"] = np.array([16, 3])
    pins = re.search(r"^Xslc p n vterm cks cksb (.*) d0 d1 vdd 0 rx_slicer$", margin.deck(found, "right", 1, 1.2),
                     re.MULTILINE).group(1).split()
    assert pins == ["lo", "lo", "lo", "lo", "hi", "hi", "hi", "lo", "lo", "lo", "lo"]


def test_margin_record_keeps_the_lines_bits_and_edges(tmp_path):
    sent = line_bits()
    time = np.arange(0.0, FIRST + 105 * margin.UI, 5 * PS)
    data = line_level(time, sent[7:])
    corners = (FIRST + 100 * PS + margin.CLOCK * np.arange(-6, 54))[:, None] + np.array([-10, 10, 490, 510]) * PS
    clock = np.interp(time, corners.ravel(), np.tile([0.0, 1.2, 1.2, 0.0], len(corners)))
    wave = {"time": time, "data": data, "line_p": 0.7 + data / 2, "line_n": 0.7 - data / 2,
            "slicer0": clock, "slicer1": 1.2 - clock}
    path = tmp_path / margin.RECORDING
    margin.record(path, wave, sent, FIRST, 100, (100 * PS, 95 * PS), (16, 3), 1.2)
    found = margin.load(path)
    assert (found["shift"], found["errors"]) == (7, 0)
    assert (found["bits"] == sent[7:107]).all()
    assert found["time"][0] == pytest.approx(FIRST - margin.RECORD_LEAD, abs=5 * PS)
    assert margin.clock_reference(found["edges0"], FIRST) == pytest.approx(FIRST + 100 * PS, abs=0.5 * PS)
    assert margin.clock_reference(found["edges1"], FIRST) == pytest.approx(FIRST + 600 * PS, abs=0.5 * PS)
    assert found["trims"].tolist() == [16, 3]


def test_margin_record_without_lead_fails(tmp_path):
    time = np.arange(FIRST - 1e-9, FIRST + 105 * margin.UI, 5 * PS)
    wave = {name: np.zeros_like(time) for name in ("data", "line_p", "line_n", "slicer0", "slicer1")}
    wave["time"] = time
    with pytest.raises(margin.BenchError, match="lead"):
        margin.record(tmp_path / "line.npz", wave, line_bits(), FIRST, 100, (0, 0), (0, 0), 1.2)


# ------------------------------------------------------------------------------
# Model against the lane
# ------------------------------------------------------------------------------

def settling_line(count=40, seed=7):
    """Random bits whose level settles over 80 ps after each crossing."""
    bits = np.random.default_rng(seed).integers(0, 2, count)
    time = np.arange(0.0, count * UI, 1e-12)
    slot = np.minimum((time // UI).astype(int), count - 1)
    level = np.where(bits[slot] == 1, 0.1, -0.1)
    previous = np.where(bits[np.maximum(slot - 1, 0)] == 1, 0.1, -0.1)
    settled = np.clip((time - slot * UI) / 80e-12, 0.0, 1.0)
    return time, previous + (level - previous) * settled


def test_model_against_lane_compares_at_edge_plus_instant(monkeypatch):
    # Slicer 0's edge sits 20 ps into the bit, where the line is still
    # crossing, and its instant of 150 ps brings the sample to 170 ps.
    # Slicer 1's edge at 460 ps and instant of 140 ps fold to 100 ps.
    time, data = settling_line()
    asked = []

    def sequence_eye(inputs, parity, phase, sent, aggressors):
        asked.append(phase)
        return 0.05

    monkeypatch.setattr(lane.model, "sequence_eye", sequence_eye)
    inputs = type("Inputs", (), {"instant": (150e-12, 140e-12)})()
    figures = {"window": (0.0, 36), "slicer_phase_ps": [20.0, 460.0]}
    streams = {"tx": None, "a0": None, "a2": None}
    rows = lane.model_against_lane(inputs, {"time": time, "data": data}, streams, figures)

    assert asked == pytest.approx([170e-12, 100e-12], abs=1e-15)
    at_edge = lane.eye.eye_at(time, data, UI, 20e-12, 0.0, 36)
    sampled = lane.eye.eye_at(time, data, UI, 170e-12, 0.0, 36)
    assert rows[0]["lane"] == pytest.approx(sampled)
    assert sampled > at_edge
    assert rows[1]["lane"] == pytest.approx(lane.eye.eye_at(time, data, UI, 100e-12, 0.0, 36))


# ------------------------------------------------------------------------------
# Training passes with the line run whole at the trained code
# ------------------------------------------------------------------------------

class Measured(NamedTuple):
    measured: tuple = ({}, {})


def passes(monkeypatch, trained_codes):
    codes = iter(trained_codes)
    seen = []
    monkeypatch.setattr(lane, "train_once", lambda run, inputs, name: (
        seen.append(dict(inputs.measured[0])) or {"code": next(codes), "trim0": 16, "trim1": 16, "fail": 0}, 16))
    runs = []

    def measure(run, code):
        runs.append(code)
        return code * 12e-12, code * 13e-12

    return lane.train({"corner": "typical"}, Measured(), measure), runs, seen


def test_train_stops_on_a_code_already_run(monkeypatch):
    (found, trained, record, codes), runs, seen = passes(monkeypatch, [40, 44, 44])
    assert codes == [40, 44, 44] and runs == [40, 44] and found["code"] == 44 and trained == 16
    assert record.measured[0] == {40: pytest.approx(480e-12), 44: pytest.approx(528e-12)}
    assert record.measured[1][44] == pytest.approx(572e-12)
    assert seen == [{}, {40: pytest.approx(480e-12)}, {40: pytest.approx(480e-12), 44: pytest.approx(528e-12)}]


def test_train_passes_are_counted(monkeypatch):
    (found, _, record, codes), runs, _ = passes(monkeypatch, [40, 44, 48, 52])
    assert len(codes) == lane.TRAIN_PASSES == 3
    assert codes == [40, 44, 48] and runs == [40, 44] and found["code"] == 48
    assert 48 not in record.measured[0]


def test_train_measures_code_zero_like_any_other(monkeypatch):
    (found, _, record, codes), runs, _ = passes(monkeypatch, [0, 0, 5])
    assert codes == [0, 0] and runs == [0] and record.measured[0] == {0: 0.0}
