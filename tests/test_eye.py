# ------------------------------------------------------------------------------
# test_eye.py    known-answer tests of the eye measurement
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from lustrel.eye import (PHASES, crossings, eye_at, measure_eye,
                         peak_to_peak, read_waveform)

CASES = Path(__file__).parent / "cases" / "eye"

UI        = 500e-12
STEP      = UI / PHASES
AMPLITUDE = 0.100                 # V, each side of zero
EDGE      = 0.6 * UI              # raised-cosine transition, full width
GUARD     = 3                     # bits each side of the window
PATTERN   = [int(bit) for bit in "1011000111010010110011100101101001110001"]
COUNT     = len(PATTERN)

# Hand answers for the plain waveform. The eye centre sits 0.25 UI after the
# window start and the flat top spans UI - EDGE = 0.4 UI, where the opening is
# 2 * AMPLITUDE. Inside an edge, at x from the crossing, the worst bit sits at
# AMPLITUDE * sin(pi * x / EDGE), so the opening equals AMPLITUDE at
# x = EDGE / 6 and the eye is UI - EDGE / 3 wide at that threshold.
HEIGHT           = 2 * AMPLITUDE
CENTRE           = 0.25 * UI
WIDTH_AT_ZERO    = UI
WIDTH_AT_HALF    = UI - EDGE / 3


# ---- Synthetic NRZ -----------------------------------------------------------

def nrz(levels, delay=0.0):
    """Waveform with bit k from delay + k*UI to delay + (k+1)*UI on an uneven
    time grid like the one ngspice writes."""
    levels = np.asarray(levels, dtype=float)
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5e-12, 3e-12, size=int(len(levels) * UI / 0.5e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= len(levels) * UI + delay]
    t = np.append(t, len(levels) * UI + delay)

    index = np.clip(np.floor((t - delay) / UI).astype(int), 0, len(levels) - 1)
    v = levels[index]
    for k in range(1, len(levels)):
        boundary = delay + k * UI
        near = np.abs(t - boundary) < EDGE / 2
        middle = (levels[k - 1] + levels[k]) / 2
        swing = (levels[k] - levels[k - 1]) / 2
        v[near] = middle + swing * np.sin(math.pi * (t[near] - boundary) / EDGE)
    return t, v


def framed(window_levels, delay=0.0):
    """Window levels with guard bits around them, and the window start."""
    before = [AMPLITUDE, -AMPLITUDE, AMPLITUDE][:GUARD]
    after = [-AMPLITUDE, AMPLITUDE, -AMPLITUDE][:GUARD]
    t, v = nrz(before + list(window_levels) + after, delay)
    start = GUARD * UI + UI / 2 - CENTRE
    return t, v, start


def levels_of(bits, one=AMPLITUDE, zero=-AMPLITUDE):
    return [one if bit else zero for bit in bits]


@pytest.fixture(scope="module")
def plain():
    return framed(levels_of(PATTERN))


# ---- Height, phase and width -------------------------------------------------

def test_plain_eye_matches_hand_values(plain):
    t, v, start = plain
    eye = measure_eye(t, v, UI, start, COUNT, PATTERN)
    assert eye.height == pytest.approx(HEIGHT, rel=0.02)
    assert abs(eye.phase - CENTRE) <= STEP
    assert abs(eye.width - WIDTH_AT_ZERO) <= STEP
    assert len(eye.openings) == PHASES


def test_width_at_threshold(plain):
    t, v, start = plain
    eye = measure_eye(t, v, UI, start, COUNT, PATTERN, threshold=AMPLITUDE)
    assert abs(eye.width - WIDTH_AT_HALF) <= STEP


def test_width_of_a_settling_level_is_not_cut_at_half_a_ui():
    # Each bit jumps to a fifth of its level and settles linearly to the full
    # level by the next crossing, so the opening grows through the UI, the
    # best phase is its last one and the eye is open over the whole UI.
    levels = levels_of([1, 0, 1] + PATTERN + [0, 1, 0])
    t = np.arange(0.0, len(levels) * UI, 0.5e-12)
    index = np.minimum((t // UI).astype(int), len(levels) - 1)
    v = np.asarray(levels)[index] * (0.2 + 0.8 * (t - index * UI) / UI)
    eye = measure_eye(t, v, UI, GUARD * UI, COUNT, PATTERN)
    assert eye.phase == pytest.approx(UI - STEP, abs=1e-15)
    assert abs(eye.width - UI) <= STEP


def test_doubled_waveform_is_not_the_plain_answer(plain):
    t, v, start = plain
    eye = measure_eye(t, 2 * v, UI, start, COUNT, PATTERN, threshold=AMPLITUDE)
    assert eye.height == pytest.approx(2 * HEIGHT, rel=0.02)
    assert abs(eye.height - HEIGHT) > 0.02 * HEIGHT

    # opening of 4A sin(pi x / EDGE) reaches A at x = EDGE asin(1/4) / pi
    doubled_width = UI - 2 * EDGE * math.asin(0.25) / math.pi
    assert abs(eye.width - doubled_width) <= STEP
    assert abs(eye.width - WIDTH_AT_HALF) > STEP


def test_flipped_sign_closes_eye_with_known_bits(plain):
    t, v, start = plain
    eye = measure_eye(t, -v, UI, start, COUNT, PATTERN)
    assert eye.height == pytest.approx(-HEIGHT, rel=0.02)
    assert eye.width == 0.0


def test_sign_decisions_cannot_see_inversion(plain):
    t, v, start = plain
    eye = measure_eye(t, -v, UI, start, COUNT)
    assert eye.height == pytest.approx(HEIGHT, rel=0.02)


def test_sign_decisions_match_known_bits(plain):
    t, v, start = plain
    known = measure_eye(t, v, UI, start, COUNT, PATTERN)
    decided = measure_eye(t, v, UI, start, COUNT)
    assert decided.height == pytest.approx(known.height, abs=1e-9)
    assert abs(decided.phase - known.phase) <= STEP
    assert abs(decided.width - known.width) <= STEP


@pytest.mark.parametrize("bits", [PATTERN, None], ids=["known", "decided"])
def test_half_ui_delay_moves_best_phase_by_half_ui(plain, bits):
    t, v, start = plain
    base = measure_eye(t, v, UI, start, COUNT, bits)
    t, v, start = framed(levels_of(PATTERN), delay=UI / 2)
    late = measure_eye(t, v, UI, start, COUNT, bits)
    assert abs(base.phase - CENTRE) <= STEP
    assert abs(late.phase - (CENTRE + UI / 2)) <= STEP
    assert late.height == pytest.approx(HEIGHT, rel=0.02)


# ---- Worst cases in both orders ----------------------------------------------

@pytest.mark.parametrize("weak", [0, COUNT - 1], ids=["first", "last"])
def test_weak_one_sets_height_wherever_it_falls(weak):
    assert PATTERN[weak] == 1
    levels = levels_of(PATTERN)
    levels[weak] = 0.5 * AMPLITUDE
    t, v, start = framed(levels)
    eye = measure_eye(t, v, UI, start, COUNT, PATTERN)
    assert eye.height == pytest.approx(1.5 * AMPLITUDE, rel=0.02)


@pytest.mark.parametrize("weak", [1, COUNT - 2], ids=["first", "last"])
def test_weak_zero_sets_height_wherever_it_falls(weak):
    assert PATTERN[weak] == 0
    levels = levels_of(PATTERN)
    levels[weak] = -0.3 * AMPLITUDE
    t, v, start = framed(levels)
    eye = measure_eye(t, v, UI, start, COUNT, PATTERN)
    assert eye.height == pytest.approx(1.3 * AMPLITUDE, rel=0.02)


@pytest.mark.parametrize("even, odd", [(1.0, 0.7), (0.7, 1.0)],
                         ids=["odd-worse", "even-worse"])
def test_unequal_half_rate_eyes_give_worst(even, odd):
    levels = [AMPLITUDE * (even if k % 2 == 0 else odd) * (1 if bit else -1)
              for k, bit in enumerate(PATTERN)]
    t, v, start = framed(levels)
    eye = measure_eye(t, v, UI, start, COUNT, PATTERN)
    assert eye.height == pytest.approx(1.4 * AMPLITUDE, rel=0.02)


# ---- Opening at a given phase ------------------------------------------------

def test_eye_at_best_phase_equals_height(plain):
    t, v, start = plain
    eye = measure_eye(t, v, UI, start, COUNT, PATTERN)
    assert eye_at(t, v, UI, eye.phase, start, COUNT, PATTERN) == \
        pytest.approx(eye.height, abs=1e-9)


def test_eye_at_either_side_of_crossing(plain):
    t, v, start = plain

    # 0.1 UI before the crossing at 0.75 UI the opening is A, 0.1 UI after it
    # the next bit is compared with this one and the opening is -A
    before = eye_at(t, v, UI, 0.65 * UI, start, COUNT, PATTERN)
    after = eye_at(t, v, UI, 0.85 * UI, start, COUNT, PATTERN)
    assert before == pytest.approx(AMPLITUDE, rel=0.02)
    assert after == pytest.approx(-AMPLITUDE, rel=0.02)


def test_eye_at_decided_bits_sees_crossing(plain):
    t, v, start = plain
    assert eye_at(t, v, UI, 0.85 * UI, start, COUNT) == \
        pytest.approx(-AMPLITUDE, rel=0.02)


# ---- Closed eye and bad arguments --------------------------------------------

def test_flat_waveform_is_closed_not_an_error():
    t = np.linspace(0.0, 60 * UI, 3001)
    v = np.zeros_like(t)
    eye = measure_eye(t, v, UI, UI, 30, PATTERN)
    assert eye.height <= 0.0
    assert eye.width == 0.0
    decided = measure_eye(t, v, UI, UI, 30)
    assert decided.height <= 0.0
    assert decided.width == 0.0


@pytest.mark.parametrize("ui, start, count", [
    (0.0, None, COUNT),
    (-UI, None, COUNT),
    (UI, None, 4),
    (UI, -UI, COUNT),
    (UI, None, COUNT + 2 * GUARD),
], ids=["zero-ui", "negative-ui", "too-few-bits", "before-start",
        "past-end"])
def test_bad_arguments_raise(plain, ui, start, count):
    t, v, window_start = plain
    start = window_start if start is None else start
    with pytest.raises(ValueError):
        measure_eye(t, v, ui, start, count, PATTERN * 2)


def test_bits_must_cover_window_and_hold_both_values(plain):
    t, v, start = plain
    with pytest.raises(ValueError):
        measure_eye(t, v, UI, start, COUNT, PATTERN[:-1])
    with pytest.raises(ValueError):
        measure_eye(t, v, UI, start, COUNT, [1] * COUNT)
    with pytest.raises(ValueError):
        measure_eye(t, v, UI, start, COUNT, [2] * COUNT)


def test_eye_at_rejects_phase_outside_ui(plain):
    t, v, start = plain
    with pytest.raises(ValueError):
        eye_at(t, v, UI, UI, start, COUNT, PATTERN)
    with pytest.raises(ValueError):
        eye_at(t, v, UI, -STEP, start, COUNT, PATTERN)


# ---- Crossings and peak-to-peak ----------------------------------------------

# Piecewise-linear trace, so interpolated crossings are exact:
# 0 V at 0, 1 V at 1 ns, -1 V at 3 ns, 0 V at 4 ns
RAMP_T = np.array([0.0, 1e-9, 3e-9, 4e-9])
RAMP_V = np.array([0.0, 1.0, -1.0, 0.0])


def test_crossings_times_and_directions():
    times, directions = crossings(RAMP_T, RAMP_V, 0.5)
    assert times == pytest.approx([0.5e-9, 1.5e-9], abs=1e-18)
    assert list(directions) == [1, -1]

    times, directions = crossings(RAMP_T, RAMP_V, -0.5)
    assert times == pytest.approx([2.5e-9, 3.5e-9], abs=1e-18)
    assert list(directions) == [-1, 1]


def test_crossings_of_inverted_trace_swap_direction():
    times, directions = crossings(RAMP_T, -RAMP_V, -0.5)
    assert times == pytest.approx([0.5e-9, 1.5e-9], abs=1e-18)
    assert list(directions) == [-1, 1]


def test_crossings_reject_garbled_trace():
    with pytest.raises(ValueError):
        crossings(RAMP_T, [0.0, math.nan, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        crossings(RAMP_T[::-1], RAMP_V, 0.5)
    with pytest.raises(ValueError):
        crossings(RAMP_T, RAMP_V[:3], 0.5)


@pytest.mark.parametrize("v", [[0.0, 0.3, -0.2, 0.0], [0.0, -0.2, 0.3, 0.0]],
                         ids=["peak-first", "trough-first"])
def test_peak_to_peak_in_both_orders(v):
    assert peak_to_peak(RAMP_T, v) == pytest.approx(0.5, abs=1e-12)


def test_peak_to_peak_window_interpolates_ends():
    # from 0.5 ns to 2 ns the trace runs 0.5 V, 1 V, 0 V
    assert peak_to_peak(RAMP_T, RAMP_V, 0.5e-9, 2e-9) == \
        pytest.approx(1.0, abs=1e-12)
    # from 1.5 ns to 2.5 ns it falls from 0.5 V to -0.5 V
    assert peak_to_peak(RAMP_T, RAMP_V, 1.5e-9, 2.5e-9) == \
        pytest.approx(1.0, abs=1e-12)
    assert peak_to_peak(RAMP_T, RAMP_V, 1.5e-9, 2e-9) == \
        pytest.approx(0.5, abs=1e-12)


def test_peak_to_peak_rejects_bad_window():
    with pytest.raises(ValueError):
        peak_to_peak(RAMP_T, RAMP_V, 2e-9, 1e-9)
    with pytest.raises(ValueError):
        peak_to_peak(RAMP_T, RAMP_V, 1e-9, 5e-9)


# ---- Waveform files ----------------------------------------------------------

def test_read_waveform_two_vectors():
    time, values = read_waveform(CASES / "good.txt")
    assert time == pytest.approx([0.0, 1e-12, 3e-12], abs=1e-24)
    assert values.shape == (2, 3)
    assert values[0] == pytest.approx([0.1, 0.05, -0.025])
    assert values[1] == pytest.approx([-0.1, -0.05, 0.025])


def test_read_waveform_single_scale():
    time, values = read_waveform(CASES / "good.txt", single_scale=True)
    assert values.shape == (3, 3)
    assert values[1] == pytest.approx(time)


@pytest.mark.parametrize("name", [
    "missing.txt", "empty.txt", "garbled.txt", "nan.txt", "short_row.txt",
    "backwards.txt", "time_columns.txt",
])
def test_read_waveform_rejects_bad_file(name):
    with pytest.raises(ValueError):
        read_waveform(CASES / name)


# ---- Losses, tones and clock shift -------------------------------------------

from lustrel.eye import edge_shift, height_loss_pct, loss_gain, tone_peak_to_peak  # noqa: E402


def test_height_loss_known_answer():
    # 200 mV quiet, 170 mV with aggressors
    assert height_loss_pct(0.200, 0.170) == pytest.approx(15.0, abs=1e-9)
    assert height_loss_pct(0.200, 0.100) == pytest.approx(50.0, abs=1e-9)


def test_height_loss_order_and_sign():
    # swapped arguments give a different, negative answer
    assert height_loss_pct(0.170, 0.200) == pytest.approx(-17.647, abs=1e-3)
    assert height_loss_pct(0.200, 0.200) == 0.0
    # a degraded eye that closes loses more than all of it
    assert height_loss_pct(0.200, -0.020) == pytest.approx(110.0, abs=1e-9)


@pytest.mark.parametrize("reference, degraded", [
    (0.0, 0.1), (-0.05, 0.1), (math.nan, 0.1), (0.2, math.inf), (0.2, "x"),
])
def test_height_loss_rejects_bad_input(reference, degraded):
    with pytest.raises(ValueError):
        height_loss_pct(reference, degraded)


def test_loss_gain_both_orders():
    assert loss_gain(12.5, 4.0) == pytest.approx(8.5, abs=1e-12)
    assert loss_gain(4.0, 12.5) == pytest.approx(-8.5, abs=1e-12)
    with pytest.raises(ValueError):
        loss_gain(math.nan, 4.0)


TONE_T = np.linspace(0.0, 100e-9, 20001)


def test_tone_peak_to_peak_ignores_offset_and_other_tones():
    # 50 mVpp at 125 MHz on 1.2 V, with 20 mVpp at 1 GHz beside it
    v = (1.2 + 0.025 * np.sin(2 * np.pi * 125e6 * TONE_T + 0.4)
         + 0.010 * np.sin(2 * np.pi * 1e9 * TONE_T))
    assert tone_peak_to_peak(TONE_T, v, 125e6, 4e-9, 100e-9) == \
        pytest.approx(0.050, abs=2e-4)
    assert tone_peak_to_peak(TONE_T, v, 1e9, 4e-9, 100e-9) == \
        pytest.approx(0.020, abs=2e-4)


def test_tone_peak_to_peak_sign_and_scale():
    v = 0.025 * np.cos(2 * np.pi * 1.01e9 * TONE_T)
    assert tone_peak_to_peak(TONE_T, -v, 1.01e9, 0.0, 100e-9) == \
        pytest.approx(0.050, abs=2e-4)
    assert tone_peak_to_peak(TONE_T, 2 * v, 1.01e9, 0.0, 100e-9) == \
        pytest.approx(0.100, abs=4e-4)


@pytest.mark.parametrize("frequency, start, stop", [
    (125e6, 0.0, 5e-9),          # less than one period
    (0.0, 0.0, 100e-9),
    (125e6, 50e-9, 20e-9),
    (125e6, 0.0, 200e-9),
])
def test_tone_peak_to_peak_rejects_bad_window(frequency, start, stop):
    with pytest.raises(ValueError):
        tone_peak_to_peak(TONE_T, np.sin(TONE_T), frequency, start, stop)


def test_tone_peak_to_peak_rejects_garbled_trace():
    v = np.sin(2 * np.pi * 125e6 * TONE_T)
    v[100] = math.nan
    with pytest.raises(ValueError):
        tone_peak_to_peak(TONE_T, v, 125e6, 0.0, 100e-9)


PERIOD    = 1e-9
REFERENCE = 0.3e-9 + PERIOD * np.arange(40)


def test_edge_shift_known_answer():
    # +12 ps and -8 ps around a fixed 50 ps delay, 20 ps peak to peak
    wobble = np.where(np.arange(40) % 4 == 1, 12e-12, 0.0) - np.where(np.arange(40) % 4 == 3, 8e-12, 0.0)
    assert edge_shift(REFERENCE + 50e-12 + wobble, REFERENCE, PERIOD) == \
        pytest.approx(20e-12, abs=1e-16)


def test_edge_shift_constant_delay_is_no_shift():
    assert edge_shift(REFERENCE + 200e-12, REFERENCE, PERIOD) == \
        pytest.approx(0.0, abs=1e-16)


def test_edge_shift_both_orders_and_windows():
    wobble = 30e-12 * np.sin(2 * np.pi * np.arange(40) / 8)
    shifted = REFERENCE + wobble
    assert edge_shift(shifted, REFERENCE, PERIOD) == pytest.approx(60e-12, abs=1e-15)
    assert edge_shift(REFERENCE, shifted, PERIOD) == pytest.approx(60e-12, abs=1e-15)
    # edges from a shorter window are matched inside the longer reference
    assert edge_shift(shifted[5:20], REFERENCE, PERIOD) == \
        pytest.approx(np.ptp(wobble[5:20]), abs=1e-15)


@pytest.mark.parametrize("edges", [
    REFERENCE[::-1],
    np.append(REFERENCE[:5], math.nan),
    REFERENCE[:1],
    REFERENCE + 0.5 * PERIOD,
    np.append(REFERENCE, REFERENCE[-1] + 3 * PERIOD),
], ids=["backwards", "nan", "one-edge", "half-period", "beyond-reference"])
def test_edge_shift_rejects_garbled_edges(edges):
    with pytest.raises(ValueError):
        edge_shift(edges, REFERENCE, PERIOD)
