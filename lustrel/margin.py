# ------------------------------------------------------------------------------
# margin.py    sampling margin of the slicer pair on a recorded line
# ------------------------------------------------------------------------------

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from lustrel import eye, prbs, rate
from lustrel.runs import RAMP, STEP, BenchError, circular_mean, ramped, rising_edges, spice, table

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

UI          = rate.UI
CLOCK       = rate.CLOCK
# The clock slides 2 ps per bit, so the 256 recorded bits reach 500 ps on
# either side of the trained phase. At 1 ps per bit the left edge of the
# extracted pair's span lay beyond reach at typical.
SLIDE       = 2e-12            # bench clock phase slide per UI
RECORD_LEAD = 4e-9             # line kept ahead of the first compared bit, replayed through power-up
CLOCK_START = 2e-9             # bench clock after the supply ramp
SETTLE      = 2                # decisions dropped after the bench clock starts
NEAREST     = 16               # decisions nearest the trained phase that fix which bit a slicer decides
VTERM       = 0.70
WORKERS     = 2                # both decks side by side, one ngspice thread each
DIRECTIONS  = {"left": -1, "right": 1}
PROBE       = 3                # clock cycles of the deck that measures the clock chain's delay

# The decks step at most 30 ps where the lane deck takes 20 ps. On the typical
# lane run's recording that moved the sampled phases by 1.5 ps and changed 3 of
# 504 decisions, each at an edge of a span, for a fifth less CPU.
STEP_LIMIT  = "30p"

# The line is replayed through rx_term's own 100 ohm rppd per side, the
# termination seen from the slicer. The line in parallel with it in the lane
# is left out, so kickback reaches the pins through a somewhat higher
# impedance than in the lane.
SOURCE      = "rppd w=10u l=3.58u"

# des8 beyond the two flip-flops that take D0 and D1, as in the link bench
DES_CLOCK   = 2.6e-15          # one des_dff clock pin
DES_CKS     = 3 * DES_CLOCK + 6e-15
DES_CKSB    = 1 * DES_CLOCK + 3e-15

# CKSB carries 5 fF more than the cut des8, so that its buf_2 edge rises in
# 68 ps at typical as in the lane, against 57 ps without it.
CKSB_MATCH  = 5e-15

RECORDING   = "margin_line.npz"
DECISIONS   = "bathtub.npz"
PROBES      = ("data", "clock0", "clock1", "out0", "out1")
KEYS        = ("time", "line_p", "line_n", "first", "count", "bits", "shift", "errors", "edges0", "edges1",
               "phases", "trims", "vdd")


class Span(NamedTuple):
    left: float                # s, edge of the error-free span below the trained phase
    right: float               # s, edge above it
    trained: float             # s, trained phase

    @property
    def margin_left(self):
        return self.trained - self.left

    @property
    def margin_right(self):
        return self.right - self.trained

    @property
    def centre(self):
        return (self.left + self.right) / 2


# ------------------------------------------------------------------------------
# Recording from the lane run
# ------------------------------------------------------------------------------

def slot_bits(time, data, first, count, sent):
    """Bits sent in each UI slot from the first crossing, aligned by their sign at the eye's best phase."""
    sent = np.asarray(sent)
    if len(sent) < count:
        raise BenchError(f"{len(sent)} bits sent cannot cover {count} slots")
    opening = eye.measure_eye(time, data, UI, first, count)
    decided = np.interp(first + UI * np.arange(count) + opening.phase, time, data) > 0
    found = prbs.align(decided, sent, len(sent) - count)
    return sent[found.shift:found.shift + count].astype(np.uint8), found.shift, found.errors


def record(path, wave, sent, first, count, phases, trims, vdd):
    """Both lines at the slicer pins against the RX die ground, the bits of each slot and both clocks' edges."""
    time = wave["time"]
    keep = (time >= first - RECORD_LEAD) & (time <= first + (count + 1) * UI)
    if not keep.any() or time[keep][0] > first - RECORD_LEAD + UI:
        raise BenchError("the lane waveform does not reach the margin recording's lead")
    bits, shift, errors = slot_bits(time, wave["data"], first, count, sent)
    edges = [rising_edges(time[keep], wave[f"slicer{slicer}"][keep], vdd / 2) for slicer in range(2)]
    np.savez_compressed(path, time=time[keep], line_p=wave["line_p"][keep], line_n=wave["line_n"][keep],
                        first=first, count=count, bits=bits, shift=shift, errors=errors,
                        edges0=edges[0], edges1=edges[1], phases=np.asarray(phases, dtype=float),
                        trims=np.asarray(trims, dtype=int), vdd=vdd)


def load(path):
    """A saved recording, every field present."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no margin recording at {path}")
    with np.load(path) as saved:
        missing = [key for key in KEYS if key not in saved]
        if missing:
            raise BenchError(f"{path} lacks {', '.join(missing)}")
        found = {key: saved[key] for key in KEYS}
    for key in ("first", "count", "shift", "errors", "vdd"):
        found[key] = found[key].item()
    if found["errors"]:
        raise BenchError(f"the line's own signs at its best phase differ from the bits sent in {found['errors']} "
                         "slots, so no slicer decision can be judged")
    return found


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def clock_reference(edges, first):
    """First trained clock edge after the first compared bit, moved to the mean phase of all of them."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges >= first]
    if len(later) < 8:
        raise BenchError(f"the lane's slicer clock rose {len(later)} times over the compared bits")
    offset = circular_mean(later - later[0], CLOCK)
    return later[0] + (offset + CLOCK / 2) % CLOCK - CLOCK / 2


def line_file(path, recording):
    """Both lines as a filesource table in deck time, rising from zero over the supply ramp."""
    time = recording["time"] - recording["time"][0]
    after = time > RAMP
    rows = np.column_stack([np.concatenate([[0.0], time[after]]),
                            np.concatenate([[0.0], recording["line_p"][after]]),
                            np.concatenate([[0.0], recording["line_n"][after]])])
    np.savetxt(path, rows, fmt="%.9e")


def sine_start(first_edge, period, start=CLOCK_START):
    """Delay of a SIN source at -90 degrees whose rising crossing falls on first_edge, no earlier than start."""
    quarter = period / 4
    back = np.floor((first_edge - quarter - start) / period)
    if back < 0:
        raise BenchError(f"the first counted clock edge at {first_edge:.4e} s falls before the bench clock starts")
    return first_edge - quarter - back * period


def first_edge(recording):
    """Deck time of the trained CKS edge that opens the compared bits."""
    return clock_reference(recording["edges0"], recording["first"]) - recording["time"][0]


def deck(recording, name, direction, vdd, chain=0.0, stop=None):
    """The extracted slicer pair on the replayed line, clocked by a bench clock sliding one way.

    chain is the delay from the bench sine to the CKS pin, taken off the sine
    so that the slide starts at the trained edge.
    """
    period = CLOCK + 2 * direction * SLIDE
    delay = sine_start(first_edge(recording) - chain, period)
    if stop is None:
        stop = recording["first"] + recording["count"] * UI - recording["time"][0]
    levels = [int(code) >> bit & 1 for code in recording["trims"] for bit in range(5)]
    pins = " ".join("hi" if level else "lo" for level in levels)
    return "\n".join([
        f"Vdd vdd 0 {ramped(vdd)}",
        f"Vterm vterm 0 {ramped(VTERM)}",
        "Xtie_hi hi vdd 0 sg13g2_tiehi",
        "Xtie_lo lo vdd 0 sg13g2_tielo",

        # recorded line
        f"Aline [%v(src_p) %v(src_n)] line_{name}",
        f".model line_{name} filesource (file=\"margin_line.txt\" amploffset=[0 0] amplscale=[1 1] "
        "timeoffset=0 timescale=1 timerelative=false amplstep=false)",
        f"Xsrc_p src_p p 0 {SOURCE}",
        f"Xsrc_n src_n n 0 {SOURCE}",

        # Sliding bench clock. A buf_2 drives each pin, so CKS rises in 74 ps
        # (20-80 %) at typical as dly_sc drives it in the lane, where a buf_4
        # gave 49 ps and moved slicer 0's span 20 ps later.
        f"Vck  ck_src  0 SIN({vdd / 2} {vdd / 2} {1 / period:.9g} {delay:.9e} 0 -90)",
        f"Vckb ckb_src 0 SIN({vdd / 2} {vdd / 2} {1 / period:.9g} {delay:.9e} 0 90)",
        "Xckbuf0  ck_mid  ck_src  vdd 0 sg13g2_buf_2",
        "Xckbuf1  cks     ck_mid  vdd 0 sg13g2_buf_2",
        "Xckbbuf0 ckb_mid ckb_src vdd 0 sg13g2_buf_2",
        "Xckbbuf1 cksb    ckb_mid vdd 0 sg13g2_buf_2",

        f"Xslc p n vterm cks cksb {pins} lo d0 d1 vdd 0 rx_slicer",

        # des8's first flip-flops, held in reset as in the link bench
        "Xin_a  d0 cks  lo a0 a0n vdd 0 des_dff",
        "Xin_b1 d1 cksb lo b1 b1n vdd 0 des_dff",
        f"Xdes_cks  cks  0 cparasitic c={DES_CKS:.4g}",
        f"Xdes_cksb cksb 0 cparasitic c={DES_CKSB + CKSB_MATCH:.4g}",

        # An XSPICE source drops trtol to 1 unless xtrtol is set, which took
        # 1.8 times the CPU, so the lane deck's trtol of 14 is set for both.
        ".options klu trtol=14 xtrtol=14",
        f".tran {STEP} {stop:.6e} 0 {STEP_LIMIT} uic",
        ".control",
        "save p n cks cksb d0 d1",
        "run",
        "let data = v(p) - v(n)",
        "let clock0 = v(cks)",
        "let clock1 = v(cksb)",
        "let out0 = v(d0)",
        "let out1 = v(d1)",
        "linearize " + " ".join(PROBES),
        f"wrdata margin_{name}.txt " + " ".join(PROBES),
        ".endc",
    ])


# ------------------------------------------------------------------------------
# Decisions and spans
# ------------------------------------------------------------------------------

def line_delay(wave, recording):
    """Lag of the data crossings at the deck's slicer pins behind the recorded ones, in deck time."""
    start = recording["time"][0]
    recorded, _ = eye.crossings(recording["time"] - start, recording["line_p"] - recording["line_n"], 0.0)
    settled = wave["time"] > RECORD_LEAD / 2
    replayed, _ = eye.crossings(wave["time"][settled], wave["data"][settled], 0.0)
    if len(replayed) < 16 or len(recorded) < 16:
        raise BenchError("too few data crossings to place the replayed line against the recorded one")
    nearest = np.clip(np.searchsorted(recorded, replayed), 1, len(recorded) - 1)
    before, after = recorded[nearest - 1], recorded[nearest]
    matched = np.where(replayed - before < after - replayed, before, after)
    lag = float(np.median(replayed - matched))
    if abs(lag) > UI / 10:
        raise BenchError(f"the replayed line lags the recording by {lag * 1e12:.1f} ps")
    return lag


def decisions(wave, recording, slicer, vdd):
    """Phase, slot of the trained edge and decision of every settled sample of one slicer.

    Each decision is read from the slicer's output at its next clock edge, where des8 takes it.
    The phase is the trained phase plus the edge's offset from the trained edge of that cycle.
    """
    start = recording["time"][0]
    first, count = recording["first"], recording["count"]
    trained = float(recording["phases"][slicer])
    reference = clock_reference(recording[f"edges{slicer}"], first)
    lag = line_delay(wave, recording)

    edges = rising_edges(wave["time"], wave[f"clock{slicer}"], vdd / 2)[SETTLE:]
    if len(edges) < 2:
        raise BenchError(f"the bench clock of slicer {slicer} rose {len(edges)} times after settling")
    outputs = np.interp(edges[1:], wave["time"], wave[f"out{slicer}"]) > vdd / 2
    lane = edges[:-1] + start - lag
    inside = (lane >= first) & (lane <= first + (count - 1) * UI)
    lane, outputs = lane[inside], outputs[inside]
    if not len(lane):
        raise BenchError(f"no settled edge of slicer {slicer}'s bench clock falls on the compared bits")

    # The slide passes half a clock period, so each offset follows the one
    # before it rather than the nearest trained edge.
    since = lane - reference
    steps = (np.diff(since) + CLOCK / 2) % CLOCK - CLOCK / 2
    offsets = (since[0] + CLOCK / 2) % CLOCK - CLOCK / 2 + np.concatenate([[0.0], np.cumsum(steps)])
    cycles = np.round((since - offsets) / CLOCK)
    slots = np.floor((reference + cycles * CLOCK - first) / UI).astype(int)
    return trained + offsets, slots, outputs.astype(np.uint8)


def decided_slots(phases, slots, outputs, bits, trained, nearest=NEAREST):
    """Slot of each decision, fixed by the fewest errors among the decisions nearest the trained phase.

    The slicer decides the slot its trained edge falls in or a neighbour,
    depending on its sampling instant, so four offsets are tried.
    """
    phases, slots, outputs = np.asarray(phases, dtype=float), np.asarray(slots), np.asarray(outputs)
    bits = np.asarray(bits)
    close = np.argsort(np.abs(phases - trained))[:nearest]
    if len(close) < nearest:
        raise BenchError(f"{len(phases)} decisions, fewer than the {nearest} that fix the decided slot")
    counts = {}
    for shift in (-1, 0, 1, 2):
        index = slots[close] + shift
        valid = (index >= 0) & (index < len(bits))
        counts[shift] = int(np.count_nonzero(outputs[close][valid] != bits[index[valid]])) + int((~valid).sum())
    best = min(counts.values())
    chosen = [shift for shift, errors in counts.items() if errors == best]
    if len(chosen) > 1:
        raise BenchError(f"slot offsets {chosen} explain the decisions near the trained phase equally well")
    return slots + chosen[0]


def judge(index, outputs, bits):
    """Decisions against their slots' bits.

    Returns the mask of decisions whose slot has a neighbour on both sides,
    and for those whether each is wrong and whether its bit differs from the
    slot before and from the slot after, the only bits a sample drifting that
    way can get wrong.
    """
    index, outputs, bits = np.asarray(index), np.asarray(outputs), np.asarray(bits)
    valid = (index >= 1) & (index < len(bits) - 1)
    kept = index[valid]
    return (valid, outputs[valid] != bits[kept], bits[kept] != bits[kept - 1], bits[kept] != bits[kept + 1])


def span(phases, wrong, trained, name="slicer", before=None, after=None):
    """Error-free span of clock phases around the trained one.

    A sample slid below the trained phase can only take the bit before its
    own, and one slid above it the bit after, so only a wrong decision whose
    bit differs from that neighbour (before on the left, after on the right)
    places an edge. Any other wrong decision is the slicer's own error and
    fails the span. Each edge lies halfway between the nearest wrong decision
    that places it and the nearest right one inside it that could have gone
    wrong there. Without before and after, every decision counts as one that
    could.
    """
    phases = np.asarray(phases, dtype=float)
    wrong = np.asarray(wrong, dtype=bool)
    before = np.ones(len(phases), dtype=bool) if before is None else np.asarray(before, dtype=bool)
    after = np.ones(len(phases), dtype=bool) if after is None else np.asarray(after, dtype=bool)
    if phases.ndim != 1 or len(phases) < 2 or not phases.shape == wrong.shape == before.shape == after.shape:
        raise BenchError(f"{name}: a span needs one decision for each of at least two phases")
    if not np.isfinite(phases).all() or not np.isfinite(trained):
        raise BenchError(f"{name}: a phase is not finite")
    order = np.argsort(phases, kind="stable")
    phases, wrong, before, after = phases[order], wrong[order], before[order], after[order]

    # decisions that a slide over the data crossing can get wrong
    lower = phases <= trained
    reached = np.where(lower, before, after)
    slid = wrong & reached

    # A sample more than a UI from the trained phase may sit two bits away
    # from its own, so only the decisions within a UI are judged for strays.
    near = np.abs(phases - trained) <= UI
    below = np.flatnonzero(slid & lower)
    above = np.flatnonzero(slid & ~lower)
    stray = np.flatnonzero(wrong & ~reached & near)
    if len(stray):
        listed = ", ".join(f"{phases[position] * 1e12:.1f}" for position in stray[:6])
        count = "a wrong decision" if len(stray) == 1 else f"{len(stray)} wrong decisions"
        raise BenchError(f"{name}: {count} at {listed}{' ps and more' if len(stray) > 6 else ' ps'} took neither "
                         f"its own bit nor the neighbouring one that the slide from the trained phase at "
                         f"{trained * 1e12:.1f} ps reaches, so no span is given")
    if not len(below):
        raise BenchError(f"{name}: no wrong decision from {phases[0] * 1e12:.1f} ps up to the trained phase at "
                         f"{trained * 1e12:.1f} ps, so the left edge of its error-free span was not reached")
    if not len(above):
        raise BenchError(f"{name}: no wrong decision from the trained phase at {trained * 1e12:.1f} ps up to "
                         f"{phases[-1] * 1e12:.1f} ps, so the right edge of its error-free span was not reached")
    low, high = below[-1], above[0]
    index = np.arange(len(phases))
    inner_left = index[(index > low) & ~wrong & before]
    inner_right = index[(index < high) & ~wrong & after]
    if not len(inner_left) or not len(inner_right):
        raise BenchError(f"{name}: no right decision that could have gone wrong lies inside an edge of its span")
    return Span((phases[low] + phases[inner_left[0]]) / 2, (phases[inner_right[-1]] + phases[high]) / 2,
                float(trained))


def phase_error(model_phase, centre):
    """Magnitude and signed difference of two phases, folded into half a UI either way."""
    signed = (float(model_phase) - float(centre) + UI / 2) % UI - UI / 2
    return abs(signed), signed


def worst_phase_error(model_phases, centres):
    """Largest magnitude over both slicers, with its signed value."""
    if len(model_phases) != len(centres) or not len(centres):
        raise BenchError("a model phase and a span centre are needed for every slicer")
    errors = [phase_error(model, centre) for model, centre in zip(model_phases, centres)]
    return max(errors, key=lambda pair: pair[0])


# ------------------------------------------------------------------------------
# Margin decks
# ------------------------------------------------------------------------------

def chain_delay(run, recording):
    """Delay from the bench sine's rising crossing to the CKS pin's, from a short deck without slide."""
    delay = sine_start(first_edge(recording), CLOCK)
    stop = delay + CLOCK / 4 + PROBE * CLOCK + CLOCK / 2
    spice(run, "margin_probe", deck(recording, "probe", 0, run["vdd"], stop=stop))
    wave = table(run["folder"] / "margin_probe.txt", PROBES)
    edges = rising_edges(wave["time"], wave["clock0"], run["vdd"] / 2)
    if len(edges) < PROBE:
        raise BenchError(f"CKS rose {len(edges)} times in the clock chain's {PROBE} cycles")
    since = edges[-1] - delay - CLOCK / 4
    chain = since - np.floor(since / CLOCK) * CLOCK
    if not 0 < chain < CLOCK / 2:
        raise BenchError(f"the clock chain's delay of {chain * 1e12:.1f} ps is not under half a period")
    return chain


def run_decks(run, recording):
    """Both sliding decks, side by side, after the chain delay is measured; their waves by name."""
    line_file(run["folder"] / "margin_line.txt", recording)
    chain = chain_delay(run, recording)
    bodies = {name: deck(recording, name, direction, run["vdd"], chain) for name, direction in DIRECTIONS.items()}
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(spice, run, f"margin_{name}", body) for name, body in bodies.items()}
        for job in jobs.values():
            job.result()
    return {name: table(run["folder"] / f"margin_{name}.txt", PROBES) for name in DIRECTIONS}


def measure(run, path=None):
    """Spans of both slicers on the recording of this run folder; saves every decision for the bathtub."""
    recording = load(path or run["folder"] / RECORDING)
    waves = run_decks(run, recording)

    found, saved = [], {}
    for slicer in range(2):
        parts = [decisions(waves[name], recording, slicer, run["vdd"]) for name in DIRECTIONS]
        phases, slots, outputs = (np.concatenate(column) for column in zip(*parts))
        trained = float(recording["phases"][slicer])
        index = decided_slots(phases, slots, outputs, recording["bits"], trained)
        valid, wrong, before, after = judge(index, outputs, recording["bits"])
        phases = phases[valid]
        result = span(phases, wrong, trained, f"slicer {slicer}", before, after)
        found.append(result)
        saved.update({f"phases{slicer}": phases, f"wrong{slicer}": wrong,
                      f"span{slicer}": np.array([result.left, result.right, result.trained])})

    cpu = sum(run["cpu"][f"margin_{name}"] for name in ("probe", *DIRECTIONS))
    np.savez_compressed(run["folder"] / DECISIONS, corner=run["corner"], cpu=cpu, slide=SLIDE, **saved)
    return found, cpu


# ------------------------------------------------------------------------------
# Rerun from a lane run folder
# ------------------------------------------------------------------------------

def folder_run(folder):
    """Header, netlist and corner of a lane run folder, from its own lane deck."""
    folder = Path(folder).resolve()
    deck_path = folder / "lane.sp"
    if not deck_path.is_file():
        raise BenchError(f"{folder} holds no lane.sp")
    text = deck_path.read_text()
    corner = re.match(r"\*\s*lustrel lane at (\S+)", text)
    includes = re.findall(r"(?m)^\.include (\S+)", text)
    if not corner or len(includes) < 2:
        raise BenchError(f"{deck_path} does not start with its title, header and netlist")
    return {"folder": folder, "corner": corner.group(1), "header": includes[0], "netlist": includes[1],
            "vdd": load(folder / RECORDING)["vdd"]}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m lustrel.margin LANE_RUN_FOLDER")
    run = folder_run(argv[1])
    spans, cpu = measure(run)
    for slicer, result in enumerate(spans):
        print(f"slicer {slicer}: span {result.left * 1e12:.1f} to {result.right * 1e12:.1f} ps, "
              f"trained {result.trained * 1e12:.1f} ps, margins {result.margin_left * 1e12:.1f} and "
              f"{result.margin_right * 1e12:.1f} ps, centre {result.centre * 1e12:.1f} ps")
    print("cpu " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in run["cpu"].items()))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        sys.exit(f"margin: {error}")
