# ------------------------------------------------------------------------------
# test_blocks.py    known answers of the block-run measurements
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from lustrel import blocks, delayline, model
from lustrel.runs import BenchError, table

CASES   = Path(__file__).resolve().parent / "cases" / "model"
UI      = blocks.UI
LAUNCH  = {name: blocks.FIRST + index * blocks.WINDOW for index, name in enumerate(("v", "a0", "a2"))}
STEP_AT = blocks.FIRST + 3 * blocks.WINDOW


def pulse_case(name="pulse.txt"):
    return blocks.pulse_figures(table(CASES / name, ("data", "supply")), LAUNCH, STEP_AT)


# ------------------------------------------------------------------------------
# Pulse run
# ------------------------------------------------------------------------------

def test_victim_pulse_height_and_timing():
    found = pulse_case()
    assert found["victim"].max() == pytest.approx(0.170, abs=1e-6)
    rising = np.flatnonzero(found["victim"] > 0.085)[0] * blocks.GRID
    assert rising == pytest.approx(blocks.LEAD + 25e-12, abs=blocks.GRID)


def test_crosstalk_sides_and_signs():
    found = pulse_case()
    assert found["left"].max() == pytest.approx(0.002, abs=1e-7)
    assert found["left"].min() == pytest.approx(0.0, abs=1e-7)
    assert found["right"].min() == pytest.approx(-0.001, abs=1e-7)
    assert found["right"].max() == pytest.approx(0.0, abs=1e-7)


def test_current_less_its_quiet_level():
    found = pulse_case()
    assert found["current"].max() == pytest.approx(5e-4, rel=1e-4)
    assert found["current"][0] == pytest.approx(0.0, abs=1e-9)


def test_eye_per_rail():
    assert pulse_case()["eye_per_rail"] == pytest.approx(2 * 0.00175 / blocks.RAIL_STEP, rel=1e-3)


def test_unsettled_pulse_fails():
    with pytest.raises(BenchError, match="settled"):
        pulse_case("pulse_unsettled.txt")


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        table(CASES / "garbled.txt", ("data", "supply"))


def test_missing_waveform_fails():
    with pytest.raises(ValueError):
        table(CASES / "no_such_run.txt", ("data", "supply"))


# ------------------------------------------------------------------------------
# Skew run
# ------------------------------------------------------------------------------

SKEW = ("data", "clock", "received", "ck", "cks", "cksb")


def skew_case():
    return blocks.skew_figures(table(CASES / "skew.txt", SKEW))


def test_skew_of_each_slicer():
    found = skew_case()
    assert found["phase0"] == pytest.approx(230e-12, abs=1e-12)
    assert found["phase1"] == pytest.approx(200e-12 + UI, abs=1e-12)


def test_clock_slew_at_crossing():
    assert skew_case()["clock_slew"] == pytest.approx(0.3 * 2 * np.pi / 1e-9, rel=0.01)


def test_skew_without_clock_edges_fails():
    wave = table(CASES / "skew.txt", SKEW)
    wave["cksb"] = np.full_like(wave["cksb"], -0.6)
    with pytest.raises(BenchError):
        blocks.skew_figures(wave)


def test_rail_shift_of_each_stage():
    wave = table(CASES / "skew.txt", SKEW)
    assert blocks.rail_shift(wave, "received", "ck") == pytest.approx(10e-12 / blocks.SENSE_STEP, rel=0.02)
    assert blocks.rail_shift(wave, "ck", "cks") == pytest.approx(30e-12 / blocks.SENSE_STEP, rel=0.02)


@pytest.mark.parametrize("code, expected", [(0, 2.0e-9), (64, 2.0e-9 + 1.0e-9 * 0.64 / 1.2)])
def test_clock_per_rail_scales_dly_sc_with_its_delay(code, expected):
    weights = {single: 1.2e-9 + (single * 10e-12 if single else 0.0) for single in [0] + [1 << bit for bit in range(7)]}
    skew = {"clk_rx_per_rail": -1.0e-9, "dly_per_rail": -1.0e-9}
    assert blocks.clock_per_rail(skew, weights, code) == pytest.approx(expected)


# ------------------------------------------------------------------------------
# des8 clock front of the skew run
# ------------------------------------------------------------------------------

DES8 = """* word slice
.subckt des8 D0 D1 CKS CKSB RSTB W0 CKW VDD VSS
xin_a  D0 CKS  RSTB a0 a0n VDD VSS des_dff
xin_b1 D1 CKSB RSTB b1 b1n
+      VDD VSS des_dff
xpr_a  a0 CKS  RSTB a1 a1n VDD VSS des_dff
* word register
xw0    a1 ckw_int RSTB W0 w0n VDD VSS des_dff
xmn    CKW ckw_int VSS VSS sg13_lv_nmos w=2u l=0.13u
xw_cks CKS VSS cparasitic c=6f
.ends des8
"""


def test_des8_clocks_keeps_only_the_clock_front(tmp_path):
    path = tmp_path / "des8.sp"
    path.write_text(DES8)
    text = blocks.des8_clocks(path)
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert names == ["xin_a", "xin_b1", "xpr_a", "xw_cks"]
    assert "xin_b1 D1 CKSB RSTB b1 b1n VDD VSS des_dff" in text
    assert text.splitlines()[0] == ".subckt des8_clocks D0 D1 CKS CKSB RSTB W0 CKW VDD VSS"


def test_des8_clocks_of_the_real_des8():
    names = [line.split()[0] for line in blocks.des8_clocks().splitlines()[1:-1]]
    assert {"xin_a", "xin_b1", "xin_b", "xpr_a", "xpr_b", "xdiv2", "xw_cks", "xw_cksb"} <= set(names)
    assert not {"xm0", "xp0", "xw0", "xdiv4"} & set(names)


def test_clock_flop_fed_from_outside_fails(tmp_path):
    path = tmp_path / "des8.sp"
    path.write_text(DES8.replace("xpr_a  a0 CKS", "xpr_a  m0 CKS"))
    with pytest.raises(BenchError, match="xpr_a"):
        blocks.des8_clocks(path)


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "des8.sp"
    path.write_text(DES8.replace(".ends des8", ""))
    with pytest.raises(BenchError):
        blocks.des8_clocks(path)


def test_lane_rx_clocks_swaps_only_des8():
    lines = blocks.lane_rx_clocks().splitlines()
    models = [line.split()[-1] for line in lines if line[0] in "xX"]
    assert models.count("des8_clocks") == 1 and "des8" not in models
    assert "rx_slicer" in models and "dly_sc" in models and "rx_term" in models


# ------------------------------------------------------------------------------
# Weight delays, late codes run again
# ------------------------------------------------------------------------------

def test_late_codes_run_again_with_the_wide_bound(monkeypatch):
    calls = []

    def edge_delays(run, codes, reach, name="edges"):
        calls.append((list(codes), reach(64), name))
        if len(calls) == 1:
            raise delayline.LateCodes({code: code for code in codes if code != 64}, [64])
        return {64: "again"}

    monkeypatch.setattr(delayline, "edge_delays", edge_delays)
    found = blocks.weight_delays({})
    assert calls[0] == (blocks.WEIGHT_CODES, blocks.longest_delay(64), "edges")
    assert calls[1][0] == [64] and calls[1][1] > calls[0][1]
    assert sorted(found) == sorted(blocks.WEIGHT_CODES) and found[64] == "again"


def test_tight_bound_is_shorter_than_the_wide_one():
    # slow_cold needs 2.65 ns at code 0 and 3.69 ns at code 64
    for code in blocks.WEIGHT_CODES:
        assert 2.65e-9 < blocks.longest_delay(code) < blocks.late_delay(code)
    assert blocks.longest_delay(64) > 3.69e-9


# ------------------------------------------------------------------------------
# Folded delays and slicer decisions
# ------------------------------------------------------------------------------

def clock_wave(delay_before, delay_after, change):
    time = np.arange(0.0, 12e-9, 2e-12)
    clock = np.sin(2 * np.pi * time / 1e-9)
    delay = np.where(time < change, delay_before, delay_after)
    out = np.sin(2 * np.pi * (time - delay) / 1e-9)
    return {"time": time, "clock": clock, "out": out}


@pytest.mark.parametrize("before, after", [(300e-12, 310e-12), (310e-12, 300e-12), (950e-12, 1030e-12)])
def test_folded_delay_in_either_order(before, after):
    wave = clock_wave(before, after, 6e-9)
    first = blocks.folded_delay(wave, 4e-9, 6e-9, "clock", "out")
    second = blocks.folded_delay(wave, 10e-9, 12e-9, "clock", "out")
    change = (second - first + 0.5e-9) % 1e-9 - 0.5e-9
    assert change == pytest.approx(after - before, abs=1e-12)


def slicer_wave(bits, clock_offset):
    time = np.arange(0.0, 2e-9 + 2e-9 * len(bits) + 1e-9, 5e-12)
    clock = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * (time - clock_offset) / 1e-9))
    output = np.zeros_like(time)
    for index, bit in enumerate(bits):
        edge = 2e-9 + index * 2e-9 + (clock_offset % 1e-9) + 300e-12
        output[time >= edge] = 1.2 * bit
    return {"time": time, "cks": clock, "d0": output}


@pytest.mark.parametrize("bits", [[0, 0, 1, 1, 1], [1, 1, 0, 0, 0]])
def test_decisions_follow_the_first_edge_of_each_level(bits):
    wave = slicer_wave(bits, 0.0)
    assert blocks.decisions(wave, "cks", "d0", 1.2, 2e-9, len(bits)) == bits


def test_decisions_with_missing_edges_fail():
    wave = slicer_wave([0, 1], 0.0)
    with pytest.raises(BenchError):
        blocks.decisions(wave, "cks", "d0", 1.2, 2e-9, 5)


# ------------------------------------------------------------------------------
# Slicer ladders
# ------------------------------------------------------------------------------

def ladder_decisions(untrimmed, trimmed):
    """Decisions of one slicer without history or hysteresis, thresholds in mV."""
    climb = [int(level > untrimmed) for level in blocks.LADDER_MV]
    return climb + climb[::-1] + [int(level > trimmed) for level in blocks.TRIM_MV]


def test_ladders_of_fast_hot_low():
    # model bench at fast_hot_low: +15 mV untrimmed and 81 mV at full trim
    rows = blocks.slicer_ladders([ladder_decisions(15, 81), ladder_decisions(15, 81)])
    assert rows[0] == {"after_zero": (10, 20), "after_one": (10, 20), "trimmed": (72, 90)}
    summary = model.slicer_summary(rows, blocks.TRIM_FULL)
    assert summary["thresholds"] == pytest.approx((15e-3, 15e-3))
    assert summary["trim_step"] == pytest.approx(66e-3 / blocks.TRIM_FULL)
    assert summary["resolution"] == pytest.approx(5e-3)


def test_trim_ladder_reaches_the_largest_threshold_and_shift():
    # full-scale shift of 66 mV at fast_hot_low
    assert blocks.TRIM_MV[0] < blocks.LADDER_MV[0]
    assert blocks.TRIM_MV[-1] >= blocks.LADDER_MV[-1] + 66


@pytest.mark.parametrize("slicer, untrimmed, trimmed, ladder", [
    (1, 15, 150, "trimmed"),
    (0, 50, 100, "after zero"),
    (1, -45, 30, "after zero"),
])
def test_threshold_beyond_a_ladder_names_it(slicer, untrimmed, trimmed, ladder):
    found = [ladder_decisions(0, 50), ladder_decisions(0, 50)]
    found[slicer] = ladder_decisions(untrimmed, trimmed)
    with pytest.raises(BenchError, match=f"slicer {slicer}, {ladder} ladder: the threshold lies outside"):
        blocks.slicer_ladders(found)


# ------------------------------------------------------------------------------
# Noise logs
# ------------------------------------------------------------------------------

def test_noise_total():
    assert blocks.noise_total((CASES / "noise.log").read_text(), "case") == pytest.approx(1.261188e-4)


def test_noise_missing_fails():
    with pytest.raises(BenchError):
        blocks.noise_total((CASES / "noise_missing.log").read_text(), "case")
