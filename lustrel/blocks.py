# ------------------------------------------------------------------------------
# blocks.py    block runs that feed the peak-distortion model
# ------------------------------------------------------------------------------

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lustrel import delayline, eye, model
from lustrel.runs import (FATAL, BenchError, circular_mean, ramped, rising_edges, slicer_nodeset, spice,
                         table, values)

ROOT = Path(__file__).resolve().parent.parent

UI          = model.UI
CLOCK       = 2 * UI
EDGE        = 40e-12           # bench source edges, ahead of the kit buffers
VTERM       = 0.70
STEP        = "5p"
MAX_STEP    = "20p"
GRID        = 5e-12            # step response sampling grid

# Every transient deck starts under uic with its supplies ramped from zero,
# and its stimuli start this much later.
POWERUP     = 6e-9

# step run timeline
# Each edge is kept from LEAD ahead of it to LEAD ahead of the next edge. The
# victim's steps are within 0.03 mV of their level 1.3 ns after launch at
# typical, so 1.6 ns of window keeps margin for the slow corners, and the
# crosstalk, under a millivolt, needs less.
LEAD        = 0.2e-9           # kept ahead of each launched edge
STEP_EDGES  = (("v", "rise", 1.8e-9), ("v", "fall", 1.8e-9),
               ("a0", "rise", 1.35e-9), ("a0", "fall", 1.35e-9),
               ("a2", "rise", 1.35e-9), ("a2", "fall", 1.35e-9))
STEP_SIDES  = {"v": "victim", "a0": "left", "a2": "right"}
FIRST       = POWERUP + 1.5e-9
SETTLED     = 0.01             # largest move of a victim step over its last 100 ps, of its swing
RAIL_STEP   = 0.02             # victim TX rail step for the eye sensitivity
RAIL_HOLD   = 1.5e-9

# skew and clock sensitivity runs
SKEW_STEP   = POWERUP + 9.0e-9 # RX rail step, after the clock path has settled at slow_cold
SKEW_STOP   = POWERUP + 14.0e-9
SKEW_SPAN   = 2.5e-9           # settled span measured before the step and at the end
SENSE_STEP  = -0.02            # RX rail step for the clock sensitivity
# The die networks ring at about 194 MHz with a decay time of about 4 ns
# after power-up and after the clocks start, so the placed run measures
# 20 ns after the clocks start, where the rails have settled as the lane
# deck's have by its compared window.
PLACED_STOP = POWERUP + 22.0e-9
PLACED_LANES = {"tx": 3, "rx": 1}  # lanes on each die's network in the lane deck
DECAP_UNIT  = 0.633e-12        # sg13_lv_nmos 10 um x 5 um in inversion, typical

# delay bounds that set the length of the edge delay run
DELAY_ZERO  = 3.2e-9
DELAY_STEP  = 17e-12
LATE_ZERO   = 4.5e-9           # codes that outlast the first bound run again
LATE_STEP   = 20e-12

# slicer ladder runs
# The drawn pair leaves inputs of up to about 23 mV unresolved at slow_cold,
# so the ladder reaches 40 mV on each side.
LADDER_MV   = (-40, -20, -10, -5, -2, 0, 2, 5, 10, 20, 40)
# Full trim moves the threshold up by about 46 mV at typical and 66 mV at
# fast_hot_low, where the untrimmed pair already sits at +15 mV, so the trim
# ladder climbs to 144 mV. Levels up to 72 mV keep their places in the run.
TRIM_MV     = tuple(range(-72, 145, 18))
TRIM_FULL   = 15               # largest trim magnitude
# One kit buffer drives all ten trim pins of both slicers, so the select
# lines still move 1.5 ns after the trim write, and their channel charge put
# dp1 36 to 100 mV under dn1 around slicer 1's next edge at tt, 1.26 V (a 1
# at -72 mV). The trimmed ladder's first level is held once more ahead of
# it, and the two decisions of each slicer on that warm-up level are dropped.
WARM_LEVELS = 1
SETUP       = CLOCK / 4        # level change ahead of a CKSB edge
HOLD        = 2 * CLOCK        # each ladder level
# The drawn pair's outputs follow a 30 mV input 0.74 to 0.84 ns after the
# edge at slow_cold, and smaller inputs later, so a level read here near the
# threshold can still show the last decision and widens the resolution. The
# read stays inside the period, ahead of the slicer's next edge.
READ        = 0.95 * CLOCK     # output read after its edge

# sampling instant runs
# Each case steps the pins from one level to its opposite after its slicer
# decided the old level one period before, and in every pass each case
# starts at the level where the one before it ended. Every case is bisected
# over the whole bracket, because rising and falling steps and the two
# amplitudes part by up to 60 ps at slow (164 against 225 ps on slicer 0).
INSTANT_CASES = ((0, -20, 20), (1, 20, -20), (1, -20, 20), (0, 20, -20),
                 (0, -40, 40), (1, 40, -40), (1, -40, 40), (0, 40, -40))
# The model samples at the mean of the 40 mV steps. The line swings about
# 80 mV each way at the pins with 0.9 to 1.5 V/ns at its crossing, and steps
# of that swing and slope put the instant within 1.5 ps of the 40 mV mean at
# typical and slow, where the 20 mV steps sit up to 12 ps earlier at slow.
LINE_STEP     = 40
INSTANT_EARLY = 0.0            # bisection bracket, step after the clock edge
INSTANT_LATE  = 240e-12        # 7 halvings, with room for a first probe 8 ps off
INSTANT_TOLERANCE = 2e-12      # bracket width
INSTANT_PASSES = 12            # 7 halvings, and room for probes that land off their aim
INSTANT_WARM  = POWERUP + 6.5e-9   # clk_rx settled and dly_sc delay passed
# A resumed transient keeps no breakpoint of an altered source, so the ramp
# spans five of the largest time steps, and the pins' crossing falls between
# two points on it wherever the steps land.
INSTANT_RAMP  = 100e-12
CASE_SPAN     = 2 * CLOCK      # longest time from one case's edge to the next
LEVEL_LEAD    = 0.2e-9         # a level settles ahead of the decision on it
AHEAD         = 20e-12         # least time from a pause to a change
LINE_R        = 50             # per wire, the channel's port impedance
TERM_R        = 100            # rx_term per wire
CROSS_REACH   = 100e-12        # pin crossing searched around the source step

# noise runs
NOISE_START = 1e6
NOISE_STOP  = 20e9

SLICE_LANES = 16
DLY_INPUT   = 6e-15            # one dly_sc clock input on the clock spine
SLICER_INPUT = 98e-15          # rx_slicer input at 1 GHz, slicer bench at slow_cold
BUNDLES     = {"odd": "bundle", "even": "bundle_even"}
FIRST_STAGE = ("xclkrx.xrx.op1", "xclkrx.xrx.on1")
WEIGHT_CODES = delayline.FIT_CODES
WORKERS     = 4                # block runs side by side, one ngspice thread each


def include(*paths):
    return "\n".join(f".include {ROOT / path}" for path in paths)


def tie(name, level, rail, ground="0"):
    return f"xtie_{name} {name} {rail} {ground} {'sg13g2_tiehi' if level else 'sg13g2_tielo'}"


def bit_source(name, node, ones, vdd, invert=False):
    """A PWL source that is high during each (start, stop) interval, with real edges."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for start, stop in ones:
        points += [(start, low), (start + EDGE, high), (stop, high), (stop + EDGE, low)]
    text = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
    return f"v{name} {node} 0 PWL({text})"


def driver(name, ones, vdd, rail):
    """tx_drv fed through kit buffers from a bench source on its own bench rail."""
    return "\n".join([
        bit_source(f"{name}_s", f"{name}_src", ones, vdd),
        bit_source(f"{name}_sb", f"{name}_srcb", ones, vdd, invert=True),
        f"x{name}_buf  {name}_d  {name}_src  vbench 0 sg13g2_buf_4",
        f"x{name}_bufb {name}_db {name}_srcb vbench 0 sg13g2_buf_4",
        f"x{name}_drv  {name}_d  {name}_db {name}p {name}n {rail} 0 tx_drv",
    ])


def slicer_load(name, p, n, powered=True):
    """rx_term and a real rx_slicer pair, clocks tied so that one slicer resets and one holds."""
    return "\n".join([
        f"x{name}_term {p} {n} vterm 0 rx_term",
        f"x{name}_slc {p} {n} vterm lo_rx hi_rx {' '.join(['lo_rx'] * 10)} lo_rx "
        f"{name}_d0 {name}_d1 vdd_rx 0 rx_slicer",
        *([] if powered else [slicer_nodeset(f"{name}_d0", f"{name}_d1")]),
    ])


def aggressor_load(name, p, n):
    """rx_term and a capacitor for the slicer input of an aggressor pair.

    A real rx_slicer on each aggressor triples the cost of the run and moves
    crosstalk of a fraction of a millivolt, so the inputs are estimated loads."""
    return "\n".join([
        f"x{name}_term {p} {n} vterm 0 rx_term",
        f"x{name}_loadp {p} 0 cparasitic c={SLICER_INPUT:.4g}",
        f"x{name}_loadn {n} 0 cparasitic c={SLICER_INPUT:.4g}",
    ])


def pads(nodes, rail):
    return "\n".join(f"xpad_{node} {node} {rail} 0 pad_esd" for node in nodes)


# ------------------------------------------------------------------------------
# Steps and crosstalk
# ------------------------------------------------------------------------------

def bundle_circuit(run, bundle, rail, ones, powered=True):
    """Three drivers, pads, one bundle, a real slicer on the victim and loads on the aggressors, ideal rails.

    The rails rise from zero unless powered is false, as a .noise run needs
    its operating point."""
    vdd = run["vdd"]
    supply = ramped if powered else str
    return "\n".join([
        include(f"channel/{bundle}.sp"),
        f"vdd_tx vdd_tx 0 {supply(vdd)}",
        f"vdd_rx vdd_rx 0 {supply(vdd)}",
        f"vbench vbench 0 {supply(vdd)}",
        f"vterm vterm 0 {supply(VTERM)}",
        rail,
        tie("lo_rx", 0, "vdd_rx"), tie("hi_rx", 1, "vdd_rx"),

        driver("v", ones["v"], vdd, "vdd_v"),
        driver("a0", ones["a0"], vdd, "vdd_tx"),
        driver("a2", ones["a2"], vdd, "vdd_tx"),
        pads(["vp", "vn", "a0p", "a0n", "a2p", "a2n"], "vdd_tx"),
        f"xbundle a0p a0n vp vn a2p a2n ra0p ra0n rvp rvn ra2p ra2n {bundle}",
        pads(["rvp", "rvn", "ra0p", "ra0n", "ra2p", "ra2n"], "vdd_rx"),
        slicer_load("v", "rvp", "rvn", powered),
        aggressor_load("a0", "ra0p", "ra0n"),
        aggressor_load("a2", "ra2p", "ra2n"),
    ])


def step_edges():
    """Launch and window of every edge of the step run, by (driver, edge), and the rail step after them."""
    edges, time = {}, FIRST
    for driver_name, edge, window in STEP_EDGES:
        edges[(driver_name, edge)] = (time, window)
        time += window
    return edges, time


def step_run(run, parity):
    """Rising and falling steps of the victim and both crosstalks, victim driver current, eye per rail volt."""
    edges, step_at = step_edges()
    ones = {name: [(edges[(name, "rise")][0], edges[(name, "fall")][0])] for name in STEP_SIDES}
    stop = step_at + RAIL_HOLD
    rail = f"vrail vdd_v vdd_tx PWL(0 0 {step_at:.6e} 0 {step_at + EDGE:.6e} {RAIL_STEP})"
    body = "\n".join([
        bundle_circuit(run, BUNDLES[parity], rail, ones),
        ".options klu",
        f".tran {STEP} {stop:.6e} 0 {MAX_STEP} uic",
        ".control",
        "set numdgt=15",
        "run",
        "let data = v(rvp) - v(rvn)",
        "let supply = i(vrail)",
        "linearize data supply",
        f"wrdata steps_{parity}.txt data supply",
        ".endc",
    ])
    spice(run, f"steps_{parity}", body)
    wave = table(run["folder"] / f"steps_{parity}.txt", ("data", "supply"))
    return step_figures(wave, edges, step_at)


def window_mean(wave, name, start, stop):
    inside = (wave["time"] >= start) & (wave["time"] < stop)
    if inside.sum() < 2:
        raise BenchError(f"no samples of {name} between {start:.3e} and {stop:.3e} s")
    return float(np.mean(wave[name][inside]))


def step_figures(wave, edges, step_at):
    """Steps on the GRID from LEAD ahead of each edge, each less its level over that lead."""
    found = {name: {} for name in (*STEP_SIDES.values(), "current")}
    for (name, edge), (launch, window) in edges.items():
        start = launch - LEAD
        grid = start + np.arange(0.0, window, GRID)
        base = window_mean(wave, "data", start, launch)
        found[STEP_SIDES[name]][edge] = np.interp(grid, wave["time"], wave["data"]) - base
        if name == "v":
            quiet = window_mean(wave, "supply", start, launch)
            found["current"][edge] = np.interp(grid, wave["time"], wave["supply"]) - quiet

    # settled victim steps
    victim = found["victim"]
    swing = (victim["rise"][-1] - victim["fall"][-1]) / 2
    if not swing > 0:
        raise BenchError(f"the victim's steps swing by {swing * 1e3:.3g} mV, not from low to high and back")
    last = int(round(100e-12 / GRID))
    for edge, response in victim.items():
        moved = np.ptp(response[-last:])
        if moved > SETTLED * swing:
            raise BenchError(f"the victim's {edge} step has not settled at the end of its window "
                             f"({moved * 1e3:.2f} mV in its last 100 ps)")
    if abs(victim["rise"][-1] + victim["fall"][-1]) > SETTLED * swing:
        raise BenchError(f"the victim's rising and falling steps settle {victim['rise'][-1] * 1e3:.2f} and "
                         f"{-victim['fall'][-1] * 1e3:.2f} mV apart from their starts")

    # The victim holds a zero through the rail step, so a higher rail moves its
    # level down and opens the eye.
    before = window_mean(wave, "data", step_at - 0.5e-9, step_at)
    after = window_mean(wave, "data", step_at + RAIL_HOLD - 0.5e-9, step_at + RAIL_HOLD)
    found["eye_per_rail"] = 2 * (before - after) / RAIL_STEP
    return found


def data_noise(run):
    """rms differential noise at the victim slicer input, driver at rest, odd bundle."""
    ones = {"v": [], "a0": [], "a2": []}
    body = "\n".join([
        bundle_circuit(run, BUNDLES["odd"], "vrail vdd_v vdd_tx dc 0 ac 1", ones, powered=False),
        ".control",
        f"noise v(rvp,rvn) vrail dec 20 {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise2",
        "print onoise_total",
        ".endc",
    ])
    return noise_total(spice(run, "noise_data", body), "noise_data")


def noise_total(text, name):
    found = values(text)
    if "onoise_total" not in found:
        raise BenchError(f"the {name} run printed no onoise_total")
    total = found["onoise_total"]
    if not total > 0:
        raise BenchError(f"the {name} run printed a noise of {total:g}")
    return total


# ------------------------------------------------------------------------------
# Clock-to-data skew
# ------------------------------------------------------------------------------

def subckt(path, name):
    """Port names and element lines of one subcircuit, continuations joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        text = line.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and joined:
            joined[-1] += " " + text.lstrip()[1:].strip()
        else:
            joined.append(text.strip())
    inside, ports, body = False, None, []
    for text in joined:
        words = text.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside, ports = True, words[2:]
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(text)
    raise BenchError(f"{path} holds no complete subcircuit {name}")


def nodes(line):
    """Nodes of an element line, without its name, model and parameters."""
    words = [word for word in line.split() if "=" not in word]
    return words[1:-1] if words[0][0] in "xX" else words[1:3]


def des8_clocks(path=ROOT / "circuits/des8.sp"):
    """des8 cut down to the elements on CKS and CKSB, as subcircuit des8_clocks.

    The skew run holds des8 in reset, so only the flip-flops on the two
    clocks and their wires load dly_sc. Every other flip-flop is static
    there, and dropping them takes a third of the devices out of the run."""
    ports, body = subckt(path, "des8")
    upper = [port.upper() for port in ports]
    for needed in ("D0", "D1", "CKS", "CKSB", "RSTB", "VDD", "VSS"):
        if needed not in upper:
            raise BenchError(f"des8 has no port {needed}")
    kept = [line for line in body if {"CKS", "CKSB"} & {node.upper() for node in nodes(line)}]
    flops = [line for line in kept if line.split()[-1].lower() == "des_dff"]
    if not flops:
        raise BenchError("des8 has no flip-flop on CKS or CKSB")

    # each kept flip-flop must be fed from a port or from another kept one
    driven = set(upper) | {node.upper() for line in flops for node in nodes(line)[3:5]}
    for line in flops:
        if nodes(line)[0].upper() not in driven:
            raise BenchError(f"des8 flip-flop {line.split()[0]} on a clock is fed from outside the clock front")
    return "\n".join([f".subckt des8_clocks {' '.join(ports)}", *kept, ".ends des8_clocks"])


def lane_rx_clocks(path=ROOT / "circuits/lane_rx.sp"):
    """lane_rx with its des8 replaced by des8_clocks, same ports."""
    ports, body = subckt(path, "lane_rx")
    swapped = [line.rsplit(None, 1)[0] + " des8_clocks" if line.split()[-1].lower() == "des8" else line
               for line in body]
    if swapped == body:
        raise BenchError("lane_rx holds no des8")
    return "\n".join([des8_clocks(), f".subckt lane_rx_clocks {' '.join(ports)}", *swapped,
                      ".ends lane_rx_clocks"])


# ser8 nets of the 2:1 stage and its CK1G buffers, with the stage's inputs as ports
SER8_LAST_PORTS = ("S2_0246", "S2_1357", "CK1G", "CK1GB", "Y", "YB", "VDD", "VSS")
SER8_LAST_NETS  = {"CK1G", "CK1GB", "CK1G_INV", "CK1GB_INV", "CK1G_LOCAL", "CK1GB_LOCAL",
                   "S3_A", "S3_M", "S3_B", "S3_AN", "S3_BN", "Y", "YB"}


def ser8_last(path=ROOT / "circuits/ser8.sp"):
    """ser8 cut down to its CK1G buffers and 2:1 stage, as subcircuit ser8_last.

    The data leave every lane through these, so the skew run launches its
    1010 through them, with the 4:2 stage's outputs held as the mux inputs."""
    ports, body = subckt(path, "ser8")
    missing = [port for port in SER8_LAST_PORTS[2:] if port not in {name.upper() for name in ports}]
    if missing:
        raise BenchError(f"ser8 has no port {', '.join(missing)}")
    kept = [line for line in body if SER8_LAST_NETS & {node.upper() for node in nodes(line)}]
    names = {line.split()[0].lower() for line in kept}
    for needed in ("xs3_a", "xs3_m", "xs3_b", "xs3_mux", "xs3_muxb", "xmp_ck1g_local", "xmp_ck1gb_local"):
        if needed not in names:
            raise BenchError(f"ser8 has no element {needed} in its 2:1 stage")
    inputs = {node.upper() for line in kept for node in nodes(line)}
    if not {"S2_0246", "S2_1357"} <= inputs:
        raise BenchError("the 2:1 stage of ser8 is not fed from s2_0246 and s2_1357")
    return "\n".join([f".subckt ser8_last {' '.join(SER8_LAST_PORTS)}", *kept, ".ends ser8_last"])


def decap(name, plus, minus, farads):
    """On-die MOS decap, sg13_lv_nmos gates in inversion."""
    count = max(1, round(farads / DECAP_UNIT))
    return (f"X{name} {minus} {plus} {minus} {minus} sg13_lv_nmos w=10u l=5u "
            f"ad=3.4p as=3.4p pd=20.68u ps=20.68u m={count}")


def die_supply(die, lanes):
    """Bump R-L on both supply paths and on-die MOS decap, scaled to the lanes on that die."""
    scale = SLICE_LANES / lanes
    return "\n".join([
        f"R{die}p  vdd_pcb {die}_vdd_l {model.BUMP_R * scale:.4g}",
        f"L{die}p  {die}_vdd_l vdd_{die} {model.BUMP_L * scale:.4g}",
        f"R{die}n  0 {die}_vss_l {model.BUMP_R * scale:.4g}",
        f"L{die}n  {die}_vss_l vss_{die} {model.BUMP_L * scale:.4g}",
        decap(f"dcap_{die}", f"vdd_{die}", f"vss_{die}", model.DECAP / scale),
    ])


def skew_deck(run, code=0, placed=False):
    """Body of the skew run at a delay code.

    Unplaced, both dies sit on ideal rails and the RX rail steps for the
    clock path's sensitivity. Placed, each die is fed through its bump
    network scaled to the lanes that the lane deck puts on it, so the RX
    rail sits as far below VDD as in the lane (about 14 mV at typical,
    which moves the clock edge by about 50 ps), and nothing steps."""
    vdd = run["vdd"]
    half = CLOCK / 2
    pins = " ".join("hi_rx" if code >> bit & 1 else "lo_rx" for bit in range(delayline.BITS))
    if placed:
        tx, rx, source = "vss_tx", "vss_rx", "vbench"
        rails = [f"vsup vdd_pcb 0 {ramped(vdd)}", die_supply("tx", PLACED_LANES["tx"]),
                 die_supply("rx", PLACED_LANES["rx"])]
    else:
        tx, rx, source = "0", "0", "vbench"
        rails = [f"vdd_tx vdd_tx 0 {ramped(vdd)}",
                 f"vdd_rx vdd_rx 0 {ramped(vdd, (SKEW_STEP, vdd), (SKEW_STEP + EDGE, vdd + SENSE_STEP))}"]
    return "\n".join([
        include("circuits/interposer.sp", "circuits/clock_tx.sp", "circuits/clock_rx.sp",
                "channel/bundle.sp", "channel/pair.sp"),
        lane_rx_clocks(), ser8_last(),
        *rails,
        f"vbench vbench 0 {ramped(vdd)}",
        f"vterm vterm 0 {ramped(VTERM)}",
        tie("hi_tx", 1, "vdd_tx", tx), tie("lo_tx", 0, "vdd_tx", tx),
        tie("hi_rx", 1, "vdd_rx", rx), tie("lo_rx", 0, "vdd_rx", rx),

        # CK1G pair
        f"vck1g  ck1g_src  0 PULSE(0 {vdd} {POWERUP} {EDGE} {EDGE} {half - EDGE} {CLOCK})",
        f"vck1gb ck1gb_src 0 PULSE({vdd} 0 {POWERUP} {EDGE} {EDGE} {half - EDGE} {CLOCK})",
        f"xckbuf  ck1g  ck1g_src  {source} 0 sg13g2_buf_16",
        f"xckbbuf ck1gb ck1gb_src {source} 0 sg13g2_buf_16",

        # data lane's last ser8 stage with its local clock buffers, 1010 at 2 Gb/s
        f"xser hi_tx lo_tx ck1g ck1gb y yb vdd_tx {tx} ser8_last",
        f"xdrv  y yb tvp tvn vdd_tx {tx} tx_drv",
        f"xagg0 hi_tx lo_tx ta0p ta0n vdd_tx {tx} tx_drv",
        f"xagg2 lo_tx hi_tx ta2p ta2n vdd_tx {tx} tx_drv",
        f"xclktx ck1g ck1gb tcp tcn vdd_tx {tx} clock_tx",

        "xint ta0p ta0n tvp tvn ta2p ta2n tcp tcn ra0p ra0n rvp rvn ra2p ra2n rcp rcn "
        f"vdd_tx {tx} vdd_rx {rx} interposer",

        # receivers
        f"xa0_term ra0p ra0n vterm {rx} rx_term",
        f"xa2_term ra2p ra2n vterm {rx} rx_term",
        f"xclkrx rcp rcn vterm ck ckb vdd_rx {rx} clock_rx",
        f"xck_spine  ck  {rx} cparasitic c={DLY_INPUT * (SLICE_LANES - 1):.4g}",
        f"xckb_spine ckb {rx} cparasitic c={DLY_INPUT * (SLICE_LANES - 1):.4g}",
        f"xlane rvp rvn vterm ck ckb {pins} " + " ".join(["lo_rx"] * 10)
        + f" lo_rx lo_rx w0 w1 w2 w3 w4 w5 w6 w7 ckw vdd_rx vdd_rx vdd_rx {rx} lane_rx_clocks",

        # Twice the default truncation tolerance, as in the lane deck, where it
        # dropped nearly every rejected step and moved crossings by about 1 ps.
        ".options klu rshunt=1e12 trtol=14",
        f".tran {STEP} {(PLACED_STOP if placed else SKEW_STOP):.4e} 0 {MAX_STEP} uic",
        ".control",
        "set numdgt=15",
        "run",
        "let data = v(rvp) - v(rvn)",
        f"let clock = v({FIRST_STAGE[0]}) - v({FIRST_STAGE[1]})",
        "let received = v(rcp) - v(rcn)",
        "let ck = v(ck) - v(ckb)",
        *((f"let cks = v(xlane.cks) - (v(vdd_rx) + v({rx})) / 2",
           f"let cksb = v(xlane.cksb) - (v(vdd_rx) + v({rx})) / 2",
           f"let rail = v(vdd_rx) - v({rx})",
           "linearize data clock received ck cks cksb rail",
           "wrdata skew.txt data clock received ck cks cksb rail") if placed else
          ("let cks = v(xlane.cks) - v(vdd_rx) / 2",
           "let cksb = v(xlane.cksb) - v(vdd_rx) / 2",
           "linearize data clock received ck cks cksb",
           "wrdata skew.txt data clock received ck cks cksb")),
        ".endc",
    ])


def skew_run(run):
    """ser8's last stage and driver on the data pair, clock_tx on the clock pair, lane_rx at code 0.

    Returns the phase of the CKS and CKSB rising edges after the data crossing,
    folded into one UI, and the slew of the first clk_rx stage at its crossing."""
    spice(run, "skew", skew_deck(run))
    wave = table(run["folder"] / "skew.txt", ("data", "clock", "received", "ck", "cks", "cksb"))
    found = skew_figures(wave)
    found["clk_rx_per_rail"] = rail_shift(wave, "received", "ck")
    found["dly_per_rail"] = rail_shift(wave, "ck", "cks")
    return found


def placed_edges(run, code):
    """Phase of each slicer's clock edge after the data crossing at a code, both dies on their bump networks.

    Returns the two phases folded into one UI and the RX die rail's mean."""
    name = f"placed{code:03d}"
    spice(run, name, skew_deck(run, code, placed=True).replace("wrdata skew.txt", f"wrdata {name}.txt"))
    wave = table(run["folder"] / f"{name}.txt", ("data", "clock", "received", "ck", "cks", "cksb", "rail"))
    found = skew_figures(wave, PLACED_STOP)
    return (found["phase0"], found["phase1"]), window_mean(wave, "rail", PLACED_STOP - SKEW_SPAN, PLACED_STOP)


def skew_figures(wave, end=SKEW_STEP):
    """Phases and slew in the settled span before end, the RX rail step unless given."""
    late = (wave["time"] > end - SKEW_SPAN) & (wave["time"] <= end)
    time = wave["time"][late]
    earlier = (wave["time"] > end - SKEW_SPAN - CLOCK) & (wave["time"] <= end)
    data, _ = eye.crossings(wave["time"][earlier], wave["data"][earlier], 0.0)
    if len(data) < 3:
        raise BenchError(f"the skew run found {len(data)} data crossings")
    rising = {}
    for name in ("cks", "cksb"):
        edges, directions = eye.crossings(time, wave[name][late], 0.0)
        rising[name] = edges[directions > 0]
        if len(rising[name]) < 2:
            raise BenchError(f"the skew run found {len(rising[name])} {name.upper()} rising edges")
    offsets = [edge - data[data < edge][-1] for edge in rising["cks"] if (data < edge).any()]
    if len(offsets) < 2:
        raise BenchError("the skew run found fewer than two CKS edges after a data crossing")

    # Slicer 1 is timed from the same crossing as slicer 0, so it stays about
    # one UI later and takes the next bit.
    phase0 = circular_mean(offsets, UI)
    gap = circular_mean([later - edge for edge in rising["cks"] for later in rising["cksb"]], CLOCK)
    return {"phase0": phase0, "phase1": phase0 + gap, "clock_slew": crossing_slew(time, wave["clock"][late])}


def crossing_slew(time, signal):
    """Mean |dV/dt| of a differential clock at its zero crossings, V/s."""
    slope = np.gradient(signal, time)
    edges, _ = eye.crossings(time, signal, 0.0)
    if len(edges) < 2:
        raise BenchError("the clock has fewer than two crossings")
    return float(np.mean(np.abs(np.interp(edges, time, slope))))


def clock_noise(run):
    """rms differential noise at the first clk_rx stage with the pair at rest at VTERM.

    The CMOS stages after it sit at their trip points in a .noise run, where
    their gain is far above what a passing edge sees, so the noise is taken
    where the path is still linear and divided by the slew there."""
    body = "\n".join([
        include("circuits/clock_rx.sp"),
        f"vdd_rx vdd_rx 0 {run['vdd']}",
        f"vterm vterm 0 {VTERM}",
        "vclk clkp vterm dc 0 ac 1",
        "rclkp clkp p 50",
        "rclkn vterm n 50",
        "xclkrx p n vterm ck ckb vdd_rx 0 clock_rx",
        f"xck_spine  ck  0 cparasitic c={DLY_INPUT * SLICE_LANES:.4g}",
        f"xckb_spine ckb 0 cparasitic c={DLY_INPUT * SLICE_LANES:.4g}",
        ".control",
        f"noise v({FIRST_STAGE[0]},{FIRST_STAGE[1]}) vclk dec 20 {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise2",
        "print onoise_total",
        ".endc",
    ])
    return noise_total(spice(run, "noise_clock", body), "noise_clock")


def folded_delay(wave, start, stop, into_name, out_name):
    """Mean delay from rising zero crossings of one signal to those of another, in one clock period."""
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    time = wave["time"][inside]
    into, into_sense = eye.crossings(time, wave[into_name][inside], 0.0)
    out, out_sense = eye.crossings(time, wave[out_name][inside], 0.0)
    into, out = into[into_sense > 0], out[out_sense > 0]
    if len(into) < 1 or len(out) < 1:
        raise BenchError(f"no rising {into_name} or {out_name} edge between {start:.3e} and {stop:.3e} s")
    return circular_mean([late - early for late in out for early in into], CLOCK)


def rail_shift(wave, name_in, name_out):
    """Change of a folded delay across the RX rail step, per volt of rail."""
    before = folded_delay(wave, SKEW_STEP - SKEW_SPAN, SKEW_STEP, name_in, name_out)
    after = folded_delay(wave, SKEW_STOP - SKEW_SPAN, SKEW_STOP, name_in, name_out)
    return ((after - before + CLOCK / 2) % CLOCK - CLOCK / 2) / SENSE_STEP


# ------------------------------------------------------------------------------
# Slicer threshold, history and trim
# ------------------------------------------------------------------------------

def slicer_run(run, name, sequence, switch):
    """Both slicers see each level for two periods and decide it once, each at its own edge.

    A level is held from a quarter period ahead of a CKSB edge to a quarter
    period after the second CKS edge, so no input moves while either slicer
    regenerates on it. Both trim codes go from 0 to +TRIM_FULL before level
    number switch."""
    vdd = run["vdd"]
    half = CLOCK / 2
    start = POWERUP + 2 * CLOCK
    points = [(0.0, 0.0)]
    for index, level in enumerate(sequence):
        change = start + index * HOLD - SETUP
        points += [(change, points[-1][1]), (change + EDGE, level * 1e-3)]
    stop = start + len(sequence) * HOLD
    text = " ".join(f"{time:.6e} {value / 2:.6f}" for time, value in points)
    text_n = " ".join(f"{time:.6e} {-value / 2:.6f}" for time, value in points)
    trim_at = start + switch * HOLD - HOLD / 2
    full = ["trim" if TRIM_FULL >> bit & 1 else "lo" for bit in range(4)] + ["trim"]
    lines = [
        f"vdd_rx vdd_rx 0 {ramped(vdd)}",
        f"vbench vbench 0 {ramped(vdd)}",
        f"vterm vterm 0 {ramped(VTERM)}",
        f"vinp p_src vterm PWL({text})",
        f"vinn n_src vterm PWL({text_n})",
        "rinp p_src p 50",
        "rinn n_src n 50",
        f"vcks  cks_src  0 PULSE(0 {vdd} {POWERUP + half:.4e} {EDGE} {EDGE} {half - EDGE:.4e} {CLOCK})",
        f"vcksb cksb_src 0 PULSE({vdd} 0 {POWERUP + half:.4e} {EDGE} {EDGE} {half - EDGE:.4e} {CLOCK})",
        "xbcks  cks  cks_src  vbench 0 sg13g2_buf_4",
        "xbcksb cksb cksb_src vbench 0 sg13g2_buf_4",
        f"vtrim trim_src 0 PWL(0 0 {trim_at:.6e} 0 {trim_at + EDGE:.6e} {vdd})",
        "xbtrim trim trim_src vbench 0 sg13g2_buf_1",
        tie("lo", 0, "vbench"),
        "xslc p n vterm cks cksb " + " ".join(full) + " " + " ".join(full) + " lo d0 d1 vdd_rx 0 rx_slicer",
        "xtie_rstb rstb vbench 0 sg13g2_tiehi",
        "xld0 d0 cks  rstb q0 q0b vbench 0 des_dff",
        "xld1 d1 cksb rstb q1 q1b vbench 0 des_dff",
        f".tran {STEP} {stop:.6e} 0 {MAX_STEP} uic",
        ".control",
        "set numdgt=15",
        "run",
        "linearize v(cks) v(cksb) v(d0) v(d1)",
        f"wrdata {name}.txt v(cks) v(cksb) v(d0) v(d1)",
        ".endc",
    ]
    spice(run, name, "\n".join(lines))
    wave = table(run["folder"] / f"{name}.txt", ("cks", "cksb", "d0", "d1"))
    return [decisions(wave, clock, output, vdd, start, len(sequence))
            for clock, output in (("cks", "d0"), ("cksb", "d1"))]


def decisions(wave, clock, output, vdd, start, count):
    """Output level just before the slicer's next edge, for the first edge of each level."""
    edges, directions = eye.crossings(wave["time"], wave[clock], vdd / 2)
    rising = edges[(directions > 0) & (edges > start - SETUP)][::2][:count]
    if len(rising) != count:
        raise BenchError(f"the slicer run has {len(rising)} {clock.upper()} edges, {count} expected")
    levels = np.interp(rising + READ, wave["time"], wave[output])
    return [int(level > vdd / 2) for level in levels]


def slicer_figures(run):
    """Threshold rising from below and falling from above, and the trim shift at full scale, per slicer.

    The ladder climbs and then descends, so each test follows a decision of
    the opposite sign until the threshold is passed. The trim is then set to
    full scale and a coarse ladder climbs once. Its first level is held
    WARM_LEVELS more times ahead of it, and the decisions on those warm-up
    levels are dropped, as the calibration drops those of its settling wait."""
    count = len(LADDER_MV)
    warm_up = [TRIM_MV[0]] * WARM_LEVELS
    sequence = list(LADDER_MV) + list(LADDER_MV[::-1]) + warm_up + list(TRIM_MV)
    found = slicer_run(run, "slicer", sequence, 2 * count)
    return model.slicer_summary(slicer_ladders(found), TRIM_FULL)


def slicer_ladders(found):
    """Threshold brackets of each slicer from its decisions on the slicer run's sequence.

    The warm-up decisions after the trim write are skipped."""
    count = len(LADDER_MV)
    trimmed = 2 * count + WARM_LEVELS
    rows = []
    for slicer, decided in enumerate(found):
        if len(decided) != trimmed + len(TRIM_MV):
            raise BenchError(f"slicer {slicer} made {len(decided)} decisions, "
                             f"{trimmed + len(TRIM_MV)} expected")
        ladders = {"after_zero": (LADDER_MV, decided[:count]),
                   "after_one": (LADDER_MV, decided[count:2 * count][::-1]),
                   "trimmed": (TRIM_MV, decided[trimmed:])}
        row = {}
        for name, (levels, decisions) in ladders.items():
            try:
                row[name] = model.bracket(levels, decisions)
            except model.ModelError as error:
                raise BenchError(f"slicer {slicer}, {name.replace('_', ' ')} ladder: {error}") from None
        rows.append(row)
    return rows


# ------------------------------------------------------------------------------
# Sampling instant
# ------------------------------------------------------------------------------

def deck_text(run, title, body):
    """A deck as runs.spice writes it, with the run's own temperature where it has one."""
    other = f".temp {run['temp']}\n" if run.get("temp") is not None else ""
    return f"* lustrel {title}\n.include {run['header']}\n.include {run['netlist']}\n{body}\n{other}.end\n"


class SpicePipe:
    """ngspice in pipe mode on one deck, so that a transient can pause and resume."""

    def __init__(self, run, name, body):
        self.run, self.name, self.count = run, name, 0
        deck = run["folder"] / f"{name}.sp"
        deck.write_text(deck_text(run, f"{name} at {run['corner']}", body))
        self.path = run["folder"] / f"{name}.log"
        self.log = open(self.path, "w")
        self.child = subprocess.Popen(["ngspice", "-p", deck.name], cwd=run["folder"], text=True,
                                      stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def command(self, *lines):
        """Send lines and return what ngspice printed for them; an error stops the bench."""
        self.count += 1
        marker = f"@@{self.name}_{self.count}"
        self.child.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
        self.child.stdin.flush()
        text = []
        for line in self.child.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            text.append(line)
        else:
            raise BenchError(f"ngspice stopped during {self.name}; see {self.path}")
        text = "".join(text)
        bad = FATAL.search(text)
        if bad:
            raise BenchError(f"ngspice failed on {self.name}: {bad.group(0).strip()}; see {self.path}")
        return text

    def close(self):
        """End ngspice and book its CPU time, or stop it if the bench failed."""
        if self.child.poll() is None:
            try:
                self.child.stdin.write("quit\n")
                self.child.stdin.close()
            except OSError:
                self.child.kill()
        self.log.write(self.child.stdout.read())
        _, status, usage = os.wait4(self.child.pid, 0)
        self.log.close()
        self.run.setdefault("cpu", {})[self.name] = usage.ru_utime + usage.ru_stime
        if os.waitstatus_to_exitcode(status):
            raise BenchError(f"ngspice ended {self.name} with exit code "
                             f"{os.waitstatus_to_exitcode(status)}; see {self.path}")


def pins_points(changes, scale):
    """PWL points of one side of the pins' drive, ramped over INSTANT_RAMP centred on each (time, mV)."""
    points = [(0.0, changes[0][1])]
    for time, level in changes[1:]:
        points += [(time - INSTANT_RAMP / 2, points[-1][1]), (time + INSTANT_RAMP / 2, level)]
    return " ".join(f"{time:.6e} {level * scale * 1e-3:.6f}" for time, level in points)


def drive_scale():
    """Source volts per volt across the pins, each side taking half."""
    return (LINE_R + TERM_R) / TERM_R / 2


def instant_circuit(run, changes):
    """clk_rx and dly_sc at code 0 clock the extracted pair, whose pins see the line through rx_term.

    changes holds (time, mV) of the differential level at the pins. Each wire
    is driven through the line's 50 ohm, and rx_term puts 100 ohm to VTERM on
    each pin, so the pins see 33 ohm per wire, as from the lane's line."""
    vdd = run["vdd"]
    half = CLOCK / 2
    swing, ramp = delayline.SWING, delayline.CLOCK_RAMP
    negative = [(time, -level) for time, level in changes]
    return "\n".join([
        f"vdd_rx vdd_rx 0 {ramped(vdd)}",
        f"vbench vbench 0 {ramped(vdd)}",
        f"vterm vterm 0 {ramped(VTERM)}",
        tie("lo", 0, "vbench"), tie("rstb", 1, "vbench"),

        # forwarded clock into clk_rx, the spine and dly_sc
        f"vclkp clkp vterm PULSE({-swing} {swing} {POWERUP:.4e} {ramp:.4e} {ramp:.4e} {half - ramp:.4e} {CLOCK})",
        f"vclkn clkn vterm PULSE({swing} {-swing} {POWERUP:.4e} {ramp:.4e} {ramp:.4e} {half - ramp:.4e} {CLOCK})",
        "rclkp clkp cp 50",
        "rclkn clkn cn 50",
        "xclkrx cp cn ck ckb vdd_rx 0 clk_rx",
        f"xck_spine  ck  0 cparasitic c={DLY_INPUT * (SLICE_LANES - 1):.4g}",
        f"xckb_spine ckb 0 cparasitic c={DLY_INPUT * (SLICE_LANES - 1):.4g}",
        "xdly ck ckb " + " ".join(["lo"] * delayline.BITS) + " cks cksb vdd_rx 0 dly_sc",

        # line and termination
        f"vinp p_src vterm PWL({pins_points(changes, drive_scale())})",
        f"vinn n_src vterm PWL({pins_points(negative, drive_scale())})",
        f"rinp p_src p {LINE_R}",
        f"rinn n_src n {LINE_R}",
        "xterm p n vterm 0 rx_term",

        # pair with trim and CAL low, and des8's flip-flops on the clocks, as in the skew run
        "xslc p n vterm cks cksb " + " ".join(["lo"] * 10) + " lo d0 d1 vdd_rx 0 rx_slicer",
        des8_clocks(),
        "xdes d0 d1 cks cksb rstb " + " ".join(f"w{bit}" for bit in range(8)) + " ckw vdd_rx 0 des8_clocks",
        ".options klu",
    ])


def instant_pass(grid, now, level, last, cases, steps, lags):
    """Expected edges, level changes and stop time of one pass over the given cases.

    grid holds a recent rising edge of CKS and of CKSB, level is the pins'
    level at now and last the time of the latest change. Each case waits for
    the first edge of its slicer whose previous edge comes LEVEL_LEAD or more
    after the latest change, so that the slicer decided the old level, and
    is stepped steps[i] after that edge less lags[i], the time from the
    source's change to the crossing at the pins and the drift of the edge
    from the grid, as the last pass found them. The pass returns to the
    level of its first case half a period after its last edge."""
    expected, changes = [], []
    for (slicer, old, new), step, lag in zip(cases, steps, lags):
        if level != old:
            last = max(expected[-1] + CLOCK / 2 if expected else now, now + AHEAD)
            changes.append((last, old))
        earliest = max(last + LEVEL_LEAD + CLOCK, now + AHEAD + INSTANT_RAMP / 2 + lag - step)
        edge = grid[slicer] + np.ceil((earliest - grid[slicer]) / CLOCK - 1e-6) * CLOCK
        expected.append(float(edge))
        last = edge + step - lag
        changes.append((last, new))
        level = new
    if level != cases[0][1]:
        level, last = cases[0][1], expected[-1] + CLOCK / 2
        changes.append((last, level))
    return expected, changes, expected[-1] + CLOCK, level, last


def nearest(times, moment, reach, what):
    near = times[np.abs(times - moment) <= reach]
    if not len(near):
        raise BenchError(f"no {what} within {reach * 1e12:.0f} ps of {moment * 1e9:.4f} ns")
    return float(near[np.argmin(np.abs(near - moment))])


def instant_case(wave, case, expected, source, vdd):
    """Step time after the edge and the decision of one case, whose edge and source step were expected.

    The slicer must have decided the old level at its edge one period
    before, which is the history every case states."""
    slicer, old, new = case
    clock, output = (("cks", "d0"), ("cksb", "d1"))[slicer]
    label = f"slicer {slicer}, step {old:+d} to {new:+d} mV"
    edges, directions = eye.crossings(wave["time"], wave[clock], vdd / 2)
    edge = nearest(edges[directions > 0], expected, CLOCK / 4, f"{clock.upper()} rising edge for {label}")
    crossings, directions = eye.crossings(wave["time"], wave["p"] - wave["n"], 0.0)
    cross = nearest(crossings[directions == np.sign(new - old)], source, CROSS_REACH, f"pin crossing for {label}")
    before, after = (np.interp(edge + shift + READ, wave["time"], wave[output]) > vdd / 2
                     for shift in (-CLOCK, 0.0))
    if before != (old > 0):
        raise BenchError(f"{label}: the decision before the step was {int(before)}, not the old level")
    return {"step": cross - edge, "new": bool(after) == (new > 0)}


def instant_bracket(probes):
    """Latest step decided new and earliest decided old, None where no probe has decided so yet.

    probes holds (step after the edge, decided new) of one case. A step
    decided new later than one decided old has no single flip to find."""
    fresh = [step for step, decided in probes if decided]
    stale = [step for step, decided in probes if not decided]
    early = max(fresh) if fresh else None
    late = min(stale) if stale else None
    if early is not None and late is not None and early >= late:
        raise BenchError(f"a step {early * 1e12:.1f} ps after the edge was decided new and one "
                         f"{late * 1e12:.1f} ps after it old")
    return early, late


def next_step(probes, bounds=(INSTANT_EARLY, INSTANT_LATE)):
    """Step to probe next for one case, or None once it is bracketed within INSTANT_TOLERANCE.

    bounds is where the flip is expected, and the first probe is its middle."""
    early, late = instant_bracket(probes)
    if early is not None and late is not None:
        if late - early <= INSTANT_TOLERANCE * (1 + 1e-9):
            return None
        return (early + late) / 2
    low, high = bounds
    if early is None and late is None:
        return (low + high) / 2
    low = low if early is None else early
    high = high if late is None else late
    if high - low <= INSTANT_TOLERANCE * (1 + 1e-9):
        side = "old" if early is None else "new"
        raise BenchError(f"every step from {INSTANT_EARLY * 1e12:.0f} to {INSTANT_LATE * 1e12:.0f} ps "
                         f"after the edge was decided {side}")
    return (low + high) / 2


def instant_of(probes):
    early, late = instant_bracket(probes)
    if early is None or late is None or late - early > INSTANT_TOLERANCE * (1 + 1e-9):
        raise BenchError(f"the instant is not bracketed within {INSTANT_TOLERANCE * 1e12:.0f} ps "
                         f"({early} to {late} s)")
    return (early + late) / 2


def instant_summary(probes):
    """Instant of every case, each slicer's mean over its LINE_STEP cases, and the spread of all its cases."""
    cases = [(*case, instant_of(found)) for case, found in zip(INSTANT_CASES, probes)]
    instants, spread = [], []
    for slicer in range(2):
        own = [instant for number, _, _, instant in cases if number == slicer]
        line = [instant for number, old, _, instant in cases if number == slicer and abs(old) == LINE_STEP]
        instants.append(float(np.mean(line)))
        spread.append(float(max(own) - min(own)))
    return {"cases": cases, "instants": tuple(instants), "spread": tuple(spread)}


def last_edges(wave, vdd):
    """Latest rising edge of CKS and of CKSB."""
    found = []
    for clock in ("cks", "cksb"):
        edges = rising_edges(wave["time"], wave[clock], vdd / 2)
        if not len(edges):
            raise BenchError(f"the instant run has no {clock.upper()} rising edge by "
                             f"{wave['time'][-1] * 1e9:.2f} ns")
        found.append(float(edges[-1]))
    return found


def instant_run(run):
    """Time from each slicer's clock edge to the latest input step that it still decides, by bisection.

    One transient holds every pass. It pauses once clk_rx and dly_sc have
    settled and after each pass, and the steps of the next pass, one for
    each open case, are put on the pins' sources from the decisions so far.
    Every probe is listed in instant_probes.txt, and the whole stimulus is
    written to instant_replay.sp, a batch deck of the same transient."""
    vdd, name = run["vdd"], "instant"
    vectors = ("cks", "cksb", "d0", "d1", "p", "n")
    level, last = INSTANT_CASES[0][1], 0.0
    history = [(0.0, level)]
    probes = [[] for _ in INSTANT_CASES]
    lags = [0.0] * len(INSTANT_CASES)
    record = ["# pass slicer  old  new  aimed_ps  step_ps  new"]
    length = INSTANT_WARM + INSTANT_PASSES * len(INSTANT_CASES) * CASE_SPAN
    pipe = SpicePipe(run, name, instant_circuit(run, history))

    def paused(moment):
        pipe.command(f"wrdata {name}.txt " + " ".join(f"v({vector})" for vector in vectors))
        wave = table(run["folder"] / f"{name}.txt", vectors)
        if wave["time"][-1] < moment:
            raise BenchError(f"the instant run ended at {wave['time'][-1] * 1e9:.3f} ns, "
                             f"before {moment * 1e9:.3f} ns")
        return wave, float(wave["time"][-1])

    try:
        pipe.command("set numdgt=15", f"stop when time > {INSTANT_WARM:.6e}",
                        f"tran {STEP} {length:.6e} 0 {MAX_STEP} uic")
        wave, now = paused(INSTANT_WARM)
        active, expected, steps = [], [], []
        for number in range(INSTANT_PASSES + 1):
            for index, edge, step in zip(active, expected, steps):
                case = INSTANT_CASES[index]
                found = instant_case(wave, case, edge, edge + step - lags[index], vdd)
                lags[index] += found["step"] - step
                probes[index].append((found["step"], found["new"]))
                record.append(f"{number:4d} {case[0]:6d} {case[1]:+4d} {case[2]:+4d} {step * 1e12:9.3f} "
                              f"{found['step'] * 1e12:9.3f} {int(found['new']):4d}")
            (run["folder"] / f"{name}_probes.txt").write_text("\n".join(record) + "\n")

            wanted = {index: next_step(found) for index, found in enumerate(probes)}
            active = [index for index in sorted(wanted) if wanted[index] is not None]
            if not active:
                break
            if number == INSTANT_PASSES:
                raise BenchError(f"the sampling instant was not bracketed within "
                                 f"{INSTANT_TOLERANCE * 1e12:.0f} ps in {INSTANT_PASSES} passes")
            measured = [lags[index] for index in range(len(lags)) if probes[index]]
            for index in active:
                if not probes[index] and measured:
                    lags[index] = float(np.mean(measured))

            steps = [wanted[index] for index in active]
            expected, changes, stop, level, last = instant_pass(
                last_edges(wave, vdd), now, level, last, [INSTANT_CASES[index] for index in active],
                steps, [lags[index] for index in active])
            current = [(0.0, history[-1][1]), *changes]
            history += changes
            negative = [(time, -level) for time, level in current]
            pipe.command(f"alter @vinp[pwl] = [ {pins_points(current, drive_scale())} ]",
                            f"alter @vinn[pwl] = [ {pins_points(negative, drive_scale())} ]",
                            "delete all", f"stop when time > {stop:.6e}", "resume")
            wave, now = paused(stop)
    finally:
        pipe.close()

    replay = "\n".join([instant_circuit(run, history), f".tran {STEP} {now:.6e} 0 {MAX_STEP} uic",
                        ".control", "set numdgt=15", "run",
                        f"wrdata {name}_replay.txt " + " ".join(f"v({vector})" for vector in vectors), ".endc"])
    title = f"{name} at {run['corner']}, every pass in one run"
    (run["folder"] / f"{name}_replay.sp").write_text(deck_text(run, title, replay))
    return instant_summary(probes)


# ------------------------------------------------------------------------------
# All runs at the corner
# ------------------------------------------------------------------------------

def longest_delay(code):
    """Bound of the time from a bench clock edge through clk_rx and dly_sc at a code.

    Each code holds the line for a clock period and this bound, so the bound
    is kept about 0.55 ns above the times at slow_cold (2.65 ns at code 0 and
    3.69 ns at code 64, of which clk_rx takes 0.57 ns)."""
    return DELAY_ZERO + code * DELAY_STEP


def late_delay(code):
    return LATE_ZERO + code * LATE_STEP


def weight_delays(run):
    """Edge delays of code 0 and each single-bit code.

    A code still in the line when the next one was written is measured
    again in a second run with the wider bound, so a slower corner costs one
    more run rather than a failure."""
    try:
        return delayline.edge_delays(run, WEIGHT_CODES, reach=longest_delay)
    except delayline.LateCodes as error:
        found = dict(error.found)
        found.update(delayline.edge_delays(run, error.late, reach=late_delay, name="edges_late"))
        return found


def clock_per_rail(skew, weights, code):
    """Clock path delay per volt of RX rail at a code, s/V.

    The skew run measures clk_rx and dly_sc at code 0. Every dly_sc stage has
    the same relative supply sensitivity to first order, so the dly_sc part is
    scaled by the delay of the code over that of code 0."""
    scale = delayline.fitted_delay(code, weights) / delayline.fitted_delay(0, weights)
    return abs(skew["clk_rx_per_rail"] + skew["dly_per_rail"] * scale)


def measure(run):
    """Every block run at the corner, returned as the model's inputs."""
    # The runs are independent and one ngspice thread each, so they go side
    # by side, the longest (sampling instant, edge delays) first.
    with ThreadPoolExecutor(WORKERS) as pool:
        started = {"instant": pool.submit(instant_run, run),
                   "edges": pool.submit(weight_delays, run), "skew": pool.submit(skew_run, run),
                   "odd": pool.submit(step_run, run, "odd"), "even": pool.submit(step_run, run, "even"),
                   "slicer": pool.submit(slicer_figures, run), "noise": pool.submit(data_noise, run),
                   "clock_rms": pool.submit(clock_noise, run)}
        found = {name: future.result() for name, future in started.items()}
    steps = {parity: found[parity] for parity in ("odd", "even")}
    skew, edges, slicer = found["skew"], found["edges"], found["slicer"]
    noise, clock_rms = found["noise"], found["clock_rms"]

    inputs = model.Inputs(
        grid=GRID, lead=LEAD,
        steps={parity: {name: found[name] for name in STEP_SIDES.values()} for parity, found in steps.items()},
        currents=steps["odd"]["current"],
        eye_per_rail=min(found["eye_per_rail"] for found in steps.values()),
        clock_per_rail=0.0,
        skew=(skew["phase0"], skew["phase1"]),
        instant=found["instant"]["instants"],
        weights=({code: edges[code].cko for code in WEIGHT_CODES},
                 {code: edges[code].ckob for code in WEIGHT_CODES}),
        thresholds=slicer["thresholds"],
        offset=slicer["offset"], trim_step=slicer["trim_step"], resolution=slicer["resolution"],
        noise=noise, jitter=clock_rms / skew["clock_slew"],
    )
    code = model.trained_code(inputs)
    inputs = inputs._replace(clock_per_rail=clock_per_rail(skew, inputs.weights[0], code))
    extra = {"clock_slew_v_per_ns": skew["clock_slew"] * 1e-9, "clock_noise_mv": clock_rms * 1e3,
             "narrowest_pulse_ps": min(edge.pulse for edge in edges.values()) * 1e12,
             "offset_untrimmed_mv": slicer["untrimmed"] * 1e3, "hysteresis_mv": slicer["hysteresis"] * 1e3}
    for slicer_number, old, new, instant in found["instant"]["cases"]:
        sense = "rise" if new > old else "fall"
        extra[f"instant_slicer{slicer_number}_{sense}{abs(new)}_ps"] = instant * 1e12
    for slicer_number, spread in enumerate(found["instant"]["spread"]):
        extra[f"instant_spread_slicer{slicer_number}_ps"] = spread * 1e12
    return inputs, extra
