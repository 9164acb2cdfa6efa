"""Data-weighted averaging over the 32 unit elements, 5-bit pointer reset to 0."""

import numpy as np

ELEMENTS = 32


def check_codes(y):
    codes = np.asarray(y)
    if codes.ndim != 1:
        raise ValueError(f"codes must be 1-D, got shape {codes.shape}")
    if codes.size and codes.dtype.kind not in "iu":
        raise ValueError(f"codes must be integers, got {codes.dtype} values")
    codes = codes.astype(np.int64)
    if codes.size and (codes.min() < 0 or codes.max() > ELEMENTS):
        raise ValueError(f"codes must lie in 0..{ELEMENTS}, got {codes.min()}..{codes.max()}")
    return codes


def pointers(y, pointer=0):
    """The pointer before each word: p[k] = (pointer + y[0] + ... + y[k-1]) mod 32."""
    codes = check_codes(y)
    before = np.concatenate(([0], np.cumsum(codes)[:-1])) if codes.size else codes
    return (pointer + before) % ELEMENTS


def dwa(y, pointer=0):
    """(N, 32) array of 0/1: element j is on for word k when (j - p[k]) mod 32 < y[k]."""
    codes = check_codes(y)
    start = pointers(codes, pointer)
    offset = (np.arange(ELEMENTS)[None, :] - start[:, None]) % ELEMENTS
    return (offset < codes[:, None]).astype(np.uint8)


def thermometer(codes):
    """(N, 32) array of 0/1 with code k turning on elements 0..k-1, no rotation."""
    levels = check_codes(codes)
    return (np.arange(ELEMENTS)[None, :] < levels[:, None]).astype(np.uint8)
