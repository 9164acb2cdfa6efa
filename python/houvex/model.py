"""Behavioural model of Houvex, clocked once a period, with its parameters from the block runs.

    i[n] = sum_k [I_k (2 b_k[n] - 1) + q(b_k[n-1], b_k[n]) / T] + V_off(trim[n]) / Z   held over each period
    Z(s) = Z w0^2 / (s^2 + s w0 / Q + w0^2)                        the filter, from its ac response
    x[n+1] = Ad x[n] + Bd i[n],  v[n] = C x[n+1] + noise[n]         exact for a zero-order-hold input
    V_off(c) = V_trim(c) - Z sum_k I_k (2 b16_k - 1)                offset at trim code c, array removed

b_k[n] are the DWA's lines, b16 the thermometer code 16 at which the block run read the trim levels.
q(p, b) is the differential charge that an element's switching moves besides its ideal step at the
clock's rising edge, by its previous state p and new state b (rise 0->1, fall 1->0, stay on 1->1,
stay off 0->0), read from the drawn switches in the switches' block run. Written as

    q(p, b) = q(0,0) + a b + c p + q_toggle (p xor b)
    a = (q(0,1) - q(0,0) + q(1,1) - q(1,0)) / 2,  c = (q(1,0) - q(0,0) + q(1,1) - q(0,1)) / 2
    q_toggle = (q(0,1) + q(1,0) - q(1,1) - q(0,0)) / 2

its a and c terms are linear in the states (a common switching delay is c = -a = 2 I d), and the
toggle charge is not: under DWA the elements that change state between words n-1 and n number
32 - |y[n-1] + y[n] - 32|, which folds at mid-scale. That is the switches' dynamic error.
"""

import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from houvex.dwa import ELEMENTS, thermometer
from houvex.levels import read_record
from houvex.patterns import PERIOD_PS, midscale, tone
from houvex.sndr import MAIN_LOBE, MIN_LENGTH, band_bins, find_tone, lobe, power_spectrum, sndr_db

PERIOD = PERIOD_PS * 1e-12
FS = 1 / PERIOD
BAND = 2.5e6
RECORD = 1 << 14
TRIM_CODES = 64
TRIM_ZERO = 32
# reset released at cycle 0; the calibration is done at 139, the modulator leaves mid-scale at HOLD
HOLD = 160
# R1: the filter settles on the tone before the record
LEAD = 64
# the tone bench's words (Makefile: patterns tone --hold 60 --cycles 1116), its last 1024 judged
TONE_HOLD = 60
TONE_CYCLES = 1116
# the band and a little past f0, where the response is second order to within 1 %
FIT_BAND = (100e3, 5e6)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*$")
# the switches' block run: five transitions of the array, each moving 16 elements one way and 16
# another; COUNTS[j] holds how many elements rise, fall, stay on and stay off in transition j. The
# two alternations run opposite ways, so that the halves' delays, which mismatch makes unequal,
# cancel in their sum as they do in the DWA's rotation
TRANSITIONS = ("alternate_a", "stay", "alternate_b", "up", "down")
COUNTS = np.array([[16, 16, 0, 0],     # elements 0..15 on, then 16..31 on
                   [0, 0, 16, 16],     # 16..31 on again
                   [16, 16, 0, 0],     # 0..15 on
                   [16, 0, 16, 0],     # all 32 on
                   [0, 16, 16, 0]])    # 0..15 on
NO_TRANSITION = ((0.0, 0.0), (0.0, 0.0))
# the adjacent channel and the half of the alternate one below fs/2, for a 5 MHz channel at 0..2.5 MHz
ADJACENT = (2.5e6, 7.5e6)
ALTERNATE = (7.5e6, 10e6)


class Blocks(NamedTuple):
    units: np.ndarray          # the 32 unit currents, A
    z_dc: float                # output volts per ampere of sum_k I_k (2 b_k - 1)
    f0: float                  # Hz
    q: float
    noise_v: float             # rms output noise in the band, V
    trim_levels: np.ndarray    # output at the 64 trim codes, array at thermometer code 16, V
    comparator: tuple          # trip points without and with swap, V
    transition: tuple = NO_TRANSITION   # q[p][b], C: charge moved besides the ideal step, state p to b


def parse_figures(text):
    """Every 'name = number' line of a simulator's log, as a dict of floats."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"unreadable figure {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"figure {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures


def figure(figures, name):
    if name not in figures:
        raise ValueError(f"the block runs printed no {name}")
    return figures[name]


def fit_biquad(frequency, response):
    """Z, f0 and Q of Z w0^2 / (s^2 + s w0/Q + w0^2) from the differential ac response.

    Z is the lowest frequency's value. Z/H - 1 = s / (w0 Q) + s^2 / w0^2 is fitted by least squares
    over FIT_BAND, each point weighted by |H|/Z so that the error is relative to the response.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 8:
        raise ValueError("the ac response needs at least 8 points of frequency and value")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("the ac response holds values that are not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the ac response's frequencies do not rise")
    z_dc = response[0].real
    if z_dc <= 0 or abs(response[0].imag) > 1e-3 * z_dc:
        raise ValueError(f"the ac response at {frequency[0]:.3g} Hz is not a positive resistance")
    fit = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if fit.sum() < 4:
        raise ValueError("the ac response has too few points in the fitting band")
    omega = 2 * np.pi * frequency[fit]
    weight = np.abs(response[fit]) / z_dc
    rest = z_dc / response[fit] - 1
    # imaginary part: omega / (w0 Q); real part: -omega^2 / w0^2
    first = np.dot(weight * omega, weight * rest.imag) / np.dot(weight * omega, weight * omega)
    second = -np.dot(weight * omega ** 2, weight * rest.real) / np.dot(weight * omega ** 2,
                                                                      weight * omega ** 2)
    if first <= 0 or second <= 0:
        raise ValueError("the ac response is not a second-order low-pass")
    w0 = 1 / math.sqrt(second)
    return z_dc, w0 / (2 * np.pi), 1 / (w0 * first)


def transition_charges(charges):
    """q[p][b] from the transitions' excess charges, in coulombs, by least squares on COUNTS.

    With the alternations' mean a = (alternate_a + alternate_b) / 2 the five equations are four:
    a = 16 q01 + 16 q10, stay = 16 q11 + 16 q00, up = 16 q01 + 16 q11, down = 16 q10 + 16 q11,
    so q11 = (up + down - a) / 32, q01 = up/16 - q11, q10 = down/16 - q11, q00 = stay/16 - q11. The
    toggle charge (a - stay) / 32 comes from the mid-scale transitions alone, whose differential
    current is zero before and after.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.shape != (len(TRANSITIONS),) or not np.all(np.isfinite(charges)):
        raise ValueError(f"need the {len(TRANSITIONS)} transitions' finite charges")
    rise, fall, on, off = np.linalg.lstsq(COUNTS, charges, rcond=None)[0]
    return ((float(off), float(rise)), (float(fall), float(on)))


def toggle_charge(transition):
    """(q01 + q10 - q11 - q00) / 2: the charge of each toggle that is not linear in the states."""
    q = np.asarray(transition, dtype=float)
    return float((q[..., 0, 1] + q[..., 1, 0] - q[..., 1, 1] - q[..., 0, 0]).mean() / 2)


def trim_levels(figures):
    """The 64 trim levels from code 0's and each bit's alone: the bits' currents sum into the virtual
    grounds, so V_trim(c) = V_trim(0) + sum_i c_i (V_trim(2^i) - V_trim(0)), c_i bit i of c."""
    base = figure(figures, "trim_level0")
    codes = np.arange(TRIM_CODES)
    levels = np.full(TRIM_CODES, base)
    for bit in range(TRIM_CODES.bit_length() - 1):
        levels += ((codes >> bit) & 1) * (figure(figures, f"trim_level{1 << bit}") - base)
    return levels


def read_blocks(folder, transitions=True):
    """The model's parameters from the block runs' files in `folder`.

    blocks.log and comparator.log hold the printed figures (the trim levels at code 0 and at each
    bit alone among them), ac.txt the response (frequency, real, imaginary) and, with `transitions`, switches.log the four
    transitions' excess charges in fC. A missing or garbled file raises ValueError.
    """
    folder = Path(folder)
    names = ["blocks.log", "comparator.log"] + (["switches.log"] if transitions else [])
    texts = []
    for name in names:
        path = folder / name
        if not path.is_file():
            raise ValueError(f"no block run log at {path}")
        texts.append(path.read_text())
    figures = parse_figures("\n".join(texts))

    units = np.array([figure(figures, f"unit{k}") for k in range(ELEMENTS)])
    frequency, ac = read_record(folder / "ac.txt")
    if ac.shape[1] != 2:
        raise ValueError("ac.txt must hold frequency, real and imaginary parts")
    z_dc, f0, q = fit_biquad(frequency, ac[:, 0] + 1j * ac[:, 1])
    comparator = (1e-3 * figure(figures, "offset_mv"), 1e-3 * figure(figures, "offset_swap_mv"))
    transition = NO_TRANSITION
    if transitions:
        transition = transition_charges([1e-15 * figure(figures, f"{name}_fc") for name in TRANSITIONS])
    return check_blocks(Blocks(units, z_dc, f0, q, figure(figures, "noise_v"), trim_levels(figures),
                               comparator, transition))


def check_blocks(blocks):
    units = np.asarray(blocks.units, dtype=float)
    trim = np.asarray(blocks.trim_levels, dtype=float)
    if units.shape != (ELEMENTS,) or not np.all(np.isfinite(units)) or np.any(units <= 0):
        raise ValueError(f"need {ELEMENTS} positive unit currents")
    if trim.shape != (TRIM_CODES,) or not np.all(np.isfinite(trim)) or trim[-1] <= trim[0]:
        raise ValueError(f"need {TRIM_CODES} finite trim levels rising from code 0 to 63")
    for name in ("z_dc", "f0", "q"):
        value = getattr(blocks, name)
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value} must be positive")
    if not (math.isfinite(blocks.noise_v) and blocks.noise_v >= 0):
        raise ValueError("the output noise must be finite and not negative")
    if len(blocks.comparator) != 2 or not all(math.isfinite(c) for c in blocks.comparator):
        raise ValueError("need the comparator's two trip points")
    transition = np.asarray(blocks.transition, dtype=float)
    if transition.shape not in ((2, 2), (ELEMENTS, 2, 2)) or not np.all(np.isfinite(transition)):
        raise ValueError(f"the transition charges must be finite, q[p][b] or one such table per element")
    return blocks._replace(units=units, trim_levels=trim, transition=transition)


def expm2(a, t):
    """exp(A t) of a 2x2 matrix: e^(m t) (cosh(d t) I + sinh(d t)/d (A - m I)), d^2 = m^2 - det A."""
    m = np.trace(a) / 2
    d = np.sqrt(complex(m * m - np.linalg.det(a)))
    shift = np.sinh(d * t) / d if abs(d * t) > 1e-12 else t
    return (np.exp(m * t) * (np.cosh(d * t) * np.eye(2) + shift * (a - m * np.eye(2)))).real


def discretise(z_dc, f0, q, period=PERIOD):
    """Ad, Bd and C of the biquad for an input held over each period, read at the period's end."""
    w0 = 2 * np.pi * f0
    a = np.array([[0.0, 1.0], [-w0 * w0, -w0 / q]])
    b = np.array([0.0, 1.0])
    ad = expm2(a, period)
    bd = np.linalg.solve(a, (ad - np.eye(2)) @ b)
    return ad, bd, np.array([z_dc * w0 * w0, 0.0])


def filter_output(blocks, current):
    """The filter's output at the end of each period for the held input current, from rest."""
    ad, bd, c = discretise(blocks.z_dc, blocks.f0, blocks.q)
    a11, a12, a21, a22 = ad.ravel().tolist()
    b1, b2 = bd.tolist()
    c1 = float(c[0])
    x1 = x2 = 0.0
    out = np.empty(len(current))
    for n, i in enumerate(np.asarray(current, dtype=float).tolist()):
        x1, x2 = a11 * x1 + a12 * x2 + b1 * i, a21 * x1 + a22 * x2 + b2 * i
        out[n] = c1 * x1
    return out


def differential_current(units, lines):
    """sum_k I_k (2 b_k - 1) for each row of lines."""
    return (2 * np.asarray(lines, dtype=float) - 1) @ np.asarray(units, dtype=float)


def transition_current(transition, lines):
    """sum_k q_k(b_k[n-1], b_k[n]) / T for each row of lines: each element's charge for its own
    transition, held over the period of its new state. The first row's previous state is itself.

    `transition` is one table q[p][b] for every element or one per element, shape (32, 2, 2).
    """
    lines = np.asarray(lines, dtype=np.int64)
    previous = np.vstack([lines[:1], lines[:-1]])
    q = np.asarray(transition, dtype=float)
    if q.ndim == 2:
        charge = q[previous, lines]
    else:
        charge = q[np.arange(ELEMENTS)[None, :], previous, lines]
    return charge.sum(axis=1) / PERIOD


def array_current(blocks, lines, units=None):
    """The array's held differential current with the switches' transitions: i[n] less V_off / Z."""
    units = blocks.units if units is None else units
    return differential_current(units, lines) + transition_current(blocks.transition, lines)


def offsets(blocks):
    """V_off(c): the output at each trim code with the array's differential current removed."""
    midscale = thermometer(np.array([ELEMENTS // 2]))
    return blocks.trim_levels - blocks.z_dc * differential_current(blocks.units, midscale)[0]


def static_levels(blocks, trim=TRIM_ZERO):
    """The 33 static levels: Z sum_k I_k (on - off) for thermometer codes 0..32, plus V_off."""
    codes = thermometer(np.arange(ELEMENTS + 1))
    return blocks.z_dc * differential_current(blocks.units, codes) + offsets(blocks)[trim]


class Calibration(NamedTuple):
    trim: np.ndarray           # code held in each cycle
    code: int                  # the loaded code
    result_a: int
    result_b: int
    done_cycle: int


def calibrate(blocks, lines):
    """The calibration logic cycle by cycle, as the RTL: reset synchroniser, 16 cycles' wait,
    search A, one idle cycle, search B with the inputs swapped and the answer inverted, the
    rounded mean. A strobe raised at edge n decides on the output at the end of cycle n - 1,
    since the array switches on the same edge; the logic takes the answer at edge n + 1.
    """
    v_off = offsets(blocks)
    current = array_current(blocks, lines)
    ad, bd, c = discretise(blocks.z_dc, blocks.f0, blocks.q)
    x = np.zeros(2)
    out_before = 0.0

    sync = [0, 0]
    state, step, bit, code, result_a = "wait", 0, 5, TRIM_ZERO, 0
    trim, swap, strobe, cmp = TRIM_ZERO, 0, 0, 0
    held = np.empty(len(lines), dtype=np.int64)
    done_cycle = None

    for n in range(len(lines)):
        # edge n: the comparator answered during cycle n - 1 if the strobe was up
        if strobe:
            trip = blocks.comparator[swap]
            cmp = int(out_strobed > trip) ^ swap
        if sync[1] and done_cycle is None:
            too_positive = cmp ^ swap
            mask = 1 << bit
            resolved = code & ~mask if too_positive else code
            if state == "wait":
                if step == 16:
                    state, step = "search_a", 0
                else:
                    step += 1
            elif state in ("search_a", "search_b"):
                next_step = step + 1
                next_strobe = strobe
                if step == 7:
                    next_strobe = 1
                if step == 8:
                    next_strobe = 0
                    code = trim = resolved
                    if state == "search_b" and bit == 0:
                        trim = (result_a + resolved + 1) >> 1
                        done_cycle = n
                if step == 9:
                    next_step = 0
                    if bit == 0:
                        state, result_a = "gap", code
                    else:
                        bit -= 1
                        code = trim = code | (mask >> 1)
                step, strobe = next_step, next_strobe
            elif state == "gap":
                state, swap, bit, code, trim = "search_b", 1, 5, TRIM_ZERO, TRIM_ZERO
        else:
            strobe = 0
        sync = [1, sync[0]]

        # cycle n: the strobe, if raised at this edge, sees the output at the end of cycle n - 1
        out_strobed = out_before
        held[n] = trim
        x = ad @ x + bd * (current[n] + v_off[trim] / blocks.z_dc)
        out_before = float(c @ x)

    if done_cycle is None:
        raise ValueError(f"the calibration is not done within {len(lines)} cycles")
    return Calibration(held, int(trim), int(result_a), int(code), done_cycle)


def inband_dbc(record, reference):
    """In-band power of `record` over the tone power of `reference`, in dBc: the bins that the
    SNDR counts as noise (above DC's lobe, outside the tone's, up to the band edge)."""
    power = power_spectrum(record)
    tone_power = power_spectrum(reference)
    last = band_bins(len(record), FS, BAND)
    peak = find_tone(tone_power, last)
    noise = np.zeros(power.size, dtype=bool)
    noise[MAIN_LOBE + 1:last + 1] = True
    noise[lobe(peak, power.size)] = False
    return 10 * math.log10(max(power[noise].sum(), 1e-300) / tone_power[lobe(peak, power.size)].sum())


def band_dbc(record, band, weight=None):
    """Power of `record` in low < f <= high over its tone's, in dBc, under the window of the SNDR.

    `weight`, a function of frequency, scales each bin's power, the tone's included: the power
    response of a filter after the DAC.
    """
    power = power_spectrum(record)
    frequency = np.arange(power.size) * FS / len(record)
    if weight is not None:
        power = power * weight(frequency)
    peak = find_tone(power, band_bins(len(record), FS, BAND))
    low, high = band
    inside = (frequency > low) & (frequency <= high)
    return 10 * math.log10(max(power[inside].sum(), 1e-300) / power[lobe(peak, power.size)].sum())


def butterworth(order, corner):
    """|H(f)|^2 = 1 / (1 + (f / corner)^(2 order)) of a Butterworth low-pass."""
    return lambda frequency: 1 / (1 + (np.asarray(frequency) / corner) ** (2 * order))


def butterworth_order(record, target_dbc, corner, band=ADJACENT, most=16):
    """The least order of a Butterworth low-pass at `corner` after the DAC that brings the power in
    `band` to `target_dbc` or below, the tone attenuated by the same filter; None if `most` cannot."""
    for order in range(1, most + 1):
        if band_dbc(record, band, butterworth(order, corner)) <= target_dbc:
            return order
    return None


def midscale_offset(blocks):
    """Z q-current at the mid-scale alternation, 16 rising and 16 falling: the part of the offset
    that the switching adds while the calibration runs."""
    lines = midscale(2)
    return blocks.z_dc * float(transition_current(blocks.transition, lines)[1])


class Result(NamedTuple):
    sndr_db: float
    quantisation_dbc: float
    mismatch_dbc: float
    dynamic_dbc: float
    noise_dbc: float
    dc_shift_v: float
    residual_v: float
    offset_before_v: float
    adjacent_dbc: float        # 2.5 to 7.5 MHz after the filter
    adjacent_raw_dbc: float    # the same in the array's held current, before the filter
    alternate_dbc: float       # 7.5 to 10 MHz after the filter
    calibration: Calibration
    output: np.ndarray         # the judged record, V
    held: np.ndarray           # the array's held differential current over it, A


def run(blocks, seed=1, record=RECORD, lead=LEAD, hold=HOLD):
    """Calibration at mid-scale, then the -3 dBFS tone at bin 656 of 16384; the last `record`
    periods are judged.

    The noise is white and Gaussian, its variance four times the in-band power, so that its
    power from 0 to 2.5 MHz of the 10 MHz Nyquist band equals noise_v^2. The output sums the
    array's static share (with and without mismatch), the switches' transitions and the noise,
    each through the same linear filter, so each share is read alone.
    """
    blocks = check_blocks(blocks)
    cycles = hold + lead + record
    lines = tone(hold, cycles)[0]
    calibration = calibrate(blocks, lines[:hold])
    if calibration.done_cycle >= hold:
        raise ValueError(f"the calibration is not done before the tone at cycle {hold}")
    trim = np.concatenate([calibration.trim, np.full(cycles - hold, calibration.code)])
    v_off = offsets(blocks)[trim]
    ideal = np.full(ELEMENTS, blocks.units.mean())

    judged = slice(cycles - record, cycles)
    matched = filter_output(blocks, differential_current(ideal, lines) + v_off / blocks.z_dc)[judged]
    mismatched = filter_output(blocks, differential_current(blocks.units, lines)
                               + v_off / blocks.z_dc)[judged]
    switching = transition_current(blocks.transition, lines)
    dynamic = filter_output(blocks, switching)[judged]
    rng = np.random.default_rng(seed)
    noise = rng.normal(0.0, 2 * blocks.noise_v, record)
    out = mismatched + dynamic + noise
    held = (differential_current(blocks.units, lines) + switching)[judged]

    residual = offsets(blocks)[calibration.code] + midscale_offset(blocks)
    return Result(
        sndr_db=sndr_db(out, FS, BAND),
        quantisation_dbc=inband_dbc(matched, out),
        mismatch_dbc=inband_dbc(mismatched - matched, out),
        dynamic_dbc=inband_dbc(dynamic, out),
        noise_dbc=inband_dbc(noise, out),
        dc_shift_v=float(out.mean() - residual),
        residual_v=float(residual),
        offset_before_v=float(offsets(blocks)[TRIM_ZERO] + midscale_offset(blocks)),
        adjacent_dbc=band_dbc(out, ADJACENT),
        adjacent_raw_dbc=band_dbc(held, ADJACENT),
        alternate_dbc=band_dbc(out, ALTERNATE),
        calibration=calibration,
        output=out,
        held=held,
    )


def tone_bench_sndr(blocks, dynamic=True):
    """The SNDR of the tone bench's own record: its words (mid-scale for TONE_HOLD, then the tone, the
    last 1024 of TONE_CYCLES judged), the trim at its zero code as that bench holds it, no noise (a
    transient has none), the output read at the end of each period; the switches' transitions with
    `dynamic`, the array's static currents alone without."""
    blocks = check_blocks(blocks)
    lines = tone(TONE_HOLD, TONE_CYCLES)[0]
    current = differential_current(blocks.units, lines) + offsets(blocks)[TRIM_ZERO] / blocks.z_dc
    if dynamic:
        current = current + transition_current(blocks.transition, lines)
    return sndr_db(filter_output(blocks, current)[-MIN_LENGTH:], FS, BAND)
