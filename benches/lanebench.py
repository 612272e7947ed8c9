# ------------------------------------------------------------------------------
# lanebench.py    whole transistor lane at one corner
# ------------------------------------------------------------------------------

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lustrel import blocks, eye, margin, model, prbs, rate  # noqa: E402
from lustrel.runs import (CLOCK, MAX_STEP, STEP, BenchError, bench_main, circular_mean, environment,  # noqa: E402
                          ramped, rising_edges, spice, table, values)

sys.path.insert(0, str(ROOT / "tb"))
import icarus  # noqa: E402

# ------------------------------------------------------------------------------
# Lane settings
# ------------------------------------------------------------------------------

UI          = rate.UI
WORD        = rate.WORD

# The deck starts under uic with its supply ramped from zero, and the clocks
# start one nanosecond after the ramp. The die rails then ring up to about
# 1.64 V and are within 15 mV of their level by the des8 reset release, and
# within their switching noise 8 ns before the compared window, so no longer
# wait is spent on them. The TX reset is released on a rail still ringing by
# about 0.2 V, which the divider run sees alike.
POWERUP     = 2e-9
RESET_TX    = POWERUP + 3.3 * CLOCK   # tx_div reset release, off the CK1G edges
RESET_RX    = POWERUP + 14.3e-9  # des8 reset release, after the clock path settles
EDGE        = 40e-12           # bench source edges, ahead of the kit buffers
VTERM       = 0.70
LANES_TX    = 3                # lanes that load the TX bench rail
LANES_RX    = 1                # lanes that load the RX bench rail
SLICE_LANES = 16

# patterns
VICTIM_SEED      = 0x7F
PATTERN_START    = 59          # first training word sent, so the marker of slot 63 is the fifth
AGGRESSOR_PHASES = (37, 81)    # PRBS7 offsets of the two aggressor lanes
LAUNCH      = 0.8e-9           # RTL launch after the CK250 rising edge, with clock-tree insertion

# compared window
SKIP_WORDS     = 3             # des8 start-up, and the idle line before the first TX word
COMPARED_WORDS = 32            # 256 bits, the fewest whole words over 254
MAX_SHIFT      = 64            # bit offsets searched between sent and received streams
TAIL           = CLOCK / 2     # run past the last CKW edge

# The bench's victim is the middle pair of the bundle, an odd pair with two
# twists between two even ones, so it takes the codes of an odd lane.
VICTIM_LANE  = 1
DRIFT        = {"slow": -40, "slow_cold": 125}   # training temperature of each drift run
SUPPLY       = {"typical": 1.20}                # training supply of each supply run

SOLVER      = ".options klu"

# trainings on the model, the trained code's edges measured between them
TRAIN_PASSES = 3

# The lane deck runs at its 20 ps step limit almost everywhere, and the
# default truncation tolerance rejected one step in eight on top. Twice that
# tolerance keeps the limit, drops nearly every rejection and cuts the CPU by
# an eighth, with clock and data crossings moving by about 1 ps.
LANE_STEPS  = ".options trtol=14"

# loads of blocks that the bench does not instantiate (per instance, from their own benches)
SER8_CLOCK_LOAD = {"ck1g": 10e-15, "ck1gb": 10e-15, "ck500": 6e-15, "ck500b": 6e-15, "ck250": 8e-15, "ck250b": 8e-15}
DLY_INPUT     = 6e-15          # one dly_sc clock input
SLICER_INPUT  = 12e-15         # one rx_slicer data input
CAPTURE_INPUT = 2.5e-15        # D pin of the logic's capture flop, sg13g2_dfrbpq_1
CAPTURE_CLOCK = 2.5e-15        # its clock pin

PARENTS = ("circuits/ser8.sp", "circuits/des8.sp", "circuits/lane_tx.sp", "circuits/clock_tx.sp",
           "circuits/interposer.sp", "circuits/lane_rx.sp", "circuits/clock_rx.sp",
           "channel/bundle.sp", "channel/pair.sp")

WORDS_FILE = "des8_words.hex"


def include(*paths):
    return "\n".join(f".include {ROOT / path}" for path in paths)


# ------------------------------------------------------------------------------
# Bench pieces
# ------------------------------------------------------------------------------

def clocks(vdd):
    """CK1G and CK1GB from two bench sources, each through the same kit buffer chain."""
    # Sine sources, squared by the buffers, set no breakpoints, so the solver
    # takes no short steps after every source corner. They cross mid-rail
    # where a pulse with EDGE ramps started at POWERUP would. Each starts a
    # quarter period earlier at a rail, where it rests through power-up.
    start = POWERUP + EDGE / 2 - CLOCK / 4
    return "\n".join([
        f"Vck1g  ck1g_src vss_tx SIN({vdd / 2} {vdd / 2} {1 / CLOCK:.6g} {start:.6g} 0 -90)",
        f"Vck1gb ck1gb_src vss_tx SIN({vdd / 2} {vdd / 2} {1 / CLOCK:.6g} {start:.6g} 0 90)",
        "Xckbuf0  ck1g_b  ck1g_src  vdd_clk vss_tx sg13g2_buf_4",
        "Xckbuf1  ck1g    ck1g_b    vdd_clk vss_tx sg13g2_buf_16",
        "Xckbbuf0 ck1gb_b ck1gb_src vdd_clk vss_tx sg13g2_buf_4",
        "Xckbbuf1 ck1gb   ck1gb_b   vdd_clk vss_tx sg13g2_buf_16",
        "Vmclk vdd_tx vdd_clk 0",
    ])


def ties(name, level, rail, ground):
    return f"Xtie_{name} {name} {rail} {ground} {'sg13g2_tiehi' if level else 'sg13g2_tielo'}"


def divider(serialisers):
    """The slice's tx_div, reset off the CK1G edges, and the ser8 clock inputs not instantiated."""
    return "\n".join([
        f"Vrst_tx rst_tx_src vss_tx PWL(0 0 {RESET_TX:.4e} 0 {RESET_TX + EDGE:.4e} {{vdd}})",
        "Xrst_tx rstb_tx rst_tx_src vdd_tx vss_tx sg13g2_buf_2",
        "Xdiv ck1g ck1gb rstb_tx ck500 ck500b ck250 ck250b vdd_div vss_tx tx_div",
        "Vmdiv vdd_tx vdd_div 0",
        *(f"Xload_{net} {net} vss_tx cparasitic c={SER8_CLOCK_LOAD[net] * (SLICE_LANES + 1 - serialisers):.4g}"
          for net in SER8_CLOCK_LOAD),
    ])


def lane_tx(name, pins, out_p, out_n, rail_ser, rail_drv):
    return (f"X{name} {' '.join(pins)} ck250 ck250b ck500 ck500b ck1g ck1gb "
            f"{out_p} {out_n} {rail_ser} {rail_drv} vss_tx lane_tx")


def clock_lane_tx():
    return "\n".join([
        "Xclk_tx ck1g ck1gb tcp tcn vdd_clkl vss_tx clock_tx",
        "Vmclkl vdd_tx vdd_clkl 0",
    ])


def interposer():
    """Pads, pairs and far ends; the aggressor pairs end in their terminations and slicer loads."""
    return "\n".join([
        "Xchannel a0p a0n tvp tvn a2p a2n tcp tcn ra0p ra0n rvp rvn ra2p ra2n rcp rcn "
        "vdd_tx vss_tx vdd_rx vss_rx interposer",
        far_end("a0", "ra0p", "ra0n", SLICER_INPUT),
        far_end("a2", "ra2p", "ra2n", SLICER_INPUT),
        f"Vterm_v vterm_v 0 {ramped(VTERM)}",
    ])


def far_end(pair, p, n, load):
    return "\n".join([
        f"Xterm_{pair} {p} {n} vterm_{pair} vss_rx rx_term",
        f"Vterm_{pair} vterm_{pair} 0 {ramped(VTERM)}",
        f"Xslcload_{pair}p {p} vss_rx cparasitic c={load:.4g}",
        f"Xslcload_{pair}n {n} vss_rx cparasitic c={load:.4g}",
    ])


def receive_clock():
    """The clock lane's RX slice and the inputs of fifteen more delay lines."""
    return "\n".join([
        "Xclk_rx rcp rcn vterm_c ck ckb vdd_ckrx vss_rx clock_rx",
        f"Vterm_c vterm_c 0 {ramped(VTERM)}",
        "Vmckrx vdd_rx vdd_ckrx 0",
        f"Xck_others  ck  vss_rx cparasitic c={DLY_INPUT * (SLICE_LANES - 1):.4g}",
        f"Xckb_others ckb vss_rx cparasitic c={DLY_INPUT * (SLICE_LANES - 1):.4g}",
    ])


def code_bits(value, width, name):
    if isinstance(value, bool) or int(value) != value or not 0 <= value < 1 << width:
        raise BenchError(f"{name} must be a whole number from 0 to {(1 << width) - 1}, got {value!r}")
    return [int(value) >> bit & 1 for bit in range(width)]


def lane_rx(code, trim0, trim1, reset):
    """The victim's RX slice with its codes on tie cells and CAL low."""
    levels = code_bits(code, 7, "delay code") + code_bits(trim0, 5, "trim0") + code_bits(trim1, 5, "trim1")
    pins = " ".join("rx_hi" if level else "rx_lo" for level in levels)
    return "\n".join([
        ties("rx_hi", 1, "vdd_rx", "vss_rx"),
        ties("rx_lo", 0, "vdd_rx", "vss_rx"),
        f"Xrx rvp rvn vterm_v ck ckb {pins} rx_lo {reset} "
        "w0 w1 w2 w3 w4 w5 w6 w7 ckw vdd_slc vdd_dly vdd_des vss_rx lane_rx",
        "Vmslc vdd_rx vdd_slc 0",
        "Vmdly vdd_rx vdd_dly 0",
        "Vmdes vdd_rx vdd_des 0",
        *(f"Xword_load{bit} w{bit} vss_rx cparasitic c={CAPTURE_INPUT:.4g}" for bit in range(8)),
        f"Xckw_load ckw vss_rx cparasitic c={8 * CAPTURE_CLOCK:.4g}",
    ])


def word_inputs(name, words, rising, vdd):
    """A lane's ser8 words from bench sources through kit buffers standing for the 16:8 stage."""
    lines = []
    for bit in range(8):
        levels = [word[bit] for word in words]
        lines.append(word_source(f"{name}_d{bit}", f"{name}_s{bit}", levels, rising, vdd))
        lines.append(f"X{name}_buf{bit} {name}_d{bit} {name}_s{bit} vdd_tx vss_tx sg13g2_buf_2")
    return "\n".join(lines), [f"{name}_d{bit}" for bit in range(8)]


def word_source(name, node, levels, rising, vdd):
    """Levels that change a fixed time after each CK250 rising edge, as the RTL launches them."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            when = rising[index] + LAUNCH
            points += [(when, levels[index - 1]), (when + EDGE, levels[index])]
    text = " ".join(f"{time:.6e} {level * vdd:.3f}" for time, level in points)
    return f"V{name} {node} vss_tx PWL({text})"


def common(vdd, serialisers):
    return "\n".join([
        include(*PARENTS),
        f"Vsup vdd_pcb 0 {ramped(vdd)}",
        blocks.die_supply("tx", LANES_TX), blocks.die_supply("rx", LANES_RX),
        clocks(vdd), divider(serialisers),
    ])


# ------------------------------------------------------------------------------
# Block runs at the corner
# ------------------------------------------------------------------------------

def divider_run(run):
    """First CK250 rising edge after the TX reset, from the slice's tx_div on the bench clocks."""
    stop = RESET_TX + 4 * WORD
    body = "\n".join([
        common(run["vdd"], 0),
        SOLVER,
        f".tran {STEP} {stop:.4e} 0 {MAX_STEP} uic",
        ".control",
        "save ck250 vss_tx",
        "run",
        "let div = v(ck250) - v(vss_tx)",
        "linearize div",
        "wrdata divider.txt div",
        ".endc",
    ])
    spice(run, "divider", body)
    wave = table(run["folder"] / "divider.txt", ("div",))
    rising = rising_edges(wave["time"], wave["div"], run["vdd"] / 2)
    rising = rising[rising > RESET_TX]
    if not len(rising):
        raise BenchError("CK250 never rose after the TX reset in the divider run")
    return rising[0]


# ------------------------------------------------------------------------------
# Whole lane
# ------------------------------------------------------------------------------

def window():
    """Start and stop of the compared window, from the des8 reset release."""
    start = RESET_RX + SKIP_WORDS * WORD
    return start, start + COMPARED_WORDS * WORD + TAIL


def lane_streams(count):
    """Serial bits of the victim's training pattern and of both aggressors' PRBS7 phases."""
    victim = prbs.training_bits((8 * count + prbs.WORD_BITS - 1) // prbs.WORD_BITS, PATTERN_START, VICTIM_SEED)
    streams = {"tx": victim[:8 * count]}
    for name, shift in zip(("a0", "a2"), AGGRESSOR_PHASES):
        streams[name] = prbs.prbs7(8 * count + shift, VICTIM_SEED)[shift:]
    return streams


def lane_deck(run, code, trim0, trim1, first):
    """The victim lane with two aggressor lanes, the clock lane and both dies' supply networks."""
    vdd = run["vdd"]
    start, stop = window()
    driven = int(np.ceil((stop - first) / WORD)) + 1
    rising = [first + index * WORD for index in range(driven)]

    # The sent stream runs MAX_SHIFT bits past the simulated words, so that
    # every captured word is compared whatever the lane's latency.
    streams = lane_streams(driven + MAX_SHIFT // 8 + 1)
    lanes = []
    for name, out_p, out_n, rails in (("tx", "tvp", "tvn", ("vdd_ser", "vdd_drv")),
                                      ("a0", "a0p", "a0n", ("vdd_tx", "vdd_tx")),
                                      ("a2", "a2p", "a2n", ("vdd_tx", "vdd_tx"))):
        stream = streams[name]
        words = [stream[8 * index:8 * index + 8] for index in range(driven)]
        sources, pins = word_inputs(name, words, rising, vdd)
        lanes += [sources, lane_tx(name, pins, out_p, out_n, *rails)]

    probes = ["data", "clock", "slicer0", "slicer1", "forwarded", "word", "rail_tx", "rail_rx", "line_p", "line_n",
              *(f"bit{bit}" for bit in range(8))]
    saved = ["rvp", "rvn", "xrx.cks", "xrx.cksb", "rcp", "rcn", "ckw", "vdd_tx", "vss_tx", "vdd_rx", "vss_rx",
             *(f"w{bit}" for bit in range(8)), *(rail for _, _, rail, _, _ in ACCOUNTS),
             *(f"{sense}#branch" for _, sense, _, _, _ in ACCOUNTS), "vterm_v#branch", "vterm_c#branch"]
    body = "\n".join([
        common(vdd, 3),
        *lanes,
        "Vmser vdd_tx vdd_ser 0",
        "Vmdrv vdd_tx vdd_drv 0",
        clock_lane_tx(),

        interposer(),

        receive_clock(),
        f"Vrst_rx rst_rx_src vss_rx PWL(0 0 {RESET_RX:.4e} 0 {RESET_RX + EDGE:.4e} {{vdd}})",
        "Xrst_rx rstb_rx rst_rx_src vdd_rx vss_rx sg13g2_buf_2",
        lane_rx(code, trim0, trim1, "rstb_rx"),

        SOLVER,
        LANE_STEPS,
        f".tran {STEP} {stop:.4e} 0 {MAX_STEP} uic",
        ".control",
        "save " + " ".join(dict.fromkeys(saved)),
        "run",
        *energy_measures(run, start, stop),
        "let data = v(rvp) - v(rvn)",
        "let clock = v(xrx.cks) - v(xrx.cksb)",
        "let slicer0 = v(xrx.cks) - v(vss_rx)",
        "let slicer1 = v(xrx.cksb) - v(vss_rx)",
        "let forwarded = v(rcp) - v(rcn)",
        "let word = v(ckw) - v(vss_rx)",
        "let rail_tx = v(vdd_tx) - v(vss_tx)",
        "let rail_rx = v(vdd_rx) - v(vss_rx)",
        *(f"let bit{bit} = v(w{bit}) - v(vss_rx)" for bit in range(8)),
        "let line_p = v(rvp) - v(vss_rx)",
        "let line_n = v(rvn) - v(vss_rx)",
        "linearize " + " ".join(probes),
        "wrdata lane.txt " + " ".join(probes),
        ".endc",
    ])
    return body, streams, probes


# supply currents charged to the lane, as (sense source, rail node, die ground, share)
ACCOUNTS = (
    ("ser8",      "vmser",  "vdd_ser",  "vss_tx", 1.0),
    ("tx_drv",    "vmdrv",  "vdd_drv",  "vss_tx", 1.0),
    ("rx_slicer", "vmslc",  "vdd_slc",  "vss_rx", 1.0),
    ("des8",      "vmdes",  "vdd_des",  "vss_rx", 1.0),
    ("dly_sc",    "vmdly",  "vdd_dly",  "vss_rx", 1.0),
    ("clock_tx",  "vmclkl", "vdd_clkl", "vss_tx", 1 / SLICE_LANES),
    ("tx_div",    "vmdiv",  "vdd_div",  "vss_tx", 1 / SLICE_LANES),
    ("clk_rx",    "vmckrx", "vdd_ckrx", "vss_rx", 1 / SLICE_LANES),
)


def energy_measures(run, start, stop):
    """Energy of each account over the window; VTERM is charged at VDD for the current it sources."""
    lines = []
    for name, sense, rail, ground, _ in ACCOUNTS:
        lines += [f"let p_{name} = (v({rail}) - v({ground})) * i({sense})",
                  f"meas tran e_{name} integ p_{name} from={start:.6e} to={stop:.6e}"]
    for pair in ("v", "c"):
        lines += [f"let s_{pair} = {run['vdd']} * (abs(i(vterm_{pair})) - i(vterm_{pair})) / 2",
                  f"meas tran e_vterm_{pair} integ s_{pair} from={start:.6e} to={stop:.6e}"]
    return lines


def energy(found, bits):
    """pJ per bit of the lane: its own blocks, one sixteenth of the clock lane, and VTERM."""
    if bits <= 0:
        raise BenchError(f"the energy window holds {bits} bits")
    parts = {}
    for name, _, _, _, share in ACCOUNTS:
        key = f"e_{name}"
        if key not in found:
            raise BenchError(f"the lane run printed no {key}")
        parts[name] = found[key] * share / bits * 1e12
    for pair, share in (("v", 1.0), ("c", 1 / SLICE_LANES)):
        key = f"e_vterm_{pair}"
        if key not in found:
            raise BenchError(f"the lane run printed no {key}")
        parts[f"vterm_{pair}"] = found[key] * share / bits * 1e12
    return parts


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def received_words(wave, vdd, start=RESET_RX + SKIP_WORDS * WORD):
    """des8 words sampled on the rising edge of CKW, as the RTL captures them, after start-up."""
    edges = rising_edges(wave["time"], wave["word"], vdd / 2)
    edges = edges[edges > start]
    if len(edges) < 2:
        raise BenchError(f"CKW gave {len(edges)} rising edges after des8 reset")
    words = []
    for time in edges:
        word = 0
        for bit in range(8):
            if np.interp(time, wave["time"], wave[f"bit{bit}"]) > vdd / 2:
                word |= 1 << bit
        words.append(word)
    return words


def write_words(path, words):
    path.write_text("".join(f"{word:02x}\n" for word in words))


def compare(received, sent):
    """Errors of the received stream against the sent one at the best shift; a flipped lane errs on every bit."""
    shift, inverted, errors, compared = prbs.align(received, sent, MAX_SHIFT)
    if inverted:
        errors = compared
    return shift, errors, compared


def sampling_phase(wave):
    """Transistor sampling instant after the data crossing, folded into one UI."""
    late = wave["time"] > wave["time"][-1] - 120 * UI
    data_times, _ = eye.crossings(wave["time"][late], wave["data"][late], 0.0)
    samples, _ = eye.crossings(wave["time"][late], wave["clock"][late], 0.0)
    if len(data_times) < 8 or len(samples) < 8:
        raise BenchError("too few data or clock crossings to find the sampling phase")
    offsets = []
    for time in samples:
        before = data_times[data_times < time]
        if len(before):
            offsets.append(time - before[-1])
    return circular_mean(offsets, UI)


def slicer_phase(wave, name, vdd):
    """Rising edges of one slicer's own clock after the data crossing before each, folded into one UI."""
    late = wave["time"] > wave["time"][-1] - 120 * UI
    data_times, _ = eye.crossings(wave["time"][late], wave["data"][late], 0.0)
    edges = rising_edges(wave["time"][late], wave[name][late], vdd / 2)
    offsets = [time - data_times[data_times < time][-1] for time in edges if (data_times < time).any()]
    if len(data_times) < 8 or len(offsets) < 4:
        raise BenchError(f"too few data crossings or {name} edges to find that slicer's phase")
    return circular_mean(offsets, UI)


def run_lane(run, code, trim0, trim1, first):
    """The transistor lane at one delay code and two slicer trims, CAL low.

    first is the first CK250 rising edge after the TX reset, from the skew run.
    """
    vdd = run["vdd"]
    start, stop = window()
    body, streams, probes = lane_deck(run, code, trim0, trim1, first)
    sent = streams["tx"]
    found = values(spice(run, "lane", body))
    wave = table(run["folder"] / "lane.txt", probes)

    words = received_words(wave, vdd, start)
    write_words(run["folder"] / WORDS_FILE, words)
    shift, errors, compared = compare(prbs.words_to_bits(words), sent)

    phase = sampling_phase(wave)
    inside = wave["time"] > start
    first_bit = eye.crossings(wave["time"][inside], wave["data"][inside], 0.0)[0][0]
    count = int((stop - first_bit) // UI) - 1
    opening = eye.measure_eye(wave["time"], wave["data"], UI, first_bit, count)
    end = wave["time"][-1]
    simulated = (stop - RESET_TX) / UI

    figures = {
        "errors":               errors,
        "bits":                 compared,
        "bit_shift":            shift,
        "energy":               energy(found, (stop - start) / UI),
        "clock_mvpp":           eye.peak_to_peak(wave["time"], wave["forwarded"], end - 40 * CLOCK, end) * 1e3,
        "eye_height_mv":        opening.height * 1e3,
        "eye_width_ps":         opening.width * 1e12,
        "eye_height_sample_mv": eye.eye_at(wave["time"], wave["data"], UI, phase, first_bit, count) * 1e3,
        "sampling_phase_ps":    phase * 1e12,
        "slicer_phase_ps":      [slicer_phase(wave, f"slicer{slicer}", vdd) * 1e12 for slicer in range(2)],
        "rail_tx_mvpp":         eye.peak_to_peak(wave["time"], wave["rail_tx"], start, end) * 1e3,
        "rail_rx_mvpp":         eye.peak_to_peak(wave["time"], wave["rail_rx"], start, end) * 1e3,
        "cpu_s_per_bit":        run["cpu"]["lane"] / simulated,
    }
    np.savez_compressed(run["folder"] / "eye.npz", time=wave["time"], data=wave["data"], ui=UI,
                        first=first_bit, phase=phase)
    figures["window"] = (first_bit, count)
    margin.record(run["folder"] / margin.RECORDING, wave, sent, first_bit, count,
                  [value * 1e-12 for value in figures["slicer_phase_ps"]], (trim0, trim1), vdd)
    return figures, wave, streams


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"    * {unit}" if unit else ""))


def train_once(run, inputs, name):
    """Codes of the victim lane, found by lustrel_rx in Icarus on the model's lane table of this corner."""
    path = run["folder"] / f"{name}.txt"
    model.lane_table(inputs, path, f"the peak-distortion model at the {run['corner']} corner, "
                                   "from the block runs of this lane bench run")
    try:
        trained = icarus.train(path, run["folder"] / name)
    except icarus.IcarusError as error:
        raise BenchError(f"training in Icarus failed: {error}") from None
    lane = trained["lanes"][VICTIM_LANE]
    if lane["fail"]:
        raise BenchError(f"lane {VICTIM_LANE} did not train on the model (fail {lane['fail']})")
    return lane, trained["trained"]


def train(run, inputs, measure=None):
    """Codes trained on the model, with the clock edge at the trained code measured whole.

    The model places each code's edge by the fitted delay of dly_sc from
    the skew run at code 0 on ideal rails. After each training the trained
    code's edges are measured in the placed run, with both dies on their bump
    networks, the model is moved onto them and training runs again, until
    the code trained was one already measured, or TRAIN_PASSES trainings are
    done. Returns the lane's codes, the lanes trained, the model's inputs
    with the measured edges, and the code of every pass."""
    measure = measure or placed
    codes = []
    for attempt in range(TRAIN_PASSES):
        lane, trained = train_once(run, inputs, "lanes" if not attempt else f"lanes_pass{attempt + 1}")
        codes.append(lane["code"])
        if lane["code"] in inputs.measured[0] or attempt == TRAIN_PASSES - 1:
            break
        edges = measure(run, lane["code"])
        inputs = inputs._replace(measured=tuple({**inputs.measured[slicer], lane["code"]: edges[slicer]}
                                                for slicer in range(2)))
    return lane, trained, inputs, codes


def placed(run, code):
    edges, rail = blocks.placed_edges(run, code)
    report(f"placed_rail_rx_code{code:03d}_v", rail, "V, RX die rail in the placed run")
    return edges


def frame(run):
    """Slip and errors of the transistor des8 words after lustrel_rx frames them on the marker."""
    try:
        return icarus.frame(run["folder"] / WORDS_FILE, run["folder"] / "frame")
    except icarus.IcarusError as error:
        raise BenchError(f"framing in Icarus failed: {error}") from None


def model_against_lane(inputs, wave, streams, figures):
    """Model and transistor eye heights where each slicer samples, same bits, same measure.

    The slicer decides its measured sampling instant after its clock edge,
    and training now sets that instant, not the edge, near the eye centre,
    so the edge itself can sit at a data crossing."""
    first_bit, count = figures["window"]
    rows = []
    for slicer in range(2):
        phase = (figures["slicer_phase_ps"][slicer] * 1e-12 + inputs.instant[slicer]) % UI
        lane = eye.eye_at(wave["time"], wave["data"], UI, phase, first_bit, count)
        predicted = model.sequence_eye(inputs, "odd", phase, streams["tx"],
                                       {"left": streams["a0"], "right": streams["a2"]})
        magnitude, signed = model.model_error(predicted, lane)
        rows.append({"lane": lane, "model": predicted, "error": magnitude, "signed": signed})
    return rows


def cpu_total():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + icarus.cpu_seconds()


def main(drift=False, supply=False):
    run = environment()

    # Drift runs train at the other temperature extreme of the same process
    # and supply, and run the lane at the corner's own.
    trained_at = run
    if drift:
        if run["corner"] not in DRIFT:
            raise BenchError(f"no drift run is set for {run['corner']}, only for {', '.join(DRIFT)}")
        trained_at = {**run, "temp": DRIFT[run["corner"]]}
        report("trained_temperature_c", DRIFT[run["corner"]])

    # Supply runs train at the corner's own supply and run the lane at the
    # supply that signoff sim --at vdd gives, at the same process and temperature.
    if supply:
        if run["corner"] not in SUPPLY:
            raise BenchError(f"no supply run is set for {run['corner']}, only for {', '.join(SUPPLY)}")
        trained_at = {**run, "vdd": SUPPLY[run["corner"]]}
        report("trained_vdd_v", SUPPLY[run["corner"]], "V, block runs and training")
        report("lane_vdd_v", run["vdd"], "V, lane deck and margin decks")

    inputs, _ = blocks.measure(trained_at)
    summed = model.edge_phases(inputs)
    lane, trained, inputs, passes = train(trained_at, inputs)
    first = divider_run(run)
    figures, wave, streams = run_lane(run, lane["code"], lane["trim0"], lane["trim1"], first)

    report("errors", figures["errors"], "bits")
    report("bits", figures["bits"], "bits")

    # Framing and the model comparison fail on a lane whose words or eye are
    # lost, so each failure is printed and held back until the other figures
    # and the margin decks are printed, and the bench then stops with the first.
    held = []
    framed = compared = None
    try:
        framed = frame(run)
    except BenchError as error:
        held.append(error)
        print(f"lane: {error}", file=sys.stderr)
    try:
        compared = model_against_lane(inputs, wave, streams, figures)
    except model.ModelError as error:
        held.append(error)
        print(f"lane: {error}", file=sys.stderr)
    phases = model.code_phases(inputs)

    parts = figures["energy"]
    report("energy_pj_per_bit", sum(parts.values()), "pJ/bit")
    for name, value in parts.items():
        report(f"energy_{name}_pj", value, "pJ/bit")
    if compared:
        worst = max(compared, key=lambda row: row["error"])
        report("model_error_pct", worst["error"], "% magnitude, worse slicer")
        report("model_error_signed_pct", worst["signed"], "% model above the transistors when positive")
    width = model.sequence_width(inputs, "odd", streams["tx"], {"left": streams["a0"], "right": streams["a2"]})
    report("eye_width_model_ps", width * 1e12, "ps, model, same bits and measure as eye_width_ps")
    report("width_error_pct", model.model_error(width * 1e12, figures["eye_width_ps"], "eye width")[1],
           "% model wider than the transistors when positive")
    for slicer in range(2):
        if compared:
            report(f"eye_lane_slicer{slicer}_mv", compared[slicer]["lane"] * 1e3,
                   "mV, transistors, at that slicer's edge plus its instant")
            report(f"eye_model_slicer{slicer}_mv", compared[slicer]["model"] * 1e3, "mV, model, same bits and phase")
        report(f"phase_lane_slicer{slicer}_ps", figures["slicer_phase_ps"][slicer], "ps after the data crossing")
        report(f"phase_model_slicer{slicer}_ps", model.edge_phases(inputs)[slicer][lane["code"]] * 1e12,
               "ps, model's clock edge at the code")
        report(f"phase_summed_slicer{slicer}_ps", summed[slicer][lane["code"]] * 1e12,
               "ps, the same from the skew run and the fitted delay alone")
        report(f"instant_model_slicer{slicer}_ps", phases[slicer][lane["code"]] * 1e12,
               "ps, model's sampling instant at the code")
    report("delay_code", lane["code"], "trained by lustrel_rx on the model")
    report("trim0", lane["trim0"])
    report("trim1", lane["trim1"])
    report("lanes_trained", trained, "of 16 on the model")
    for attempt, code in enumerate(passes):
        report(f"code_pass{attempt + 1}", code, "trained, its edges measured in the placed run before the next pass")
    if framed:
        report("slip", framed["slip"], "bit slip found by lustrel_rx on the transistor words")
        report("framed_words", framed["words_checked"], "16-bit words checked after framing")
        report("framed_errors", framed["errors"], "word errors after framing")
    report("clock_mvpp", figures["clock_mvpp"], "mV differential at clk_rx")
    report("eye_height_mv", figures["eye_height_mv"], "mV at the best phase")
    report("eye_width_ps", figures["eye_width_ps"], "ps")
    report("eye_height_sample_mv", figures["eye_height_sample_mv"], "mV at the CKS-CKSB crossing")
    report("bit_shift", figures["bit_shift"], "bits between the sent and received streams")
    report("rail_tx_mvpp", figures["rail_tx_mvpp"], "mV, three TX lanes with their ser8s")
    report("rail_rx_mvpp", figures["rail_rx_mvpp"])
    report("cpu_s", cpu_total(), "s, every simulation of the bench and its own Python")
    report("cpu_s_per_bit", figures["cpu_s_per_bit"], "s per simulated bit of the lane deck")

    # The margin decks run after every other figure is printed, so those stand
    # in the log when an edge of a span is not reached and the bench fails.
    sys.stdout.flush()
    print_margin(run, margin.measure(run), [phases[slicer][lane["code"]] for slicer in range(2)], inputs.instant)
    if held:
        raise BenchError(str(held[0]))


def print_margin(run, measured, model_phases, instants):
    """Margins of each slicer's trained phase inside its error-free span, and the model's phase against the lane.

    The model's sampling phase at the trained code is held against two
    phases of the lane, each its own clock edge measured on transistors plus
    the sampling instant: the trained edge itself, and the centre of the
    error-free span of edges. The instant drops out of the first, which
    leaves the model's clock edge against the lane's own, and out of the
    second, which leaves the model's edge against the span centre. The worse
    of the two on the worse slicer is the figure. The centring error, the
    trained edge against the span centre, is the lane's own.
    """
    spans, cpu = measured
    if len(spans) != len(model_phases) or len(spans) != len(instants):
        raise BenchError("a span, a model phase and an instant are needed for every slicer")
    worst = None
    for slicer, (found, phase, instant) in enumerate(zip(spans, model_phases, instants)):
        own = found.trained + instant
        centre = found.centre + instant
        report(f"margin_left_slicer{slicer}_ps", found.margin_left * 1e12,
               "ps from the trained clock edge down to its span's edge, extracted pair")
        report(f"margin_right_slicer{slicer}_ps", found.margin_right * 1e12, "ps up to the other edge")
        report(f"span_centre_slicer{slicer}_ps", centre * 1e12,
               "ps after the data crossing, span centre plus the model's sampling instant")
        report(f"span_own_slicer{slicer}_ps", own * 1e12,
               "ps after the data crossing, the lane's own edge plus the model's sampling instant")
        report(f"span_model_slicer{slicer}_ps", phase * 1e12, "ps, model's sampling phase at the trained code")
        against_own = margin.phase_error(phase, own)
        against_centre = margin.phase_error(phase, centre)
        centring = margin.phase_error(own, centre)
        report(f"model_against_own_slicer{slicer}_ps", against_own[1] * 1e12,
               "ps, model later than the lane's own phase when positive")
        report(f"model_against_centre_slicer{slicer}_ps", against_centre[1] * 1e12,
               "ps, model later than the span centre when positive")
        report(f"centring_error_slicer{slicer}_ps", centring[1] * 1e12,
               "ps, the lane's trained edge later than its span centre when positive")
        for pair in (against_own, against_centre):
            if worst is None or pair[0] > worst[0]:
                worst = pair
    report("model_phase_error_ps", worst[0] * 1e12,
           "ps magnitude, worse slicer, model against the lane's own phase or its span centre, the worse")
    report("model_phase_error_signed_ps", worst[1] * 1e12, "ps, model later when positive")
    report("margin_cpu_s", cpu, "s, the margin decks")


if __name__ == "__main__":
    bench_main("lane", main)
