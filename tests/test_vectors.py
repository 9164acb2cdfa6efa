import numpy as np

from houvex import vectors
from houvex.modulator import FULL_SCALE, MID_SCALE, WORD_MAX, WORD_MIN, modulate


def test_hold_follows_the_calibration_sequence():
    # 16 + 6 x 10 + 1 + 6 x 10 + 2 cycles to done, two of them in the reset synchroniser
    assert vectors.DONE_CYCLES == 16 + 6 * 10 + 1 + 6 * 10 + 2
    assert vectors.HOLD == 137


def test_segment_holds_mid_scale_then_runs_from_zero_state():
    rng = np.random.default_rng(1)
    words = np.array([FULL_SCALE + 5, -1000, 7000, WORD_MIN, WORD_MAX, 0, 123] * 50)
    din, y, clip, d = vectors.segment(words, rng)

    hold = vectors.HOLD
    assert din.size == hold + words.size
    assert np.array_equal(din[hold:], words)
    assert np.all(y[:hold] == MID_SCALE) and not clip[:hold].any()
    assert np.array_equal(y[hold:], modulate(words).y)
    assert np.array_equal(clip[hold:], np.abs(words) > FULL_SCALE)

    # d: the mid-scale halves alternate from pointer 0, and each word has y elements on
    assert d[0] == 0x0000FFFF and d[1] == 0xFFFF0000
    ones = np.array([bin(int(word)).count("1") for word in d])
    assert np.array_equal(ones, y)


def test_overrange_words_cover_the_edges():
    words = vectors.overrange_words(np.random.default_rng(2))
    for word in (FULL_SCALE, FULL_SCALE + 1, -FULL_SCALE, -FULL_SCALE - 1, WORD_MAX, WORD_MIN):
        assert np.any(words == word)
    assert words.min() >= WORD_MIN and words.max() <= WORD_MAX
