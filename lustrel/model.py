# ------------------------------------------------------------------------------
# model.py    peak-distortion eye of sixteen lanes
# ------------------------------------------------------------------------------

import sys
from typing import NamedTuple

import numpy as np

from lustrel import delayline, eye, rate

UI          = rate.UI
Q_1E15      = 7.94             # Gaussian tail at an error rate of 1e-15
LANES       = 16
CODES       = 128
PHASE_STEP  = 1e-12
EDGES       = ("rise", "fall")

# TX rail of the whole slice, per supply path
BUMP_R      = 0.11
BUMP_L      = 0.21e-9
DECAP       = 1.6e-9
RAIL_SPAN   = 64e-9            # rail response kept after a pulse of current


class ModelError(ValueError):
    pass


class Inputs(NamedTuple):
    grid: float                # s, step response sampling step
    lead: float                # s, kept ahead of each launched edge
    steps: dict                # parity -> victim, left, right -> rise, fall step responses (V)
    currents: dict             # rise, fall -> A, victim driver's supply current for that edge
    eye_per_rail: float        # V of eye height per V of TX rail
    clock_per_rail: float      # s of clock path delay per V of RX rail, trained code
    skew: tuple                # s, CKS and CKSB rising edge after a data crossing at code 0
    instant: tuple             # s, sampling instant of each slicer after its own clock edge
    thresholds: tuple          # V, untrimmed threshold of each slicer
    weights: tuple             # s, absolute CKO and CKOB delays of code 0 and each single bit
    offset: float              # V, slicer offset after trim
    trim_step: float           # V
    resolution: float          # V, input needed for a right decision after either history
    noise: float               # V rms at the slicer input
    jitter: float              # s rms of the clock path
    measured: tuple = ({}, {})  # s, per slicer, clock edge after a data crossing at codes run whole


class Eye(NamedTuple):
    height: float              # V at an estimated 1e-15
    width: float               # s
    phase: float               # s after the data crossing, best phase
    start: float               # s after the data crossing, left edge of the open span
    phases: np.ndarray         # s, phases evaluated
    margins: np.ndarray        # V, eye at 1e-15 at each phase


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is {value!r}, not a number") from None
    if not np.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def wave(name, value):
    value = np.asarray(value, dtype=float)
    if value.ndim != 1 or len(value) < 4:
        raise ModelError(f"{name} is not a sampled waveform")
    if not np.isfinite(value).all():
        raise ModelError(f"{name} holds a value that is not finite")
    return value


def edge_pair(name, edges):
    """Rising and falling responses of one driver, each a sampled waveform."""
    if not isinstance(edges, dict) or set(edges) != set(EDGES):
        raise ModelError(f"{name} needs exactly a rise and a fall response")
    return {edge: wave(f"{name} {edge}", edges[edge]) for edge in EDGES}


def check(inputs):
    """Inputs with every field present, finite and of the right sign."""
    if not isinstance(inputs, Inputs):
        raise ModelError("the model needs an Inputs record")
    for name in ("grid", "lead", "eye_per_rail", "clock_per_rail", "offset", "trim_step",
                 "resolution", "noise", "jitter"):
        finite(name, getattr(inputs, name))
    for name in ("grid", "trim_step"):
        if not getattr(inputs, name) > 0:
            raise ModelError(f"{name} must be positive")
    for name in ("lead", "offset", "resolution", "noise", "jitter", "clock_per_rail"):
        if getattr(inputs, name) < 0:
            raise ModelError(f"{name} must not be negative")
    for parity in ("odd", "even"):
        if parity not in inputs.steps:
            raise ModelError(f"no {parity} step responses")
        for name in ("victim", "left", "right"):
            if name not in inputs.steps[parity]:
                raise ModelError(f"no {name} step responses for the {parity} victim")
            edge_pair(f"{parity} {name}", inputs.steps[parity][name])
        victim = inputs.steps[parity]["victim"]
        if not (victim["rise"][-1] > 0 and victim["fall"][-1] < 0):
            raise ModelError(f"the {parity} victim's rising step does not settle high "
                             "or its falling step does not settle low")
    edge_pair("supply current", inputs.currents)
    if len(inputs.skew) != 2 or len(inputs.weights) != 2 or len(inputs.instant) != 2:
        raise ModelError("skew, weights and instant need one entry per slicer")
    for slicer in range(2):
        finite(f"skew of slicer {slicer}", inputs.skew[slicer])
        if finite(f"sampling instant of slicer {slicer}", inputs.instant[slicer]) < 0:
            raise ModelError(f"the sampling instant of slicer {slicer} must not be negative")
    return inputs


# ------------------------------------------------------------------------------
# Edge responses
# ------------------------------------------------------------------------------

def sample(inputs, response, times):
    """Step response at times after its launch, zero ahead of its window and settled after it."""
    axis = np.arange(len(response)) * inputs.grid - inputs.lead
    return np.interp(times, axis, response, left=0.0, right=response[-1])


def settled(edges):
    """Swing from the settled low level to the settled high one, from both steps."""
    return (edges["rise"][-1] - edges["fall"][-1]) / 2


def reach(inputs, edges):
    """Whole UIs that the longer of the two responses spans."""
    return int(np.ceil(max(len(edges[edge]) for edge in EDGES) * inputs.grid / UI))


def edge_wave(inputs, edges, bits, times):
    """Waveform of bits launched one UI apart from 0, each transition adding its own step response."""
    bits = np.asarray(bits)
    total = np.full(np.shape(times), settled(edges) if bits[0] else 0.0)
    for index in np.flatnonzero(np.diff(bits)) + 1:
        total = total + sample(inputs, edges["rise" if bits[index] else "fall"], times - index * UI)
    return total


def half_crossing(inputs, edges, edge):
    """First time after its launch at which a step has covered half the swing, s."""
    sign = 1 if edge == "rise" else -1
    axis = np.arange(len(edges[edge])) * inputs.grid - inputs.lead
    found, directions = eye.crossings(axis, sign * edges[edge] - settled(edges) / 2, 0.0)
    if not (directions > 0).any():
        raise ModelError(f"the {edge} step never covers half its swing")
    return float(found[directions > 0][0])


def edge_skew(inputs, edges):
    """Half-swing crossing of the falling step less that of the rising one, s."""
    return half_crossing(inputs, edges, "fall") - half_crossing(inputs, edges, "rise")


def crossing(inputs, edges):
    """Rising crossing of the 1010 pattern that opens the eye of a bit launched at 0.

    The pattern runs long enough for every earlier edge to settle and is
    taken about the middle of the swing. Of its rising crossings, the one
    nearest the rising step's own is kept."""
    half = settled(edges) / 2
    own = half_crossing(inputs, edges, "rise")

    history = reach(inputs, edges) + 1
    bits = (np.arange(history + 4) + history + 1) % 2
    times = np.arange(-inputs.lead, 2 * UI, inputs.grid / 4)
    pattern = edge_wave(inputs, edges, bits, times + history * UI) - half
    found, directions = eye.crossings(times, pattern, 0.0)
    rising = found[directions > 0]
    if not len(rising):
        raise ModelError("the 1010 pattern of the step responses never crosses upward")
    return float(rising[np.argmin(np.abs(rising - own))])


def cursors(inputs, edges, times):
    """Rise and fall responses at times after bit 0's launch, one row a bit, oldest first.

    Rows run from bits that have settled to bits not yet launched, and the
    row of bit 0 is returned with them."""
    count = reach(inputs, edges) + 1
    ago = np.arange(count, -count - 1, -1) * UI
    at = np.asarray(times, dtype=float)[None, :] + ago[:, None]
    return sample(inputs, edges["rise"], at), sample(inputs, edges["fall"], at), count


def chain(rise, fall, high, pick, fixed=None):
    """Lowest or highest level over every bit sequence, column by column.

    pick is np.minimum or np.maximum. Rows are bits, oldest first. A bit that
    differs from the one before adds its row of rise or fall, and a repeated
    bit adds nothing, so each sequence is followed through its own edges.
    Sequences start from the settled low level (0) or high level, and fixed
    holds one bit as (row, bit)."""
    barred = np.inf if pick is np.minimum else -np.inf
    low = np.zeros(np.shape(rise)[1])
    up = np.full(np.shape(rise)[1], float(high))
    for row in range(np.shape(rise)[0]):
        low, up = pick(low, up + fall[row]), pick(up, low + rise[row])
        if fixed is not None and row == fixed[0]:
            if fixed[1]:
                low = np.full_like(low, barred)
            else:
                up = np.full_like(up, barred)
    return pick(low, up)


def raw_eye(inputs, parity, aggressors, phases):
    """Inner eye at each phase after the data crossing, bit 0 as the main cursor.

    The lowest one and the highest zero are taken over every victim sequence,
    and each aggressor takes off the whole spread of its own sequences."""
    steps = inputs.steps[parity]
    times = crossing(inputs, steps["victim"]) + np.asarray(phases, dtype=float)
    rise, fall, main = cursors(inputs, steps["victim"], times)
    high = settled(steps["victim"])
    heights = chain(rise, fall, high, np.minimum, (main, 1)) - chain(rise, fall, high, np.maximum, (main, 0))
    for side in aggressors:
        rise, fall, _ = cursors(inputs, steps[side], times)
        high = settled(steps[side])
        heights -= chain(rise, fall, high, np.maximum) - chain(rise, fall, high, np.minimum)
    return heights


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def rail_impedance(freq):
    """Die rail of the slice against its bumps, both supply paths and the decap."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    series = 2 * BUMP_R + 1j * omega * 2 * BUMP_L
    shunt = 1j * omega * DECAP
    return series / (1 + series * shunt)


def rail_pulse(current, grid):
    """Rail voltage after one lane's edge of supply current, the current zero after its window."""
    count = int(2 ** np.ceil(np.log2(max(len(current), RAIL_SPAN / grid))))
    spectrum = np.fft.rfft(current, count)
    freq = np.fft.rfftfreq(count, grid)
    return np.fft.irfft(spectrum * rail_impedance(freq), count)


def rail_noise(inputs):
    """Worst peak-to-peak rail noise of sixteen lanes sending one pattern, V.

    Every transition draws its own edge current and a repeated bit draws
    none, so the spread is taken over every bit sequence at each phase."""
    per_ui = int(round(UI / inputs.grid))
    responses = [rail_pulse(inputs.currents[edge], inputs.grid) for edge in EDGES]
    bits = min(len(response) for response in responses) // per_ui
    rise, fall = (response[:bits * per_ui].reshape(bits, per_ui)[::-1] for response in responses)
    spread = chain(rise, fall, 0.0, np.maximum) - chain(rise, fall, 0.0, np.minimum)
    return LANES * float(spread.max())


def supply_terms(inputs):
    """Eye height loss (V) and peak-to-peak clock shift (s) from the rail noise."""
    noise = rail_noise(inputs)
    return abs(inputs.eye_per_rail) * noise / 2, inputs.clock_per_rail * noise, noise


# ------------------------------------------------------------------------------
# Eye at 1e-15
# ------------------------------------------------------------------------------

def amplitude_loss(inputs, supply_v):
    """Offset and resolution close both edges of the eye, as does the noise."""
    return supply_v + 2 * inputs.offset + 2 * inputs.resolution + 2 * Q_1E15 * inputs.noise


def timing_loss(inputs, supply_s):
    """Half-window in phase over which the sample wanders, s."""
    return supply_s / 2 + Q_1E15 * inputs.jitter


def shrink(phases, margins, half):
    """Worst margin within half of each phase, early and late."""
    if half <= 0:
        return margins.copy()
    step = phases[1] - phases[0]
    reach = int(np.ceil(half / step - 1e-9))
    padded = np.concatenate([np.full(reach, -np.inf), margins, np.full(reach, -np.inf)])
    return np.array([padded[index:index + 2 * reach + 1].min() for index in range(len(margins))])


def open_span(phases, margins):
    """Best phase, left edge and width of the open run that holds it, edges interpolated."""
    best = int(np.argmax(margins))
    if not margins[best] > 0:
        return phases[best], phases[best], 0.0
    peak = np.flatnonzero(margins >= margins[best] - 1e-12)
    best = int(peak[len(peak) // 2]) if np.all(np.diff(peak) == 1) else best
    left = right = best
    while left > 0 and margins[left - 1] > 0:
        left -= 1
    while right < len(margins) - 1 and margins[right + 1] > 0:
        right += 1
    step = phases[1] - phases[0]
    left_edge = phases[left] - (step * margins[left] / (margins[left] - margins[left - 1]) if left > 0 else 0)
    right_edge = phases[right] + (step * margins[right] / (margins[right] - margins[right + 1])
                                  if right < len(margins) - 1 else 0)
    return phases[best], left_edge, right_edge - left_edge


def lane_eye(inputs, parity, aggressors, supply=None):
    """Eye of one lane at an estimated 1e-15 over phases from half a UI before its crossing."""
    supply_v, supply_s, _ = supply_terms(inputs) if supply is None else supply
    phases = np.arange(-UI / 2, 3 * UI / 2, PHASE_STEP)
    raw = raw_eye(inputs, parity, aggressors, phases)
    margins = shrink(phases, raw - amplitude_loss(inputs, supply_v), timing_loss(inputs, supply_s))
    phase, start, width = open_span(phases, margins)
    return Eye(float(margins.max()), float(width), float(phase), float(start), phases, margins)


def margin_at(result, phase):
    """Eye at 1e-15 at a phase folded into one UI, from the nearest unfolded copy."""
    folded = phase % UI
    candidates = [folded + shift for shift in (-UI, 0.0, UI)
                  if result.phases[0] <= folded + shift <= result.phases[-1]]
    return max(float(np.interp(value, result.phases, result.margins)) for value in candidates)


# ------------------------------------------------------------------------------
# Sixteen lanes
# ------------------------------------------------------------------------------

def neighbours(lane):
    """Parity of a lane and the sides on which it has an aggressor."""
    if not 0 <= lane < LANES:
        raise ModelError(f"lane {lane} is outside 0 to {LANES - 1}")
    sides = [side for side, other in (("left", lane - 1), ("right", lane + 1)) if 0 <= other < LANES]
    return ("even" if lane % 2 == 0 else "odd"), sides


def worst(items, key):
    """Item with the lowest key, the first one on a tie."""
    best = None
    for item in items:
        if best is None or key(item) < key(best):
            best = item
    if best is None:
        raise ModelError("nothing to choose the worst from")
    return best


def lanes(inputs):
    """Eye of every lane of the slice, each with its own neighbours."""
    check(inputs)
    supply = supply_terms(inputs)
    found = {}
    results = []
    for lane in range(LANES):
        parity, sides = neighbours(lane)
        key = (parity, tuple(sides))
        if key not in found:
            found[key] = lane_eye(inputs, parity, sides, supply)
        results.append({"lane": lane, "parity": parity, "aggressors": len(sides), "eye": found[key]})
    return results


def worst_lane(results):
    return worst(results, lambda item: (item["eye"].height, item["eye"].width))


# ------------------------------------------------------------------------------
# Sampling phase of every code
# ------------------------------------------------------------------------------

def edge_phases(inputs, folded=True):
    """Clock edge of each slicer at every code after a data crossing, in one UI when folded.

    Each code's edge is the skew run's edge at code 0 plus the code's delay
    over code 0's, from the cubic fitted to the measured codes. Where a
    code's edge was measured whole, in the placed run with both dies on
    their bump networks, the model is moved onto it, and other codes take
    that move interpolated over the fitted delay, held beyond the measured
    codes. The placed run carries what the ideal rails of the skew run leave
    out (the RX rail's IR drop)."""
    table = []
    for slicer in range(2):
        fit = delayline.delay_fit(inputs.weights[slicer])
        summed = np.polyval(fit, np.arange(CODES, dtype=float)) - np.polyval(fit, 0.0)
        phases = inputs.skew[slicer] + summed
        points = []
        for code, edge in sorted(inputs.measured[slicer].items()):
            delayline.check_code(code)
            edge = finite(f"measured edge of code {code}", edge)
            points.append((summed[code], (edge - phases[code] + UI / 2) % UI - UI / 2))
        if points:
            points.sort()
            phases = phases + np.interp(summed, [point[0] for point in points], [point[1] for point in points])
        table.append([phase % UI for phase in phases] if folded else list(phases))
    return table


def code_phases(inputs, folded=True):
    """Sampling instant of each slicer at every code after a data crossing, its edge plus its instant."""
    edges = edge_phases(inputs, folded=False)
    table = [[edge + inputs.instant[slicer] for edge in edges[slicer]] for slicer in range(2)]
    return [[phase % UI for phase in row] for row in table] if folded else table


def trained_code(inputs, results=None):
    """Code that puts both slicers nearest the middle of the worst lane's open span, as training does."""
    results = results or lanes(inputs)
    result = worst_lane(results)["eye"]
    centre = (result.start + result.width / 2) % UI
    table = code_phases(inputs)

    def distance(code):
        return max(abs((table[slicer][code] - centre + UI / 2) % UI - UI / 2) for slicer in range(2))

    return worst(range(CODES), distance)


def slicer_margins(inputs, code, results=None):
    """Eye at 1e-15 of the worst lane at the sampling phase of each slicer."""
    results = results or lanes(inputs)
    result = worst_lane(results)["eye"]
    table = code_phases(inputs)
    return [margin_at(result, table[slicer][code]) for slicer in range(2)]


# ------------------------------------------------------------------------------
# Slicer ladders
# ------------------------------------------------------------------------------

def bracket(levels, decisions):
    """Highest level decided 0 and lowest decided 1 on an ascending ladder."""
    levels = [finite("ladder level", level) for level in levels]
    decisions = list(decisions)
    if len(levels) != len(decisions) or len(levels) < 2:
        raise ModelError("a ladder needs one decision for each of at least two levels")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise ModelError("ladder levels must ascend")
    if any(decision not in (0, 1) for decision in decisions):
        raise ModelError("decisions must be 0 or 1")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise ModelError(f"the threshold lies outside the ladder of {levels[0]:g} to {levels[-1]:g} mV, "
                         f"decisions {decisions}")
    first = decisions.index(1)
    if any(decision != 1 for decision in decisions[first:]):
        raise ModelError(f"decisions {decisions} do not switch once")
    return levels[first - 1], levels[first]


def slicer_summary(found, full_scale):
    """Offset after trim, trim step and resolution of the worse slicer, volts, from mV ladders."""
    rows = []
    for ladders in found:
        up_low, up_high = ladders["after_zero"]
        down_low, down_high = ladders["after_one"]
        centre = (up_high + down_low) / 2
        trimmed = sum(ladders["trimmed"]) / 2
        rows.append({
            "untrimmed": centre,
            "resolution": (up_high - down_low) / 2,
            "hysteresis": (up_low + up_high) / 2 - (down_low + down_high) / 2,
            "step": abs(trimmed - centre) / full_scale,
        })
    step = max(row["step"] for row in rows)
    if not step > 0:
        raise ModelError("the trim at full scale did not move the threshold")
    return {
        "trim_step": step * 1e-3,
        "offset": step / 2 * 1e-3,
        "resolution": max(row["resolution"] for row in rows) * 1e-3,
        "untrimmed": max(abs(row["untrimmed"]) for row in rows) * 1e-3,
        "hysteresis": max(row["hysteresis"] for row in rows) * 1e-3,
        "thresholds": tuple(row["untrimmed"] * 1e-3 for row in rows),
    }


# ------------------------------------------------------------------------------
# Comparison with the transistor lane
# ------------------------------------------------------------------------------

def model_error(model_value, transistor_value, quantity="eye height"):
    """Magnitude and signed error of a model figure against the transistors', percent."""
    model_value = finite(f"model {quantity}", model_value)
    transistor_value = finite(f"transistor {quantity}", transistor_value)
    if not transistor_value > 0:
        raise ModelError(f"the transistor {quantity} is not positive, so no model error can be taken")
    signed = 100 * (model_value - transistor_value) / transistor_value
    return abs(signed), signed


def sequence_wave(inputs, parity, victim_bits, aggressor_bits):
    """Waveform of the victim's bits and its neighbours', about the middle of the victim's swing.

    aggressor_bits maps 'left' and 'right' to the neighbours' bits, launched on
    the same UI boundaries as the victim. Returns the time axis, the waveform,
    the data crossing that opens the first compared bit, the number of bits
    compared and those bits."""
    check(inputs)
    victim_bits = np.asarray(victim_bits)
    if victim_bits.ndim != 1 or not np.isin(victim_bits, (0, 1)).all():
        raise ModelError("victim bits must be a sequence of 0 and 1")
    steps = inputs.steps[parity]
    count = len(victim_bits)
    history = reach(inputs, steps["victim"])
    if count < history + eye.MIN_BITS + 1:
        raise ModelError(f"need at least {history + eye.MIN_BITS + 1} bits, got {count}")
    time = np.arange(0.0, (count + history) * UI, inputs.grid)
    waveform = edge_wave(inputs, steps["victim"], victim_bits, time) - settled(steps["victim"]) / 2
    for side, bits in aggressor_bits.items():
        if side not in ("left", "right"):
            raise ModelError(f"aggressor side {side!r} is neither left nor right")
        bits = np.asarray(bits)
        if bits.shape != victim_bits.shape or not np.isin(bits, (0, 1)).all():
            raise ModelError(f"{side} aggressor bits must match the victim's length and be 0 or 1")
        waveform = waveform + edge_wave(inputs, steps[side], bits, time)
    start = crossing(inputs, steps["victim"]) + history * UI
    compared = count - history - 1
    return time, waveform, start, compared, victim_bits[history:history + compared]


def sequence_eye(inputs, parity, phase, victim_bits, aggressor_bits):
    """Eye opening (V) for given bits at phase after each data crossing, measured as the lane bench measures."""
    time, waveform, start, compared, bits = sequence_wave(inputs, parity, victim_bits, aggressor_bits)
    return eye.eye_at(time, waveform, UI, phase % UI, start, compared, bits)


def sequence_width(inputs, parity, victim_bits, aggressor_bits):
    """Eye width (s) for given bits, measured as the lane bench measures the transistor eye.

    No noise, offset, supply or jitter term enters, as none enters the
    transistor figure."""
    time, waveform, start, compared, bits = sequence_wave(inputs, parity, victim_bits, aggressor_bits)
    return eye.measure_eye(time, waveform, UI, start, compared, bits).width


# ------------------------------------------------------------------------------
# Lane table
# ------------------------------------------------------------------------------

def lane_rows(inputs, results=None):
    """One lane-table record per lane, phases unfolded from the start of a line bit."""
    from lustrel import lanetable
    results = results or lanes(inputs)
    table = code_phases(inputs, folded=False)
    step = inputs.trim_step * 1e3
    rows = []
    for item in results:
        result = item["eye"]
        rows.append({
            "phase0_ps": np.array(table[0]) * 1e12,
            "phase1_ps": np.array(table[1]) * 1e12,
            "eye_start_ps": result.start % UI * 1e12,
            "eye_width_ps": min(result.width, UI) * 1e12,
            "threshold0_mv": lanetable.trim_thresholds(inputs.thresholds[0] * 1e3, step, 15 * step),
            "threshold1_mv": lanetable.trim_thresholds(inputs.thresholds[1] * 1e3, step, 15 * step),
            "noise_mv": inputs.noise * 1e3,
        })
    return rows


def lane_table(inputs, path, source):
    from lustrel import lanetable
    return lanetable.write_table(path, lane_rows(inputs), source)


def main(argv):
    if len(argv) == 2 and argv[0] == "tables":
        from lustrel import lanetable
        lanetable.cases(argv[1])
        return 0
    print("usage: python3 -m lustrel.model tables FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
