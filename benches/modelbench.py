# ------------------------------------------------------------------------------
# modelbench.py    block runs and the peak-distortion model at one corner
# ------------------------------------------------------------------------------

import resource

import numpy as np

from lustrel import blocks, model
from lustrel.runs import environment


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"    * {unit}" if unit else ""))


def main():
    run = environment()
    inputs, extra = blocks.measure(run)

    results = model.lanes(inputs)
    worst = model.worst_lane(results)
    code = model.trained_code(inputs, results)
    margins = model.slicer_margins(inputs, code, results)
    supply_v, supply_s, rail = model.supply_terms(inputs)
    phases = model.code_phases(inputs)

    # eye at 1e-15
    report("eye_height_mv", worst["eye"].height * 1e3, "mV at an estimated 1e-15, worst lane")
    report("eye_width_ui", worst["eye"].width / model.UI, "UI at an estimated 1e-15, worst lane")
    report("worst_lane", worst["lane"])
    report("best_phase_ps", worst["eye"].phase % model.UI * 1e12, "ps after the data crossing")
    report("trained_code", code)
    report("eye_trained_mv", min(margins) * 1e3, "mV at the trained code, worse slicer")
    report("worst_slicer", margins.index(min(margins)))
    for parity in ("odd", "even"):
        report(f"edge_skew_{parity}_ps", model.edge_skew(inputs, inputs.steps[parity]["victim"]) * 1e12,
               "ps, victim's falling half-swing crossing after its rising one")

    # assumed noise, jitter and supply
    report("noise_mv_rms", inputs.noise * 1e3, "mV rms at the slicer input, .noise")
    report("jitter_ps_rms", inputs.jitter * 1e12, "ps rms of the clock path, .noise over slew")
    report("rail_noise_mvpp", rail * 1e3, "mV, sixteen lanes on one pattern")
    report("supply_mv", supply_v * 1e3, "mV of eye height")
    report("supply_jitter_ps", supply_s * 1e12, "ps peak to peak at the trained code")
    report("eye_per_rail", inputs.eye_per_rail, "mV of eye per mV of TX rail")
    report("clock_ps_per_mv", inputs.clock_per_rail * 1e9, "ps per mV of RX rail")

    # slicer
    report("offset_trimmed_mv", inputs.offset * 1e3, "mV, half a trim step")
    report("trim_step_mv", inputs.trim_step * 1e3)
    report("resolution_mv", inputs.resolution * 1e3, "mV after either history")
    for slicer in range(2):
        report(f"instant_slicer{slicer}_ps", inputs.instant[slicer] * 1e12,
               "ps after its clock edge, mean of its two 40 mV steps")
        report(f"edge_slicer{slicer}_trained_ps", model.edge_phases(inputs)[slicer][code] * 1e12,
               "ps, clock edge after the data crossing at the trained code")
        report(f"instant_slicer{slicer}_trained_ps", phases[slicer][code] * 1e12,
               "ps, sampling instant after the data crossing at the trained code")
    for name, value in extra.items():
        report(name, value)

    # every lane and every code
    for item in results:
        report(f"lane{item['lane']:02d}_eye_mv", item["eye"].height * 1e3)
    for slicer in range(2):
        for value, phase in enumerate(phases[slicer]):
            report(f"phase{slicer}_code{value:03d}_ps", phase * 1e12)

    save_margin(run, inputs, worst, supply_v)

    usage = resource.getrusage(resource.RUSAGE_SELF)
    python = usage.ru_utime + usage.ru_stime
    for deck, seconds in run["cpu"].items():
        report(f"cpu_{deck}_s", seconds, "s, ngspice")
    report("cpu_s", python + sum(run["cpu"].values()), "s, block runs and model")


def save_margin(run, inputs, worst, supply_v):
    """Eye against phase of the worst lane, for benches/plot_margin.py."""
    parity, sides = model.neighbours(worst["lane"])
    result = worst["eye"]
    raw = model.raw_eye(inputs, parity, sides, result.phases)
    np.savez_compressed(run["folder"] / "margin.npz", ui=model.UI, phases=result.phases, raw=raw,
                        deterministic=raw - supply_v - 2 * inputs.offset - 2 * inputs.resolution,
                        margins=result.margins, lane=worst["lane"], corner=run["corner"],
                        noise=inputs.noise, jitter=inputs.jitter)
