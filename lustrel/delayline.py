# ------------------------------------------------------------------------------
# delayline.py    dly_sc edge delays from launched clock edges
# ------------------------------------------------------------------------------

import re
from collections import namedtuple

import numpy as np

from lustrel import eye, rate
from lustrel.runs import BenchError, ramped, spice, table

CLOCK      = rate.CLOCK
HALF       = CLOCK / 2
VTERM      = 0.70
SWING      = 0.10           # per side, 200 mVpp differential at clk_rx
CLOCK_RAMP = 100e-12        # bench clock edge, full swing
CODE_RAMP  = 50e-12
POWERUP    = 6e-9           # supplies up and clk_rx rail filter settled before the clock starts
WARM       = 3e-9           # clk_rx coupling settles before the first marker
RECOVER    = 2e-9           # clk_rx duty settles again after a marker
SETTLE     = 0.5e-9         # code change to the launching bench edge, see below
LOW_SETTLE = 0.1e-9         # the same when only the low bits change
LOW_BITS   = 3
WIDE       = 0.8 * CLOCK    # narrowest marker pulse at an output
REACH      = 5.5e-9         # longest delay expected when no estimate is given
STEP       = "5p"
MAX_STEP   = "20p"
BITS       = 7
CODES      = 1 << BITS

# Edges in flight while a code is written carry the disturbance to the edges
# behind them. At slow, code 127 written over code 1 and launched 0.5 ns later
# measured 8.6 ps short, and 1.5 ns later within 0.3 ps. Codes are therefore
# stepped one LSB at a time wherever the delay matters. A step that moves no
# bit above bit 2 switches at most 7 of the 128 taps on each chain, and at
# slow its codes measured within 0.04 ps when launched 0.1 ns after the
# write, while the 63 to 64 carry launched 0.25 ns after it measured 0.6 ps
# long, so only the low steps take LOW_SETTLE.

EdgeDelay = namedtuple("EdgeDelay", "cko ckob pulse energy lag")
Schedule  = namedtuple("Schedule", "toggles changes launches markers stop")


class LateCodes(BenchError):
    """Codes whose edges were still in the line when the next code was written."""

    def __init__(self, found, late):
        super().__init__(f"codes {late} left the line after the next code was written")
        self.found = found
        self.late = late


# ------------------------------------------------------------------------------
# Bit weights
# ------------------------------------------------------------------------------

def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise BenchError(f"{code!r} is not a dly_sc code (0 to {CODES - 1})")
    return int(code)


SINGLE_CODES = [0] + [1 << bit for bit in range(BITS)]
FIT_CODES    = SINGLE_CODES + [CODES - 1]
# The line is superlinear and smooth in its code. Over every code of the
# delay bench in CI the bit-weight sum ran up to 161 ps short at slow, with
# false steps of 33 and 85 ps at the 31 to 32 and 63 to 64 carries, where a
# cubic in the code through FIT_CODES kept within 4.7 ps at all four corners.
FIT_ORDER    = 3


def fitted_delay(code, delays):
    """Delay of a code from a cubic in the code, fitted to the measured delays of FIT_CODES."""
    code = check_code(code)
    return float(np.polyval(delay_fit(delays), code))


def delay_fit(delays):
    """Cubic coefficients of delay against code, least squares over FIT_CODES."""
    missing = [single for single in FIT_CODES if single not in delays]
    if missing:
        raise BenchError(f"the delay fit needs the delays of codes {missing}")
    values = np.array([delays[single] for single in FIT_CODES], dtype=float)
    if not np.isfinite(values).all():
        raise BenchError("a delay of the fit is not finite")
    return np.polyfit(np.array(FIT_CODES, dtype=float), values, FIT_ORDER)


def bit_weight_delay(code, weights):
    """Delay at code 0 plus the weight of every set bit, each weight taken from its single-bit code."""
    code = check_code(code)
    needed = [0] + [1 << bit for bit in range(BITS)]
    missing = [single for single in needed if single not in weights]
    if missing:
        raise BenchError(f"bit weights need the delays of codes {missing}")
    values = {single: float(weights[single]) for single in needed}
    if not all(np.isfinite(value) for value in values.values()):
        raise BenchError("a bit-weight delay is not finite")
    return values[0] + sum(values[1 << bit] - values[0] for bit in range(BITS) if code >> bit & 1)


# ------------------------------------------------------------------------------
# Clock schedule
# ------------------------------------------------------------------------------

def settle(before, after):
    """Least time from a code change to its launching bench edge."""
    return SETTLE if (before ^ after) >> LOW_BITS else LOW_SETTLE


def schedule(codes, reach):
    """Bench clock toggles, code changes and launching edges for one run.

    The clock runs without a break on a grid of half periods. A marker, one
    cycle stretched to two periods, is launched once the output has settled
    after start-up and again after the last code has left the line, so that
    output edges are counted against input edges across the run. Each code is
    launched on the first clock edge of either sense after its change, and is
    held for one period and its reach after that edge.
    """
    levels, markers, changes, launches = [], [], [], []

    def time(slot):
        return POWERUP + (slot + 0.5) * HALF

    # an edge within a femtosecond of a moment counts as at it, so that
    # rounding never costs half a period
    def next_edge(moment):
        while not levels or time(len(levels)) < moment - 1e-15:
            levels.append(not levels[-1] if levels else True)
        return time(len(levels))

    def next_rise(moment):
        while levels and levels[-1] or time(len(levels)) < moment - 1e-15:
            levels.append(not levels[-1] if levels else True)
        return time(len(levels))

    # A marker holds each level for a full period, so the clk_rx coupling
    # sees no net shift and the pulses after it stay near 500 ps.
    def marker(moment):
        markers.append(next_rise(moment))
        levels.extend([True, True, False, False])

    marker(POWERUP + max(WARM, reach(codes[0])))
    for index, code in enumerate(codes):
        if index:
            change = launches[-1] + CLOCK + reach(codes[index - 1])
            launches.append(next_edge(change + settle(codes[index - 1], code)))
        else:
            launches.append(next_edge(markers[0] + CLOCK + RECOVER))
            change = launches[-1] - SETTLE
        changes.append(change)
        levels.extend([not levels[-1], levels[-1]])
    marker(launches[-1] + CLOCK + max(CLOCK, reach(codes[-1])))
    stop = markers[-1] + CLOCK + HALF + reach(codes[-1])
    while time(len(levels)) < stop:
        levels.append(not levels[-1])
    toggles = [time(slot) for slot, level in enumerate(levels)
               if level != (levels[slot - 1] if slot else False)]
    return Schedule(toggles, changes, launches, markers, stop)


# ------------------------------------------------------------------------------
# Edge pairing
# ------------------------------------------------------------------------------

def first_after(crossings, moment, sense):
    """Index of the first crossing of the given sense within one clock period after moment."""
    times, directions = crossings
    later = np.flatnonzero((times >= moment) & (times < moment + CLOCK) & (directions == sense))
    if not len(later):
        raise BenchError(f"no {'rising' if sense > 0 else 'falling'} clock edge within one period "
                         f"after {moment * 1e9:.3f} ns")
    return int(later[0])


def marker_offset(into, out, launched, sense):
    """Index offset from input crossings to output crossings, found from the wide marker pulses.

    into and out are (times, directions) of one side of the line, launched
    holds the bench times of the markers, and sense is the direction in which
    a marker pulse starts on this side. Each marker must come out as the first
    pulse wider than WIDE after its input, and the offsets of the two markers
    must agree, so that no edge was lost or added between them.
    """
    offsets = []
    for start in launched:
        first = first_after(into, start, sense)
        late = np.flatnonzero(out[0] > into[0][first])
        wide = [index for index in late[:-1] if out[0][index + 1] - out[0][index] > WIDE]
        if not wide:
            raise BenchError(f"the marker launched at {start * 1e9:.3f} ns never reached the output")
        if out[1][wide[0]] != sense:
            raise BenchError(f"the marker launched at {start * 1e9:.3f} ns came out inverted")
        offsets.append(wide[0] - first)
    if len(set(offsets)) != 1:
        raise BenchError(f"output edges counted {offsets[-1] - offsets[0]:+d} against the input between the markers")
    return offsets[0]


def narrowest_pulse(times):
    widths = np.diff(times)
    if not len(widths):
        raise BenchError("no complete output pulse")
    return float(widths.min())


def measure(wave, codes, plan, level):
    """EdgeDelay of every code from the waveform of one run."""
    sides = {}
    for into, out, sense in (("cki", "cko", 1), ("ckib", "ckob", -1)):
        crossings = [eye.crossings(wave["time"], wave[name], level) for name in (into, out)]
        sides[out] = (crossings, marker_offset(*crossings, plan.markers, sense))

    found, late = {}, []
    closes = plan.changes[1:] + [plan.stop]
    settles = [SETTLE] + [settle(before, after) for before, after in zip(codes, codes[1:])]
    for code, change, launch, close, least in zip(codes, plan.changes, plan.launches, closes, settles):
        delays, widths, arrivals, lasts = [], [], [], []
        # the bench clock rises on its even toggles, and CKIB moves against CKI
        rise = np.searchsorted(plan.toggles, launch - HALF / 2) % 2 == 0
        for name, sense in (("cko", 1 if rise else -1), ("ckob", -1 if rise else 1)):
            (into, out), offset = sides[name]
            first = first_after(into, launch, sense)
            last = first + 2 + offset
            if last >= len(out[0]) or first + 2 >= len(into[0]):
                raise BenchError(f"code {code}: the run ended before the {name} edges came out")
            outputs = out[0][first + offset:last + 1]
            if outputs[0] <= change + least:
                raise BenchError(f"code {code}: {name} edges came out before their code "
                                 f"({outputs[0] * 1e9:.3f} ns)")

            # each output rises on the rise of its own input
            rising = first if sense > 0 else first + 1
            if out[1][rising + offset] <= 0:
                raise BenchError(f"code {code}: {name} fell where it should rise")
            delays.append(float(out[0][rising + offset] - into[0][rising]))
            widths.append(narrowest_pulse(outputs))
            arrivals.append(float(outputs[0]))
            lasts.append(float(outputs[-1]))

        if max(lasts) >= close or max(arrivals) + CLOCK > close:
            late.append(code)
            continue

        # supply energy of one clock cycle once every edge in flight saw this code
        start = max(arrivals)
        window = (wave["time"] >= start) & (wave["time"] < start + CLOCK)
        energy = float(np.trapezoid(wave["power"][window], wave["time"][window]))
        found[code] = EdgeDelay(delays[0], delays[1], min(widths), energy, max(lasts) - launch - CLOCK)
    if late:
        raise LateCodes(found, late)
    return found


# ------------------------------------------------------------------------------
# Slicer clock load
# ------------------------------------------------------------------------------

# The clock pins of the pair drive one buffer chain per slicer (ckb, ck, ckn).
# The clock load keeps those chains with every extracted capacitor on their
# nets, and the gates that ck and ckn drive with their channels held at the
# level each sits at while the pair runs. The latches behind them are left
# out, because they reach the clock pins only through a few tens of aF.
CHAIN_NETS = ("ckb", "ck", "ckn")
HELD_NETS  = {"tail": "VSS", "dp": "VDD", "dn": "VDD", "ts": "VDD"}
PORTS      = ("CKS", "CKSB", "VDD", "VSS")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def subcircuit(text, name):
    """Element lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?$(.*?)^\.ends\b", joined)
    if not found:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return [line.split() for line in found.group(1).splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def clock_load(netlist, name="rx_slicer_clock"):
    """Subcircuit NAME CKS CKSB VDD VSS, the clock-pin load of rx_slicer cut from its netlist."""
    chain = {f"{net}{side}" for net in CHAIN_NETS for side in (0, 1)}
    kept = chain | set(PORTS)
    clocked = chain | {"CKS", "CKSB"}

    def held(net):
        stem, side = net[:-1], net[-1:]
        if side not in ("0", "1") or stem not in HELD_NETS:
            raise BenchError(f"rx_slicer net {net} is driven by a clock net and has no held level")
        return HELD_NETS[stem]

    lines, chains = [], 0
    for words in subcircuit(netlist.read_text(errors="replace"), "rx_slicer"):
        element = words[0][0].lower()
        nodes = [word for word in words[1:] if "=" not in word]
        if not clocked & set(nodes[:-1] if element == "x" else nodes):
            continue
        if element == "c" and len(nodes) == 3:
            lines.append(" ".join([words[0]] + [net if net in kept else "VSS" for net in nodes[:2]] + words[3:]))
        elif element == "x" and len(nodes) == 5 and nodes[4] in MOS_MODELS:
            drain, gate, source, bulk = nodes[:4]
            if drain in chain or source in chain:
                if not {drain, gate, source, bulk} <= kept:
                    raise BenchError(f"rx_slicer device {words[0]} joins the clock chain to other nets")
                chains += 1
                lines.append(" ".join(words))
            elif gate in chain:
                terminals = [net if net in kept else held(net) for net in (drain, source)]
                lines.append(" ".join([words[0], terminals[0], gate, terminals[1], bulk] + words[5:]))
            elif gate in ("CKS", "CKSB"):
                raise BenchError(f"rx_slicer device {words[0]} on a clock pin is outside the chain")
        else:
            raise BenchError(f"rx_slicer element {words[0]} on the clock chain is not a capacitor or MOS")
    if not chains:
        raise BenchError("no clock buffer chain found in rx_slicer")
    return "\n".join([f".subckt {name} {' '.join(PORTS)}", *merged(lines), f".ends {name}"])


def merged(lines):
    """Element lines with parallel copies joined, MOS of one size on the same nets as m and capacitors summed.

    Every extracted finger and held gate costs a model evaluation at each
    Newton step. Drain and source may swap with their own areas, because the
    MOS is symmetric."""
    groups, order = {}, []
    for line in lines:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if words[0][0].lower() == "c" and len(words) == 4:
            key = ("c", *sorted(nodes[:2]))
            value = float(words[3])
        elif words[0][0].lower() == "x" and len(nodes) == 5 and "m" not in params:
            drain, gate, source, bulk, model = nodes
            ends = sorted([(drain, params.pop("ad", ""), params.pop("pd", "")),
                           (source, params.pop("as", ""), params.pop("ps", ""))])
            key = ("x", *ends, gate, bulk, model, *sorted(params.items()))
            value = 1
        else:
            key, value = ("line", line), 0
        if key not in groups:
            groups[key] = [words, 0]
            order.append(key)
        groups[key][1] += value

    found = []
    for key in order:
        words, total = groups[key]
        if key[0] == "c" and total != float(words[3]):
            words = words[:3] + [f"{total:.9g}"]
        elif key[0] == "x" and total > 1:
            words = words + [f"m={total}"]
        found.append(" ".join(words))
    return found


# ------------------------------------------------------------------------------
# Bench circuit
# ------------------------------------------------------------------------------

def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"


def circuit(run, codes, plan, load="pair", powerup=True):
    vdd = run["vdd"]

    def source(value, *points):
        return ramped(value, *points) if powerup else pwl([(0.0, value), *points])

    clock, sense = [(0.0, -SWING)], -1
    for time in plan.toggles:
        sense = -sense
        clock += [(time, -sense * SWING), (time + CLOCK_RAMP, sense * SWING)]
    lines = [
        "* supplies",
        f"vdd     vdd    0      {ramped(vdd) if powerup else vdd}",
        "vddline vdd    vddd   0",
        f"vterm   vterm  0      {ramped(VTERM) if powerup else VTERM}",
        "",
        "* forwarded clock, each side through 50 ohm",
        f"vclkp   clkp   vterm  {pwl(clock)}",
        f"vclkn   clkn   vterm  {pwl([(time, -value) for time, value in clock])}",
        "rclkp   clkp   p      50",
        "rclkn   clkn   n      50",
        "xrx     p  n  cki  ckib  vdd  0  clk_rx",
        "",
        "* other fifteen lanes on the clock spine",
        "xspinep cki    0      cparasitic  c=250f",
        "xspinen ckib   0      cparasitic  c=250f",
        "",
        "* code bits through kit buffers",
    ]
    for bit in range(BITS):
        levels = [vdd * (code >> bit & 1) for code in codes]
        steps = []
        for change, before, after in zip(plan.changes[1:], levels, levels[1:]):
            if after != before:
                steps += [(change, before), (change + CODE_RAMP, after)]
        lines += [f"vcode{bit}  s{bit}  0  {source(levels[0], *steps)}",
                  f"xbuf{bit}   c{bit}  s{bit}  vdd  0  sg13g2_buf_1"]
    lines += [
        "",
        "xdut    cki  ckib  c0  c1  c2  c3  c4  c5  c6  cko  ckob  vddd  0  dly_sc",
    ]
    if load is None:
        return "\n".join(lines)
    if load == "clock":
        lines += [
            "",
            "* clock pins of the slicer pair on CKO and CKOB",
            clock_load(run["netlist"]),
            "xslicer cko  ckob  vdd  0  rx_slicer_clock",
        ]
        return "\n".join(lines)
    if load != "pair":
        raise BenchError(f"unknown dly_sc load {load!r}")
    lines += [
        "",
        "* slicer pair on CKO and CKOB, 20 mV at its inputs, trim and CAL tied low",
        "vdata   datap  vterm  0.02",
        "rdatap  datap  slp    50",
        "rdatan  vterm  sln    50",
        "xlow    low    vdd    0      sg13g2_tielo",
        "xslicer slp  sln  vterm  cko  ckob  low low low low low  low low low low low  low  d0  d1  vdd  0  rx_slicer",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def edge_delays(run, codes, reach=REACH, name="edges", load="pair", options=""):
    """Absolute delay from CKI to the CKO rise and from CKIB to the CKOB rise, per code.

    The codes are stepped in the order given on a running clock. reach is the
    longest time expected from a bench clock edge to its output edge at a
    code, in seconds, or a function of the code. The result maps each code to
    an EdgeDelay (seconds, and joules per cycle), whose lag is that time as
    measured. Codes that outlast their reach raise LateCodes with the rest.
    load is "pair" for the whole slicer pair on the outputs or "clock" for
    its clock pins alone, and options are simulator option lines for the run.
    """
    codes = [check_code(code) for code in codes]
    if not codes or len(set(codes)) != len(codes):
        raise BenchError(f"codes {codes} must be given once each")
    estimate = reach if callable(reach) else (lambda code: reach)
    plan = schedule(codes, estimate)
    body = "\n".join([
        circuit(run, codes, plan, load),
        *([options] if options else []),
        ".save v(cki) v(ckib) v(cko) v(ckob) v(vdd) vddline#branch",
        f".tran {STEP} {plan.stop:.6e} 0 {MAX_STEP} uic",
        ".control",
        "set numdgt=15",
        "run",
        "let power = i(vddline) * v(vdd)",
        f"wrdata {name}.txt v(cki) v(ckib) v(cko) v(ckob) power",
        ".endc",
    ])
    spice(run, name, body)
    wave = table(run["folder"] / f"{name}.txt", ("cki", "ckib", "cko", "ckob", "power"))
    return measure(wave, codes, plan, run["vdd"] / 2)
