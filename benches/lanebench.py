# ------------------------------------------------------------------------------
# lanebench.py    whole transistor lane at one corner
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lustrel import eye, prbs  # noqa: E402
from lustrel.runs import (CLOCK, MAX_STEP, STEP, BenchError, bench_main, circular_mean, clock_delay,  # noqa: E402
                          environment, rising_edges, spice, table, values)

# ------------------------------------------------------------------------------
# Lane settings
# ------------------------------------------------------------------------------

UI          = 500e-12          # 2 Gb/s
BITS        = 400              # simulated serial bits after the first word
RESET_TX    = 3.3e-9           # tx_div reset release, off the CK1G edges
RESET_RX    = 14.3e-9          # des8 reset release, after the clock path settles
EDGE        = 40e-12           # bench source edges, ahead of the kit buffers
VTERM       = 0.70
AGGRESSOR_PHASES = (37, 81)    # PRBS7 offsets of the two aggressor lanes
LANES_TX    = 3                # lanes that load the TX bench rail
LANES_RX    = 1                # lanes that load the RX bench rail
SLICE_LANES = 16

# bump network of one slice, per supply path
BUMP_R      = 0.11
BUMP_L      = 0.21e-9
DECAP       = 1.6e-12 * 1000
DECAP_UNIT  = 0.633e-12        # sg13_lv_nmos 10 um x 5 um in inversion, typical

VICTIM_SEED = 0x7F
LEAD_WORDS  = 4                # words sent ahead of the compared ones
LAUNCH      = 0.8e-9           # RTL launch after the CK250 rising edge, with clock-tree insertion
SKIP_WORDS  = 2                # des8 words dropped after its reset
MAX_SHIFT   = 64               # bit offsets searched between sent and received streams
SKEW_STOP   = 30e-9
SLOPE_CODES = 8                # codes between the two runs that give the mean step
NEWTON_STEPS = 4

# The operating point of the whole lane does not converge at slow_cold without
# a path to ground on every node, so each node gets 1 Tohm (1 pA per volt).
SOLVER      = ".options klu rshunt=1e12"

# loads of blocks that the bench does not instantiate (per instance, from their own benches)
SER8_CLOCK_LOAD = {"ck1g": 10e-15, "ck1gb": 10e-15, "ck500": 6e-15, "ck500b": 6e-15, "ck250": 8e-15, "ck250b": 8e-15}
DLY_INPUT    = 6e-15           # one dly_sc clock input
SLICER_INPUT = 12e-15          # one rx_slicer data input
CAPTURE_INPUT = 2.5e-15        # D pin of the logic's capture flop, sg13g2_dfrbpq_1
CAPTURE_CLOCK = 2.5e-15        # its clock pin


def include(*paths):
    return "\n".join(f".include {ROOT / path}" for path in paths)


# ------------------------------------------------------------------------------
# Bench pieces
# ------------------------------------------------------------------------------

def decap(name, plus, minus, farads):
    count = max(1, round(farads / DECAP_UNIT))
    return (f"X{name} {minus} {plus} {minus} {minus} sg13_lv_nmos w=10u l=5u "
            f"ad=3.4p as=3.4p pd=20.68u ps=20.68u m={count}")


def supply(die, lanes):
    """Bump R-L on both supply paths and on-die MOS decap, scaled to the lanes on that die."""
    scale = SLICE_LANES / lanes
    return "\n".join([
        f"R{die}p  vdd_pcb {die}_vdd_l {BUMP_R * scale:.4g}",
        f"L{die}p  {die}_vdd_l vdd_{die} {BUMP_L * scale:.4g}",
        f"R{die}n  0 {die}_vss_l {BUMP_R * scale:.4g}",
        f"L{die}n  {die}_vss_l vss_{die} {BUMP_L * scale:.4g}",
        decap(f"dcap_{die}", f"vdd_{die}", f"vss_{die}", DECAP / scale),
    ])


def clocks(vdd):
    """CK1G and CK1GB from two bench sources, each through the same kit buffer chain."""
    half = CLOCK / 2
    return "\n".join([
        f"Vck1g  ck1g_src vss_tx PULSE(0 {vdd} 0 {EDGE} {EDGE} {half - EDGE} {CLOCK})",
        f"Vck1gb ck1gb_src vss_tx PULSE({vdd} 0 0 {EDGE} {EDGE} {half - EDGE} {CLOCK})",
        "Xckbuf0  ck1g_b  ck1g_src  vdd_clk vss_tx sg13g2_buf_4",
        "Xckbuf1  ck1g    ck1g_b    vdd_clk vss_tx sg13g2_buf_16",
        "Xckbbuf0 ck1gb_b ck1gb_src vdd_clk vss_tx sg13g2_buf_4",
        "Xckbbuf1 ck1gb   ck1gb_b   vdd_clk vss_tx sg13g2_buf_16",
        "Vmclk vdd_tx vdd_clk 0",
    ])



def ties(name, level, rail, ground):
    return f"Xtie_{name} {name} {rail} {ground} {'sg13g2_tiehi' if level else 'sg13g2_tielo'}"


def divider():
    """The slice's tx_div, with its reset released off the CK1G edges, and the other ser8 clock loads."""
    return "\n".join([
        f"Vrst_tx rst_tx_src vss_tx PWL(0 0 {RESET_TX:.4e} 0 {RESET_TX + EDGE:.4e} {{vdd}})",
        "Xrst_tx rstb_tx rst_tx_src vdd_tx vss_tx sg13g2_buf_2",
        "Xdiv ck1g ck1gb rstb_tx ck500 ck500b ck250 ck250b vdd_div vss_tx tx_div",
        "Vmdiv vdd_tx vdd_div 0",
        *(f"Xload_{net} {net} vss_tx cparasitic c={SER8_CLOCK_LOAD[net] * (SLICE_LANES + 1 - LANES_TX):.4g}"
          for net in SER8_CLOCK_LOAD),
    ])


def pattern_ser8(name, out_p, out_n, rail):
    """A ser8 with words of 1010, so that its final mux passes CK1G, and its driver."""
    pins = " ".join(f"{name}_one" if bit % 2 == 0 else f"{name}_zero" for bit in range(8))
    return "\n".join([
        ties(f"{name}_one", 1, rail, "vss_tx"),
        ties(f"{name}_zero", 0, rail, "vss_tx"),
        f"X{name} {pins} ck250 ck250b ck500 ck500b ck1g ck1gb {name}_y {name}_yb {rail} vss_tx ser8",
        f"X{name}_drv {name}_y {name}_yb {out_p} {out_n} {rail} vss_tx tx_drv",
    ])


def clock_lane_tx():
    """The clock lane's final mux pair, fed 1 and 0 so that it passes CK1G, and its driver."""
    return "\n".join([
        ties("clk_hi", 1, "vdd_clkl", "vss_tx"),
        ties("clk_lo", 0, "vdd_clkl", "vss_tx"),
        "Xclk_mux  clk_hi clk_lo ck1g ck1gb clk_d  vdd_clkl vss_tx ser_mux",
        "Xclk_muxb clk_lo clk_hi ck1g ck1gb clk_db vdd_clkl vss_tx ser_mux",
        "Xclk_drv clk_d clk_db tcp tcn vdd_clkl vss_tx tx_drv",
        "Vmclkl vdd_tx vdd_clkl 0",
    ])


def interposer():
    """Pads at both ends, the three-pair bundle and the clock pair, and the RX terminations."""
    return "\n".join([
        pads(["a0p", "a0n", "tvp", "tvn", "a2p", "a2n", "tcp", "tcn"], "tx"),
        "Xbundle a0p a0n tvp tvn a2p a2n ra0p ra0n rvp rvn ra2p ra2n bundle",
        "Xpair tcp tcn rcp rcn pair",
        pads(["ra0p", "ra0n", "rvp", "rvn", "ra2p", "ra2n", "rcp", "rcn"], "rx"),
        far_end("a0", "ra0p", "ra0n", SLICER_INPUT), far_end("a2", "ra2p", "ra2n", SLICER_INPUT),
        "Xterm_v rvp rvn vterm_v vss_rx rx_term",
        f"Vterm_v vterm_v 0 {VTERM}",
    ])


def pads(nodes, die):
    return "\n".join(f"Xpad_{node} {node} vdd_{die} vss_{die} pad_esd" for node in nodes)


def receive_clock(code):
    """Clock pair termination, clk_rx, the lane's delay line and the load of fifteen more lines."""
    return "\n".join([
        "Xterm_c rcp rcn vterm_c vss_rx rx_term",
        f"Vterm_c vterm_c 0 {VTERM}",
        "Xclkrx rcp rcn ck ckb vdd_ckrx vss_rx clk_rx",
        "Vmckrx vdd_rx vdd_ckrx 0",
        f"Xck_others  ck  vss_rx cparasitic c={DLY_INPUT * (SLICE_LANES - 1):.4g}",
        f"Xckb_others ckb vss_rx cparasitic c={DLY_INPUT * (SLICE_LANES - 1):.4g}",
        ties("code_hi", 1, "vdd_dly", "vss_rx"), ties("code_lo", 0, "vdd_dly", "vss_rx"),
        "Xdly ck ckb " + " ".join("code_hi" if code >> bit & 1 else "code_lo" for bit in range(7))
        + " cks cksb vdd_dly vss_rx dly_sc",
        "Vmdly vdd_rx vdd_dly 0",
    ])


def slicer(p, n):
    """The victim's slicer pair with no trim and CAL low, as an uncalibrated lane runs."""
    return "\n".join([
        ties("slc_lo", 0, "vdd_slc", "vss_rx"),
        f"Xslc {p} {n} vterm_v cks cksb {' '.join(['slc_lo'] * 10)} slc_lo d0 d1 vdd_slc vss_rx rx_slicer",
        "Vmslc vdd_rx vdd_slc 0",
    ])


def far_end(pair, p, n, load):
    """Termination of an aggressor pair, with a load standing for its slicer."""
    return "\n".join([
        f"Xterm_{pair} {p} {n} vterm_{pair} vss_rx rx_term",
        f"Vterm_{pair} vterm_{pair} 0 {VTERM}",
        f"Xslcload_{pair}p {p} vss_rx cparasitic c={load:.4g}",
        f"Xslcload_{pair}n {n} vss_rx cparasitic c={load:.4g}",
    ])


def serialiser(name, words, rising, vdd, rail):
    """One ser8, fed its words from bench sources through kit buffers standing for the 16:8 stage."""
    lines = []
    for bit in range(8):
        levels = [word[bit] for word in words]
        lines.append(word_source(f"{name}_d{bit}", f"{name}_s{bit}", levels, rising, vdd))
        lines.append(f"X{name}_buf{bit} {name}_d{bit} {name}_s{bit} vdd_tx vss_tx sg13g2_buf_2")
    pins = " ".join(f"{name}_d{bit}" for bit in range(8))
    lines.append(f"X{name} {pins} ck250 ck250b ck500 ck500b ck1g ck1gb {name}_y {name}_yb {rail} vss_tx ser8")
    return "\n".join(lines)


def aggressor(name, bits, start, vdd):
    """An aggressor lane's tx_drv, fed its serial PRBS7 phase through kit buffers at 2 Gb/s."""
    inverse = [1 - bit for bit in bits]
    return "\n".join([
        serial_source(f"{name}_s", f"{name}_src", bits, start, vdd),
        serial_source(f"{name}_sb", f"{name}_srcb", inverse, start, vdd),
        f"X{name}_buf  {name}_d  {name}_src  vdd_tx vss_tx sg13g2_buf_4",
        f"X{name}_bufb {name}_db {name}_srcb vdd_tx vss_tx sg13g2_buf_4",
        f"X{name}_drv {name}_d {name}_db {name}p {name}n vdd_tx vss_tx tx_drv",
    ])


def serial_source(name, node, bits, start, vdd):
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            when = start + index * UI
            points += [(when, bits[index - 1]), (when + EDGE, bits[index])]
    text = " ".join(f"{time:.6e} {level * vdd:.3f}" for time, level in points)
    return f"V{name} {node} vss_tx PWL({text})"


def word_source(name, node, levels, rising, vdd):
    """Levels that change a fixed time after each CK250 rising edge, as the RTL launches them."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            when = rising[index] + LAUNCH
            points += [(when, levels[index - 1]), (when + EDGE, levels[index])]
    text = " ".join(f"{time:.6e} {level * vdd:.3f}" for time, level in points)
    return f"V{name} {node} vss_tx PWL({text})"


# ------------------------------------------------------------------------------
# Block runs at the corner
# ------------------------------------------------------------------------------

def sampling_code(run, phase):
    """The lowest code that centres the sample in the eye, found by Newton steps on measured delays."""
    measured = {0: clock_delay(run, 0)[0], SLOPE_CODES: clock_delay(run, SLOPE_CODES)[0]}
    step = ((measured[SLOPE_CODES] - measured[0]) % CLOCK) / SLOPE_CODES
    if step <= 0:
        raise BenchError(f"the delay line did not lengthen between codes 0 and {SLOPE_CODES}")

    def error(code):
        if code not in measured:
            measured[code] = clock_delay(run, code)[0]
        return (phase + measured[code] - measured[0]) % UI - UI / 2

    code = int(round(((UI / 2 - phase) % UI) / step))
    for _ in range(NEWTON_STEPS):
        code = min(127, max(0, code))
        move = int(round(-error(code) / step))
        if move == 0:
            break
        code += move
    code = min(127, max(0, code))
    candidates = [candidate for candidate in (code - 1, code, code + 1) if 0 <= candidate <= 127]
    best = min(candidates, key=lambda candidate: (abs(error(candidate)), candidate))
    return best, (phase + measured[best] - measured[0]) % UI, step


def skew_run(run):
    """Clock and data through the same final mux and driver, CK1G on both, to the slicer and to CKS."""
    vdd = run["vdd"]
    body = "\n".join([
        include("circuits/ser8.sp", "circuits/des8.sp", "channel/bundle.sp", "channel/pair.sp"),
        "Vsup vdd_pcb 0 {vdd}",
        supply("tx", LANES_TX), supply("rx", LANES_RX),
        clocks(vdd), divider(),
        pattern_ser8("dat", "tvp", "tvn", "vdd_tx"),
        ties("agg_hi", 1, "vdd_tx", "vss_tx"), ties("agg_lo", 0, "vdd_tx", "vss_tx"),
        "Xagg0_drv agg_hi agg_lo a0p a0n vdd_tx vss_tx tx_drv",
        "Xagg2_drv agg_lo agg_hi a2p a2n vdd_tx vss_tx tx_drv",
        clock_lane_tx(),
        interposer(),
        receive_clock(0),
        slicer("rvp", "rvn"),
        SOLVER,
        f".tran {STEP} {SKEW_STOP:.4e} 0 {MAX_STEP}",
        ".control",
        "run",
        "let data = v(rvp) - v(rvn)",
        "let clock = v(cks) - v(cksb)",
        "let div = v(ck250) - v(vss_tx)",
        "linearize data clock div",
        "wrdata skew.txt data clock div",
        ".endc",
    ])
    spice(run, "skew", body)
    wave = table(run["folder"] / "skew.txt", ("data", "clock", "div"))
    settled = wave["time"] > SKEW_STOP - 8 * CLOCK
    data, _ = eye.crossings(wave["time"][settled], wave["data"][settled], 0.0)
    clock = rising_edges(wave["time"][settled], wave["clock"][settled])
    if len(data) < 8 or len(clock) < 4:
        raise BenchError(f"the skew run found {len(data)} data and {len(clock)} clock crossings")
    phase = circular_mean([clock_time - data_time for clock_time in clock for data_time in data], UI)
    rising = rising_edges(wave["time"], wave["div"], run["vdd"] / 2)
    rising = rising[rising > RESET_TX]
    if not len(rising):
        raise BenchError("CK250 never rose in the skew run")
    return phase, rising[0]


# ------------------------------------------------------------------------------
# Whole lane
# ------------------------------------------------------------------------------

def lane_deck(run, code, first):
    """The victim lane with both aggressor lanes, the clock lane and both dies' supply networks."""
    vdd = run["vdd"]
    count = BITS // 8 + LEAD_WORDS
    rising = [first + index * 4 * CLOCK for index in range(count)]
    streams = {"ser_v": prbs.prbs7(8 * count, VICTIM_SEED)}
    for name, shift in zip(("ser_a0", "ser_a2"), AGGRESSOR_PHASES):
        stream = prbs.prbs7(8 * count + shift, VICTIM_SEED)
        streams[name] = stream[shift:]
    words = {name: [stream[8 * index:8 * index + 8] for index in range(count)] for name, stream in streams.items()}

    stop = rising[count - 1] + 2 * 8 * UI + 4 * CLOCK
    serial_start = rising[0] + 2 * CLOCK
    body = "\n".join([
        include("circuits/ser8.sp", "circuits/des8.sp", "channel/bundle.sp", "channel/pair.sp"),
        "Vsup vdd_pcb 0 {vdd}",
        supply("tx", LANES_TX), supply("rx", LANES_RX),
        clocks(vdd), divider(),

        serialiser("ser_v", words["ser_v"], rising, vdd, "vdd_ser"),
        "Vmser vdd_tx vdd_ser 0",
        "Xdrv_v ser_v_y ser_v_yb tvp tvn vdd_drv vss_tx tx_drv",
        "Vmdrv vdd_tx vdd_drv 0",
        aggressor("a0", streams["ser_a0"], serial_start, vdd),
        aggressor("a2", streams["ser_a2"], serial_start, vdd),
        clock_lane_tx(),

        interposer(),

        receive_clock(code),
        slicer("rvp", "rvn"),
        f"Vrst_rx rst_rx_src vss_rx PWL(0 0 {RESET_RX:.4e} 0 {RESET_RX + EDGE:.4e} {{vdd}})",
        "Xrst_rx rstb_rx rst_rx_src vdd_rx vss_rx sg13g2_buf_2",
        "Xdes d0 d1 cks cksb rstb_rx w0 w1 w2 w3 w4 w5 w6 w7 ckw vdd_des vss_rx des8",
        "Vmdes vdd_rx vdd_des 0",
        *(f"Xword_load{bit} w{bit} vss_rx cparasitic c={CAPTURE_INPUT:.4g}" for bit in range(8)),
        f"Xckw_load ckw vss_rx cparasitic c={8 * CAPTURE_CLOCK:.4g}",

        SOLVER,
        f".tran {STEP} {stop:.4e} 0 {MAX_STEP}",
        ".control",
        "run",
        *energy_measures(run, stop),
        "let data = v(rvp) - v(rvn)",
        "let clock = v(cks) - v(cksb)",
        "let forwarded = v(rcp) - v(rcn)",
        "let word = v(ckw) - v(vss_rx)",
        "let rail_tx = v(vdd_tx) - v(vss_tx)",
        "let rail_rx = v(vdd_rx) - v(vss_rx)",
        *(f"let bit{bit} = v(w{bit}) - v(vss_rx)" for bit in range(8)),
        "linearize data clock forwarded word rail_tx rail_rx " + " ".join(f"bit{bit}" for bit in range(8)),
        "wrdata lane.txt data clock forwarded word rail_tx rail_rx " + " ".join(f"bit{bit}" for bit in range(8)),
        ".endc",
    ])
    return body, streams["ser_v"][:8 * count], stop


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


def energy_measures(run, stop):
    """Energy of each account over the compared window; VTERM is charged at VDD for the current it sources."""
    start = stop - BITS * UI
    lines = []
    for name, sense, rail, ground, _ in ACCOUNTS:
        lines += [f"let p_{name} = (v({rail}) - v({ground})) * i({sense})",
                  f"meas tran e_{name} integ p_{name} from={start:.6e} to={stop:.6e}"]
    for pair in ("v", "c"):
        lines += [f"let s_{pair} = {run['vdd']} * (abs(i(vterm_{pair})) - i(vterm_{pair})) / 2",
                  f"meas tran e_vterm_{pair} integ s_{pair} from={start:.6e} to={stop:.6e}"]
    return lines


def energy(found):
    """pJ per bit of the lane: its own blocks, one sixteenth of the clock lane, and VTERM."""
    parts = {}
    for name, _, _, _, share in ACCOUNTS:
        key = f"e_{name}"
        if key not in found:
            raise BenchError(f"the lane run printed no {key}")
        parts[name] = found[key] * share / BITS * 1e12
    for pair, share in (("v", 1.0), ("c", 1 / SLICE_LANES)):
        key = f"e_vterm_{pair}"
        if key not in found:
            raise BenchError(f"the lane run printed no {key}")
        parts[f"vterm_{pair}"] = found[key] * share / BITS * 1e12
    return parts


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def received_bits(wave, vdd):
    """Words sampled on the rising edge of CKW, as the RTL captures them, after des8 start-up."""
    edges = rising_edges(wave["time"], wave["word"], vdd / 2)
    edges = edges[edges > RESET_RX + SKIP_WORDS * 4 * CLOCK]
    if len(edges) < 2:
        raise BenchError(f"CKW gave {len(edges)} rising edges after des8 reset")
    bits = []
    for time in edges:
        for bit in range(8):
            level = np.interp(time, wave["time"], wave[f"bit{bit}"])
            bits.append(int(level > vdd / 2))
    return bits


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


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"    * {unit}" if unit else ""))


def main():
    run = environment()
    vdd = run["vdd"]

    phase, first = skew_run(run)
    code, predicted, step = sampling_code(run, phase)

    body, sent, stop = lane_deck(run, code, first)
    found = values(spice(run, "lane", body))
    figures(run, found, sent, stop, code, predicted)


def figures(run, found, sent, stop, code, predicted):
    vdd = run["vdd"]
    wave = table(run["folder"] / "lane.txt",
                 ("data", "clock", "forwarded", "word", "rail_tx", "rail_rx", *(f"bit{bit}" for bit in range(8))))

    received = received_bits(wave, vdd)[:len(sent) - MAX_SHIFT]
    shift, inverted, errors, compared = prbs.align(received, sent, MAX_SHIFT)
    if inverted:
        errors = compared

    phase = sampling_phase(wave)
    window = wave["time"] > stop - BITS * UI
    first_bit = eye.crossings(wave["time"][window], wave["data"][window], 0.0)[0][0]
    count = int((stop - first_bit) // UI) - 1
    opening = eye.measure_eye(wave["time"], wave["data"], UI, first_bit, count)
    at_sample = eye.eye_at(wave["time"], wave["data"], UI, phase, first_bit, count)
    parts = energy(found)
    end = wave["time"][-1]
    clock_pp = eye.peak_to_peak(wave["time"], wave["forwarded"], end - 40 * CLOCK, end)
    cpu = sum(run["cpu"].values())
    simulated = (stop - RESET_TX) / UI

    report("errors", errors, "bits")
    report("bits", compared, "bits")
    report("energy_pj_per_bit", sum(parts.values()), "pJ/bit")
    for name, value in parts.items():
        report(f"energy_{name}_pj", value, "pJ/bit")
    report("clock_mvpp", clock_pp * 1e3, "mV differential at clk_rx")
    report("eye_height_mv", opening.height * 1e3, "mV at the best phase")
    report("eye_width_ps", opening.width * 1e12, "ps")
    report("eye_height_sample_mv", at_sample * 1e3, "mV at the sampling phase")
    report("sampling_phase_ps", phase * 1e12, "ps after the data crossing")
    report("phase_predicted_ps", predicted * 1e12, "ps, from the block runs")
    report("delay_code", code)
    report("rail_tx_mvpp", eye.peak_to_peak(wave["time"], wave["rail_tx"], end - BITS * UI, end) * 1e3)
    report("rail_rx_mvpp", eye.peak_to_peak(wave["time"], wave["rail_rx"], end - BITS * UI, end) * 1e3)
    report("cpu_s", cpu, "s")
    report("cpu_s_per_bit", run["cpu"]["lane"] / simulated, "s per simulated bit")
    np.savez_compressed(run["folder"] / "eye.npz", time=wave["time"], data=wave["data"], ui=UI,
                        first=first_bit, phase=phase)


