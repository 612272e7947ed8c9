# ------------------------------------------------------------------------------
# test_prbs.py    known-answer tests of PRBS7 and bit alignment
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lustrel.prbs import (MARKER, PRBS7_PERIOD, align, prbs7, training_bits, training_words,
                          words_to_bits)


def recurrence(count):
    """PRBS7 straight from b[n] = b[n-6] xor b[n-7], seven ones before b[0]."""
    history = [1] * 7
    for _ in range(count):
        history.append(history[-6] ^ history[-7])
    return history[7:]


# ---- Generator ---------------------------------------------------------------

def test_first_bits_for_seed_all_ones():
    # b0..b5 are 1 xor 1, b6 = b0 xor 1, b12 = b6 xor b5, b13 = b7 xor b6,
    # b18 = b12 xor b11, b20 = b14 xor b13
    hand = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1]
    assert list(prbs7(len(hand))) == hand
    assert list(prbs7(300)) == recurrence(300)


def test_period_is_127():
    bits = prbs7(3 * PRBS7_PERIOD)
    assert PRBS7_PERIOD == 127
    assert np.array_equal(bits[PRBS7_PERIOD:], bits[:-PRBS7_PERIOD])
    for period in range(1, PRBS7_PERIOD):
        assert not np.array_equal(bits[period:period + PRBS7_PERIOD],
                                  bits[:PRBS7_PERIOD])
    assert int(bits[:PRBS7_PERIOD].sum()) == 64


def test_longest_runs():
    text = "".join(map(str, prbs7(2 * PRBS7_PERIOD)))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_other_seed_is_a_shift_of_the_same_sequence():
    reference = prbs7(2 * PRBS7_PERIOD)
    other = prbs7(PRBS7_PERIOD, seed=0x01)
    matches = [shift for shift in range(PRBS7_PERIOD)
               if np.array_equal(reference[shift:shift + PRBS7_PERIOD], other)]
    assert len(matches) == 1


@pytest.mark.parametrize("seed", [0, 0x80, -1, True])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed=seed)


def test_negative_count_raises():
    with pytest.raises(ValueError):
        prbs7(-1)


# ---- Alignment ---------------------------------------------------------------

SENT = prbs7(600)


def test_known_shift_without_errors():
    result = align(SENT[37:237], SENT, max_shift=100)
    assert tuple(result) == (37, False, 0, 200)


def test_planted_errors_are_counted_exactly():
    received = SENT[37:237].copy()
    for position in (0, 57, 58, 199):
        received[position] ^= 1
    assert tuple(align(received, SENT, max_shift=100)) == (37, False, 4, 200)


def test_inverted_stream_is_reported_not_passed():
    received = 1 - SENT[37:237]
    shift, inverted, errors, compared = align(received, SENT, max_shift=100)
    assert (shift, inverted) == (37, True)
    assert errors == compared == 200


def test_inverted_stream_with_planted_errors():
    received = 1 - SENT[37:237]
    received[[3, 150]] ^= 1
    assert tuple(align(received, SENT, max_shift=100)) == (37, True, 198, 200)


def test_tie_goes_to_lowest_shift():
    # shifts 10 and 137 see the same bits because the period is 127
    received = SENT[10:210].copy()
    assert align(received, SENT, max_shift=200).shift == 10
    received[[5, 90]] ^= 1
    assert tuple(align(received, SENT, max_shift=200)) == (10, False, 2, 200)


def test_short_stream_raises():
    with pytest.raises(ValueError):
        align(SENT[:31], SENT, max_shift=10)
    assert align(SENT[:32], SENT, max_shift=10).compared == 32
    with pytest.raises(ValueError):
        align(SENT[:20], SENT, max_shift=10, minimum=21)


def test_sent_must_cover_every_shift():
    with pytest.raises(ValueError):
        align(SENT[:100], SENT[:150], max_shift=51)
    assert align(SENT[:100], SENT[:150], max_shift=50).shift == 0


def test_garbled_streams_raise():
    with pytest.raises(ValueError):
        align(np.full(64, 2), SENT, max_shift=10)
    with pytest.raises(ValueError):
        align(SENT[:64], SENT, max_shift=-1)


# ---- des8 words --------------------------------------------------------------

def test_words_to_bits_order():
    assert list(words_to_bits([0x01, 0x80])) == [1] + [0] * 14 + [1]
    assert list(words_to_bits([0x03, 0x40], first="msb")) == \
        [0] * 6 + [1, 1] + [0, 1] + [0] * 6


def test_words_round_trip_prbs():
    bits = prbs7(8 * 20)
    words = []
    for k in range(20):
        word = bits[8 * k:8 * k + 8]
        words.append(sum(int(bit) << index for index, bit in enumerate(word)))
    assert np.array_equal(words_to_bits(words), bits)
    assert not np.array_equal(words_to_bits(words, first="msb"), bits)


def test_words_to_bits_rejects_bad_input():
    with pytest.raises(ValueError):
        words_to_bits([256])
    with pytest.raises(ValueError):
        words_to_bits([-1])
    with pytest.raises(ValueError):
        words_to_bits([1.5])
    with pytest.raises(ValueError):
        words_to_bits([1], first="middle")


# ---- Training pattern --------------------------------------------------------

def packed(bits):
    """16-bit words of a bit stream, bit 0 first, written out by hand."""
    return [sum(int(bits[16 * k + i]) << i for i in range(16)) for k in range(len(bits) // 16)]


def test_first_words_are_prbs7_bit_0_first():
    # b6 = 1 and b12 = b13 = 1 give 0x3040 for the first word
    assert training_words(1)[0] == 0x3040
    assert list(training_words(5)) == packed(prbs7(80))


def test_marker_in_slot_63_and_generator_holds():
    words = training_words(200)
    reference = packed(prbs7(16 * 197))
    assert words[63] == MARKER == 0x00FF
    assert words[127] == words[191] == MARKER
    assert list(words[:63]) == reference[:63]
    assert list(words[64:127]) == reference[63:126]
    assert list(words[128:191]) == reference[126:189]
    assert words[62] != MARKER and words[64] != MARKER


def test_marker_bits_go_out_ones_first():
    bits = training_bits(1, start=63)
    assert list(bits) == [1] * 8 + [0] * 8


def test_start_is_a_window_of_the_whole_pattern():
    whole = training_words(140)
    assert np.array_equal(training_words(20, start=59), whole[59:79])
    assert np.array_equal(training_bits(3, start=62), words_to_bits(whole[62:65], 16))


def test_training_stream_aligns_only_at_its_shift():
    # the marker breaks the 127-bit period, so the search finds one shift
    sent = training_bits(12, start=59)
    received = sent[70:170]
    assert tuple(align(received, sent, max_shift=80)) == (70, False, 0, 100)
    received = prbs7(16 * 12)[70:170]
    assert align(received, sent, max_shift=80).errors > 0


@pytest.mark.parametrize("count, start", [(-1, 0), (2, -1), (1.5, 0), (True, 0)])
def test_training_bad_arguments_raise(count, start):
    with pytest.raises(ValueError):
        training_words(count, start)
