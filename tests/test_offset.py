# ------------------------------------------------------------------------------
# test_offset.py    known answers for the offset bench measurements
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lustrel.runs import BenchError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset)

VDD = 1.2


# ------------------------------------------------------------------------------
# Synthetic slicer pair
# ------------------------------------------------------------------------------

def slicer_wave(threshold0, threshold1, start=-0.015, slope=1e6, stop=30e-9, hysteresis=0.0):
    """Ramp at P - N, both clocks at 1 GHz and outputs that follow each clock edge by 350 ps.

    Each slicer's threshold moves by hysteresis/2 away from its last decision."""
    time = np.arange(0, stop, 1e-12)
    source = start + slope * time
    phase = time % 1e-9
    cks = np.clip((phase - 0.5e-9) / 20e-12, 0, 1) * VDD
    cks[phase > 0.98e-9] = 0
    cksb = np.where(phase < 0.5e-9, VDD, 0.0)
    outputs = []
    for threshold, first in ((threshold0, 0.51e-9), (threshold1, 1.01e-9)):
        output = np.zeros_like(time)
        last = 0
        for edge in np.arange(first, stop, 1e-9):
            level = threshold + (hysteresis / 2 if last == 0 else -hysteresis / 2)
            last = int(np.interp(edge, time, source) > level)
            output[time >= edge + 350e-12] = last * VDD
        outputs.append(output)
    return {"time": time, "src": source, "cks": cks, "cksb": cksb, "d0": outputs[0], "d1": outputs[1]}


# ------------------------------------------------------------------------------
# Threshold along a ramp
# ------------------------------------------------------------------------------

def test_threshold_upward_known():
    # 1 mV steps, decisions high from +4 mV, so the threshold lies at 3.5 mV
    inputs = np.linspace(-0.010, 0.010, 21)
    assert offset.threshold(inputs, inputs > 0.0032, True) == pytest.approx(0.0035)


def test_threshold_downward_known():
    # falling ramp, first low decision at -3 mV, so the threshold lies at -2.5 mV
    inputs = np.linspace(0.010, -0.010, 21)
    assert offset.threshold(inputs, inputs > -0.0024, False) == pytest.approx(-0.0025)


def test_threshold_direction_is_not_swapped():
    # a rising ramp read as falling starts beyond its threshold
    inputs = np.linspace(-0.010, 0.010, 21)
    with pytest.raises(BenchError):
        offset.threshold(inputs, inputs > 0.0032, False)


@pytest.mark.parametrize("inputs, ones", [
    (np.linspace(-0.01, 0.01, 21), np.zeros(21, bool)),              # never crosses
    (np.linspace(-0.01, 0.01, 21), np.ones(21, bool)),               # starts beyond
    (np.linspace(-0.01, 0.01, 21), np.zeros(20, bool)),              # lengths differ
    (np.array([-0.01, 0.0, -0.005, 0.01]), np.array([0, 0, 1, 1], bool)),   # not monotonic
    (np.array([-0.01, np.nan, 0.01]), np.array([0, 1, 1], bool)),    # not finite
    (np.array([0.0, 0.01]), np.array([0, 1], bool)),                 # too short
])
def test_threshold_garbled_input_fails(inputs, ones):
    with pytest.raises(BenchError):
        offset.threshold(inputs, ones, True)


# ------------------------------------------------------------------------------
# Worst offset and trim code
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert offset.worst([0.003, -0.007]) == pytest.approx(0.007)
    assert offset.worst([-0.007, 0.003]) == pytest.approx(0.007)
    assert offset.worst([0.002, -0.001]) == pytest.approx(0.002)


@pytest.mark.parametrize("values", [[], [0.001, np.nan]])
def test_worst_garbled_input_fails(values):
    with pytest.raises(BenchError):
        offset.worst(values)


def test_signed_code():
    assert offset.signed_code([1, 0, 1, 0, 1]) == 5
    assert offset.signed_code([1, 1, 1, 1, 0]) == -15
    assert offset.signed_code([0, 0, 0, 1, 1]) == 8
    with pytest.raises(BenchError):
        offset.signed_code([1, 0, 2, 0, 1])
    with pytest.raises(BenchError):
        offset.signed_code([1, 0, 1, 0])


# ------------------------------------------------------------------------------
# Decisions and thresholds read from waveforms
# ------------------------------------------------------------------------------

def test_decisions_on_rising_edges():
    wave = slicer_wave(0.0, 0.0)
    edges, ones = offset.decisions(wave["time"], wave["cks"], wave["d0"], VDD / 2, 2e-9, 6e-9)
    # rising CKS crossings sit 10 ps after each 0.5 ns mark, never on the falling edges
    assert edges == pytest.approx([2.51e-9, 3.51e-9, 4.51e-9, 5.51e-9], abs=1e-12)
    assert not ones.any()


def test_decisions_need_time_to_read():
    wave = slicer_wave(0.0, 0.0)
    with pytest.raises(BenchError):
        offset.decisions(wave["time"], wave["cks"], wave["d0"], VDD / 2, 28e-9, 30e-9)


def test_thresholds_of_two_unequal_slicers_both_orders():
    ramp = offset.Ramp(0.0, -0.015, 0.013, 1e6)
    for first, second in ((0.0021, -0.0063), (-0.0063, 0.0021)):
        found = offset.ramp_thresholds(slicer_wave(first, second), ramp, VDD)
        # 1 mV per decision, so each threshold lands within half a millivolt
        assert found[0] == pytest.approx(first, abs=0.5e-3)
        assert found[1] == pytest.approx(second, abs=0.5e-3)
        assert offset.worst(found) == pytest.approx(0.0063, abs=0.5e-3)


def test_thresholds_after_each_history():
    # 2 mV of hysteresis about +1 mV: up at +2 mV after a 0, down at 0 mV after a 1
    up = offset.Ramp(0.0, -0.015, 0.013, 1e6)
    wave = slicer_wave(0.001, 0.001, hysteresis=0.002)
    assert offset.ramp_thresholds(wave, up, VDD)[0] == pytest.approx(0.002, abs=0.5e-3)

    time = wave["time"]
    down = offset.Ramp(0.0, 0.015, -0.013, 1e6)
    falling = slicer_wave(0.001, 0.001, start=0.015, slope=-1e6, hysteresis=0.002)
    assert np.array_equal(falling["time"], time)
    assert offset.ramp_thresholds(falling, down, VDD)[0] == pytest.approx(0.0, abs=0.5e-3)


def test_logic_level_between_rails_fails():
    wave = {"time": np.array([0.0, 1e-9]), "done": np.array([0.6, 0.6])}
    with pytest.raises(BenchError):
        offset.logic_level(wave, "done", 0.5e-9, VDD)
    wave["done"] = np.array([1.19, 1.2])
    assert offset.logic_level(wave, "done", 0.5e-9, VDD) == 1


# ------------------------------------------------------------------------------
# Search result and timing
# ------------------------------------------------------------------------------

def search_wave(code0, code1, fail0=0, fail1=0):
    """Static trim pins and fail flags for two signed codes."""
    wave = {"time": np.array([0.0, 1e-6])}
    for slicer, code in ((0, code0), (1, code1)):
        bits = [abs(code) >> bit & 1 for bit in range(4)] + [int(code > 0)]
        for bit, level in enumerate(bits):
            wave[f"trim{slicer}_{bit}"] = np.full(2, level * VDD)
    wave["fail0"] = np.full(2, fail0 * VDD)
    wave["fail1"] = np.full(2, fail1 * VDD)
    return wave


def test_search_result_both_slicers():
    assert offset.search_result(search_wave(5, -11, fail1=1), 0.5e-6, VDD) == ([5, -11], [0, 1])
    assert offset.search_result(search_wave(-15, 0), 0.5e-6, VDD, fails=False) == ([-15, 0], [])


def test_search_fits_its_allowance():
    # five steps of a 16 ns wait and at most three 8 ns core cycles of votes
    assert offset.SEARCH_STEPS * (64 * 0.25e-9 + 3 * 8e-9) < offset.CAL_ALLOWED
    untrimmed, start, up, down = offset.calibration_timeline()
    assert untrimmed.stop_time < start
    assert start + offset.CAL_ALLOWED == pytest.approx(up.start_time)
    assert up.stop_time == pytest.approx(down.start_time)


def test_untrimmed_ramp_spans_both_signs():
    untrimmed = offset.calibration_timeline()[0]
    assert untrimmed.start < -0.04 and untrimmed.stop > 0.04
