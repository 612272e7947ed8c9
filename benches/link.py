#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# link.py    driver-to-slicer bench with aggressors and ripple
# ------------------------------------------------------------------------------

import re
import resource
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lanebench  # noqa: E402
from lustrel import blocks, eye, prbs  # noqa: E402
from lustrel.runs import (MAX_STEP, STEP, BenchError, bench_main, environment,  # noqa: E402
                          ramped, rising_edges, spice, table)

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

UI          = 500e-12          # 2 Gb/s
CLOCK       = 2 * UI           # forwarded half-rate clock
BITS        = 127              # compared bits per case, one whole PRBS7 period
WORKERS     = 3                # cases run side by side
LEAD        = 16               # bits ahead of the compared ones, while rails and clock path settle
TAIL        = 10               # bits after them, for the channel latency and the last captures
EDGE        = 40e-12           # bench source edges, ahead of the kit buffers
VTERM       = 0.70
VICTIM_SEED = 0x7F
AGGRESSOR_PHASES = (37, 81)    # PRBS7 offsets of the two aggressor lanes, as in the lane bench
MAX_LATENCY = 8                # bits searched between sent and received streams

# The deck starts under uic with its supply ramped from zero, and the clocks,
# data and ripple start this much later, once the bump networks have rung out.
POWERUP     = 20e-9

LANES_TX    = 3                # victim and both aggressors load the TX bench rail
LANES_RX    = 1                # victim loads the RX bench rail
SLICE_LANES = 16

# bump network of one slice, per supply path
BUMP_R      = 0.11
BUMP_L      = 0.21e-9
DECAP       = 1.6e-9
DECAP_UNIT  = 0.633e-12        # sg13_lv_nmos 10 um x 5 um in inversion, typical

# Each tone slides one clock period against the clock over the compared bits,
# so the slicers meet it at every phase.
RIPPLE      = 50e-3            # peak to peak, in series with each die rail
COMPARED    = BITS * UI
TONES       = {name: frequency * (1 + CLOCK / COMPARED) for name, frequency in (("125m", 125e6), ("1g", 1e9))}

# common shift of every sampling instant, for the width of the sampled eye
SHIFT_STEP  = 2e-12
SHIFT_REACH = UI

# loads of blocks that the bench does not instantiate, as in the lane bench
DLY_INPUT     = 6e-15          # one dly_sc clock input
SLICER_INPUT  = 12e-15         # one rx_slicer data input

# des8 beyond the two flip-flops that take D0 and D1, on the sampling clocks
DES_CLOCK     = 2.6e-15        # one des_dff clock pin, typical, by charge over a 0 to 1.2 V edge
DES_CKS       = 3 * DES_CLOCK + 6e-15    # xin_b, xpr_a, xpr_b and the CKS route
DES_CKSB      = 1 * DES_CLOCK + 3e-15    # xdiv2 and the CKSB route

# leaf cells that the parents and the bench instantiate
LEAF_CELLS = ("ser_latch", "ser_mux", "tx_drv", "pad_esd", "rx_term", "clk_rx", "dly_sc", "rx_slicer",
              "des_dff", "sg13g2_buf_4", "sg13g2_buf_16", "sg13g2_tiehi", "sg13g2_tielo")

# ser8's 1 GHz 2:1 stage with its local CK1G buffers, the nets that it holds
SER8_FINAL = ("ck1g_inv", "ck1gb_inv", "ck1g_local", "ck1gb_local", "s3_a", "s3_m", "s3_b", "s3_an", "s3_bn",
              "y", "yb")
SER8_INPUTS = ("s2_0246", "s2_1357")

PARENTS = ("circuits/clock_tx.sp", "circuits/interposer.sp", "circuits/interposer_flat.sp",
           "circuits/clock_rx.sp", "channel/bundle.sp", "channel/bundle_flat.sp", "channel/pair.sp")

# each slicer's clock and the first des8 flip-flop on its output, among the probes
SLICERS = (("cks", "q0"), ("cksb", "q1"))
PROBES  = ("data", "cks", "cksb", "q0", "q1", "rail_tx", "rail_rx")


class Case(NamedTuple):
    channel: str               # interposer subcircuit
    switching: bool            # aggressors send their PRBS7 phases, else they hold
    tone: str | None           # key of TONES, or no ripple


CASES = {
    "quiet":          Case("interposer",      False, None),
    "switching":      Case("interposer",      True,  None),
    "ripple_125m":    Case("interposer",      True,  "125m"),
    "ripple_1g":      Case("interposer",      True,  "1g"),
    "flat_quiet":     Case("interposer_flat", False, None),
    "flat_switching": Case("interposer_flat", True,  None),
}

# cases run at each corner, as the rows of the bench name them
CORNER_CASES = {
    "typical":   tuple(CASES),
    "slow":      ("switching",),
    "slow_cold": ("switching",),
}

# cases of the ripple run, at any corner it is given
RIPPLE_CASES = ("switching", "ripple_125m", "ripple_1g")


# ------------------------------------------------------------------------------
# Bench pieces
# ------------------------------------------------------------------------------

def include(*paths):
    return "\n".join(f".include {ROOT / path}" for path in paths)


def decap(name, plus, minus, farads):
    count = max(1, round(farads / DECAP_UNIT))
    return (f"X{name} {minus} {plus} {minus} {minus} sg13_lv_nmos w=10u l=5u "
            f"ad=3.4p as=3.4p pd=20.68u ps=20.68u m={count}")


def supply(die, lanes, tone):
    """Bump R-L on both paths, MOS decap, and the ripple source between the decap node and the rail."""
    scale = SLICE_LANES / lanes
    if tone is None:
        ripple = "0"
    else:
        ripple = f"SIN(0 {RIPPLE / 2:.4g} {TONES[tone]:.8g} {POWERUP:.4g})"
    return "\n".join([
        f"R{die}p  vdd_pcb {die}_vdd_l {BUMP_R * scale:.4g}",
        f"L{die}p  {die}_vdd_l {die}_vdd_c {BUMP_L * scale:.4g}",
        f"R{die}n  0 {die}_vss_l {BUMP_R * scale:.4g}",
        f"L{die}n  {die}_vss_l vss_{die} {BUMP_L * scale:.4g}",
        decap(f"dcap_{die}", f"{die}_vdd_c", f"vss_{die}", DECAP / scale),
        f"Vripple_{die} vdd_{die} {die}_vdd_c {ripple}",
    ])


def ties(name, level, rail, ground):
    return f"Xtie_{name} {name} {rail} {ground} {'sg13g2_tiehi' if level else 'sg13g2_tielo'}"


def clocks(vdd):
    """CK1G and CK1GB from bench sources, each through a kit buffer chain on the TX rail.

    The serialisers of the slice that the bench leaves out load both nets as
    in the lane bench."""
    half = CLOCK / 2
    others = lanebench.SER8_CLOCK_LOAD["ck1g"] * (SLICE_LANES + 1 - LANES_TX)
    return "\n".join([
        f"Vck1g  ck1g_src  vss_tx PULSE(0 {vdd} {POWERUP:.4g} {EDGE} {EDGE} {half - EDGE} {CLOCK})",
        f"Vck1gb ck1gb_src vss_tx PULSE({vdd} 0 {POWERUP:.4g} {EDGE} {EDGE} {half - EDGE} {CLOCK})",
        "Xckbuf0  ck1g_b  ck1g_src  vdd_tx vss_tx sg13g2_buf_4",
        "Xckbuf1  ck1g    ck1g_b    vdd_tx vss_tx sg13g2_buf_16",
        "Xckbbuf0 ck1gb_b ck1gb_src vdd_tx vss_tx sg13g2_buf_4",
        "Xckbbuf1 ck1gb   ck1gb_b   vdd_tx vss_tx sg13g2_buf_16",
        f"Xload_ck1g  ck1g  vss_tx cparasitic c={others:.4g}",
        f"Xload_ck1gb ck1gb vss_tx cparasitic c={others:.4g}",
    ])


def final_stage(path=ROOT / "circuits/ser8.sp"):
    """ser8 cut down to its 2:1 stage and local CK1G buffers, as subcircuit ser8_final.

    The data then leave the TX die on the same CK1G edges, through the same
    latches and muxes, as in the lane, so a code trained for the lane places
    the sample alike here."""
    ports, body = blocks.subckt(path, "ser8")
    kept = [line for line in body if {node.lower() for node in blocks.nodes(line)} & set(SER8_FINAL)]
    names = {line.split()[0].lower() for line in kept}
    if not {"xs3_a", "xs3_m", "xs3_b", "xs3_mux", "xs3_muxb"} <= names:
        raise BenchError(f"{path} holds no complete 2:1 stage")
    outside = {node.lower() for line in kept for node in blocks.nodes(line)} - set(SER8_FINAL)
    if outside != set(SER8_INPUTS) | {"ck1g", "ck1gb", "vdd", "vss"}:
        raise BenchError(f"the 2:1 stage of ser8 reaches {', '.join(sorted(outside))}")
    return "\n".join([f".subckt ser8_final {' '.join(SER8_INPUTS)} CK1G CK1GB Y YB VDD VSS", *kept,
                      ".ends ser8_final"])


def serial_source(name, node, bits, start, period, vdd):
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            when = start + index * period
            points += [(when, bits[index - 1]), (when + EDGE, bits[index])]
    points.append((start + len(bits) * period, bits[-1]))
    text = " ".join(f"{time:.6e} {level * vdd:.3f}" for time, level in points)
    return f"V{name} {node} vss_tx PWL({text})"


def driver(name, bits, start, vdd, p, n):
    """ser8's 2:1 stage and a tx_drv, fed the even and odd bits through kit buffers.

    Both halves move half a UI after the CK1G rising edge two UI ahead of the
    pair that they carry, as the 4:2 stage moves them, and the latches take
    them on the next edge."""
    launch = start - 1.5 * UI
    return "\n".join([
        serial_source(f"{name}_e", f"{name}_es", bits[0::2], launch, CLOCK, vdd),
        serial_source(f"{name}_o", f"{name}_os", bits[1::2], launch, CLOCK, vdd),
        f"X{name}_bufe {name}_e {name}_es vdd_tx vss_tx sg13g2_buf_4",
        f"X{name}_bufo {name}_o {name}_os vdd_tx vss_tx sg13g2_buf_4",
        f"X{name}_ser {name}_e {name}_o ck1g ck1gb {name}_y {name}_yb vdd_tx vss_tx ser8_final",
        f"X{name}_drv {name}_y {name}_yb {p} {n} vdd_tx vss_tx tx_drv",
    ])


def far_end(pair, p, n):
    """Termination of an aggressor pair, with a load standing for its slicer."""
    return "\n".join([
        f"Xterm_{pair} {p} {n} vterm_{pair} vss_rx rx_term",
        f"Vterm_{pair} vterm_{pair} 0 {ramped(VTERM)}",
        f"Xslcload_{pair}p {p} vss_rx cparasitic c={SLICER_INPUT:.4g}",
        f"Xslcload_{pair}n {n} vss_rx cparasitic c={SLICER_INPUT:.4g}",
    ])


def receiver(lane):
    """Clock receiver, the victim's RX slice at its trained codes, and the loads of the rest of the slice."""
    levels = (lanebench.code_bits(lane["code"], 7, "delay code") + lanebench.code_bits(lane["trim0"], 5, "trim0")
              + lanebench.code_bits(lane["trim1"], 5, "trim1"))
    pins = ["rx_hi" if level else "rx_lo" for level in levels]
    code, trims = " ".join(pins[:7]), " ".join(pins[7:])
    return "\n".join([
        "Xclkrx rcp rcn vterm_c ck ckb vdd_rx vss_rx clock_rx",
        f"Vterm_c vterm_c 0 {ramped(VTERM)}",
        f"Xck_others  ck  vss_rx cparasitic c={DLY_INPUT * (SLICE_LANES - 1):.4g}",
        f"Xckb_others ckb vss_rx cparasitic c={DLY_INPUT * (SLICE_LANES - 1):.4g}",

        ties("rx_hi", 1, "vdd_rx", "vss_rx"),
        ties("rx_lo", 0, "vdd_rx", "vss_rx"),

        # lane_rx's blocks, with des8 cut to the two flip-flops that capture
        # D0 and D1. They run, so their outputs are the slicers' decisions as
        # des8 takes them.
        "Xterm_v rvp rvn vterm_v vss_rx rx_term",
        f"Vterm_v vterm_v 0 {ramped(VTERM)}",
        f"Xdly ck ckb {code} cks cksb vdd_rx vss_rx dly_sc",
        f"Xslc rvp rvn vterm_v cks cksb {trims} rx_lo d0 d1 vdd_rx vss_rx rx_slicer",
        "Xin_a  d0 cks  rx_hi a0 a0n vdd_rx vss_rx des_dff",
        "Xin_b1 d1 cksb rx_hi b1 b1n vdd_rx vss_rx des_dff",
        f"Xdes_cks  cks  vss_rx cparasitic c={DES_CKS:.4g}",
        f"Xdes_cksb cksb vss_rx cparasitic c={DES_CKSB:.4g}",
    ])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def streams(count):
    """Victim PRBS7 and the aggressors' own phases of it."""
    found = {"v": prbs.prbs7(count, VICTIM_SEED)}
    for name, shift in zip(("a0", "a2"), AGGRESSOR_PHASES):
        found[name] = prbs.prbs7(count + shift, VICTIM_SEED)[shift:]
    return found


def link_deck(run, case, name, lane):
    vdd = run["vdd"]
    count = LEAD + BITS + TAIL
    start = POWERUP + 2 * CLOCK
    stop = start + count * UI
    sent = streams(count)

    # Held aggressors keep their buffers and drivers, at opposite levels.
    held = {"a0": [1] * count, "a2": [0] * count}
    aggressors = sent if case.switching else held

    body = "\n".join([
        include(*PARENTS),
        final_stage(),
        f"Vsup vdd_pcb 0 {ramped(vdd)}",
        supply("tx", LANES_TX, case.tone),
        supply("rx", LANES_RX, case.tone),

        clocks(vdd),
        "Xclk_tx ck1g ck1gb tcp tcn vdd_tx vss_tx clock_tx",
        driver("v", sent["v"], start, vdd, "tvp", "tvn"),
        driver("a0", aggressors["a0"], start, vdd, "ta0p", "ta0n"),
        driver("a2", aggressors["a2"], start, vdd, "ta2p", "ta2n"),

        "Xint ta0p ta0n tvp tvn ta2p ta2n tcp tcn ra0p ra0n rvp rvn ra2p ra2n rcp rcn "
        f"vdd_tx vss_tx vdd_rx vss_rx {case.channel}",
        far_end("a0", "ra0p", "ra0n"),
        far_end("a2", "ra2p", "ra2n"),
        receiver(lane),

        # Only the probed nodes are stored, which trims memory and a few
        # percent of the run time against keeping every node of the deck.
        ".save v(rvp) v(rvn) v(cks) v(cksb) v(a0) v(b1) v(vdd_rx) v(vss_rx) v(vdd_tx) v(vss_tx)",
        ".options klu",
        f".tran {STEP} {stop:.4e} 0 {MAX_STEP} uic",
        ".control",
        "set num_threads=1",
        "run",
        "let data = v(rvp) - v(rvn)",
        "let middle = (v(vdd_rx) + v(vss_rx)) / 2",
        "let cks = v(cks) - middle",
        "let cksb = v(cksb) - middle",
        "let q0 = v(a0) - middle",
        "let q1 = v(b1) - middle",
        "let rail_tx = v(vdd_tx) - v(vss_tx)",
        "let rail_rx = v(vdd_rx) - v(vss_rx)",
        "linearize " + " ".join(PROBES),
        "set numdgt=15",
        f"wrdata link_{name}.txt " + " ".join(PROBES),
        ".endc",
    ])
    return body, sent["v"], start


# ------------------------------------------------------------------------------
# Free-phase eye
# ------------------------------------------------------------------------------

class Result(NamedTuple):
    height: float              # V, inner eye at the best free phase, bits sent
    width: float               # s
    window: tuple              # s, compared span, from the first data crossing
    bits: np.ndarray           # bits sent, one for each UI of the compared span
    wave: dict


def received_eye(wave, sent, start):
    """Eye over the compared bits, with ones and zeros taken from the bits sent."""
    time, data = wave["time"], wave["data"]
    settled = time > start + LEAD * UI
    crossing = eye.crossings(time[settled], data[settled], 0.0)[0]
    if not len(crossing):
        raise BenchError("the victim never crossed zero at the slicer input")
    first = crossing[0]
    if first + (BITS + 1) * UI > time[-1]:
        raise BenchError(f"the run ends before {BITS} bits after the first crossing at {first:.4e} s")

    # latency found by aligning sign decisions with the bits sent
    rough = eye.measure_eye(time, data, UI, first, BITS)
    decided = (np.interp(first + UI * np.arange(BITS) + rough.phase, time, data) > 0).astype(np.uint8)
    origin = int((first - start) // UI) - MAX_LATENCY
    if origin < 0:
        raise BenchError("the compared window starts before the victim's first bits")
    found = prbs.align(decided, sent[origin:], MAX_LATENCY)
    if found.inverted:
        raise BenchError("the victim arrives inverted at the slicer input")
    bits = sent[origin + found.shift:origin + found.shift + BITS]

    opening = eye.measure_eye(time, data, UI, first, BITS, bits=bits)
    return Result(opening.height, opening.width, (first, first + BITS * UI), np.asarray(bits), wave)


def run_case(run, name, lane):
    case = CASES[name]
    body, sent, start = link_deck(run, case, name, lane)
    spice(run, f"link_{name}", body)
    wave = table(run["folder"] / f"link_{name}.txt", PROBES)
    return received_eye(wave, sent, start)


# ------------------------------------------------------------------------------
# Eye at the sampling instants
# ------------------------------------------------------------------------------

class Slicer(NamedTuple):
    instants: np.ndarray       # s, one per clock edge that takes a compared bit
    index: np.ndarray          # compared bit that each instant takes
    reads: np.ndarray          # s, where the first des8 flip-flop holds that decision
    phase: float               # s after the data crossing, mean over the instants


def slicer_instants(result, clock, instant):
    """Instants of one slicer inside the compared bits, each with the bit that it takes.

    Bits are counted by clock edges from the slicer's mean instant, so an
    instant that wanders into a neighbouring bit is still judged against its
    own one."""
    wave = result.wave
    edges = rising_edges(wave["time"], wave[clock])
    first, last = result.window
    near = edges[(edges + instant > first - CLOCK) & (edges + instant < last + CLOCK)]
    if len(near) < BITS // 2:
        raise BenchError(f"{clock} rose {len(near)} times over the compared bits")
    gaps = np.diff(near)
    if (gaps < CLOCK / 2).any() or (gaps > 3 * CLOCK / 2).any():
        raise BenchError(f"{clock} lost or gained an edge over the compared bits "
                         f"(periods from {gaps.min() * 1e12:.0f} to {gaps.max() * 1e12:.0f} ps)")

    # The clock period is two bits exactly on average, so the mean instant
    # less its edge count sets the bit of every edge.
    steps = np.arange(len(near))
    centre = np.mean(near + instant - first - CLOCK * steps)
    origin = int(np.floor(centre / UI))
    phase = centre - origin * UI
    index = origin + 2 * steps
    keep = (index >= 0) & (index < BITS)

    # Each decision is captured on the next edge and read halfway to the one after.
    later = np.concatenate([near, edges[edges > near[-1]]])
    position = np.flatnonzero(keep)
    if position[-1] + 2 >= len(later):
        raise BenchError(f"the run ends before the capture of the last compared bit on {clock}")
    reads = (later[position + 1] + later[position + 2]) / 2
    return Slicer(near[keep] + instant, index[keep], reads, phase)


def eye_at_instants(time, data, instants, bits):
    """Inner eye (V) of the line sampled at the given instants, each taking its own bit.

    eye.eye_at samples a uniform grid, so the samples are laid one clock
    period apart and read back at phase zero, where it interpolates nothing."""
    values = np.interp(instants, time, data)
    grid = CLOCK * np.arange(len(values) + 1)
    return eye.eye_at(grid, np.append(values, values[-1]), CLOCK, 0.0, 0.0, len(values), bits)


def open_span(shifts, heights):
    """Earliest and latest common shift of the instants, around none, at which the eye is still open."""
    shifts, heights = np.asarray(shifts), np.asarray(heights)
    centre = int(np.argmin(np.abs(shifts)))
    if abs(shifts[centre]) > 1e-15:
        raise ValueError("the shifts do not include zero")
    if not heights[centre] > 0:
        return 0.0, 0.0
    edges = []
    for direction in (-1, 1):
        inner = centre
        while 0 <= inner + direction < len(shifts) and heights[inner + direction] > 0:
            inner += direction
        outer = inner + direction
        if not 0 <= outer < len(shifts):
            edges.append(abs(shifts[inner]))
            continue
        fraction = heights[inner] / (heights[inner] - heights[outer])
        edges.append(abs(shifts[inner] + fraction * (shifts[outer] - shifts[inner])))
    return edges[0], edges[1]


class Sampled(NamedTuple):
    heights: tuple             # V, each slicer's inner eye at its own instants
    early: tuple               # s, shift of every instant earlier that keeps that eye open
    late: tuple                # s, same, later
    phases: tuple              # s after the data crossing
    errors: tuple              # each slicer's decisions that differ from the bits sent
    decided: tuple             # decisions compared, each slicer

    @property
    def height(self):
        return min(self.heights)

    @property
    def width(self):
        return min(early + late for early, late in zip(self.early, self.late))


def check_coverage(indices):
    """Fail unless the two slicers take bits of opposite parity that together are every compared bit."""
    parities = [{int(index) % 2 for index in taken} for taken in indices]
    missing = BITS - len(set(np.concatenate(indices).tolist()) & set(range(BITS)))
    if any(len(parity) != 1 for parity in parities):
        raise BenchError("a slicer takes both even and odd bits of the compared ones")
    if parities[0] == parities[1]:
        kind = "even" if parities[0] == {0} else "odd"
        raise BenchError(f"both slicers take the {kind} bits, so {missing} of the {BITS} compared bits "
                         "are decided by neither")
    if missing:
        raise BenchError(f"{missing} of the {BITS} compared bits are decided by neither slicer")


def sampled_eye(result, instants):
    """Eye and decisions of both slicers at their own sampling instants."""
    wave = result.wave
    shifts = np.arange(-SHIFT_REACH, SHIFT_REACH + SHIFT_STEP / 2, SHIFT_STEP)
    found = {name: [] for name in Sampled._fields}
    taken = [slicer_instants(result, clock, instant) for (clock, _), instant in zip(SLICERS, instants)]
    check_coverage([slicer.index for slicer in taken])
    for (clock, output), slicer in zip(SLICERS, taken):
        bits = result.bits[slicer.index]
        heights = [eye_at_instants(wave["time"], wave["data"], slicer.instants + shift, bits) for shift in shifts]
        early, late = open_span(shifts, heights)
        decisions = np.interp(slicer.reads, wave["time"], wave[output]) > 0
        found["heights"].append(heights[int(np.argmin(np.abs(shifts)))])
        found["early"].append(early)
        found["late"].append(late)
        found["phases"].append(slicer.phase)
        found["errors"].append(int(np.count_nonzero(decisions != bits.astype(bool))))
        found["decided"].append(len(bits))
    return Sampled(**{name: tuple(values) for name, values in found.items()})


# ------------------------------------------------------------------------------
# Clock shift
# ------------------------------------------------------------------------------

def sampling_edges(result, name, window=True):
    """Rising edges of one slicer's clock at the mid-rail of the RX die, by default inside the compared window."""
    rising = rising_edges(result.wave["time"], result.wave[name])
    if not window:
        return rising
    first, last = result.window
    return rising[(rising > first) & (rising < last)]


def clock_shift(result, reference):
    """Worse of the two slicers' peak-to-peak clock shifts against the run without ripple."""
    shifts = []
    for name in ("cks", "cksb"):
        edges = sampling_edges(result, name)
        if len(edges) < 8:
            raise BenchError(f"{name} rose {len(edges)} times in the compared window")
        shifts.append(eye.edge_shift(edges, sampling_edges(reference, name, window=False), CLOCK))
    return max(shifts)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def check_netlist(path):
    """Fail before any run when the corner's netlist lacks a leaf cell of the deck."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(path).read_text())}
    missing = [cell for cell in LEAF_CELLS if cell not in defined]
    if missing:
        raise BenchError(f"{path} defines no {', '.join(missing)}")


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"    * {unit}" if unit else ""))


def rail_ripple(result, rail, tone):
    first, last = result.window
    time, value = result.wave["time"], result.wave[rail]
    total = eye.peak_to_peak(time, value, first, last)
    return total, eye.tone_peak_to_peak(time, value, TONES[tone], first, last)


def worst_loss(reference, degraded):
    """Larger of the two slicers' eye-height losses, percent."""
    return max(eye.height_loss_pct(before, after) for before, after in zip(reference.heights, degraded.heights))


def run_cases(run, names, lane):
    """Cases side by side, one ngspice thread each; one failed case voids the bench."""
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(run_case, run, name, lane) for name in names}
        finished, _ = wait(jobs.values(), return_when=FIRST_EXCEPTION)

        # The cases still queued are dropped instead of simulated to the end.
        failed = [job for job in finished if job.exception() is not None]
        if failed:
            for job in jobs.values():
                job.cancel()
            raise failed[0].exception()
        return {name: job.result() for name, job in jobs.items()}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=()):
    if list(argv) not in ([], ["ripple"]):
        raise BenchError(f"usage: link.py [ripple], got {' '.join(argv)}")
    run = environment()
    check_netlist(run["netlist"])
    corner = run["corner"]
    names = RIPPLE_CASES if argv else CORNER_CASES.get(corner)
    if names is None:
        # Only typical, slow and slow_cold carry rows of this bench, so nothing
        # is simulated here and no eye or loss is printed.
        print(f"link: no row of this bench applies at {corner}, so no case is run", file=sys.stderr)
        report("cases_run", 0)
        report("cpu_s", 0.0, "s")
        return
    begin = cpu_seconds()

    # codes trained on the model of this corner
    inputs, _ = blocks.measure(run)
    lane, trained, inputs, passes = lanebench.train(run, inputs)
    instants = tuple(inputs.instant)
    blocks_cpu = cpu_seconds() - begin
    report("delay_code", lane["code"], "trained by lustrel_rx on the model")
    report("trim0", lane["trim0"])
    report("trim1", lane["trim1"])
    report("lanes_trained", trained, "of 16 on the model")
    report("training_passes", len(passes), "trainings, the trained code's edges measured between them")
    for slicer, instant in enumerate(instants):
        report(f"instant_slicer{slicer}_ps", instant * 1e12, "ps after its clock edge, as the model places it")

    results = run_cases(run, names, lane)
    sampled = {name: sampled_eye(result, instants) for name, result in results.items()}

    # eyes and decisions of every case
    for name in names:
        free, taken = results[name], sampled[name]
        report(f"eye_height_mv_{name}", taken.height * 1e3, "mV, worse slicer at its instants")
        report(f"eye_width_ui_{name}", taken.width / UI, "UI, worse slicer, instants shifted together")
        for slicer in range(2):
            report(f"eye_height_slicer{slicer}_mv_{name}", taken.heights[slicer] * 1e3, "mV")
        report(f"eye_height_free_mv_{name}", free.height * 1e3, "mV at the best free phase")
        report(f"eye_width_free_ui_{name}", free.width / UI, "UI at the best free phase")
        report(f"errors_{name}", sum(taken.errors), "decisions of both slicers against the bits sent")
        report(f"bits_{name}", sum(taken.decided), "decisions compared")

    switching, free = sampled["switching"], results["switching"]
    report("eye_height_mv", switching.height * 1e3, "mV, aggressors switching, worse slicer at its instants")
    report("eye_width_ui", switching.width / UI, "UI, aggressors switching, worse slicer")
    report("eye_height_free_mv", free.height * 1e3, "mV, aggressors switching, best free phase")
    report("eye_width_free_ui", free.width / UI, "UI, aggressors switching, best free phase")
    for slicer in range(2):
        report(f"sample_phase_slicer{slicer}_ps", switching.phases[slicer] * 1e12, "ps after the data crossing")
        report(f"margin_early_slicer{slicer}_ps", switching.early[slicer] * 1e12, "ps, aggressors switching")
        report(f"margin_late_slicer{slicer}_ps", switching.late[slicer] * 1e12, "ps, aggressors switching")
    report("bits_per_case", BITS, "bits")
    time = free.wave["time"]
    report("rail_tx_mvpp", eye.peak_to_peak(time, free.wave["rail_tx"], *free.window) * 1e3, "mV")
    report("rail_rx_mvpp", eye.peak_to_peak(time, free.wave["rail_rx"], *free.window) * 1e3, "mV")

    # crosstalk and twists
    if "quiet" in results:
        twisted = worst_loss(sampled["quiet"], switching)
        report("xtalk_loss_pct", twisted, "%, worse slicer")
        free_twisted = eye.height_loss_pct(results["quiet"].height, free.height)
        report("xtalk_loss_free_pct", free_twisted, "%, best free phase")
    if "flat_quiet" in results:
        untwisted = worst_loss(sampled["flat_quiet"], sampled["flat_switching"])
        report("xtalk_loss_flat_pct", untwisted, "%, worse slicer")
        report("twist_gain_pct", eye.loss_gain(untwisted, twisted), "percentage points")
        free_untwisted = eye.height_loss_pct(results["flat_quiet"].height, results["flat_switching"].height)
        report("xtalk_loss_flat_free_pct", free_untwisted, "%, best free phase")
        report("twist_gain_free_pct", eye.loss_gain(free_untwisted, free_twisted), "percentage points")

    # ripple
    for tone in TONES:
        name = f"ripple_{tone}"
        if name not in results:
            continue
        rippled = results[name]
        report(f"ripple_loss_{tone}_pct", worst_loss(switching, sampled[name]), "%, worse slicer")
        report(f"ripple_loss_{tone}_free_pct", eye.height_loss_pct(free.height, rippled.height),
               "%, best free phase")
        for die in ("tx", "rx"):
            total, fitted = rail_ripple(rippled, f"rail_{die}", tone)
            report(f"ripple_{die}_mvpp_{tone}", total * 1e3, "mV peak to peak on the die rail")
            report(f"ripple_{die}_tone_mvpp_{tone}", fitted * 1e3, "mV peak to peak of the tone alone")
        report(f"clock_shift_ps_{tone}", clock_shift(rippled, free) * 1e12, "ps peak to peak at the slicer")

    for name in names:
        report(f"cpu_s_{name}", run["cpu"][f"link_{name}"], "s, that case's deck")
    report("cpu_blocks_s", blocks_cpu, "s, block runs and training")
    report("cpu_cases_s", sum(run["cpu"][f"link_{name}"] for name in names), "s, every case")
    report("cpu_s", cpu_seconds() - begin, "s, the whole bench")


if __name__ == "__main__":
    bench_main("link", lambda: main(sys.argv[1:]))
