#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_margin.py    model margin against sampling phase
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

USAGE = "usage: plot_margin.py MODEL_RUN_FOLDER OUTPUT.png"


def main(argv):
    if len(argv) != 2:
        sys.exit(USAGE)
    source = Path(argv[0]) / "margin.npz"
    if not source.is_file():
        sys.exit(f"{source} is missing; run 'signoff sim signoff/lustrel.toml model --corner typical' first")
    data = np.load(source)
    ui = float(data["ui"])
    phases = data["phases"] / ui

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    axes.plot(phases, data["raw"] * 1e3, color="C0", label="peak distortion, crosstalk included")
    axes.plot(phases, data["deterministic"] * 1e3, color="C1",
              label="less supply, offset and resolution at both edges")
    axes.plot(phases, data["margins"] * 1e3, color="C3", label="at an estimated 1e-15 (Q = 7.94)")
    axes.axhline(0.0, color="black", linewidth=0.8)
    axes.axhline(25.0, color="grey", linestyle="--", linewidth=0.8, label="model_eye_height limit, 25 mV")
    axes.set_xlim(-0.5, 1.5)
    axes.set_ylim(-20, max(60.0, float(np.max(data["raw"])) * 1e3 * 1.1))
    axes.set_xlabel("sampling phase after the data crossing (UI)")
    axes.set_ylabel("eye height (mV)")
    axes.set_title(f"Model, lane {int(data['lane'])}, {data['corner']} corner: noise "
                   f"{float(data['noise']) * 1e3:.2f} mV rms, jitter {float(data['jitter']) * 1e12:.2f} ps rms",
                   fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="center left")
    figure.text(0.01, 0.01, f"made by benches/plot_margin.py from signoff sim signoff/lustrel.toml model --corner {data['corner']}",
                fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(argv[1], dpi=100)
    plt.close(figure)


if __name__ == "__main__":
    main(sys.argv[1:])
