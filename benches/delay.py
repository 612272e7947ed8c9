#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# delay.py    dly_sc range, carry steps and narrowest pulse
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lustrel.runs import CLOCK, bench_main, clock_delay, environment  # noqa: E402

# Both ends, every major carry, and enough codes between them that no gap
# exceeds 16 codes, so the delays unfold from one clock period without doubt.
CODES = (0, 1, 3, 4, 7, 8, 15, 16, 31, 32, 47, 48, 63, 64, 79, 80, 95, 96, 111, 112, 126, 127)


def unfold(folded):
    """Delay of each code after code 0, from delays folded into one clock period."""
    codes = sorted(folded)
    relative = {codes[0]: 0.0}
    for previous, code in zip(codes, codes[1:]):
        relative[code] = relative[previous] + (folded[code] - folded[previous]) % CLOCK
    return relative


def main():
    run = environment()
    folded, pulses = {}, {}
    for code in CODES:
        folded[code], pulses[code] = clock_delay(run, code)
    relative = unfold(folded)

    steps = [relative[code + 1] - relative[code] for code in CODES if code + 1 in relative]
    ordered = [relative[code] for code in sorted(relative)]
    monotonic = all(later > earlier for earlier, later in zip(ordered, ordered[1:]))

    for code in CODES:
        print(f"delay_rel_ps_{code} = {relative[code] * 1e12:.4g}")
    print(f"range_ps = {relative[127] * 1e12:.6g}")
    print(f"carry_step_ps = {max(steps) * 1e12:.6g}")
    print(f"least_step_ps = {min(steps) * 1e12:.6g}")
    print(f"min_pulse_ps = {min(pulses.values()) * 1e12:.6g}")
    print(f"monotonic_measured = {int(monotonic)}")
    print(f"codes_measured = {len(CODES)}")


if __name__ == "__main__":
    bench_main("delay", main)
