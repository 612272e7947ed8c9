# ------------------------------------------------------------------------------
# test_offset.py    known answers for the offset bench measurements
# ------------------------------------------------------------------------------

import importlib.util
import subprocess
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

def slicer_wave(threshold0, threshold1, start=-0.015, slope=1e6, stop=30e-9, hysteresis=0.0, points=None):
    """Ramp at P - N, both clocks at 1 GHz and outputs that follow each clock edge by 350 ps.

    The ramp is linear, or the PWL of points where given. Each slicer's
    threshold moves by hysteresis/2 away from its last decision."""
    time = np.arange(0, stop, 1e-12)
    source = start + slope * time if points is None else np.interp(time, *zip(*points))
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
    # five steps of a 0.5 ns wait and at most seven slicer cycles, then the sweep lead-in
    assert offset.SEARCH_STEPS * (2 * 0.25e-9 + 7e-9) + offset.SWEEP_LEAD + 1e-9 < offset.CAL_ALLOWED
    untrimmed, start, up, down = offset.calibration_timeline()
    assert untrimmed.stop_time < start
    restart = start + offset.CAL_ALLOWED - offset.SWEEP_LEAD
    assert restart + offset.TRIMMED_LEAD == pytest.approx(up.start_time)
    assert up.stop_time == pytest.approx(down.start_time)


def test_untrimmed_ramp_spans_both_signs():
    untrimmed = offset.calibration_timeline()[0]
    assert untrimmed.start < -0.04 and untrimmed.stop > 0.04


# ------------------------------------------------------------------------------
# Ramps with a band
# ------------------------------------------------------------------------------

def test_ramp_corners_upward_and_downward():
    # 30 mV beyond the band at 15 mV/ns, 60 mV inside it at 4 mV/ns
    ramp = offset.Ramp(1e-9, -0.060, 0.060, 4e6, 0.030, 15e6)
    expected = [(1e-9, -0.060), (3e-9, -0.030), (18e-9, 0.030), (20e-9, 0.060)]
    assert np.allclose(ramp.points(), expected, rtol=0, atol=1e-15)
    assert ramp.stop_time == pytest.approx(20e-9)

    ramp = offset.Ramp(0.0, 0.024, -0.024, 2e6, 0.014, 5e6)
    expected = [(0.0, 0.024), (2e-9, 0.014), (16e-9, -0.014), (18e-9, -0.024)]
    assert np.allclose(ramp.points(), expected, rtol=0, atol=1e-15)


def test_ramp_inside_its_band_is_one_segment():
    ramp = offset.Ramp(0.0, -0.006, 0.006, 2e6, 0.014, 5e6)
    assert np.allclose(ramp.points(), [(0.0, -0.006), (6e-9, 0.006)], rtol=0, atol=1e-15)


@pytest.mark.parametrize("arguments", [
    (0.0, 0.010, 0.010, 1e6),                 # no span
    (0.0, -0.010, 0.010, 0.0),                # no slope
    (0.0, -0.010, 0.010, 1e6, 0.005),         # band without a steep slope
    (0.0, -0.010, 0.010, 1e6, -0.005, 5e6),   # negative band
])
def test_ramp_garbled_input_fails(arguments):
    with pytest.raises(BenchError):
        offset.Ramp(*arguments)


def test_ramp_points_keep_every_corner():
    ramp = offset.Ramp(2e-9, -0.024, 0.024, 2e6, 0.014, 5e6)
    expected = [(0.0, 0.0), (2e-9 - offset.EDGE, 0.0), (2e-9, -0.024), (4e-9, -0.014),
                (18e-9, 0.014), (20e-9, 0.024)]
    assert np.allclose(offset.ramp_points([ramp]), expected, rtol=0, atol=1e-15)


def test_trimmed_band_holds_the_row():
    # one decision of each slicer beyond 12 mV inside the band, two beyond the band
    assert offset.TRIMMED_BAND >= 0.012 + offset.TRIMMED_SLOPE * 1e-9
    # one decision beyond the band, in whole nanoseconds so the band keeps its phase
    beyond = (offset.TRIMMED - offset.TRIMMED_BAND) / offset.TRIMMED_STEEP
    assert beyond >= 1e-9
    assert beyond / 1e-9 == pytest.approx(round(beyond / 1e-9))
    assert offset.LAST_READ > offset.DECISION_READ
    up, down = offset.trimmed_ramps(0.0)
    assert up.start == -offset.TRIMMED and up.stop == offset.TRIMMED
    assert down.start == offset.TRIMMED and down.stop == -offset.TRIMMED


def test_thresholds_on_a_banded_ramp():
    # 1 mV/ns inside +-14 mV, 5 mV/ns beyond: 2.1 mV reads to half a millivolt,
    # and 18 mV, beyond the band, still reads past the 12 mV row
    ramp = offset.Ramp(2e-9, -0.024, 0.024, 1e6, 0.014, 5e6)
    wave = slicer_wave(0.0021, 0.018, stop=38e-9, points=offset.ramp_points([ramp], rest=-0.024) + [(38e-9, 0.024)])
    found = offset.ramp_thresholds(wave, ramp, VDD)
    assert found[0] == pytest.approx(0.0021, abs=0.5e-3)
    assert 0.014 < found[1] < 0.024


# ------------------------------------------------------------------------------
# Search logic in Icarus with ideal slicers
# ------------------------------------------------------------------------------

SEARCH_BENCH = """
`timescale 1ns / 1ps
module search_bench;
  logic rst_n = 0, go = 0, sweep = 0, d0 = 0, d1 = 0;
  logic cks, cksb, cal, done, fail0, fail1, word_valid;
  logic trim0_0, trim0_1, trim0_2, trim0_3, trim0_4, trim1_0, trim1_1, trim1_2, trim1_3, trim1_4;
  offset_cosim dut (.*);
  real offset0, offset1, started;

  function automatic int code(input logic [4:0] trim);
    code = trim[4] ? int'(trim[3:0]) : -int'(trim[3:0]);
  endfunction

  // threshold in mV is the offset plus 3 mV per code, input at zero
  always @(posedge cks)  d0 <= offset0 + 3.0 * code({trim0_4, trim0_3, trim0_2, trim0_1, trim0_0}) < 0;
  always @(posedge cksb) d1 <= offset1 + 3.0 * code({trim1_4, trim1_3, trim1_2, trim1_1, trim1_0}) < 0;

  initial begin
    real offsets [6] = '{-21.7, 13.0, 13.3, -8.0, -49.7, 29.8};
    for (int index = 0; index < 6; index += 2) begin
      offset0 = offsets[index];
      offset1 = offsets[index + 1];
      rst_n = 0; go = 0;
      #3 rst_n = 1;
      #3 sweep = 1;
      #20.3 sweep = 0;
      #2 go = 1; started = $realtime;
      @(posedge done) #1;
      $display("result %0d %0d %0d %0d %0.2f", code({trim0_4, trim0_3, trim0_2, trim0_1, trim0_0}),
               code({trim1_4, trim1_3, trim1_2, trim1_1, trim1_0}), fail0, fail1, $realtime - 1 - started);
    end
    $finish;
  end
endmodule
"""


def test_cosim_search_codes_and_time(tmp_path):
    bench = tmp_path / "search_bench.sv"
    bench.write_text(SEARCH_BENCH)
    image = tmp_path / "search.vvp"
    sources = [str(ROOT / path) for path in offset.LOGIC]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "search_bench", *sources, str(bench)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    results = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("result ")]
    assert len(results) == 3

    # each code leaves the threshold just below zero, and -49.7 mV is beyond 15 codes
    codes = [[int(value) for value in result[:4]] for result in results]
    assert codes == [[7, -4, 0, 0], [-4, 2, 0, 0], [15, -9, 1, 0]]

    # a sweep just ended, and the bridges add about 2 ns in the transient
    for result in results:
        assert float(result[4]) * 1e-9 + 2e-9 < offset.CAL_ALLOWED - offset.SWEEP_LEAD - 1e-9
