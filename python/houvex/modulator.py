"""Fourth-order error-feedback modulator, bit-exact in units of 2^-11 level.

H(z) = 3.484375 z^-1 - 5 z^-2 + 3.484375 z^-3 - z^-4 and NTF(z) = 1 - H(z).
"""

from typing import NamedTuple

import numpy as np

LEVEL = 2048
MID_SCALE = 16
FULL_SCALE = 9 * LEVEL
WORD_MIN = -(1 << 15)
WORD_MAX = (1 << 15) - 1
MINUS_3_DBFS = round(9 * 10 ** (-3 / 20) * LEVEL)


class Modulation(NamedTuple):
    y: np.ndarray
    clip: np.ndarray
    w: np.ndarray
    v: np.ndarray
    e: np.ndarray


def times_3_484375(e):
    """3.484375 e by shift and add; Python's >> floors like an arithmetic shift."""
    return 4 * e - (e >> 1) - (e >> 6)


def check_words(din):
    """Return din as a list of Python ints, or raise ValueError for a word outside 16 bits."""
    words = np.asarray(din)
    if words.ndim != 1:
        raise ValueError(f"din must be a 1-D sequence of words, got shape {words.shape}")
    if words.size and words.dtype.kind not in "iu":
        raise ValueError(f"din must hold integer words, got {words.dtype} values")
    words = words.astype(np.int64)
    outside = (words < WORD_MIN) | (words > WORD_MAX)
    if outside.any():
        index = int(np.flatnonzero(outside)[0])
        raise ValueError(
            f"din[{index}] = {int(words[index])} is outside the 16-bit two's complement range "
            f"{WORD_MIN}..{WORD_MAX}"
        )
    return words.tolist()


def modulate(din, enable=None):
    """Run the modulator from reset over the words din.

    While enable is False the input is forced to 0 and e1..e4 are held at zero, so y = 16
    exactly; the loop restarts from zero state when enable rises. Returns y, the clip flag and
    the internal words w, v and e for every sample.
    """
    words = check_words(din)
    count = len(words)
    if enable is None:
        enabled = [True] * count
    else:
        enabled = np.asarray(enable, dtype=bool).tolist()
        if len(enabled) != count:
            raise ValueError(f"enable has {len(enabled)} samples, din has {count}")

    y_out = [0] * count
    clip_out = [False] * count
    w_out = [0] * count
    v_out = [0] * count
    e_out = [0] * count
    e1 = e2 = e3 = e4 = 0

    for n in range(count):
        word = words[n]
        clip = False

        if not enabled[n]:
            word = 0
            e1 = e2 = e3 = e4 = 0
        elif word > FULL_SCALE:
            word, clip = FULL_SCALE, True
        elif word < -FULL_SCALE:
            word, clip = -FULL_SCALE, True

        w = times_3_484375(e1) - 5 * e2 + times_3_484375(e3) - e4
        v = MID_SCALE * LEVEL + word + w
        y = (v + LEVEL // 2) >> 11
        e = v - (y << 11)
        e4, e3, e2, e1 = e3, e2, e1, e

        y_out[n] = y
        clip_out[n] = clip
        w_out[n] = w
        v_out[n] = v
        e_out[n] = e

    return Modulation(
        y=np.array(y_out, dtype=np.int64),
        clip=np.array(clip_out, dtype=bool),
        w=np.array(w_out, dtype=np.int64),
        v=np.array(v_out, dtype=np.int64),
        e=np.array(e_out, dtype=np.int64),
    )


def sine_words(count, amplitude=MINUS_3_DBFS, cycles=41, record=1024):
    """A sine of `cycles` periods per `record` words, phase zero at word 0, rounded to words."""
    n = np.arange(count)
    return np.round(amplitude * np.sin(2 * np.pi * cycles * n / record)).astype(np.int64)
