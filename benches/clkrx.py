#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# clkrx.py    clk_rx duty cycle, lost edges and delay
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lustrel import eye  # noqa: E402
from lustrel.runs import BenchError, bench_main  # noqa: E402

# ------------------------------------------------------------------------------
# Schedule of benches/clkrx.sp
# ------------------------------------------------------------------------------

CLOCK     = 1e-9
HALF      = CLOCK / 2
SETTLE    = 6e-9             # disturbance starts, clk_rx has settled from power-up
BEFORE    = 2.5e-9           # settled span before SETTLE, for duty cycle and delay
STEP_SPAN = 10e-9            # edges counted after each rail step
WINDOW    = 16e-9            # each tone slides one clock period over this window
RAIL_STEP = 0.05
RIPPLE    = 0.05             # peak to peak
TONES     = {"125m": 125e6 + 1 / (8 * WINDOW), "1g": 1e9 + 1 / WINDOW}
SWINGS    = (150, 201, 220)  # mVpp differential
COLUMNS   = ("din", "ck", "ckb", "rail", "supply")

# A step moves the delay of every edge in flight, so the cycle that holds it
# measures supply sensitivity (as the tones do) rather than recovery. Duty
# cycles after a step are taken from one period after it.
RECOVERY  = CLOCK


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def read(path):
    time, vectors = eye.read_waveform(path, single_scale=True)
    if len(vectors) != len(COLUMNS):
        raise BenchError(f"{path} holds {len(vectors)} vectors, {len(COLUMNS)} expected")
    return {"time": time, **dict(zip(COLUMNS, vectors))}


def outputs(wave):
    """Crossings of CK and CKB through half of their own rail, as (times, directions)."""
    middle = wave["rail"] / 2
    return {name: eye.crossings(wave["time"], wave[name] - middle, 0.0) for name in ("ck", "ckb")}


def inputs(wave, start, stop):
    times, directions = eye.crossings(wave["time"], wave["din"], 0.0)
    inside = (times >= start) & (times < stop)
    return times[inside], directions[inside]


def sense(name):
    """CK follows P - N, CKB is its complement."""
    return 1 if name == "ck" else -1


def nominal_delay(wave, crossings, name):
    """Median delay from each input edge to the next output edge of the same sense, before SETTLE."""
    times, directions = crossings
    edges, senses = inputs(wave, SETTLE - BEFORE, SETTLE)
    delays = []
    for moment, direction in zip(edges, senses):
        later = times[(times > moment) & (directions == direction * sense(name))]
        if len(later) and later[0] - moment < CLOCK:
            delays.append(later[0] - moment)
    if len(delays) < 2:
        raise BenchError(f"{name.upper()} follows fewer than two input edges before the disturbance")
    return float(np.median(delays))


def edge_errors(wave, start, stop):
    """Lost plus extra CK and CKB edges against the input edges between start and stop.

    Every input edge owns the half period centred on its settled output
    edge, and these spans tile the window. A span must hold exactly one
    output edge of the right sense."""
    errors = 0
    edges, senses = inputs(wave, start, stop)
    if len(edges) < round((stop - start) / HALF) - 1:
        raise BenchError(f"the input has {len(edges)} edges between {start:.3e} and {stop:.3e} s")
    for name, crossings in outputs(wave).items():
        times, directions = crossings
        delay = nominal_delay(wave, crossings, name)
        if edges[-1] + delay + HALF / 2 > wave["time"][-1]:
            raise BenchError(f"the run ends before the {name.upper()} edge of the last input edge")
        for moment, direction in zip(edges, senses):
            inside = (times >= moment + delay - HALF / 2) & (times < moment + delay + HALF / 2)
            right = int(np.sum(directions[inside] == direction * sense(name)))
            wrong = int(np.sum(inside)) - right
            errors += abs(right - 1) + wrong
    return errors


# ------------------------------------------------------------------------------
# Duty cycle
# ------------------------------------------------------------------------------

def duty_errors(crossings, start, stop):
    """|high - low| / 2 of every whole cycle that starts and ends between start and stop.

    A cycle with more than one falling edge has no duty cycle and counts as
    half a period."""
    times, directions = crossings
    rising = times[directions > 0]
    falling = times[directions < 0]
    found = []
    for first, second in zip(rising[:-1], rising[1:]):
        if first < start or second > stop:
            continue
        falls = falling[(falling > first) & (falling < second)]
        if len(falls) != 1:
            found.append(HALF)
            continue
        high, low = falls[0] - first, second - falls[0]
        found.append(abs(high - low) / 2)
    return found


def worst_duty(wave, start, stop):
    """Worst cycle of CK and CKB between start and stop.

    An output with no whole cycle in a span of two periods or more has
    stopped, and counts as half a period."""
    if stop - start < 2 * CLOCK:
        raise BenchError(f"the span from {start:.3e} to {stop:.3e} s is too short for a whole cycle")
    found = []
    for crossings in outputs(wave).values():
        found.extend(duty_errors(crossings, start, stop) or [HALF])
    return max(found)


def delay(wave):
    """Mean delay from a rising input crossing to the CK rising edge, before SETTLE."""
    return nominal_delay(wave, outputs(wave)["ck"], "ck")


# ------------------------------------------------------------------------------
# Disturbance checks
# ------------------------------------------------------------------------------

def window_mean(wave, name, start, stop):
    inside = (wave["time"] >= start) & (wave["time"] < stop)
    if inside.sum() < 2:
        raise BenchError(f"no samples of {name} between {start:.3e} and {stop:.3e} s")
    return float(np.mean(wave[name][inside]))


def input_swing(wave, expected):
    """Differential input amplitude in mVpp, which must be the one the case asked for."""
    found = eye.peak_to_peak(wave["time"], wave["din"], SETTLE - BEFORE, SETTLE) * 1e3
    if abs(found - expected) > 0.05 * expected:
        raise BenchError(f"the forwarded clock is {found:.1f} mVpp where {expected} was set")
    return found


def rail_step(wave, vdd, expected):
    """Rail change in V after a step, which must be within 5 mV of the one asked for."""
    before = window_mean(wave, "rail", SETTLE - BEFORE, SETTLE)
    after = window_mean(wave, "rail", SETTLE + RECOVERY, SETTLE + STEP_SPAN)
    if abs(before - vdd) > 2e-3 or abs(after - before - expected) > 5e-3:
        raise BenchError(f"the rail went from {before:.4f} to {after:.4f} V where {vdd} V and a "
                         f"{expected * 1e3:+.0f} mV step were set")
    return after - before


def rail_ripple(wave, frequency):
    """Peak to peak of the tone on the rail in V, which must be within 10 % of RIPPLE."""
    found = eye.tone_peak_to_peak(wave["time"], wave["rail"], frequency, SETTLE, SETTLE + WINDOW)
    if abs(found - RIPPLE) > 0.1 * RIPPLE:
        raise BenchError(f"the rail carries {found * 1e3:.1f} mVpp at {frequency:.5g} Hz "
                         f"where {RIPPLE * 1e3:.0f} mVpp was set")
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(waves, vdd):
    """Every figure of the bench from the six runs, keyed by case name."""
    found = {}
    amplitude = {150: waves["step_down"], 201: waves["amp201"], 220: waves["amp220"]}
    for swing in SWINGS:
        wave = amplitude[swing]
        input_swing(wave, swing)
        found[f"dcd_ps_{swing}"] = worst_duty(wave, SETTLE - BEFORE, SETTLE) * 1e12
    found["delay_ps"] = delay(waves["step_down"]) * 1e12
    found["supply_ua"] = window_mean(waves["step_down"], "supply", SETTLE - BEFORE, SETTLE) * 1e6

    for case, expected in (("step_down", -RAIL_STEP), ("step_up", RAIL_STEP)):
        wave = waves[case]
        input_swing(wave, 150)
        found[f"rail_{case}_mv"] = rail_step(wave, vdd, expected) * 1e3
        found[f"edges_{case}"] = edge_errors(wave, SETTLE, SETTLE + STEP_SPAN)
        found[f"dcd_ps_{case}"] = worst_duty(wave, SETTLE + RECOVERY, SETTLE + STEP_SPAN) * 1e12

    for tone, frequency in TONES.items():
        wave = waves[f"tone_{tone}"]
        input_swing(wave, 150)
        found[f"ripple_{tone}_mvpp"] = rail_ripple(wave, frequency) * 1e3
        found[f"edges_tone_{tone}"] = edge_errors(wave, SETTLE, SETTLE + WINDOW)
        found[f"dcd_ps_tone_{tone}"] = worst_duty(wave, SETTLE, SETTLE + WINDOW) * 1e12

    found["edge_errors"] = sum(found[f"edges_{case}"] for case in
                               ("step_down", "step_up", "tone_125m", "tone_1g"))
    found["dcd_ps"] = max(found[name] for name in
                          ("dcd_ps_150", "dcd_ps_201", "dcd_ps_220", "dcd_ps_step_down", "dcd_ps_step_up"))
    found["dcd_ps_ripple"] = max(found["dcd_ps_tone_125m"], found["dcd_ps_tone_1g"])
    return found


CASES = ("amp201", "amp220", "step_down", "step_up", "tone_125m", "tone_1g")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_VDD must be set; run this through "
                         "'signoff sim signoff/lustrel.toml clkrx --corner CORNER'")
    waves = {case: read(Path(folder) / f"{case}.txt") for case in CASES}
    for name, value in figures(waves, float(vdd)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench_main("clkrx", main)
