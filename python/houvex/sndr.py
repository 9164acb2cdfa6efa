"""In-band SNDR of a record sampled once per clock."""

import math

import numpy as np

MAIN_LOBE = 4
MIN_LENGTH = 1024
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


def check_record(record):
    """Return the record as floats, or raise ValueError for a truncated or garbled one."""
    samples = np.asarray(record, dtype=float)
    if samples.ndim != 1:
        raise ValueError(f"record must be 1-D, got shape {samples.shape}")
    length = samples.size
    if length < MIN_LENGTH:
        raise ValueError(f"record has {length} samples, at least {MIN_LENGTH} are needed")
    if length & (length - 1):
        raise ValueError(f"record length {length} is not a power of two (truncated record?)")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record contains NaN or infinite samples")
    return samples


def last_samples(samples, length=MIN_LENGTH):
    """The last `length` samples of a longer run, dropping its leading transient.

    The tone bench settles its filter for at least 32 clocks after calibration before the
    1024-word record; this helper cuts that record from the end of the run.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < length:
        raise ValueError(f"need at least {length} samples, got {samples.size}")
    return samples[samples.size - length:]


def blackman_harris(length):
    n = np.arange(length)
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    phase = 2 * np.pi * n / length
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def power_spectrum(record):
    """One-sided power per bin, bins 0..N/2, of the record under a 4-term Blackman-Harris window.

    A rectangular window leaks the shaped noise above the band into it: the ideal 1024-word
    record reads about 45 dB instead of 62 dB. The window's -92 dB sidelobes do not.
    """
    samples = check_record(record)
    return np.abs(np.fft.rfft(samples * blackman_harris(samples.size))) ** 2


def band_bins(length, fs, band):
    """Index of the last bin at or below the band edge."""
    if not 0 < band <= fs / 2:
        raise ValueError(f"band {band} Hz must lie in (0, fs/2 = {fs / 2}] Hz")
    return int(math.floor(band / fs * length + 1e-9))


def lobe(centre, bins):
    """The bins of a component centred on bin `centre`, clipped to the spectrum."""
    return np.arange(max(centre - MAIN_LOBE, 0), min(centre + MAIN_LOBE, bins - 1) + 1)


def find_tone(power, last):
    """The strongest bin above DC's lobe and at or below the band edge."""
    first = MAIN_LOBE + 1
    if last < first:
        raise ValueError("band holds no bin above DC")
    peak = first + int(np.argmax(power[first:last + 1]))
    if power[peak] <= 0:
        raise ValueError("record holds no tone")
    return peak


def sndr_db(record, fs=20e6, band=2.5e6):
    """In-band SNDR in dB: tone power over the noise and distortion from above DC to `band`.

    A component covers its centre bin plus or minus the main-lobe half width of 4 bins. The
    tone's bins are signal, DC's bins 0..4 are dropped, and the rest up to the band edge is
    noise. Noise under the dropped bins is not restored, so a white floor reads about 0.4 dB
    high in a 1024-word record and 0.01 dB in 2^16.
    """
    power = power_spectrum(record)
    length = 2 * (power.size - 1)
    last = band_bins(length, fs, band)
    peak = find_tone(power, last)

    signal = lobe(peak, power.size)
    noise = np.ones(power.size, dtype=bool)
    noise[:MAIN_LOBE + 1] = False
    noise[last + 1:] = False
    noise[signal] = False

    return 10 * math.log10(power[signal].sum() / power[noise].sum())


def harmonic_bin(peak, order, length):
    """Bin of harmonic `order` of a tone at bin `peak`, folded about fs/2 where it aliases."""
    bin_ = (order * peak) % length
    return min(bin_, length - bin_)


def harmonics_dbc(record, fs=20e6, band=2.5e6, orders=(2, 3)):
    """Power of each harmonic in `orders` relative to the tone, in dBc."""
    power = power_spectrum(record)
    length = 2 * (power.size - 1)
    peak = find_tone(power, band_bins(length, fs, band))
    tone = power[lobe(peak, power.size)].sum()

    levels = []
    for order in orders:
        centre = harmonic_bin(peak, order, length)
        if abs(centre - peak) <= 2 * MAIN_LOBE or centre <= 2 * MAIN_LOBE:
            raise ValueError(f"harmonic {order} at bin {centre} falls on the tone or on DC")
        levels.append(10 * math.log10(power[lobe(centre, power.size)].sum() / tone))
    return tuple(levels)


def worst(values):
    """The worst (lowest) SNDR of a list of figures."""
    figures = [float(value) for value in values]
    if not figures:
        raise ValueError("no SNDR figures to compare")
    if any(math.isnan(value) for value in figures):
        raise ValueError("an SNDR figure is NaN")
    return min(figures)
