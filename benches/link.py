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
sys.path.insert(0, str(ROOT))

from lustrel import eye, prbs  # noqa: E402
from lustrel.runs import MAX_STEP, STEP, BenchError, bench_main, environment, ramped, spice, table  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

UI          = 500e-12          # 2 Gb/s
CLOCK       = 2 * UI           # forwarded half-rate clock
BITS        = 127              # compared bits per case, one whole PRBS7 period
WORKERS     = 3                # cases run side by side
LEAD        = 16               # bits ahead of the compared ones, while rails and clock path settle
TAIL        = 6                # bits after them, for the channel latency
EDGE        = 40e-12           # bench source edges, ahead of the kit buffers
VTERM       = 0.70
VICTIM_SEED = 0x7F
AGGRESSOR_PHASES = (37, 81)    # PRBS7 offsets of the two aggressor lanes, as in the lane bench
MAX_LATENCY = 8                # bits searched between sent and received streams

# The deck starts under uic with its supply ramped from zero, and the clocks,
# data and ripple start this much later, once the bump networks have rung out.
POWERUP     = 20e-9

# The code the lane bench's block runs chose at typical. The eye is measured on
# the data, so the code sets only the clock path length seen by the ripple.
CODE        = 39

LANES_TX    = 3                # victim and both aggressors load the TX bench rail
LANES_RX    = 1                # victim loads the RX bench rail
SLICE_LANES = 16

# bump network of one slice, per supply path
BUMP_R      = 0.11
BUMP_L      = 0.21e-9
DECAP       = 1.6e-9
DECAP_UNIT  = 0.633e-12        # sg13_lv_nmos 10 um x 5 um in inversion, typical

RIPPLE      = 50e-3            # peak to peak, in series with each die rail
COMPARED    = BITS * UI
TONES       = {"125m": 125e6, "1g": 1e9 + 1 / COMPARED}

# loads of blocks that the bench does not instantiate, as in the lane bench
DLY_INPUT     = 6e-15          # one dly_sc clock input
SLICER_INPUT  = 12e-15         # one rx_slicer data input

# des8 beyond the two flip-flops that take D0 and D1, on the sampling clocks
DES_CLOCK     = 2.6e-15        # one des_dff clock pin, typical, by charge over a 0 to 1.2 V edge
DES_CKS       = 3 * DES_CLOCK + 6e-15    # xin_b, xpr_a, xpr_b and the CKS route
DES_CKSB      = 1 * DES_CLOCK + 3e-15    # xdiv2 and the CKSB route

# leaf cells that the parents and the bench instantiate
LEAF_CELLS = ("tx_drv", "ser_mux", "pad_esd", "rx_term", "clk_rx", "dly_sc", "rx_slicer", "des_dff",
              "sg13g2_buf_4", "sg13g2_buf_16", "sg13g2_tiehi", "sg13g2_tielo")

PARENTS = ("circuits/clock_tx.sp", "circuits/interposer.sp", "circuits/interposer_flat.sp",
           "circuits/clock_rx.sp", "channel/bundle.sp", "channel/bundle_flat.sp", "channel/pair.sp")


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
    """CK1G and CK1GB from bench sources, each through a kit buffer chain on the TX rail."""
    half = CLOCK / 2
    return "\n".join([
        f"Vck1g  ck1g_src  vss_tx PULSE(0 {vdd} {POWERUP:.4g} {EDGE} {EDGE} {half - EDGE} {CLOCK})",
        f"Vck1gb ck1gb_src vss_tx PULSE({vdd} 0 {POWERUP:.4g} {EDGE} {EDGE} {half - EDGE} {CLOCK})",
        "Xckbuf0  ck1g_b  ck1g_src  vdd_tx vss_tx sg13g2_buf_4",
        "Xckbuf1  ck1g    ck1g_b    vdd_tx vss_tx sg13g2_buf_16",
        "Xckbbuf0 ck1gb_b ck1gb_src vdd_tx vss_tx sg13g2_buf_4",
        "Xckbbuf1 ck1gb   ck1gb_b   vdd_tx vss_tx sg13g2_buf_16",
    ])


def serial_source(name, node, bits, start, vdd):
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            when = start + index * UI
            points += [(when, bits[index - 1]), (when + EDGE, bits[index])]
    points.append((start + len(bits) * UI, bits[-1]))
    text = " ".join(f"{time:.6e} {level * vdd:.3f}" for time, level in points)
    return f"V{name} {node} vss_tx PWL({text})"


def driver(name, bits, start, vdd, p, n):
    """A tx_drv fed its serial bits and their complement through kit buffers."""
    inverse = [1 - bit for bit in bits]
    return "\n".join([
        serial_source(f"{name}_s", f"{name}_src", bits, start, vdd),
        serial_source(f"{name}_sb", f"{name}_srcb", inverse, start, vdd),
        f"X{name}_buf  {name}_d  {name}_src  vdd_tx vss_tx sg13g2_buf_4",
        f"X{name}_bufb {name}_db {name}_srcb vdd_tx vss_tx sg13g2_buf_4",
        f"X{name}_drv {name}_d {name}_db {p} {n} vdd_tx vss_tx tx_drv",
    ])


def far_end(pair, p, n):
    """Termination of an aggressor pair, with a load standing for its slicer."""
    return "\n".join([
        f"Xterm_{pair} {p} {n} vterm_{pair} vss_rx rx_term",
        f"Vterm_{pair} vterm_{pair} 0 {ramped(VTERM)}",
        f"Xslcload_{pair}p {p} vss_rx cparasitic c={SLICER_INPUT:.4g}",
        f"Xslcload_{pair}n {n} vss_rx cparasitic c={SLICER_INPUT:.4g}",
    ])


def receiver():
    """Clock receiver, the victim's RX slice at the fixed code, and the loads of the rest of the slice."""
    code = " ".join("code_hi" if CODE >> bit & 1 else "code_lo" for bit in range(7))
    return "\n".join([
        "Xclkrx rcp rcn vterm_c ck ckb vdd_rx vss_rx clock_rx",
        f"Vterm_c vterm_c 0 {ramped(VTERM)}",
        f"Xck_others  ck  vss_rx cparasitic c={DLY_INPUT * (SLICE_LANES - 1):.4g}",
        f"Xckb_others ckb vss_rx cparasitic c={DLY_INPUT * (SLICE_LANES - 1):.4g}",

        ties("code_hi", 1, "vdd_rx", "vss_rx"),
        ties("code_lo", 0, "vdd_rx", "vss_rx"),
        ties("rx_lo", 0, "vdd_rx", "vss_rx"),

        # lane_rx's blocks, with des8 cut to the two flip-flops on the slicer
        # outputs. Those are held in reset as the whole des8 was, so they load
        # D0, D1 and the sampling clocks alike.
        "Xterm_v rvp rvn vterm_v vss_rx rx_term",
        f"Vterm_v vterm_v 0 {ramped(VTERM)}",
        f"Xdly ck ckb {code} cks cksb vdd_rx vss_rx dly_sc",
        f"Xslc rvp rvn vterm_v cks cksb {' '.join(['rx_lo'] * 10)} rx_lo d0 d1 vdd_rx vss_rx rx_slicer",
        "Xin_a  d0 cks  rx_lo a0 a0n vdd_rx vss_rx des_dff",
        "Xin_b1 d1 cksb rx_lo b1 b1n vdd_rx vss_rx des_dff",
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


def link_deck(run, case, name):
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
        receiver(),

        # Only the probed nodes are stored, which trims memory and a few
        # percent of the run time against keeping every node of the deck.
        ".save v(rvp) v(rvn) v(cks) v(cksb) v(vdd_rx) v(vss_rx) v(vdd_tx) v(vss_tx)",
        ".options klu",
        f".tran {STEP} {stop:.4e} 0 {MAX_STEP} uic",
        ".control",
        "set num_threads=1",
        "run",
        "let data = v(rvp) - v(rvn)",
        "let middle = (v(vdd_rx) + v(vss_rx)) / 2",
        "let cks = v(cks) - middle",
        "let cksb = v(cksb) - middle",
        "let rail_tx = v(vdd_tx) - v(vss_tx)",
        "let rail_rx = v(vdd_rx) - v(vss_rx)",
        "linearize data cks cksb rail_tx rail_rx",
        "set numdgt=15",
        f"wrdata link_{name}.txt data cks cksb rail_tx rail_rx",
        ".endc",
    ])
    return body, sent["v"], start


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

class Result(NamedTuple):
    height: float              # V, inner eye at the best phase, bits sent
    width: float               # s
    window: tuple              # s, compared span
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
    return Result(opening.height, opening.width, (first, first + BITS * UI), wave)


def run_case(run, name):
    case = CASES[name]
    body, sent, start = link_deck(run, case, name)
    spice(run, f"link_{name}", body)
    wave = table(run["folder"] / f"link_{name}.txt", ("data", "cks", "cksb", "rail_tx", "rail_rx"))
    return received_eye(wave, sent, start)


def sampling_edges(result, name, window=True):
    """Rising edges of one slicer's clock at the mid-rail of the RX die, by default inside the compared window."""
    time = result.wave["time"]
    edges = eye.crossings(time, result.wave[name], 0.0)
    rising = edges[0][edges[1] > 0]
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


def main():
    run = environment()
    check_netlist(run["netlist"])
    corner = run["corner"]
    if corner not in CORNER_CASES:
        # Only typical, slow and slow_cold carry rows of this bench, so nothing
        # is simulated here and no eye or loss is printed.
        print(f"link: no row of this bench applies at {corner}, so no case is run", file=sys.stderr)
        report("cases_run", 0)
        report("cpu_s", 0.0, "s")
        return

    # Cases are independent decks, so they run side by side, one ngspice
    # thread each.
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(run_case, run, name) for name in CORNER_CASES[corner]}
        finished, _ = wait(jobs.values(), return_when=FIRST_EXCEPTION)

        # One failed case voids the bench, so the cases still queued are
        # dropped instead of simulated to the end.
        failed = [job for job in finished if job.exception() is not None]
        if failed:
            for job in jobs.values():
                job.cancel()
            raise failed[0].exception()
        results = {name: job.result() for name, job in jobs.items()}

    # eyes of every case
    for name, result in results.items():
        report(f"eye_height_mv_{name}", result.height * 1e3, "mV")
        report(f"eye_width_ui_{name}", result.width / UI, "UI")
    switching = results["switching"]
    report("eye_height_mv", switching.height * 1e3, "mV, aggressors switching")
    report("eye_width_ui", switching.width / UI, "UI, aggressors switching")
    report("bits_per_case", BITS, "bits")
    time = switching.wave["time"]
    report("rail_tx_mvpp", eye.peak_to_peak(time, switching.wave["rail_tx"], *switching.window) * 1e3, "mV")
    report("rail_rx_mvpp", eye.peak_to_peak(time, switching.wave["rail_rx"], *switching.window) * 1e3, "mV")

    # crosstalk and twists
    if "quiet" in results:
        twisted = eye.height_loss_pct(results["quiet"].height, switching.height)
        report("xtalk_loss_pct", twisted, "%")
    if "flat_quiet" in results:
        untwisted = eye.height_loss_pct(results["flat_quiet"].height, results["flat_switching"].height)
        report("xtalk_loss_flat_pct", untwisted, "%")
        report("twist_gain_pct", eye.loss_gain(untwisted, twisted), "percentage points")

    # ripple
    for tone in TONES:
        name = f"ripple_{tone}"
        if name not in results:
            continue
        rippled = results[name]
        report(f"ripple_loss_{tone}_pct", eye.height_loss_pct(switching.height, rippled.height), "%")
        for die in ("tx", "rx"):
            total, fitted = rail_ripple(rippled, f"rail_{die}", tone)
            report(f"ripple_{die}_mvpp_{tone}", total * 1e3, "mV peak to peak on the die rail")
            report(f"ripple_{die}_tone_mvpp_{tone}", fitted * 1e3, "mV peak to peak of the tone alone")
        report(f"clock_shift_ps_{tone}", clock_shift(rippled, switching) * 1e12, "ps peak to peak at the slicer")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("cpu_s", (used.ru_utime + used.ru_stime) - (start.ru_utime + start.ru_stime), "s, every case")


if __name__ == "__main__":
    bench_main("link", main)
