# ------------------------------------------------------------------------------
# test_blocks.py    known answers of the block-run measurements
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from lustrel import blocks, delayline, model
from lustrel.runs import BenchError, table

CASES   = Path(__file__).resolve().parent / "cases" / "model"
ROOT    = Path(__file__).resolve().parent.parent
UI      = blocks.UI
EDGES, STEP_AT = blocks.step_edges()


def step_case(name="steps.txt"):
    return blocks.step_figures(table(CASES / name, ("data", "supply")), EDGES, STEP_AT)


# ------------------------------------------------------------------------------
# Step run
# ------------------------------------------------------------------------------

def test_step_timeline():
    # the run's CPU is set by its length
    assert STEP_AT == pytest.approx(blocks.FIRST + 9e-9)
    assert [edge for _, edge, _ in blocks.STEP_EDGES] == ["rise", "fall"] * 3


def test_victim_steps_height_and_timing():
    found = step_case()
    rise, fall = found["victim"]["rise"], found["victim"]["fall"]
    assert rise[-1] == pytest.approx(0.170, abs=1e-6)
    assert fall[-1] == pytest.approx(-0.170, abs=1e-6)
    for response in (rise, -fall):
        crossing = np.flatnonzero(response > 0.085)[0] * blocks.GRID
        assert crossing == pytest.approx(blocks.LEAD + 25e-12, abs=blocks.GRID)


def test_crosstalk_sides_and_signs_on_each_edge():
    found = step_case()
    assert found["left"]["rise"].max() == pytest.approx(0.002, abs=1e-7)
    assert found["left"]["rise"].min() == pytest.approx(0.0, abs=1e-7)
    assert found["left"]["fall"].min() == pytest.approx(-0.002, abs=1e-7)
    assert found["right"]["rise"].min() == pytest.approx(-0.001, abs=1e-7)
    assert found["right"]["fall"].max() == pytest.approx(0.001, abs=1e-7)
    assert found["right"]["fall"].min() == pytest.approx(0.0, abs=1e-7)


def test_current_of_each_edge_less_its_quiet_level():
    found = step_case()
    assert found["current"]["rise"].max() == pytest.approx(5e-4, rel=1e-4)
    assert found["current"]["fall"].max() == pytest.approx(3e-4, rel=1e-4)
    assert found["current"]["rise"][0] == pytest.approx(0.0, abs=1e-9)


def test_eye_per_rail():
    assert step_case()["eye_per_rail"] == pytest.approx(2 * 0.00175 / blocks.RAIL_STEP, rel=1e-3)


def test_unsettled_step_fails():
    with pytest.raises(BenchError, match="rise step has not settled"):
        step_case("steps_unsettled.txt")


def test_steps_that_do_not_return_fail():
    # the low level after the fall sits 10 mV above the one before the rise
    wave = table(CASES / "steps.txt", ("data", "supply"))
    fall = EDGES[("v", "fall")][0]
    wave["data"] = wave["data"] + 0.010 * ((wave["time"] > fall + 0.5e-9) & (wave["time"] < STEP_AT - 1e-9))
    with pytest.raises(BenchError, match="settle"):
        blocks.step_figures(wave, EDGES, STEP_AT)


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
    weights = {single: 1.2e-9 + single * 10e-12 for single in blocks.WEIGHT_CODES}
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


def test_ser8_last_keeps_the_last_stage_and_its_buffers():
    text = blocks.ser8_last()
    names = {line.split()[0] for line in text.splitlines()[1:-1]}
    assert text.splitlines()[0] == ".subckt ser8_last S2_0246 S2_1357 CK1G CK1GB Y YB VDD VSS"
    assert {"xmp_ck1g_in", "xmn_ck1gb_local", "xs3_a", "xs3_m", "xs3_b", "xs3_mux", "xs3_muxb",
            "xw_ck1g_local"} <= names
    assert not {"xs2_mux0246", "xs2_a0246", "xcap0_m", "xmp_ck500_in", "xmp_ck250_local"} & names


def test_ser8_last_without_its_local_buffer_fails(tmp_path):
    path = tmp_path / "ser8.sp"
    text = (ROOT / "circuits/ser8.sp").read_text()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xmp_ck1g_local")))
    with pytest.raises(BenchError, match="xmp_ck1g_local"):
        blocks.ser8_last(path)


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

def ladder_decisions(untrimmed, trimmed, warm_up=None):
    """Decisions of one slicer without history or hysteresis, thresholds in mV."""
    climb = [int(level > untrimmed) for level in blocks.LADDER_MV]
    if warm_up is None:
        warm_up = [int(blocks.TRIM_MV[0] > trimmed)] * blocks.WARM_LEVELS
    return climb + climb[::-1] + warm_up + [int(level > trimmed) for level in blocks.TRIM_MV]


def test_ladders_of_fast_hot_low():
    # model bench at fast_hot_low: +15 mV untrimmed and 81 mV at full trim
    rows = blocks.slicer_ladders([ladder_decisions(15, 81), ladder_decisions(15, 81)])
    assert rows[0] == {"after_zero": (10, 20), "after_one": (10, 20), "trimmed": (72, 90)}
    summary = model.slicer_summary(rows, blocks.TRIM_FULL)
    assert summary["thresholds"] == pytest.approx((15e-3, 15e-3))
    assert summary["trim_step"] == pytest.approx(66e-3 / blocks.TRIM_FULL)
    assert summary["resolution"] == pytest.approx(5e-3)


def test_warm_up_decision_after_the_trim_write_is_dropped():
    # model bench at tt, 1.26 V, 27 C: slicer 1 decided a 1 at -72 mV just after the write
    found = [ladder_decisions(-2, 44), ladder_decisions(3, 50, warm_up=[1] * blocks.WARM_LEVELS)]
    rows = blocks.slicer_ladders(found)
    assert rows[1]["trimmed"] == (36, 54)
    assert blocks.WARM_LEVELS >= 1


def test_ladder_with_a_missing_decision_fails():
    found = [ladder_decisions(0, 50), ladder_decisions(0, 50)[:-1]]
    with pytest.raises(BenchError, match="slicer 1 made"):
        blocks.slicer_ladders(found)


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


# ------------------------------------------------------------------------------
# Sampling instant
# ------------------------------------------------------------------------------

def bisect(instant, offsets=None, limit=blocks.INSTANT_PASSES, bounds=(blocks.INSTANT_EARLY, blocks.INSTANT_LATE)):
    """Probes of a slicer that decides new for every step before instant, each landing offsets[k] off target."""
    probes = []
    for number in range(limit):
        step = blocks.next_step(probes, bounds)
        if step is None:
            return probes
        step += offsets[number] if offsets else 0.0
        probes.append((step, step < instant))
    return probes


@pytest.mark.parametrize("instant", [3e-12, 106e-12, 133.3e-12, 183e-12, 236e-12])
def test_bisection_brackets_the_flip_within_tolerance(instant):
    probes = bisect(instant)
    assert blocks.next_step(probes) is None
    assert len(probes) <= 7
    early, late = blocks.instant_bracket(probes)
    assert early < instant <= late and late - early == pytest.approx(blocks.INSTANT_TOLERANCE, rel=1e-6)
    assert blocks.instant_of(probes) == pytest.approx(instant, abs=blocks.INSTANT_TOLERANCE / 2)


def test_bisection_uses_where_each_probe_landed():
    offsets = [3e-12, -2e-12, 1.5e-12, -0.7e-12, 0.4e-12, -0.3e-12, 0.2e-12, 0.1e-12, 0.0]
    probes = bisect(150.2e-12, offsets)
    assert blocks.next_step(probes) is None
    assert blocks.instant_of(probes) == pytest.approx(150.2e-12, abs=blocks.INSTANT_TOLERANCE / 2)


def test_first_probe_is_the_middle_of_the_bracket():
    assert blocks.next_step([]) == pytest.approx((blocks.INSTANT_EARLY + blocks.INSTANT_LATE) / 2)


def test_new_after_old_has_no_single_flip():
    with pytest.raises(BenchError, match="decided new"):
        blocks.instant_bracket([(100e-12, False), (120e-12, True)])


@pytest.mark.parametrize("instant, side", [(300e-12, "new"), (-5e-12, "old")])
def test_flip_outside_the_bracket_fails(instant, side):
    with pytest.raises(BenchError, match=f"decided {side}"):
        bisect(instant, limit=20)


def test_open_bracket_has_no_instant():
    with pytest.raises(BenchError, match="not bracketed"):
        blocks.instant_of([(100e-12, True), (110e-12, False)])
    with pytest.raises(BenchError, match="not bracketed"):
        blocks.instant_of([(100e-12, True)])


def test_summary_takes_the_line_step_mean_and_the_spread_of_each_slicer():
    truth = [120e-12, 130e-12, 140e-12, 150e-12, 160e-12, 110e-12, 126e-12, 104e-12]
    truth = {case: value for case, value in zip(blocks.INSTANT_CASES, truth)}
    found = blocks.instant_summary([bisect(truth[case]) for case in blocks.INSTANT_CASES])
    own = [[truth[case] for case in blocks.INSTANT_CASES if case[0] == slicer] for slicer in range(2)]
    line = [[truth[case] for case in blocks.INSTANT_CASES if case[0] == slicer and abs(case[1]) == 40]
            for slicer in range(2)]
    for slicer in range(2):
        assert found["instants"][slicer] == pytest.approx(np.mean(line[slicer]), abs=1e-12)
        assert found["spread"][slicer] == pytest.approx(max(own[slicer]) - min(own[slicer]), abs=2e-12)
    assert [case[:3] for case in found["cases"]] == list(blocks.INSTANT_CASES)


def test_cases_cover_both_slicers_polarities_and_levels_in_a_chain():
    cases = blocks.INSTANT_CASES
    assert sorted(cases) == sorted((slicer, sign * -level, sign * level)
                                   for slicer in range(2) for level in (20, 40) for sign in (1, -1))
    assert all(old == -new for _, old, new in cases)
    assert all(cases[index][1] == cases[index - 1][2] or cases[index][1] * cases[index - 1][2] > 0
               for index in range(1, len(cases)))


def check_pass(grid, now, level, last):
    """One scheduled pass, checked against the history every case states."""
    count = len(blocks.INSTANT_CASES)
    steps, lags = [150e-12] * count, [3e-12] * count
    expected, changes, stop, level, last = blocks.instant_pass(grid, now, level, last, blocks.INSTANT_CASES,
                                                               steps, lags)
    assert all(time > now for time, _ in changes)
    assert [time for time, _ in changes] == sorted(time for time, _ in changes)
    for (slicer, old, new), edge, step in zip(blocks.INSTANT_CASES, expected, steps):
        assert (edge - grid[slicer]) / 1e-9 == pytest.approx(round((edge - grid[slicer]) / 1e-9), abs=1e-6)
        # the level the slicer decided one period before, held to the step
        before = [mv for time, mv in changes if time <= edge - 1e-9 - blocks.LEVEL_LEAD]
        moving = [mv for time, mv in changes if edge - 1e-9 - blocks.LEVEL_LEAD < time < edge + step - 3e-12]
        assert (before[-1] if before else None) in (old, None) and moving == []
        assert (edge + step - 3e-12, new) in changes
    assert level == blocks.INSTANT_CASES[0][1] and stop == expected[-1] + 1e-9
    return expected, stop, level, last


def test_pass_schedule_keeps_every_case_history():
    grid = (12.0e-9, 12.5e-9)
    expected, stop, level, last = check_pass(grid, 12.6e-9, blocks.INSTANT_CASES[0][1], 0.0)
    assert expected[0] == pytest.approx(13.0e-9)
    assert np.diff(expected) == pytest.approx([1.5e-9, 2e-9, 1.5e-9, 2e-9, 1.5e-9, 2e-9, 1.5e-9])
    following, _, _, _ = check_pass(grid, stop + 1e-12, level, last)
    assert following[0] == pytest.approx(expected[-1] + 2e-9)


def test_pins_points_centre_each_ramp():
    text = blocks.pins_points([(0.0, -20), (10e-9, 20)], 0.75)
    values = [float(word) for word in text.split()]
    assert values == pytest.approx([0.0, -0.015, 10e-9 - blocks.INSTANT_RAMP / 2, -0.015,
                                    10e-9 + blocks.INSTANT_RAMP / 2, 0.015])


def instant_wave(instant, step_at, old=-20, new=20, slicer=0, history=None):
    """Clocks, outputs and pins of one case, the slicer deciding the pins' sign instant after each edge."""
    time = np.arange(0.0, 8e-9, 2e-12)
    edges = {"cks": [1e-9, 2e-9, 3e-9, 4e-9, 5e-9], "cksb": [1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9, 5.5e-9]}
    wave = {"time": time}
    for name, rising in edges.items():
        wave[name] = np.where(((time - rising[0]) % 1e-9) < 0.5e-9, 1.2, 0.0) * (time >= rising[0])
    level = np.where(time < step_at, old, new) * 1e-3
    wave["p"], wave["n"] = level / 2, -level / 2
    for name, clock in (("d0", "cks"), ("d1", "cksb")):
        output = np.zeros_like(time)
        for edge in edges[clock]:
            seen = np.interp(edge + instant, time, level)
            output[time >= edge + 0.3e-9] = 1.2 * (seen > 0)
        if history is not None and name == f"d{slicer}":
            output[(time >= 2.3e-9) & (time < 3.3e-9)] = 1.2 * history
        wave[name] = output
    return wave


@pytest.mark.parametrize("step_at, fresh", [(3.1e-9, True), (3.2e-9, False)])
def test_case_reads_step_edge_and_decision(step_at, fresh):
    wave = instant_wave(150e-12, step_at)
    found = blocks.instant_case(wave, (0, -20, 20), 3.0e-9 + 3e-12, step_at - 4e-12, 1.2)
    assert found["step"] == pytest.approx(step_at - 3.0e-9, abs=2e-12)
    assert found["new"] is fresh


def test_case_with_a_wrong_history_fails():
    wave = instant_wave(150e-12, 3.1e-9, history=1)
    with pytest.raises(BenchError, match="before the step was 1"):
        blocks.instant_case(wave, (0, -20, 20), 3.0e-9, 3.1e-9, 1.2)


def test_case_without_its_edge_fails():
    wave = instant_wave(150e-12, 3.1e-9)
    with pytest.raises(BenchError, match="CKSB rising edge"):
        blocks.instant_case(wave, (1, -20, 20), 3.1e-9, 3.1e-9, 1.2)


def test_every_case_is_bisected_over_the_whole_bracket():
    truth = [164e-12, 218e-12, 160e-12, 225e-12, 192e-12, 214e-12, 186e-12, 221e-12]
    probes = [bisect(instant) for instant in truth]
    for found, instant in zip(probes, truth):
        assert len(found) <= 7 and blocks.next_step(found) is None
        assert blocks.instant_of(found) == pytest.approx(instant, abs=blocks.INSTANT_TOLERANCE / 2)


def test_pass_of_some_cases_returns_to_its_first_level():
    cases = [blocks.INSTANT_CASES[index] for index in (3, 5)]
    expected, changes, stop, level, last = blocks.instant_pass((12.0e-9, 12.5e-9), 12.6e-9, -20, 12.1e-9, cases,
                                                               [150e-12] * 2, [3e-12] * 2)
    assert changes[0] == (pytest.approx(12.62e-9), 20)
    assert expected[0] - 1e-9 >= changes[0][0] + blocks.LEVEL_LEAD
    assert level == cases[0][1] and changes[-1][1] == cases[0][1]


def test_placed_deck_feeds_both_dies_through_their_networks():
    run = {"vdd": 1.2, "corner": "typical"}
    text = blocks.skew_deck(run, 44, placed=True)
    assert "Rrxp  vdd_pcb rx_vdd_l 1.76" in text and "Rtxp  vdd_pcb tx_vdd_l 0.5867" in text
    assert "vdd_rx vdd_rx 0" not in text and "1.18)" not in text
    pins = re.search(r"^xlane rvp rvn vterm ck ckb (.*) w0 ", text, re.MULTILINE).group(1).split()
    assert pins[:7] == ["lo_rx", "lo_rx", "hi_rx", "hi_rx", "lo_rx", "hi_rx", "lo_rx"]
    assert pins[7:] == ["lo_rx"] * 12
    assert text.count(" vss_rx lane_rx_clocks") == 1


def test_skew_deck_steps_the_ideal_rx_rail_at_code_zero():
    text = blocks.skew_deck({"vdd": 1.2, "corner": "typical"})
    assert re.search(r"^vdd_rx vdd_rx 0 PWL\(.* 1\.18\)$", text, re.MULTILINE)
    assert "Rrxp" not in text and "hi_rx lo_rx" not in text.split("xlane")[1].split("w0")[0]
