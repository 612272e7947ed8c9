# ------------------------------------------------------------------------------
# eye.py    eye, crossing and swing measurements on waveforms
# ------------------------------------------------------------------------------

from pathlib import Path
from typing import NamedTuple

import numpy as np

PHASES         = 64       # sampling phases per UI
MIN_BITS       = 8        # fewest bits an eye is measured over
FLAT_TOLERANCE = 1e-6     # V, openings this close count as one plateau


class Eye(NamedTuple):
    height: float         # V, inner opening at the best phase
    phase: float          # s, best phase after the start of each bit
    width: float          # s, open span around the best phase
    openings: np.ndarray  # V, inner opening at each phase of the UI


# ---- Waveform files ----------------------------------------------------------

def read_waveform(path, single_scale=False):
    """Read an ngspice wrdata file into (time, values).

    values has one row per vector. By default every vector brings its own time
    column (t v t v ...), which must match the first one. With single_scale the
    file holds one time column followed by the vectors (set wr_singlescale).
    Any fault in the file raises ValueError.

    Decks should set numdgt=15 before wrdata. At the default of nine digits
    two close time steps late in a long run can print alike, and such a file
    is rejected because its time does not increase.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such waveform file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read as text ({error})") from None

    rows = []
    lines = []
    columns = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in "
                             f"{line.strip()!r}") from None
        if columns is None:
            columns = len(row)
        elif len(row) != columns:
            raise ValueError(f"{path}:{number}: {len(row)} fields where "
                             f"{columns} were expected")
        rows.append(row)
        lines.append(number)

    # shape
    if not rows:
        raise ValueError(f"{path}: no data")
    if len(rows) < 2:
        raise ValueError(f"{path}: a single row is not a waveform")
    if columns < 2 or (not single_scale and columns % 2):
        raise ValueError(f"{path}: {columns} columns do not form "
                         f"time and value pairs")
    data = np.array(rows)

    # values
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        raise ValueError(f"{path}:{lines[bad[0][0]]}: value is not finite")

    # time axis
    time = data[:, 0]
    steps = np.flatnonzero(np.diff(time) <= 0)
    if len(steps):
        line = lines[steps[0] + 1]
        raise ValueError(f"{path}:{line}: time does not increase")
    if single_scale:
        return time, data[:, 1:].T.copy()
    for column in range(2, columns, 2):
        if not np.array_equal(data[:, column], time):
            raise ValueError(f"{path}: time column {column + 1} differs "
                             f"from column 1")
    return time, data[:, 1::2].T.copy()


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value must be 1-D arrays of one length")
    if len(t) < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("waveform holds a value that is not finite")
    if (np.diff(t) <= 0).any():
        raise ValueError("time does not increase")
    return t, v


# ---- Crossings and swing -----------------------------------------------------

def crossings(t, v, level):
    """Times where v crosses level, linearly interpolated, and their
    directions (+1 rising, -1 falling). A sample exactly at the level counts
    as above it.
    """
    t, v = _trace(t, v)
    above = v >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def peak_to_peak(t, v, start=None, stop=None):
    """Peak-to-peak value of v between start and stop (whole trace by default),
    with the window ends interpolated.
    """
    t, v = _trace(t, v)
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside "
                         f"the waveform ({t[0]:g} to {t[-1]:g} s)")
    inside = v[(t > start) & (t < stop)]
    ends = np.interp([start, stop], t, v)
    window = np.concatenate((ends, inside))
    return float(window.max() - window.min())


# ---- Eye ---------------------------------------------------------------------

def _window(t, ui, start, count, phases):
    ui = float(ui)
    start = float(start)
    if not ui > 0:
        raise ValueError(f"unit interval must be positive, got {ui:g} s")
    if int(count) != count or count < MIN_BITS:
        raise ValueError(f"an eye needs at least {MIN_BITS} bits, got {count}")
    if int(phases) != phases or phases < 8 or phases % 2:
        raise ValueError(f"phases must be an even number of 8 or more, "
                         f"got {phases}")
    stop = start + count * ui
    slack = 1e-9 * ui
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"bits from {start:g} to {stop:g} s fall outside "
                         f"the waveform ({t[0]:g} to {t[-1]:g} s)")
    return ui, start, int(count), int(phases)


def _known_bits(bits, count):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < count:
        raise ValueError(f"need {count} known bits, got {bits.size}")
    bits = bits[:count]
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("known bits must be 0 or 1")
    if bits.all() or not bits.any():
        raise ValueError("known bits must contain both ones and zeros")
    return bits.astype(bool)


def _openings(samples, ones, valid=True):
    if ones.ndim == 1:
        ones = ones[:, None]
    one = ones & valid
    zero = ~ones & valid
    lowest_one = np.where(one, samples, np.inf).min(axis=0)
    highest_zero = np.where(zero, samples, -np.inf).max(axis=0)
    measurable = one.any(axis=0) & zero.any(axis=0)
    return np.where(measurable, lowest_one - highest_zero, -np.inf)


def _best_phase(openings, circular):
    size = len(openings)
    top = openings.max()
    if not np.isfinite(top):
        return 0
    flat = openings >= top - FLAT_TOLERANCE
    if flat.all():
        return (size - 1) // 2

    # centre of the plateau that holds the first maximum
    left = right = int(np.argmax(flat))
    while flat[(right + 1) % size] and (circular or right + 1 < size):
        right += 1
    while flat[(left - 1) % size] and (circular or left > 0):
        left -= 1
    return ((left + right) // 2) % size


def _sample_grid(t, v, ui, start, count, phases):
    step = ui / phases
    times = (start + ui * np.arange(count)[:, None]
             + step * np.arange(phases)[None, :])
    return np.interp(times, t, v)


def _sign_decision(samples):
    # Decide by sign at every phase, then keep the phase whose own decisions
    # leave the widest gap.
    positive = samples > 0
    decided = _openings(samples, positive)
    best = _best_phase(decided, circular=True)
    if not np.isfinite(decided[best]):
        return best, None
    return best, positive[:, best]


def _width(t, v, ui, start, count, best, phases, ones, threshold):
    # Unfold one UI on each side of the best phase. A settling level puts the
    # best phase near the end of the open span, and half a UI each side would
    # cut the span there. Past a crossing each bit meets its neighbour, so the
    # span still closes within about a UI.
    step = ui / phases
    offsets = np.arange(-phases, phases + 1)
    times = (start + ui * np.arange(count)[:, None]
             + step * (best + offsets)[None, :])
    valid = (times >= t[0]) & (times <= t[-1])
    unfolded = _openings(np.interp(times, t, v), ones, valid)
    if not unfolded[phases] > threshold:
        return 0.0

    # contiguous open run
    left = right = phases
    while left > 0 and unfolded[left - 1] > threshold:
        left -= 1
    while right < 2 * phases and unfolded[right + 1] > threshold:
        right += 1

    # interpolated edges
    left_edge = float(left)
    if left > 0:
        inner, outer = unfolded[left], unfolded[left - 1]
        left_edge -= (inner - threshold) / (inner - outer)
    right_edge = float(right)
    if right < 2 * phases:
        inner, outer = unfolded[right], unfolded[right + 1]
        right_edge += (inner - threshold) / (inner - outer)
    return (right_edge - left_edge) * step


def measure_eye(t, v, ui, start, count, bits=None, phases=PHASES,
                threshold=0.0):
    """Inner eye of a differential NRZ waveform.

    Bit k is sampled at start + k*ui + phase for phases spread over one UI,
    so start should put the eye centre inside the first UI. The opening at a
    phase is the lowest sample of the ones less the highest sample of the
    zeros. Ones and zeros come from bits when given, otherwise from the sign
    of each bit at the best phase, which cannot detect an inverted lane.
    The width is the open span above threshold around the best phase. A closed
    eye gives a height at or below zero and a width of zero. When no phase
    shows both signs and no bits are given, the height is reported as 0.
    """
    t, v = _trace(t, v)
    ui, start, count, phases = _window(t, ui, start, count, phases)
    samples = _sample_grid(t, v, ui, start, count, phases)

    # bit decisions
    if bits is None:
        best, ones = _sign_decision(samples)
        if ones is None:
            return Eye(0.0, best * ui / phases, 0.0,
                       np.full(phases, -np.inf))
        openings = _openings(samples, ones)
    else:
        ones = _known_bits(bits, count)
        openings = _openings(samples, ones)
        best = _best_phase(openings, circular=False)

    height = float(openings[best])
    width = _width(t, v, ui, start, count, best, phases, ones, threshold)
    return Eye(height, best * ui / phases, width, openings)


def eye_at(t, v, ui, phase, start, count, bits=None):
    """Inner eye opening (V) when every bit is sampled at start + k*ui + phase.

    Without bits the ones and zeros are decided as in measure_eye, at its best
    phase, so a phase in the crossing gives a negative opening.
    """
    t, v = _trace(t, v)
    ui, start, count, _ = _window(t, ui, start, count, PHASES)
    phase = float(phase)
    if not 0 <= phase < ui:
        raise ValueError(f"phase {phase:g} s is outside the UI of {ui:g} s")

    # bit decisions
    if bits is None:
        _, ones = _sign_decision(_sample_grid(t, v, ui, start, count, PHASES))
        if ones is None:
            return 0.0
    else:
        ones = _known_bits(bits, count)

    samples = np.interp(start + ui * np.arange(count) + phase, t, v)
    return float(samples[ones].min() - samples[~ones].max())


# ---- Losses, tones and clock shift -------------------------------------------

def _finite(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def height_loss_pct(reference, degraded):
    """Eye-height loss of degraded against reference, in percent of reference.

    The loss is negative when degraded is the taller eye. A reference that is
    closed gives no percentage and raises ValueError.
    """
    reference = _finite("reference height", reference)
    degraded = _finite("degraded height", degraded)
    if not reference > 0:
        raise ValueError(f"reference eye is closed ({reference:g} V)")
    return 100.0 * (reference - degraded) / reference


def loss_gain(baseline, improved):
    """Percentage points by which improved loses less than baseline."""
    return _finite("baseline loss", baseline) - _finite("improved loss", improved)


def tone_peak_to_peak(t, v, frequency, start, stop):
    """Peak-to-peak amplitude of the sinusoid at frequency in v between start
    and stop, by a least-squares fit of offset, cosine and sine. The window
    must hold at least one whole period.
    """
    t, v = _trace(t, v)
    frequency = _finite("frequency", frequency)
    start, stop = _finite("start", start), _finite("stop", stop)
    if not frequency > 0:
        raise ValueError(f"frequency must be positive, got {frequency:g} Hz")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s is empty or outside "
                         f"the waveform ({t[0]:g} to {t[-1]:g} s)")
    if (stop - start) * frequency < 1:
        raise ValueError("the window holds less than one period of the tone")

    # uniform grid, so an uneven time step does not weight the fit
    count = max(1000, int(64 * (stop - start) * frequency))
    grid = np.linspace(start, stop, count)
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack((np.ones(count), np.cos(angle), np.sin(angle)))
    fitted, *_ = np.linalg.lstsq(basis, np.interp(grid, t, v), rcond=None)
    return float(2 * np.hypot(fitted[1], fitted[2]))


def _edges(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2:
        raise ValueError(f"{name} needs at least two edges")
    if not np.isfinite(edges).all():
        raise ValueError(f"{name} holds a time that is not finite")
    if (np.diff(edges) <= 0).any():
        raise ValueError(f"{name} times do not increase")
    return edges


def edge_shift(edges, reference, period):
    """Peak-to-peak shift of each edge against the nearest reference edge.

    A constant delay gives zero. Every edge must lie within half a period of
    a reference edge, because a larger shift cannot be told from a slipped
    period, and ValueError is raised otherwise.
    """
    edges = _edges("edges", edges)
    reference = _edges("reference", reference)
    period = _finite("period", period)
    if not period > 0:
        raise ValueError(f"period must be positive, got {period:g} s")

    index = np.clip(np.searchsorted(reference, edges), 1, len(reference) - 1)
    before, after = reference[index - 1], reference[index]
    nearest = np.where(edges - before <= after - edges, before, after)
    shifts = edges - nearest
    if (np.abs(shifts) >= period / 2).any():
        raise ValueError("an edge lies half a period or more from every reference edge")
    return float(shifts.max() - shifts.min())
