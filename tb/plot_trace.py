#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_trace.py    training trace of one lane as a plot
# ------------------------------------------------------------------------------

"""Runs the late_eye case of the logic bench with a trace of lane 0 and plots
its state, delay code and window error count against time into
doc/img/training_trace.png."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt          # noqa: E402
import numpy as np                       # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import icarus                            # noqa: E402

CASE   = "late_eye"
OUTPUT = icarus.ROOT / "doc" / "img" / "training_trace.png"

STATES = {0: "idle", 1: "code hold", 2: "release", 3: "flush", 4: "fill", 5: "calibrate",
          6: "count", 7: "judge", 8: "frame search", 9: "frame verify", 10: "align wait",
          11: "lock seed", 12: "lock check", 13: "locked", 31: "fail"}
SHOWN  = [5, 6, 8, 9, 10, 12, 13]


def main():
    folder = icarus.ROOT / "build" / "logic" / "trace"
    vvp = icarus.build("lustrel_tb", folder)
    trace = folder / "trace.txt"
    table = icarus.ROOT / "tests" / "cases" / "logic" / f"{CASE}.txt"
    icarus.simulate(vvp, [f"+case={CASE}", f"+table={table}", f"+trace={trace}"], folder / "trace.log")
    rows = np.loadtxt(trace, comments="#")
    if rows.ndim != 2 or len(rows) < 10:
        raise SystemExit(f"trace {trace} holds too few rows")
    time_us, state, code, errors = rows[:, 0] / 1000.0, rows[:, 1], rows[:, 2], rows[:, 3]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 6.5))
    level = np.array([SHOWN.index(s) if s in SHOWN else np.nan for s in state])
    axes[0].step(time_us, level, where="post")
    axes[0].set_yticks(range(len(SHOWN)), [STATES[s] for s in SHOWN])
    axes[0].set_ylabel("state")
    axes[1].step(time_us, code, where="post")
    axes[1].set_ylabel("delay code")
    judged = state == 7
    axes[2].semilogy(time_us[judged], np.maximum(errors[judged], 0.5), "o", markersize=3)
    axes[2].set_ylabel("window errors (bits)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Lane 0 training, case {CASE}, Icarus with the lane table model")
    figure.text(0.01, 0.005, "made by tb/plot_trace.py; zero errors drawn at 0.5", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, dpi=120)
    print(OUTPUT)


if __name__ == "__main__":
    main()
