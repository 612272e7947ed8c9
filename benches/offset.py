# ------------------------------------------------------------------------------
# offset.py    slicer offset before and after the calibration search
# ------------------------------------------------------------------------------

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lustrel import eye, prbs  # noqa: E402
from lustrel.runs import BenchError, bench_main, environment, slicer_nodeset, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

VTERM         = 0.70
EDGE          = 40e-12           # bench source edges, ahead of the kit buffers
BRIDGE_EDGE   = 40e-12           # dac_bridge edges into the kit buffers
RESET_END     = 3e-9
DECISION_READ = 0.9e-9           # D0 or D1 read this long after its own clock edge
GRID          = "20p"            # written waveform step
MAX_STEP      = "200p"           # thresholds within 0.01 mV of a 50 ps step
LOGIC         = ("rtl/slicer_cal.sv", "benches/offset_cosim.sv")
LOGIC_TOP     = "offset_cosim"

# Ramps are (start, stop) in V differential at P - N, slope in V/s. A ramp
# moves at its slope inside +-band and at its steep slope beyond, where a
# threshold is still found but to a coarser step.
UNTRIMMED       = (-0.060, 0.060)  # beyond 8 sigma of the untrimmed offset at every corner
UNTRIMMED_SLOPE = 4e6              # 4 mV per decision of each slicer
UNTRIMMED_BAND  = 0.024            # about 3.5 sigma at typical
UNTRIMMED_STEEP = 18e6
TRIMMED         = 0.024            # twice the 12 mV row, so a missed trim is still measured
TRIMMED_SLOPE   = 2e6
TRIMMED_BAND    = 0.014            # one decision beyond the 12 mV row
TRIMMED_STEEP   = 10e6             # one decision of each slicer beyond the band
RANGE_NEAR      = 0.016            # trim range searched from here
RANGE_FAR       = 0.100            # to here on each side
RANGE_SLOPE     = 4e6
RANGE_SWITCH    = 4e-9             # from one range ramp to the next, codes switched 1 ns in
ZERO_SPAN       = 0.006            # code 0 reference ramp, +-

# Calibration timing, from offset_cosim.sv. Each of the five search steps
# waits 2 core cycles at 4 GHz, then runs the slicers for at most 7 cycles of
# warm-up and votes. The search must be done before the slicers restart for
# the trimmed ramps, and the bench checks that it is.
SWEEP_LEAD    = 2e-9             # slicer clocks run this long ahead of a ramp
TRIMMED_LEAD  = 1e-9             # and ahead of the trimmed ramps, after a settled search
SEARCH_STEPS  = 5
SEARCH_STEP   = 2 * 0.25e-9 + 7e-9
CAL_ALLOWED   = SEARCH_STEPS * SEARCH_STEP + SWEEP_LEAD + 3e-9
LAST_READ     = 1e-9             # run past the last ramp edge, so its decision is read

# The trimmed ramps follow the search, so nothing in them can move a trim
# code. Their steep parts take whole nanoseconds, so the band keeps its phase
# to the slicer clocks.

# Forced offsets, as extra load on one first-stage output of each slicer. The
# full trim range is about 48 mV at typical on the extracted pair. On the
# first double-tail drawing a fixed 40 fF moved the threshold by about 72 mV,
# beyond it, and 8 fF by about 22 mV, inside it.
BEYOND_LOAD   = 40e-15
INSIDE_LOAD   = 8e-15

# channel case
UI            = 500e-12
PRBS_BITS     = 1800

PARENTS = ("circuits/interposer.sp", "channel/bundle.sp", "channel/pair.sp")
TRIM_PINS = [f"TRIM{slicer}_{bit}" for slicer in (0, 1) for bit in range(5)]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def decisions(time, clock, output, level, start, stop):
    """Each rising clock edge between start and stop, with the decision that it made."""
    edges = eye.crossings(time, clock, level)
    rising = edges[0][edges[1] > 0]
    rising = rising[(rising >= start) & (rising <= stop)]
    if not len(rising):
        raise BenchError(f"no slicer clock edge between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    read = rising + DECISION_READ
    if read[-1] > time[-1]:
        raise BenchError("the run ends before the last decision can be read")
    return rising, np.interp(read, time, output) > level


def threshold(inputs, ones, upward):
    """Input at which the decision first changes along a ramp, from the history before it.

    An upward ramp gives the threshold after a 0, a downward ramp the threshold
    after a 1. The ramp must start and end on opposite decisions."""
    inputs = np.asarray(inputs, dtype=float)
    ones = np.asarray(ones, dtype=bool)
    if inputs.ndim != 1 or inputs.shape != ones.shape:
        raise BenchError("inputs and decisions must be 1-D and of one length")
    if len(inputs) < 3 or not np.isfinite(inputs).all():
        raise BenchError("a ramp needs at least three finite samples")
    steps = np.diff(inputs)
    if (steps <= 0).any() if upward else (steps >= 0).any():
        raise BenchError(f"the input does not ramp {'up' if upward else 'down'} monotonically")
    before = not upward
    if ones[0] != before:
        raise BenchError(f"the ramp starts beyond the threshold ({inputs[0] * 1e3:.1f} mV)")
    if ones[-1] == before:
        raise BenchError(f"the ramp ends short of the threshold ({inputs[-1] * 1e3:.1f} mV)")
    first = int(np.argmax(ones != before))
    return (inputs[first - 1] + inputs[first]) / 2


def worst(values):
    """Largest magnitude of a set of signed offsets."""
    values = np.asarray(list(values), dtype=float)
    if not len(values) or not np.isfinite(values).all():
        raise BenchError("no finite offset to take the worst of")
    return float(np.max(np.abs(values)))


def signed_code(bits):
    """Trim code from its five pins, [4] the sign (high raises the threshold)."""
    if len(bits) != 5 or any(bit not in (0, 1) for bit in bits):
        raise BenchError(f"a trim code needs five bits of 0 or 1, got {bits!r}")
    magnitude = sum(bit << index for index, bit in enumerate(bits[:4]))
    return magnitude if bits[4] else -magnitude


def search_result(wave, when, vdd, fails=True):
    """Signed trim codes and fail flags of both slicers, read at one time."""
    codes = [signed_code([logic_level(wave, f"trim{slicer}_{bit}", when, vdd) for bit in range(5)])
             for slicer in (0, 1)]
    flags = [logic_level(wave, f"fail{slicer}", when, vdd) for slicer in (0, 1)] if fails else []
    return codes, flags


def logic_level(wave, name, when, vdd):
    """A static control read at one time, which must sit near a rail."""
    value = float(np.interp(when, wave["time"], wave[name]))
    if 0.2 * vdd < value < 0.8 * vdd:
        raise BenchError(f"{name} is at {value:.2f} V at {when * 1e9:.1f} ns, between the rails")
    return int(value > vdd / 2)


# ------------------------------------------------------------------------------
# Bench pieces
# ------------------------------------------------------------------------------

def include(*paths):
    return "\n".join(f".include {ROOT / path}" for path in paths)


def rails(vdd):
    return "\n".join([
        f"Vdut   vdut   0 {vdd}",
        f"Vbench vbench 0 {vdd}",
        f"Vterm  vterm  0 {VTERM}",
    ])


def ramp_source(points):
    """Differential PWL about VTERM through 100 ohm of rppd on each side, as R_t would present it."""
    plus = " ".join(f"{time:.6e} {value / 2:.6e}" for time, value in points)
    minus = " ".join(f"{time:.6e} {-value / 2:.6e}" for time, value in points)
    return "\n".join([
        f"Vramp_p p_src vterm PWL({plus})",
        f"Vramp_n n_src vterm PWL({minus})",
        "Xsrc_p p_src P 0 rppd w=2u l=0.5u",
        "Xsrc_n n_src N 0 rppd w=2u l=0.5u",
    ])


def slicer(trim_nodes, cal_node, flops=True):
    """rx_slicer with 8 fF of route on each output and, as in des8, a des_dff.

    Without the flops the thresholds of the sample run at typical are the same
    to 0.02 mV, because each decision is made behind the output latch."""
    lines = [f"Xdut P N vterm CKS CKSB {' '.join(trim_nodes)} {cal_node} D0 D1 vdut 0 rx_slicer",
             slicer_nodeset("D0", "D1")]
    if flops:
        lines += [
            "Xrstb_tie rstb vbench 0 sg13g2_tiehi",
            "Xload0 D0 CKS  rstb load0 load0b vbench 0 des_dff",
            "Xload1 D1 CKSB rstb load1 load1b vbench 0 des_dff",
        ]
    lines += ["Xroute0 D0 0 cparasitic c=8f", "Xroute1 D1 0 cparasitic c=8f"]
    return "\n".join(lines)


def forced_offset(load):
    """Extra load on dn0 and dp1, so slicer 0 reads high and slicer 1 low."""
    if not load:
        return ""
    return "\n".join([
        f"Xforce0 xdut.dn0 0 cparasitic c={load:.4g}",
        f"Xforce1 xdut.dp1 0 cparasitic c={load:.4g}",
    ])


def logic(run, vdd):
    """slicer_cal and the bench wrapper in Icarus, bridged to the slicer through kit buffers."""
    image = run["folder"] / "offset_cosim.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", LOGIC_TOP, *(str(ROOT / path) for path in LOGIC)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    run.setdefault("cpu", {})["iverilog"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if done.returncode or not image.is_file():
        raise BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")
    outputs = ["cks_d", "cksb_d", "cal_d", *(f"t{slicer}_{bit}_d" for slicer in (0, 1) for bit in range(5)),
               "done_d", "fail0_d", "fail1_d", "valid_d"]
    analog = ["cks_a", "cksb_a", "cal_a", *(f"t{slicer}_{bit}_a" for slicer in (0, 1) for bit in range(5)),
              "DONE", "FAIL0", "FAIL1", "VALID"]
    return "\n".join([
        f".model cosim d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"]",
        f".model to_logic adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p",
        f".model to_analog dac_bridge out_low=0 out_high={vdd:.4g} t_rise={BRIDGE_EDGE:.3g} t_fall={BRIDGE_EDGE:.3g}",
        "Abridge_in [rst_a go_a sweep_a D0 D1] [rst_n go sweep dec0 dec1] to_logic",
        f"Acal [rst_n go sweep dec0 dec1] [{' '.join(outputs)}] cosim",
        f"Abridge_out [{' '.join(outputs)}] [{' '.join(analog)}] to_analog",
        "Xbuf_cks  CKS  cks_a  vbench 0 sg13g2_buf_2",
        "Xbuf_cksb CKSB cksb_a vbench 0 sg13g2_buf_2",
        "Xbuf_cal  CAL  cal_a  vbench 0 sg13g2_buf_1",
        *(f"Xbuf_t{slicer}_{bit} TRIM{slicer}_{bit} t{slicer}_{bit}_a vbench 0 sg13g2_buf_1"
          for slicer in (0, 1) for bit in range(5)),
    ])


def levels(name, points, vdd, node=None):
    """A bench level given as (time, 0 or 1)."""
    text = " ".join(f"{time:.6e} {level * vdd:.3f}" for time, level in points)
    return f"V{name} {node or name} 0 PWL({text})"


def tied(codes):
    """Tie cells for static trim codes, slicer 0 then slicer 1, each signed."""
    nodes = []
    for code in codes:
        magnitude = abs(code)
        if magnitude > 15:
            raise BenchError(f"trim code {code} is beyond 15")
        bits = [magnitude >> bit & 1 for bit in range(4)] + [int(code > 0)]
        nodes += ["hi" if bit else "lo" for bit in bits]
    return nodes, "\n".join(["Xtie_hi hi vbench 0 sg13g2_tiehi", "Xtie_lo lo vbench 0 sg13g2_tielo"])


def bench_clocks():
    """CKS and CKSB at 1 GHz from bench sources through kit buffers."""
    vdd = "{vdd}"
    return "\n".join([
        f"Vcks  cks_src  0 PULSE(0 {vdd} 0.5n {EDGE} {EDGE} {0.5e-9 - EDGE:.4g} 1n)",
        f"Vcksb cksb_src 0 PULSE({vdd} 0 0.5n {EDGE} {EDGE} {0.5e-9 - EDGE:.4g} 1n)",
        "Xbuf_cks  CKS  cks_src  vbench 0 sg13g2_buf_2",
        "Xbuf_cksb CKSB cksb_src vbench 0 sg13g2_buf_2",
    ])


def transient(name, stop, vectors):
    # ngspice cuts trtol from 7 to 1 in any deck with XSPICE A devices. xtrtol
    # restores 7, which moved no threshold by more than 0.02 mV at typical and
    # halves the cost of a sample.
    names = " ".join(vectors)
    return "\n".join([
        ".options klu xtrtol=7",
        f".tran {GRID} {stop:.6e} 0 {MAX_STEP}",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "run",
        "let src = v(p_src) - v(n_src)",
        "let line = v(P) - v(N)",
        f"linearize {names}",
        "set wr_singlescale",
        f"wrdata {name}.txt {names}",
        ".endc",
    ])


def simulate(run, name, body, stop, vectors):
    spice(run, name, "\n".join([body, transient(name, stop, vectors)]))
    time, data = eye.read_waveform(run["folder"] / f"{name}.txt", single_scale=True)
    if len(data) != len(vectors):
        raise BenchError(f"{name}.txt holds {len(data)} vectors, {len(vectors)} expected")
    wave = {"time": time, **dict(zip(vectors, data))}
    if time[-1] < stop * 0.999:
        raise BenchError(f"{name} stopped at {time[-1] * 1e9:.1f} ns of {stop * 1e9:.1f} ns")
    return wave


# ------------------------------------------------------------------------------
# Threshold runs
# ------------------------------------------------------------------------------

class Ramp:
    """One monotonic sweep of the input from value to value, starting at a given time.

    Inside +-band the input moves at slope, and beyond it at steep."""

    def __init__(self, start_time, start, stop, slope, band=None, steep=None):
        if start == stop or slope <= 0 or (band is not None and (band <= 0 or not steep or steep <= 0)):
            raise BenchError(f"a ramp from {start} to {stop} V needs a positive slope and band")
        self.start_time = start_time
        self.start = start
        self.stop = stop
        edges = [edge for edge in ((-band, band) if band is not None else ())
                 if min(start, stop) < edge < max(start, stop)]
        values = [start, *sorted(edges, reverse=stop < start), stop]
        self.corners = [(start_time, start)]
        for first, second in zip(values, values[1:]):
            inside = band is None or abs(first + second) / 2 <= band
            self.corners.append((self.corners[-1][0] + abs(second - first) / (slope if inside else steep), second))
        self.stop_time = self.corners[-1][0]

    def points(self):
        return list(self.corners)


def ramp_points(ramps, rest=0.0):
    """PWL points of a list of ramps, resting between those that do not join."""
    points = [(0.0, rest)]
    for ramp in ramps:
        last_time, last_value = points[-1]
        if ramp.start_time > last_time + 1e-12:
            if last_value != rest:
                points.append((last_time + EDGE, rest))
            points.append((ramp.start_time - EDGE, rest))
            points.append((ramp.start_time, ramp.start))
        points += ramp.points()[1:]
    return points


def ramp_thresholds(wave, ramp, vdd, slicers=(0, 1)):
    """Threshold of each slicer along one ramp, slicer 0 on CKS and slicer 1 on CKSB."""
    found = []
    for slicer in slicers:
        clock, output = ("cks", "d0") if slicer == 0 else ("cksb", "d1")
        edges, ones = decisions(wave["time"], wave[clock], wave[output], vdd / 2, ramp.start_time, ramp.stop_time)
        inputs = np.interp(edges, wave["time"], wave["src"])
        found.append(threshold(inputs, ones, ramp.stop > ramp.start))
    return found


# ------------------------------------------------------------------------------
# Sample run: untrimmed, calibration search, trimmed
# ------------------------------------------------------------------------------

def trimmed_ramps(start_time):
    """Upward ramp for the threshold after a 0, then downward for the threshold after a 1."""
    up = Ramp(start_time, -TRIMMED, TRIMMED, TRIMMED_SLOPE, TRIMMED_BAND, TRIMMED_STEEP)
    return up, Ramp(up.stop_time, TRIMMED, -TRIMMED, TRIMMED_SLOPE, TRIMMED_BAND, TRIMMED_STEEP)


def calibration_timeline():
    """Untrimmed ramp, search start, and the trimmed ramps after the slicers restart."""
    untrimmed = Ramp(RESET_END + SWEEP_LEAD + 1e-9, *UNTRIMMED, UNTRIMMED_SLOPE, UNTRIMMED_BAND, UNTRIMMED_STEEP)
    start = untrimmed.stop_time + 2e-9
    restart = start + CAL_ALLOWED - SWEEP_LEAD
    up, down = trimmed_ramps(restart + TRIMMED_LEAD)
    return untrimmed, start, up, down


def sample_case(run, vdd):
    untrimmed, start, up, down = calibration_timeline()
    stop = down.stop_time + LAST_READ
    restart = up.start_time - TRIMMED_LEAD
    sweep = [(0, 0), (untrimmed.start_time - SWEEP_LEAD, 0), (untrimmed.start_time - SWEEP_LEAD + EDGE, 1),
             (untrimmed.stop_time + 1e-9, 1), (untrimmed.stop_time + 1e-9 + EDGE, 0),
             (restart, 0), (restart + EDGE, 1)]
    body = "\n".join([
        rails(vdd),
        levels("rst_a", [(0, 0), (RESET_END, 0), (RESET_END + EDGE, 1)], vdd),
        levels("go_a", [(0, 0), (start, 0), (start + EDGE, 1)], vdd),
        levels("sweep_a", sweep, vdd),
        ramp_source(ramp_points([untrimmed, up, down])),
        logic(run, vdd),
        slicer(TRIM_PINS, "CAL", flops=False),
    ])
    vectors = ["src", "cks", "cksb", "d0", "d1", "cal", "done", "fail0", "fail1", *[pin.lower() for pin in TRIM_PINS]]
    wave = simulate(run, "sample", body, stop, vectors)

    # The search must end before the slicers restart, and its codes must hold to the end.
    settled = restart - 1e-9
    allowed = settled - start
    end = wave["time"][-1]
    if logic_level(wave, "done", start, vdd):
        raise BenchError("done is high before the search starts")
    if not logic_level(wave, "done", settled, vdd):
        raise BenchError(f"the calibration search was not done {allowed * 1e9:.0f} ns after its start")
    if logic_level(wave, "cal", settled, vdd) or logic_level(wave, "cal", end, vdd):
        raise BenchError("CAL is still high after the search")
    codes, fails = search_result(wave, settled, vdd)
    if search_result(wave, end, vdd) != (codes, fails):
        raise BenchError("the trim codes or fail flags changed during the trimmed ramps")
    rising = wave["time"][np.argmax(wave["done"] > vdd / 2)]

    before = ramp_thresholds(wave, untrimmed, vdd)
    after_zero = ramp_thresholds(wave, up, vdd)
    after_one = ramp_thresholds(wave, down, vdd)
    return {
        "untrimmed_mv": worst(before) * 1e3,
        "untrimmed0_mv": before[0] * 1e3,
        "untrimmed1_mv": before[1] * 1e3,
        "trimmed_mv": worst(after_zero + after_one) * 1e3,
        "trimmed0_after0_mv": after_zero[0] * 1e3,
        "trimmed0_after1_mv": after_one[0] * 1e3,
        "trimmed1_after0_mv": after_zero[1] * 1e3,
        "trimmed1_after1_mv": after_one[1] * 1e3,
        "trim0_code": codes[0],
        "trim1_code": codes[1],
        "fail0": fails[0],
        "fail1": fails[1],
        "search_ns": (rising - start) * 1e9,
    }


def spread_case(run, vdd):
    """Untrimmed threshold of each slicer after a run of zeros, from one upward ramp.

    The deck is the sample deck up to its untrimmed ramp, with the search never
    started, so the trim codes stay at zero and CAL low."""
    ramp = calibration_timeline()[0]
    stop = ramp.stop_time + 2e-9
    sweep = [(0, 0), (ramp.start_time - SWEEP_LEAD, 0), (ramp.start_time - SWEEP_LEAD + EDGE, 1)]
    body = "\n".join([
        rails(vdd),
        levels("rst_a", [(0, 0), (RESET_END, 0), (RESET_END + EDGE, 1)], vdd),
        levels("go_a", [(0, 0)], vdd),
        levels("sweep_a", sweep, vdd),
        ramp_source(ramp_points([ramp])),
        logic(run, vdd),
        slicer(TRIM_PINS, "CAL", flops=False),
    ])
    vectors = ["src", "cks", "cksb", "d0", "d1", "cal", *[pin.lower() for pin in TRIM_PINS]]
    wave = simulate(run, "spread", body, stop, vectors)
    if wave["cal"].max() > vdd / 2:
        raise BenchError("CAL rose in the spread run")
    codes, _ = search_result(wave, stop, vdd, fails=False)
    if codes != [0, 0]:
        raise BenchError(f"the trim codes are {codes}, not zero")

    found = ramp_thresholds(wave, ramp, vdd)
    return {
        "untrimmed_mv": worst(found) * 1e3,
        "untrimmed0_mv": found[0] * 1e3,
        "untrimmed1_mv": found[1] * 1e3,
    }


# ------------------------------------------------------------------------------
# Typical run: out of range, PRBS on the line, trim range
# ------------------------------------------------------------------------------

def search_only(run, vdd, name, extra):
    """A calibration search with the given line and load.

    Returns the codes, the fail flags and the peak-to-peak line swing at P - N
    while CAL is high."""
    start = RESET_END + 4e-9
    stop = start + CAL_ALLOWED
    body = "\n".join([
        rails(vdd),
        levels("rst_a", [(0, 0), (RESET_END, 0), (RESET_END + EDGE, 1)], vdd),
        levels("go_a", [(0, 0), (start, 0), (start + EDGE, 1)], vdd),
        levels("sweep_a", [(0, 0)], vdd),
        logic(run, vdd),
        slicer(TRIM_PINS, "CAL"),
        extra,
    ])
    vectors = ["src", "line", "cal", "done", "fail0", "fail1", *[pin.lower() for pin in TRIM_PINS]]
    wave = simulate(run, name, body, stop, vectors)
    settled = stop - 2e-9
    if not logic_level(wave, "done", settled, vdd):
        raise BenchError(f"the {name} search was not done within {CAL_ALLOWED * 1e9:.0f} ns")
    codes, fails = search_result(wave, settled, vdd)
    searching = wave["cal"] > vdd / 2
    if not searching.any():
        raise BenchError(f"CAL never rose in the {name} search")
    return codes, fails, float(np.ptp(wave["line"][searching]))


def quiet_line():
    return ramp_source([(0.0, 0.0)])


def prbs_line(vdd):
    """tx_drv sending PRBS7 through the interposer to rx_term, the other pairs driven static."""
    bits = prbs.prbs7(PRBS_BITS)
    points_p, points_n = [(0.0, bits[0])], [(0.0, 1 - bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            when = index * UI
            points_p += [(when, bits[index - 1]), (when + EDGE, bits[index])]
            points_n += [(when, 1 - bits[index - 1]), (when + EDGE, 1 - bits[index])]
    return "\n".join([
        include(*PARENTS),
        levels("tx_d", points_p, vdd, "tx_d_src"),
        levels("tx_db", points_n, vdd, "tx_db_src"),
        "Xbuf_d  tx_d  tx_d_src  vbench 0 sg13g2_buf_4",
        "Xbuf_db tx_db tx_db_src vbench 0 sg13g2_buf_4",
        "Xtx_v tx_d tx_db tvp tvn vbench 0 tx_drv",
        "Xtx_a0 hi lo ta0p ta0n vbench 0 tx_drv",
        "Xtx_a2 lo hi ta2p ta2n vbench 0 tx_drv",
        "Xtx_c hi lo tcp tcn vbench 0 tx_drv",
        "Xtie_hi hi vbench 0 sg13g2_tiehi",
        "Xtie_lo lo vbench 0 sg13g2_tielo",
        "Xchannel ta0p ta0n tvp tvn ta2p ta2n tcp tcn ra0p ra0n P N ra2p ra2n rcp rcn "
        "vbench 0 vbench 0 interposer",
        "Xterm_v P N vterm 0 rx_term",
        "Xterm_a0 ra0p ra0n vterm 0 rx_term",
        "Xterm_a2 ra2p ra2n vterm 0 rx_term",
        "Xterm_c rcp rcn vterm 0 rx_term",
        "Vsrc_p p_src 0 0",
        "Vsrc_n n_src 0 0",
    ])


def tied_thresholds(run, vdd, name, codes, load):
    """Thresholds after a 0 and after a 1 with the codes on tie cells and CAL low."""
    up, down = trimmed_ramps(4e-9)
    nodes, ties = tied(codes)
    body = "\n".join([
        rails(vdd), ties, bench_clocks(),
        ramp_source(ramp_points([up, down])),
        slicer(nodes, "lo"),
        forced_offset(load),
    ])
    wave = simulate(run, name, body, down.stop_time + 2e-9, ["src", "cks", "cksb", "d0", "d1"])
    return ramp_thresholds(wave, up, vdd) + ramp_thresholds(wave, down, vdd)


def trim_range(run, vdd):
    """Thresholds at code 0, then with both slicers at +15 and at -15, codes switched by the bench."""
    zero = Ramp(4e-9, -ZERO_SPAN, ZERO_SPAN, TRIMMED_SLOPE)
    high = Ramp(zero.stop_time + RANGE_SWITCH, RANGE_NEAR, RANGE_FAR, RANGE_SLOPE)
    low = Ramp(high.stop_time + RANGE_SWITCH, -RANGE_FAR, -RANGE_NEAR, RANGE_SLOPE)
    first, second = zero.stop_time + 1e-9, high.stop_time + 1e-9

    # magnitude bits high from first, sign bit high from first to second
    lines = []
    for side in (0, 1):
        for bit in range(5):
            points = [(0, 0), (first, 0), (first + EDGE, 1)]
            if bit == 4:
                points += [(second, 1), (second + EDGE, 0)]
            lines.append(levels(f"r{side}_{bit}", points, vdd))
            lines.append(f"Xbuf_r{side}_{bit} TRIM{side}_{bit} r{side}_{bit} vbench 0 sg13g2_buf_1")
    stop = low.stop_time + 2e-9
    body = "\n".join([
        rails(vdd), *lines, bench_clocks(),
        "Xtie_lo lo vbench 0 sg13g2_tielo",
        ramp_source(ramp_points([zero, high, low])),
        slicer(TRIM_PINS, "lo"),
    ])
    wave = simulate(run, "range", body, stop, ["src", "cks", "cksb", "d0", "d1"])
    base = ramp_thresholds(wave, zero, vdd)
    plus = ramp_thresholds(wave, high, vdd)
    minus = ramp_thresholds(wave, low, vdd)
    positive = min(plus[side] - base[side] for side in (0, 1))
    negative = min(base[side] - minus[side] for side in (0, 1))
    return positive, negative


def typical_case(run, vdd):
    codes, fails, _ = search_only(run, vdd, "beyond", quiet_line() + "\n" + forced_offset(BEYOND_LOAD))
    flagged = int(fails[0] == 1 and fails[1] == 1)

    line_codes, line_fails, swing = search_only(run, vdd, "prbs", prbs_line(vdd) + "\n" + forced_offset(INSIDE_LOAD))
    prbs_thresholds = tied_thresholds(run, vdd, "prbs_trimmed", line_codes, INSIDE_LOAD)

    positive, negative = trim_range(run, vdd)
    return {
        "out_of_range_flagged": flagged,
        "beyond_fail0": fails[0],
        "beyond_fail1": fails[1],
        "beyond_trim0_code": codes[0],
        "beyond_trim1_code": codes[1],
        "prbs_trimmed_mv": worst(prbs_thresholds) * 1e3,
        "prbs_trim0_code": line_codes[0],
        "prbs_trim1_code": line_codes[1],
        "prbs_fails": line_fails[0] + line_fails[1],
        "prbs_line_mvpp": swing * 1e3,
        "trim_range_pos_mv": positive * 1e3,
        "trim_range_neg_mv": negative * 1e3,
    }


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("", "spread"):
        raise BenchError(f"unknown mode {mode!r}; the only mode is spread")
    run = environment()
    started = resource.getrusage(resource.RUSAGE_SELF)
    seed = os.environ.get("SIGNOFF_SEED", "")
    if mode == "spread":
        figures = spread_case(run, run["vdd"])
    elif seed:
        figures = sample_case(run, run["vdd"])
    else:
        figures = typical_case(run, run["vdd"])
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = sum(run["cpu"].values()) + own.ru_utime + own.ru_stime - started.ru_utime - started.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

    # A search that ends with a fail flag is never a pass, whatever its thresholds.
    flagged = [slicer for slicer in (0, 1) if figures.get(f"fail{slicer}")]
    if flagged:
        raise BenchError(f"slicer {flagged[0]} ended calibration with its fail flag set")


if __name__ == "__main__":
    bench_main("offset", main)
