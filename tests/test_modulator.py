import numpy as np
import pytest

from houvex.modulator import FULL_SCALE, LEVEL, MINUS_3_DBFS, modulate, sine_words, times_3_484375
from houvex.sndr import sndr_db
from houvex.vectors import stress_words

# the million-word stress case lives with the RTL's vectors, which replay it word for word


def test_shift_and_add_gain():
    assert times_3_484375(64) == 223
    assert times_3_484375(1023) == 3566
    assert times_3_484375(-1024) == -3568
    assert times_3_484375(-1) == -2


def test_million_samples_stay_within_word_widths():
    words = stress_words()
    result = modulate(words)

    assert result.e.min() >= -1024 and result.e.max() <= 1023
    assert result.w.min() >= -(1 << 14) and result.w.max() < (1 << 14)
    assert result.w.min() >= -13274 and result.w.max() <= 13276
    assert result.v.min() >= 0 and result.v.max() < (1 << 16)
    assert result.y.min() >= 1 and result.y.max() <= 31

    assert np.array_equal(result.clip, np.abs(words) > FULL_SCALE)
    assert result.e.min() == -1024 and result.e.max() == 1023


def test_reconstruction_identity():
    words = sine_words(4096, amplitude=FULL_SCALE, cycles=37, record=4096)
    result = modulate(words)
    assert np.array_equal(result.y * LEVEL + result.e, 16 * LEVEL + words + result.w)


def test_midscale_is_a_fixed_point():
    result = modulate(np.zeros(5000, dtype=np.int64))
    assert np.all(result.y == 16)
    assert np.all(result.e == 0)
    assert np.all(result.w == 0)


def test_first_samples_by_hand():
    result = modulate([1000, 1000, 0])
    # v = 32768 + 1000 rounds to 16, e = 1000; then w = t(1000) = 3485
    assert result.y.tolist()[:2] == [16, 18]
    assert result.e.tolist()[:2] == [1000, 4485 - 4096]
    assert result.w.tolist()[1] == 3485


def test_saturation_and_clip_flag():
    result = modulate([FULL_SCALE, FULL_SCALE + 1, -FULL_SCALE - 1, 32767, -32768])
    assert result.clip.tolist() == [False, True, True, True, True]
    assert np.array_equal(modulate([FULL_SCALE + 1]).y, modulate([FULL_SCALE]).y)
    assert np.array_equal(modulate([-32768]).y, modulate([-FULL_SCALE]).y)


@pytest.mark.parametrize("bad", [[40000], [-40000], [32768], [-32769], [0, 1.5], [0.0]])
def test_bad_words_raise(bad):
    with pytest.raises(ValueError, match="16-bit|integer"):
        modulate(bad)


def test_bad_word_message_names_the_sample():
    with pytest.raises(ValueError, match=r"din\[2\] = 40000"):
        modulate([0, 1, 40000])


def test_enable_low_holds_midscale():
    words = np.full(400, 7000, dtype=np.int64)
    enable = np.ones(400, dtype=bool)
    enable[150:250] = False

    result = modulate(words, enable)
    assert np.any(result.e[140:150] != 0)
    assert np.all(result.y[150:250] == 16)
    assert np.all(result.e[150:250] == 0)
    assert np.all(result.w[150:250] == 0)
    assert not result.clip[150:250].any()

    fresh = modulate(words[250:])
    assert np.array_equal(result.y[250:], fresh.y)
    assert np.array_equal(result.e[250:], fresh.e)


def test_enable_low_from_reset_with_large_words():
    words = np.full(64, -20000, dtype=np.int64)
    result = modulate(words, np.zeros(64, dtype=bool))
    assert np.all(result.y == 16)


def test_enable_length_must_match():
    with pytest.raises(ValueError, match="enable"):
        modulate([0, 0, 0], [True, False])


def test_zero_mean_tone_gives_zero_mean_output():
    length = 1 << 16
    words = sine_words(length, cycles=41 * 64, record=length)
    result = modulate(words)
    assert words.sum() == 0
    assert abs(np.mean(result.y - 16 - words / LEVEL)) < 1e-3


def test_tone_amplitude_is_minus_3_dbfs():
    assert MINUS_3_DBFS == 13049
    assert sine_words(1024).max() == MINUS_3_DBFS
    assert sine_words(4)[0] == 0


def test_ideal_sqnr_1024_record():
    result = modulate(sine_words(1024))
    assert 61.1 < sndr_db(result.y - 16) < 62.6


def test_ideal_sqnr_long_record():
    length = 1 << 15
    result = modulate(sine_words(length, cycles=41 * 32, record=length))
    assert 61.1 < sndr_db(result.y - 16) < 61.6


def test_full_scale_tone_stays_in_range():
    result = modulate(sine_words(1 << 15, amplitude=FULL_SCALE, cycles=41 * 32, record=1 << 15))
    assert not result.clip.any()
    assert 1 <= result.y.min() and result.y.max() <= 31
