#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# delay.py    dly_sc delay, steps and pulses at every code
# ------------------------------------------------------------------------------

import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lustrel.delayline import (BITS, CLOCK, CODES, FIT_CODES, HALF, SETTLE, LateCodes,  # noqa: E402
                                bit_weight_delay, circuit, edge_delays, fitted_delay, schedule)
from lustrel.runs import BenchError, bench_main, environment, spice, values  # noqa: E402

PARTS   = 2                 # ngspice runs in parallel, each over its own block of codes
GUARD   = 50e-12            # hold past the last output edge expected at a code
LOAD    = "clock"           # the slicer pair's clock pins on CKO and CKOB
OPTIONS = ".options reltol=2e-3 trtol=14"
SINGLE  = [0] + [1 << bit for bit in range(BITS)]

# Corner whose every code is measured again at the other temperature extreme,
# with the same process, supply and passives, for the drift held by margin.
DRIFT   = {"slow": -40}

# The whole extracted pair cost a quarter of every run and its clock pins
# alone moved no delay by more than 0.09 ps (codes 0, 1, 2, 32, 63, 64, 96,
# 126 and 127 at typical and slow). The looser Newton tolerance moved codes 0
# and 127 by less than 0.01 ps at typical and cost a fifth less, while a
# 50 ps step limit moved them by 66 ps, so MAX_STEP stays. It sets most time
# steps, and even 25 ps moved codes 61 to 65 by 4 ps at typical.


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(delays):
    """Range, steps, narrowest pulse, bit-weight error and energy over every code of both slicers."""
    missing = [code for code in range(CODES) if code not in delays]
    if missing:
        raise BenchError(f"no delay measured at codes {missing}")
    ranges, steps, errors, misfits = [], [], [], []
    for side in ("cko", "ckob"):
        line = np.array([getattr(delays[code], side) for code in range(CODES)], dtype=float)
        if not np.isfinite(line).all():
            raise BenchError(f"a {side} delay is not finite")
        ranges.append(line[-1] - line[0])
        steps.extend(np.diff(line))
        weights = {code: line[code] for code in SINGLE}
        errors.extend(abs(bit_weight_delay(code, weights) - line[code]) for code in range(CODES))
        fitted = {code: line[code] for code in FIT_CODES}
        misfits.extend(abs(fitted_delay(code, fitted) - line[code]) for code in range(CODES))
    pulses = [delays[code].pulse for code in range(CODES)]
    energies = [delays[code].energy for code in range(CODES)]
    return {
        "range_ps":              min(ranges) * 1e12,
        "max_step_ps":           max(abs(step) for step in steps) * 1e12,
        "least_step_ps":         min(steps) * 1e12,
        "monotonic":             int(min(steps) > 0),
        "min_pulse_ps":          min(pulses) * 1e12,
        "bitweight_error_ps":    max(errors) * 1e12,
        "fit_error_ps":          max(misfits) * 1e12,
        # two bits per cycle of the half-rate clock
        "energy_pj_per_bit_max": max(energies) / 2 * 1e12,
    }


# ------------------------------------------------------------------------------
# Operating point at every code
# ------------------------------------------------------------------------------

def operating_points(run):
    """Number of codes whose operating point converges with no shunt and no initial conditions.

    A DC sweep steps the code from 0 to 127, so every point starts from the
    one before, and a point that does not converge stops the sweep.
    """
    plan = schedule([0], lambda code: 0.0)
    # The slicer's clock pins draw no DC current, and its bistable latches
    # would only test Newton, so the sweep holds dly_sc alone.
    deck = circuit(run, [0], plan._replace(toggles=[]), load=None, powerup=False)
    for bit in range(BITS):
        source = f"vcode{bit}  s{bit}  0  PWL(0.000000e+00 0.0000)"
        if source not in deck:
            raise BenchError(f"code source {bit} not found in the delay circuit")
        level = f"{run['vdd']} * (floor(v(code) / {1 << bit}) - 2 * floor(v(code) / {2 << bit}))"
        deck = deck.replace(source, f"bcode{bit}  s{bit}  0  v = {{{level}}}")
    lines = [deck, "vcode   code   0      0", f".dc vcode 0 {CODES - 1} 1", ".control", "run",
             "let points = length(v(code))", 'echo "op_codes = $&points"',
             f"wrdata operating.txt v(xdut.a{CODES // 4}) v(xdut.b{CODES // 4})", ".endc"]
    try:
        text = spice(run, "operating", "\n".join(lines))
    except BenchError:
        # A sweep that found no point at code 0 even by a transient counts no
        # code; any other ngspice failure stops the bench.
        log = (run["folder"] / "operating.log").read_text(errors="replace")
        if not re.search(r"transient op failed", log, re.IGNORECASE):
            raise
        print("no operating point at code 0, even by gmin, source or transient stepping; see operating.log",
              file=sys.stderr)
        return 0
    found = values(text)
    if "op_codes" not in found:
        raise BenchError("the operating-point sweep printed no count")

    # ngspice falls back on a transient to find a point that Newton steps
    # cannot reach, which is exactly the missing DC path looked for here. A
    # sweep that needed any help counts no code, and the delays are still
    # measured.
    if re.search(r"stepping failed|transient op started", text, re.IGNORECASE):
        print("operating point at code 0 needed gmin, source or transient stepping; see operating.log",
              file=sys.stderr)
        return 0
    return int(found["op_codes"])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def chord(ends):
    """Reach of every code from the reach measured at both ends.

    The line is superlinear, so the straight line between the ends lies
    above every code between them, and GUARD covers the rest."""
    low, high = ends[0].lag, ends[CODES - 1].lag
    return lambda code: low + (high - low) * code / (CODES - 1) + GUARD


def split(codes, reach, parts):
    """Consecutive blocks of codes that take about the same simulated time."""
    held = np.cumsum([CLOCK + reach(code) + SETTLE + HALF / 2 for code in codes])
    bounds = np.searchsorted(held, held[-1] * np.arange(1, parts) / parts)
    return [[int(code) for code in block] for block in np.split(np.array(codes), bounds) if len(block)]


def sweep(run, blocks, reach, options=OPTIONS, prefix=""):
    """Delays of every code, each block in its own run, run side by side.

    A code whose edges came out after the next code was written is measured
    again with the full reach in one more run."""
    delays, late = {}, []
    with ThreadPoolExecutor(len(blocks)) as pool:
        jobs = [pool.submit(edge_delays, run, block, reach, f"{prefix}codes{index}", LOAD, options)
                for index, block in enumerate(blocks)]
        for job in jobs:
            try:
                delays.update(job.result())
            except LateCodes as error:
                delays.update(error.found)
                late += error.late
    if late:
        print(f"codes measured again with the full reach: {late}", file=sys.stderr)
        delays.update(edge_delays(run, late, name=f"{prefix}late", load=LOAD, options=options))
    return delays


def every_code(run, options=OPTIONS, prefix=""):
    """Delays of all 128 codes.

    Both ends first, with the full reach. Code 127 is measured again in the
    sweep, because here it follows a write of the whole range."""
    ends = edge_delays(run, [0, CODES - 1], name=f"{prefix}ends", load=LOAD, options=options)
    reach = chord(ends)
    delays = {0: ends[0]}
    delays.update(sweep(run, split(list(range(1, CODES)), reach, PARTS), reach, options, prefix))
    return delays


def main():
    run = environment()
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    converged = operating_points(run)

    delays = every_code(run)

    for code in range(CODES):
        print(f"delay_cko_ps_{code} = {delays[code].cko * 1e12:.2f}")
        print(f"delay_ckob_ps_{code} = {delays[code].ckob * 1e12:.2f}")
    for name, value in figures(delays).items():
        print(f"{name} = {value:.6g}")
    print(f"delay_code0_ps = {delays[0].cko * 1e12:.6g}")
    print(f"op_codes = {converged}")

    # drift between the temperature extremes
    if run["corner"] in DRIFT:
        other = DRIFT[run["corner"]]
        cold = every_code(run, f"{OPTIONS}\n.temp {other}", "cold_")
        drifts = []
        for code in range(CODES):
            drift = [getattr(delays[code], side) - getattr(cold[code], side) for side in ("cko", "ckob")]
            drifts += drift
            print(f"drift_cko_ps_{code} = {drift[0] * 1e12:.2f}")
            print(f"drift_ckob_ps_{code} = {drift[1] * 1e12:.2f}")
        print(f"drift_temperature_c = {other}")
        print(f"drift_max_ps = {max(abs(drift) for drift in drifts) * 1e12:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {(used.ru_utime + used.ru_stime) - (start.ru_utime + start.ru_stime):.1f}")


if __name__ == "__main__":
    bench_main("delay", main)
