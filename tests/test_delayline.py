# ------------------------------------------------------------------------------
# test_delayline.py    known answers for the dly_sc edge delay runs
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lustrel import delayline
from lustrel.runs import BenchError

LEVEL   = 0.6
RECEIVE = 0.3e-9            # clk_rx delay of the synthetic clock
RAMP    = 10e-12


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def square(edges, start_high, grid):
    """A 0 to 1.2 V waveform whose linear edges cross LEVEL at the given times."""
    level = 1.2 if start_high else 0.0
    times, values = [0.0], [level]
    for edge in edges:
        times += [edge - RAMP / 2, edge + RAMP / 2]
        values += [level, 1.2 - level]
        level = 1.2 - level
    times.append(grid[-1])
    values.append(level)
    return np.interp(grid, times, values)


def arrival(edge, codes, delays, changes, side):
    """Output time of an edge, which travels the rest of the line at the new
    code once the code changes under it, so edges never overtake."""
    index = max([k for k, change in enumerate(changes) if change <= edge] + [0])
    time, left = edge, 1.0
    for code, change in zip(codes[index:], changes[index + 1:] + [np.inf]):
        delay = delays[code][side]
        if time + left * delay <= change:
            return time + left * delay
        left -= (change - time) / delay
        time = change
    return time + left * delays[codes[-1]][side]


def synthetic(codes, delays, plan, extra_rise=(0.0, 0.0), drop=None, power=1e-3):
    """Waveforms of a line with the given delay per code on each side.

    delays maps a code to (CKI to CKO, CKIB to CKOB). extra_rise adds to the
    delay of every rising output edge of each side, which narrows its high
    pulses. drop removes the output pulse that starts at that edge index.
    """
    inputs = [toggle + RECEIVE for toggle in plan.toggles]
    sides = []
    for side in (0, 1):
        rising = side == 0
        outputs = []
        for edge in inputs:
            outputs.append(arrival(edge, codes, delays, plan.changes, side)
                           + (extra_rise[side] if rising else 0.0))
            rising = not rising
        if drop is not None and side == 0:
            del outputs[drop:drop + 2]
        sides.append(outputs)
    grid = np.arange(0.0, plan.stop, 1e-12)
    wave = {"time": grid,
            "cki": square(inputs, False, grid),
            "ckib": square(inputs, True, grid),
            "cko": square(sides[0], False, grid),
            "ckob": square(sides[1], True, grid),
            "power": np.full_like(grid, power)}
    return wave


def run_synthetic(codes, delays, reach=6e-9, **options):
    plan = delayline.schedule(codes, reach if callable(reach) else lambda code: reach)
    wave = synthetic(codes, delays, plan, **options)
    return delayline.measure(wave, codes, plan, LEVEL)


def rising_launch(plan, launch):
    return plan.toggles.index(launch) % 2 == 0


# ------------------------------------------------------------------------------
# Edge delays
# ------------------------------------------------------------------------------

def test_delays_are_absolute_and_per_slicer():
    # 2.3 ns and 4.1 ns fold to 0.3 ns and 0.1 ns in one period
    delays = {0: (2.3e-9, 2.25e-9), 127: (4.1e-9, 3.95e-9)}
    found = run_synthetic([0, 127], delays)
    for code in (0, 127):
        assert found[code].cko == pytest.approx(delays[code][0], abs=0.5e-12)
        assert found[code].ckob == pytest.approx(delays[code][1], abs=0.5e-12)


def test_codes_in_falling_order():
    delays = {127: (4.1e-9, 4.0e-9), 0: (2.3e-9, 2.2e-9), 64: (3.2e-9, 3.1e-9)}
    found = run_synthetic([127, 0, 64], delays)
    assert [found[code].cko for code in (0, 64, 127)] == pytest.approx([2.3e-9, 3.2e-9, 4.1e-9], abs=0.5e-12)


def test_rising_edge_is_measured_not_falling():
    # rising CKO edges 80 ps late: the CKO delay is 80 ps longer, CKOB is not moved
    delays = {0: (2.0e-9, 2.0e-9)}
    found = run_synthetic([0], delays, extra_rise=(80e-12, 0.0))
    assert found[0].cko == pytest.approx(2.08e-9, abs=0.5e-12)
    assert found[0].ckob == pytest.approx(2.0e-9, abs=0.5e-12)


def test_narrowest_pulse_on_either_output():
    delays = {0: (2.0e-9, 2.0e-9)}
    narrow_cko = run_synthetic([0], delays, extra_rise=(60e-12, 0.0))
    narrow_ckob = run_synthetic([0], delays, extra_rise=(0.0, 90e-12))
    assert narrow_cko[0].pulse == pytest.approx(440e-12, abs=0.5e-12)
    assert narrow_ckob[0].pulse == pytest.approx(410e-12, abs=0.5e-12)


def test_launch_on_either_clock_edge():
    # this reach launches the second code on a falling bench edge
    reach = 4.2e-9 - delayline.SETTLE
    delays = {0: (2.0e-9, 2.1e-9), 64: (2.3e-9, 2.4e-9)}
    plan = delayline.schedule([0, 64], lambda code: reach)
    assert [rising_launch(plan, launch) for launch in plan.launches] == [True, False]
    # rising outputs 70 ps late on both sides, so a falling edge taken for a rising one shows
    found = run_synthetic([0, 64], delays, reach=reach, extra_rise=(70e-12, 70e-12))
    for code in (0, 64):
        assert found[code].cko == pytest.approx(delays[code][0] + 70e-12, abs=0.5e-12)
        assert found[code].ckob == pytest.approx(delays[code][1] + 70e-12, abs=0.5e-12)


def test_lag_from_bench_edge_to_last_output():
    found = run_synthetic([0, 64], {0: (2.0e-9, 2.1e-9), 64: (2.3e-9, 2.2e-9)}, reach=3e-9)
    assert found[0].lag == pytest.approx(RECEIVE + 2.1e-9, abs=0.5e-12)
    assert found[64].lag == pytest.approx(RECEIVE + 2.3e-9, abs=0.5e-12)


def test_each_code_held_for_its_reach():
    reach = {5: 2.5e-9, 6: 3.1e-9, 7: 2.8e-9}
    plan = delayline.schedule([5, 6, 7], reach.get)
    for index, code in enumerate([5, 6]):
        change = plan.changes[index + 1]
        assert change == pytest.approx(plan.launches[index] + delayline.CLOCK + reach[code])
        least = delayline.settle(code, code + 1)
        assert -1e-15 < plan.launches[index + 1] - change - least < delayline.HALF


def test_low_steps_settle_shorter():
    assert delayline.settle(6, 7) == delayline.LOW_SETTLE
    assert delayline.settle(3, 4) == delayline.LOW_SETTLE
    for before, after in ((7, 8), (31, 32), (63, 64), (0, 127), (127, 0), (9, 8 + 16)):
        assert delayline.settle(before, after) == delayline.SETTLE
    plan = delayline.schedule([6, 7, 8], lambda code: 2.4e-9)
    waits = [launch - change for change, launch in zip(plan.changes[1:], plan.launches[1:])]
    assert delayline.LOW_SETTLE - 1e-15 < waits[0] < delayline.LOW_SETTLE + delayline.HALF
    assert delayline.SETTLE - 1e-15 < waits[1] < delayline.SETTLE + delayline.HALF


def test_energy_of_one_cycle():
    found = run_synthetic([0], {0: (2.0e-9, 2.0e-9)}, power=2e-3)
    assert found[0].energy == pytest.approx(2e-12, rel=1e-3)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_lost_pulse_between_markers_fails():
    plan = delayline.schedule([0, 127], lambda code: 6e-9)
    middle = len(plan.toggles) // 2
    wave = synthetic([0, 127], {0: (2.0e-9, 2.0e-9), 127: (3.0e-9, 3.0e-9)}, plan, drop=middle)
    with pytest.raises(BenchError):
        delayline.measure(wave, [0, 127], plan, LEVEL)


def test_delay_beyond_reach_fails():
    with pytest.raises(BenchError):
        run_synthetic([127, 0], {0: (2.0e-9, 2.0e-9), 127: (5.5e-9, 5.5e-9)}, reach=4e-9)


def test_late_code_reported_with_the_others():
    delays = {0: (2.0e-9, 2.0e-9), 127: (4.4e-9, 4.3e-9), 64: (3.0e-9, 3.0e-9)}
    reach = {0: 2.6e-9, 127: 4.5e-9, 64: 3.6e-9}
    with pytest.raises(delayline.LateCodes) as caught:
        run_synthetic([0, 127, 64], delays, reach=lambda code: reach[code] - (0.4e-9 if code == 127 else 0))
    assert caught.value.late == [127]
    assert sorted(caught.value.found) == [0, 64]
    assert caught.value.found[64].cko == pytest.approx(3.0e-9, abs=0.5e-12)


def test_flat_output_fails():
    plan = delayline.schedule([0], lambda code: 6e-9)
    wave = synthetic([0], {0: (2.0e-9, 2.0e-9)}, plan)
    wave["cko"] = np.zeros_like(wave["time"])
    with pytest.raises(BenchError):
        delayline.measure(wave, [0], plan, LEVEL)


def test_garbled_codes_fail():
    for codes in ([128], [-1], [3.5], ["7"], [], [5, 5]):
        with pytest.raises(BenchError):
            delayline.edge_delays({"vdd": 1.2}, codes)


# ------------------------------------------------------------------------------
# Slicer clock load
# ------------------------------------------------------------------------------

NMOS = "sg13_lv_nmos w=1u l=0.13u"
PMOS = "sg13_lv_pmos w=1u l=0.13u"
EXTRACTED = f"""* slicer cells
.subckt rx_slicer P N VTERM CKS CKSB TRIM0_0 CAL D0 D1
+ VDD VSS
X1 ckb0 CKS VSS VSS {NMOS}
X2 ckb0 CKS VDD VDD {PMOS}
X3 ck0 ckb0 VSS VSS {NMOS}
X4 VDD ckb0 ck0 VDD {PMOS}
X5 tail0 ck0 VSS VSS {NMOS}
X6 dp0 ck0 dn0 VDD {PMOS}
X7 ra0 rb0 VSS VSS {NMOS}
X8 ckb1 CKSB VSS VSS {NMOS}
Xinv calb CAL VDD VSS sg13g2_inv_1
Cw1 CKS ckb0 4.5e-15
Cw2 CKS dp0 6.5e-17
Cw3 dp0 dn0 1e-15
Cw4 VDD VSS 2e-15
.ends rx_slicer
.subckt other A B
X9 A ck0 B B {NMOS}
.ends other
"""


def load_of(tmp_path, text=EXTRACTED):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return delayline.clock_load(netlist).splitlines()


def test_clock_load_keeps_the_buffer_chain(tmp_path):
    lines = load_of(tmp_path)
    assert lines[0] == ".subckt rx_slicer_clock CKS CKSB VDD VSS"
    assert lines[-1] == ".ends rx_slicer_clock"
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["X1", "X2", "X3", "X4", "X5", "X6", "X8", "Cw1", "Cw2"]
    assert f"X3 ck0 ckb0 VSS VSS {NMOS}" in lines


def test_clock_load_holds_the_gates_behind_ck(tmp_path):
    lines = load_of(tmp_path)
    assert f"X5 VSS ck0 VSS VSS {NMOS}" in lines
    assert f"X6 VDD ck0 VDD VDD {PMOS}" in lines
    # a capacitor to a net left out goes to ground
    assert "Cw2 CKS VSS 6.5e-17" in lines


def test_clock_load_refuses_what_it_cannot_place(tmp_path):
    unknown = EXTRACTED.replace("X5 tail0 ck0", "X5 bias0 ck0")
    with pytest.raises(BenchError):
        load_of(tmp_path, unknown)
    resistor = EXTRACTED.replace("Cw1 CKS ckb0 4.5e-15", "R1 CKS ckb0 10")
    with pytest.raises(BenchError):
        load_of(tmp_path, resistor)
    with pytest.raises(BenchError):
        load_of(tmp_path, EXTRACTED.replace("rx_slicer", "rx_other"))


def test_deck_powers_up_before_the_clock(monkeypatch):
    decks = []

    def spice(run, name, body):
        decks.append(body)
        raise BenchError("deck written")

    monkeypatch.setattr(delayline, "spice", spice)
    with pytest.raises(BenchError):
        delayline.edge_delays({"vdd": 1.2}, [0, 127], reach=4e-9)
    lines = decks[0].splitlines()
    supplies = {line.split()[0]: line for line in lines if line.split()[:1] in (["vdd"], ["vterm"], ["vcode6"])}
    assert "PWL(0.000000e+00 0 1.000000e-09 1.2)" in supplies["vdd"]
    assert "PWL(0.000000e+00 0 1.000000e-09 0.7)" in supplies["vterm"]
    assert "PWL(0.000000e+00 0 1.000000e-09 0 " in supplies["vcode6"]
    assert [line for line in lines if line.startswith(".tran")][0].endswith(" uic")
    assert not [line for line in lines if line.startswith(".nodeset")]

    plan = delayline.schedule([0, 127], lambda code: 4e-9)
    assert plan.toggles[0] == pytest.approx(delayline.POWERUP + delayline.HALF / 2)
    assert min(plan.changes) > delayline.POWERUP


# ------------------------------------------------------------------------------
# Bit weights
# ------------------------------------------------------------------------------

WEIGHTS = {0: 2.0e-9, 1: 2.011e-9, 2: 2.023e-9, 4: 2.047e-9, 8: 2.095e-9,
           16: 2.19e-9, 32: 2.38e-9, 64: 2.76e-9}


def test_bit_weight_sum():
    assert delayline.bit_weight_delay(0, WEIGHTS) == pytest.approx(2.0e-9)
    assert delayline.bit_weight_delay(5, WEIGHTS) == pytest.approx(2.0e-9 + 11e-12 + 47e-12)
    assert delayline.bit_weight_delay(127, WEIGHTS) == pytest.approx(
        2.0e-9 + (11 + 23 + 47 + 95 + 190 + 380 + 760) * 1e-12)


def test_bit_weights_are_not_swapped():
    assert delayline.bit_weight_delay(1, WEIGHTS) < delayline.bit_weight_delay(2, WEIGHTS)
    assert delayline.bit_weight_delay(64, WEIGHTS) > delayline.bit_weight_delay(63, WEIGHTS)


def test_bit_weights_missing_or_garbled_fail():
    missing = dict(WEIGHTS)
    del missing[16]
    with pytest.raises(BenchError):
        delayline.bit_weight_delay(3, missing)
    garbled = dict(WEIGHTS, **{"0": 0.0})
    garbled[8] = float("nan")
    with pytest.raises(BenchError):
        delayline.bit_weight_delay(3, garbled)
    with pytest.raises(BenchError):
        delayline.bit_weight_delay(128, WEIGHTS)


# ------------------------------------------------------------------------------
# Fitted delay
# ------------------------------------------------------------------------------

def superlinear(code):
    return 2.0e-9 + 14e-12 * code + 0.02e-12 * code ** 2 + 1e-16 * code ** 3


def test_fit_follows_a_smooth_line_through_its_carries():
    delays = {code: superlinear(code) for code in delayline.FIT_CODES}
    for code in range(delayline.CODES):
        assert delayline.fitted_delay(code, delays) == pytest.approx(superlinear(code), abs=1e-15)
    step = delayline.fitted_delay(64, delays) - delayline.fitted_delay(63, delays)
    assert step == pytest.approx(superlinear(64) - superlinear(63), abs=1e-15)
    assert delayline.bit_weight_delay(64, delays) - delayline.bit_weight_delay(63, delays) > 2 * step


def test_fit_without_code_127_or_with_a_bad_delay_fails():
    delays = {code: superlinear(code) for code in delayline.FIT_CODES}
    with pytest.raises(BenchError, match="127"):
        delayline.fitted_delay(3, {code: value for code, value in delays.items() if code != 127})
    with pytest.raises(BenchError, match="not finite"):
        delayline.fitted_delay(3, {**delays, 32: float("inf")})
    with pytest.raises(BenchError):
        delayline.fitted_delay(128, delays)
