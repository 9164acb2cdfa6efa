import math

import numpy as np
import pytest

from houvex.sndr import harmonics_dbc, last_samples, sndr_db, worst

FS = 20e6
BAND = 2.5e6


def tone(length, cycles, amplitude=0.2, phase=0.3):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * cycles * n / length + phase)


def white(length, sigma, seed=7):
    return np.random.default_rng(seed).normal(0.0, sigma, length)


def known_sndr(amplitude, sigma):
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * BAND / FS))


@pytest.mark.parametrize("sigma", [1e-3, 2e-4])
def test_known_white_noise(sigma):
    length = 1 << 16
    record = tone(length, 41 * 64) + white(length, sigma)
    assert abs(sndr_db(record) - known_sndr(0.2, sigma)) < 0.5


def test_known_white_noise_tone_off_bin():
    length = 1 << 16
    record = tone(length, 2000.37) + white(length, 1e-3)
    assert abs(sndr_db(record) - known_sndr(0.2, 1e-3)) < 0.5


def test_dc_leaves_figure_unchanged():
    record = tone(1024, 41) + white(1024, 5e-4)
    assert abs(sndr_db(record + 0.9) - sndr_db(record)) < 0.01
    assert abs(sndr_db(record - 0.05) - sndr_db(record)) < 0.01


def test_in_band_spur_counts_and_out_of_band_does_not():
    base = tone(1024, 41) + white(1024, 1e-6)
    spur = 0.2 * 10 ** (-50 / 20)
    inside = base + tone(1024, 120, spur, 0.0)
    outside = base + tone(1024, 136, spur, 0.0)
    assert abs(sndr_db(inside) - 50.0) < 0.05
    assert sndr_db(outside) > 90.0


def test_band_argument_moves_the_edge():
    spur = 0.2 * 10 ** (-50 / 20)
    record = tone(1024, 41) + white(1024, 1e-6) + tone(1024, 136, spur, 0.0)
    assert sndr_db(record, band=3e6) < 50.1
    assert sndr_db(record, band=BAND) > 90.0


def test_harmonics_and_distortion():
    fundamental = tone(1024, 41, 0.2, 0.0)
    h2 = tone(1024, 82, 0.2 * 10 ** (-50 / 20), 1.0)
    h3 = tone(1024, 123, 0.2 * 10 ** (-60 / 20), 2.0)
    record = fundamental + h2 + h3 + white(1024, 1e-7)

    second, third = harmonics_dbc(record)
    assert abs(second + 50) < 0.05
    assert abs(third + 60) < 0.05
    assert abs(sndr_db(record) + 10 * math.log10(1e-5 + 1e-6)) < 0.05


def test_harmonics_alias_about_half_the_clock():
    fundamental = tone(1024, 300, 0.2, 0.0)
    h2 = tone(1024, 600, 0.2 * 10 ** (-40 / 20), 0.5)
    h3 = tone(1024, 900, 0.2 * 10 ** (-70 / 20), 0.5)
    second, third = harmonics_dbc(fundamental + h2 + h3, band=FS / 2)
    assert abs(second + 40) < 0.05
    assert abs(third + 70) < 0.05


def test_short_leading_transient_is_dropped():
    length = 1024 + 32
    n = np.arange(length)
    steady = 0.199 * np.sin(2 * np.pi * 41 * n / 1024) + white(length, 2e-4)
    transient = 0.07 * np.exp(-n / 4.0)

    clean = sndr_db(last_samples(steady))
    assert abs(sndr_db(last_samples(steady + transient)) - clean) < 0.01


def test_slow_leading_transient_is_dropped():
    length = 2048
    n = np.arange(length)
    steady = 0.199 * np.sin(2 * np.pi * 41 * n / 1024) + white(length, 2e-4)
    ringing = 0.07 * np.exp(-n / 100.0) * np.sin(2 * np.pi * 0.06 * n)

    clean = sndr_db(last_samples(steady))
    assert abs(sndr_db(last_samples(steady + ringing)) - clean) < 0.01
    assert sndr_db((steady + ringing)[:1024]) < clean - 10


def test_last_samples_takes_the_end():
    samples = np.arange(1500.0)
    assert np.array_equal(last_samples(samples), samples[476:])
    with pytest.raises(ValueError):
        last_samples(np.zeros(1000))


@pytest.mark.parametrize("length", [1000, 1023, 1025, 1536, 512])
def test_truncated_record_raises(length):
    with pytest.raises(ValueError):
        sndr_db(tone(length, 41))


def test_nan_record_raises():
    record = tone(1024, 41)
    record[500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        sndr_db(record)


def test_garbled_record_raises():
    with pytest.raises(ValueError):
        sndr_db(np.zeros((32, 32)))
    with pytest.raises(ValueError):
        sndr_db(np.zeros(1024))


@pytest.mark.parametrize("values", [[55.2, 61.0], [61.0, 55.2], [61.0, 55.2, 58.0]])
def test_worst_picks_lowest_in_any_order(values):
    assert worst(values) == 55.2


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([57.0, float("nan")])
