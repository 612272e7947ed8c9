# ------------------------------------------------------------------------------
# prbs.py    PRBS7, training pattern, alignment and word unpacking
# ------------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

PRBS7_PERIOD = 127
MIN_BITS     = 32       # shortest received stream that align accepts
WORD_BITS    = 16       # lustrel_tx word
MARKER       = 0x00FF
MARKER_SLOT  = 63       # word index of the marker in every 64
MARKER_EVERY = 64


class Alignment(NamedTuple):
    shift: int          # received[i] is compared with sent[i + shift]
    inverted: bool      # received matches the complement of sent best
    errors: int         # mismatches against sent as given
    compared: int       # bits compared


def prbs7(count, seed=0x7F):
    """First count bits of PRBS7 as a uint8 array of 0 and 1.

    seed holds the seven bits before the first one, the most recent in bit 0.
    """
    if int(count) != count or count < 0:
        raise ValueError(f"bit count must be a whole number >= 0, got {count}")
    if isinstance(seed, bool) or int(seed) != seed or not 0 <= seed <= 0x7F:
        raise ValueError(f"seed must be 7 bits, got {seed!r}")
    if seed == 0:
        raise ValueError("seed 0 locks the generator at zero")

    # x^7 + x^6 + 1, so bit n is bit n-6 xor bit n-7
    state = int(seed)
    bits = np.empty(int(count), dtype=np.uint8)
    for index in range(int(count)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def training_words(count, start=0, seed=0x7F):
    """16-bit words of the lustrel_tx training pattern, from word index start.

    Word k is the marker when k % 64 == 63, and PRBS7 holds during it, so
    the word after a marker carries on from the word before.
    """
    for value, name in ((count, "word count"), (start, "start word")):
        if isinstance(value, bool) or int(value) != value or value < 0:
            raise ValueError(f"{name} must be a whole number >= 0, got {value!r}")
    count, start = int(count), int(start)
    total = start + count
    markers = (total + MARKER_EVERY - 1 - MARKER_SLOT) // MARKER_EVERY
    stream = prbs7(WORD_BITS * (total - markers), seed).reshape(-1, WORD_BITS)
    weights = 1 << np.arange(WORD_BITS)

    words = []
    used = 0
    for index in range(total):
        if index % MARKER_EVERY == MARKER_SLOT:
            word = MARKER
        else:
            word = int(stream[used] @ weights)
            used += 1
        if index >= start:
            words.append(word)
    return np.array(words, dtype=np.int64)


def training_bits(count, start=0, seed=0x7F):
    """Serial bits of training_words, bit 0 of each word first."""
    return words_to_bits(training_words(count, start, seed), WORD_BITS, "lsb")


def _bits(values, name):
    values = np.asarray(values)
    if values.ndim != 1:
        raise ValueError(f"{name} must be a 1-D bit stream")
    if not np.isin(values, (0, 1)).all():
        raise ValueError(f"{name} must hold only 0 and 1")
    return values.astype(np.uint8)


def align(received, sent, max_shift, minimum=MIN_BITS):
    """Shift of received against sent, 0 to max_shift bits, with the fewest
    errors in either polarity.

    Ties go to the lowest shift and then to the true polarity. Errors are
    counted against sent as given, so an inverted stream is reported with
    inverted set and nearly every bit in error.
    """
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    if int(max_shift) != max_shift or max_shift < 0:
        raise ValueError(f"max_shift must be a whole number >= 0, "
                         f"got {max_shift}")
    max_shift = int(max_shift)
    if len(received) < minimum:
        raise ValueError(f"received stream has {len(received)} bits, "
                         f"fewer than {minimum}")
    if len(sent) < len(received) + max_shift:
        raise ValueError(f"sent stream has {len(sent)} bits, which does not "
                         f"cover {len(received)} received bits shifted by up "
                         f"to {max_shift}")

    # every shift compares the whole received stream
    compared = len(received)
    best = None
    for shift in range(max_shift + 1):
        window = sent[shift:shift + compared]
        errors = int(np.count_nonzero(received != window))
        for inverted, mismatches in ((False, errors),
                                     (True, compared - errors)):
            if best is None or mismatches < best[2]:
                best = (shift, inverted, mismatches)

    shift, inverted, mismatches = best
    errors = compared - mismatches if inverted else mismatches
    return Alignment(shift, inverted, errors, compared)


def words_to_bits(words, width=8, first="lsb"):
    """Bit stream of received words in arrival order.

    With first="lsb" bit 0 of each word (W0) is the earliest bit, with
    first="msb" the top bit is.
    """
    if first not in ("lsb", "msb"):
        raise ValueError(f"first must be 'lsb' or 'msb', got {first!r}")
    if int(width) != width or width < 1:
        raise ValueError(f"width must be a whole number >= 1, got {width}")
    words = np.asarray(words)
    if words.ndim != 1 or (words.size and words.dtype.kind not in "iu"):
        raise ValueError("words must be a 1-D sequence of integers")
    words = words.astype(np.int64)
    if ((words < 0) | (words >= 1 << int(width))).any():
        raise ValueError(f"a word does not fit in {width} bits")

    order = np.arange(int(width))
    if first == "msb":
        order = order[::-1]
    return ((words[:, None] >> order[None, :]) & 1).astype(np.uint8).ravel()
