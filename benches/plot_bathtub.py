#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_bathtub.py    slicer decisions against clock phase, lane runs
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

USAGE = "usage: plot_bathtub.py LANE_RUN_FOLDER [LANE_RUN_FOLDER ...] OUTPUT.png"
BIN   = 20e-12                 # phase bin of the error ratio
KEYS  = ("corner", "slide", "phases0", "wrong0", "span0", "phases1", "wrong1", "span1")


def load(folder):
    source = Path(folder) / "bathtub.npz"
    if not source.is_file():
        sys.exit(f"{source} is missing; run 'signoff sim signoff/lustrel.toml lane --corner CORNER' first")
    with np.load(source) as saved:
        missing = [key for key in KEYS if key not in saved]
        if missing:
            sys.exit(f"{source} lacks {', '.join(missing)}")
        return {key: saved[key] for key in KEYS}


def error_ratio(phases, wrong):
    """Share of wrong decisions in each phase bin, at the bin centres."""
    edges = np.arange(np.floor(phases.min() / BIN), np.ceil(phases.max() / BIN) + 1) * BIN
    total, _ = np.histogram(phases, edges)
    errors, _ = np.histogram(phases[wrong], edges)
    used = total > 0
    return ((edges[:-1] + edges[1:]) / 2)[used], errors[used] / total[used]


def main(argv):
    if len(argv) < 2:
        sys.exit(USAGE)
    runs = [load(folder) for folder in argv[:-1]]

    figure, panels = plt.subplots(len(runs), 1, figsize=(7, 2.3 * len(runs) + 0.6), dpi=100,
                                  sharex=True, squeeze=False)
    for axes, run in zip(panels[:, 0], runs):
        for slicer, color in ((0, "C0"), (1, "C1")):
            phases, wrong = run[f"phases{slicer}"], run[f"wrong{slicer}"].astype(bool)
            left, right, trained = run[f"span{slicer}"]
            centres, ratio = error_ratio(phases, wrong)
            axes.step(centres * 1e12, ratio, where="mid", color=color,
                      label=f"slicer {slicer}, span {left * 1e12:.0f} to {right * 1e12:.0f} ps")
            axes.axvspan(left * 1e12, right * 1e12, color=color, alpha=0.08)
            axes.axvline(trained * 1e12, color=color, linestyle="--", linewidth=1)
        axes.set_ylim(-0.03, 1.0)
        axes.set_ylabel("wrong decisions")
        axes.set_title(f"{run['corner']} corner", fontsize=9)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc="upper center")
    panels[-1, 0].set_xlabel("CKS or CKSB rising edge after the data crossing (ps), dashed: trained phase")
    slide = float(runs[0]["slide"]) * 1e12
    figure.suptitle(f"Extracted slicer pair on the recorded lane line, bench clock sliding {slide:g} ps per bit",
                    fontsize=10)
    figure.text(0.01, 0.01, "made by benches/plot_bathtub.py from the margin decks of "
                "signoff sim signoff/lustrel.toml lane at each corner shown", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(argv[-1], dpi=100)
    plt.close(figure)


if __name__ == "__main__":
    main(sys.argv[1:])
