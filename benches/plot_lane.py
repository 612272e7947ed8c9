#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lane.py    eye diagram of a lane run at the slicer input
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np


def main(folder, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    saved = np.load(Path(folder) / "eye.npz")
    time, data = saved["time"], saved["data"]
    ui, first, phase = float(saved["ui"]), float(saved["first"]), float(saved["phase"])

    # two UI per trace, starting half a UI ahead of a bit
    span = 2 * ui
    start = first - ui / 2
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    while start + span <= time[-1]:
        inside = (time >= start) & (time <= start + span)
        axes.plot((time[inside] - start) * 1e12, data[inside] * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
        start += ui
    for offset in ((ui / 2 + phase) % span, (3 * ui / 2 + phase) % span):
        axes.axvline(offset * 1e12, color="tab:red", linestyle="--", linewidth=1)

    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("differential voltage at the slicer input (mV)")
    axes.set_title(f"Lane eye, extracted slicer pair, {Path(folder).name} corner (dashed: sampling instants)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lane.py RUN_FOLDER FILE.png")
    main(sys.argv[1], sys.argv[2])
