import math

import numpy as np
import pytest

from houvex.dwa import ELEMENTS
from houvex.dwa import dwa
from houvex.model import (ADJACENT, ALTERNATE, COUNTS, PERIOD, TONE_CYCLES, TONE_HOLD, TRANSITIONS,
                          Blocks, band_dbc, butterworth_order, calibrate, discretise, filter_output,
                          fit_biquad, midscale_offset, offsets, parse_figures, read_blocks, run,
                          static_levels, toggle_charge, trim_levels, tone_bench_sndr, transition_charges,
                          transition_current)
from houvex.patterns import midscale, tone

Z, F0, Q = 781.25, 4e6, 0.71
UNIT = 20e-6


def blocks(units=None, noise=0.0, trim=None, comparator=(0.0, 0.0), transition=((0.0, 0.0), (0.0, 0.0))):
    if units is None:
        units = np.full(ELEMENTS, UNIT)
    if trim is None:
        trim = 0.5e-3 * (np.arange(64) - 32)
    return Blocks(np.asarray(units, dtype=float), Z, F0, Q, noise, np.asarray(trim, dtype=float),
                  comparator, transition)


def table(rise=0.0, fall=0.0, on=0.0, off=0.0):
    """q[p][b] from the charges of a rise, a fall, a stay on and a stay off."""
    return ((off, rise), (fall, on))


def biquad(frequency, z=Z, f0=F0, q=Q):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return z * w0 ** 2 / (s * s + s * w0 / q + w0 ** 2)


def test_fit_returns_the_biquad():
    frequency = np.logspace(1, np.log10(40e6), 150)
    assert fit_biquad(frequency, biquad(frequency)) == pytest.approx((Z, F0, Q), rel=1e-6)


def test_fit_refuses_an_inverted_response():
    frequency = np.logspace(1, np.log10(40e6), 150)
    with pytest.raises(ValueError):
        fit_biquad(frequency, -biquad(frequency))


def test_discretisation_keeps_dc_gain_and_f0():
    ad, bd, c = discretise(Z, F0, Q)
    # dc: x = (I - Ad)^-1 Bd for a unit input
    assert c @ np.linalg.solve(np.eye(2) - ad, bd) == pytest.approx(Z, rel=1e-9)
    # the poles map to exp(s T), s = w0 (-1/(2Q) +- j sqrt(1 - 1/(4Q^2)))
    w0 = 2 * np.pi * F0
    s = w0 * complex(-1 / (2 * Q), math.sqrt(1 - 1 / (4 * Q * Q)))
    poles = np.linalg.eigvals(ad)
    assert np.max(poles.imag) == pytest.approx(np.exp(s * PERIOD).imag, rel=1e-9)
    assert poles.real[0] == pytest.approx(np.exp(s * PERIOD).real, rel=1e-9)


def test_step_settles_to_z_times_current():
    out = filter_output(blocks(), np.full(200, 1e-3))
    assert out[-1] == pytest.approx(Z * 1e-3, rel=1e-9)
    assert out[0] < 0.5 * Z * 1e-3


def test_static_levels_are_two_units_a_code_and_rise():
    levels = static_levels(blocks())
    assert np.diff(levels) == pytest.approx(np.full(32, 2 * Z * UNIT), rel=1e-12)
    assert levels[16] == pytest.approx(0.0, abs=1e-12)
    assert levels[32] > levels[0]


def test_offset_removes_the_arrays_share_at_mid_scale():
    units = np.full(ELEMENTS, UNIT)
    units[0] *= 1.01
    model = blocks(units=units)
    # the trim levels hold 0.2 uA x Z of array imbalance: the offset at code 32 is zero
    assert offsets(model)[32] == pytest.approx(-Z * 0.01 * UNIT, rel=1e-9)


@pytest.mark.parametrize("offset_mv", [-7.0, 3.3, 0.2])
def test_calibration_trims_the_offset_to_a_step(offset_mv):
    trim = 1e-3 * offset_mv + 0.5e-3 * (np.arange(64) - 32)
    result = calibrate(blocks(trim=trim), midscale(200))
    residual = offsets(blocks(trim=trim))[result.code]
    assert abs(residual) <= 0.5e-3 + 1e-9
    assert result.done_cycle == 138


def test_calibration_cancels_the_comparators_offset():
    trim = 1e-3 + 0.5e-3 * (np.arange(64) - 32)
    plain = calibrate(blocks(trim=trim), midscale(200))
    # a comparator offset c moves search A by +c and search B by -c in the inputs' frame
    offset = calibrate(blocks(trim=trim, comparator=(2e-3, -2e-3)), midscale(200))
    assert abs(offset.code - plain.code) <= 1
    assert offset.result_a - offset.result_b >= 6


def test_ideal_units_without_noise_give_the_modulators_own_sndr():
    result = run(blocks())
    # 61.3 dB for the ideal modulator (architecture, 2^15 samples); no mismatch share
    assert result.sndr_db == pytest.approx(61.5, abs=0.4)
    assert result.mismatch_dbc < -150
    assert result.sndr_db == pytest.approx(-result.quantisation_dbc, abs=0.05)


def test_noise_share_is_the_noise_power():
    # 140.7 mV rms tone; 1.4 mV rms of in-band noise is -40 dBc
    result = run(blocks(noise=1.407e-3))
    assert result.noise_dbc == pytest.approx(-40.0, abs=0.3)
    assert result.sndr_db == pytest.approx(40.0, abs=0.3)


def test_mismatch_share_grows_with_the_spread():
    rng = np.random.default_rng(3)
    spread = rng.normal(0.0, 1.0, ELEMENTS)
    small = run(blocks(units=UNIT * (1 + 0.001 * spread))).mismatch_dbc
    large = run(blocks(units=UNIT * (1 + 0.002 * spread))).mismatch_dbc
    assert large - small == pytest.approx(6.02, abs=0.1)


def test_units_on_the_wrong_side_are_caught():
    with pytest.raises(ValueError):
        run(blocks(units=-np.full(ELEMENTS, UNIT)))


def test_parse_figures_rejects_a_garbled_value():
    assert parse_figures("noise_v = 2.4e-05\nunit0 = 2e-05") == {"noise_v": 2.4e-05, "unit0": 2e-05}
    with pytest.raises(ValueError):
        parse_figures("noise_v = 2.4e-0x5")
    with pytest.raises(ValueError):
        parse_figures("noise_v = nan")


def write_runs(folder, units=ELEMENTS, trim_codes=64):
    frequency = np.logspace(1, np.log10(40e6), 150)
    response = biquad(frequency)
    (folder / "ac.txt").write_text("".join(f"{f:.10e} {h.real:.10e} {h.imag:.10e}\n"
                                           for f, h in zip(frequency, response)))
    lines = [f"unit{k} = {UNIT:.6e}" for k in range(units)]
    lines += [f"trim_level{c} = {0.5e-3 * (c - 32):.10e}" for c in (0, 1, 2, 4, 8, 16, 32, 63)
              if c < trim_codes]
    (folder / "blocks.log").write_text("\n".join(lines + ["noise_v = 2.4e-05"]) + "\n")
    (folder / "comparator.log").write_text("offset_mv = 0.1\noffset_swap_mv = -0.1\n")
    # a rise of -30 fC, a fall of +34 fC, a stay on of 1 fC and a stay off of -1 fC
    charges = COUNTS @ np.array([-30.0, 34.0, 1.0, -1.0])
    (folder / "switches.log").write_text("".join(f"{name}_fc = {value:.6g}\n"
                                                 for name, value in zip(TRANSITIONS, charges)))


def test_read_blocks_reads_the_runs(tmp_path):
    write_runs(tmp_path)
    model = read_blocks(tmp_path)
    assert (model.z_dc, model.f0, model.q) == pytest.approx((Z, F0, Q), rel=1e-6)
    assert model.comparator == pytest.approx((1e-4, -1e-4))


def test_trim_levels_are_code_zeros_plus_the_bits():
    bits = np.array([0.31, 0.66, 1.30, 2.67, 5.31, 10.64]) * 1e-3
    figures = {"trim_level0": -21.0e-3, **{f"trim_level{1 << i}": -21.0e-3 + bits[i] for i in range(6)}}
    levels = trim_levels(figures)
    assert levels[0] == -21.0e-3 and levels[63] == pytest.approx(-21.0e-3 + bits.sum(), abs=1e-15)
    assert levels[37] == pytest.approx(-21.0e-3 + bits[0] + bits[2] + bits[5], abs=1e-15)


def test_read_blocks_reads_the_transitions(tmp_path):
    write_runs(tmp_path)
    q = np.asarray(read_blocks(tmp_path).transition)
    assert 1e15 * q == pytest.approx(np.array(table(rise=-30, fall=34, on=1, off=-1)), abs=1e-9)
    assert np.all(read_blocks(tmp_path, transitions=False).transition == 0)


def test_read_blocks_fails_without_the_switches_run(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "switches.log").unlink()
    with pytest.raises(ValueError):
        read_blocks(tmp_path)
    read_blocks(tmp_path, transitions=False)


def test_read_blocks_fails_on_a_missing_unit(tmp_path):
    write_runs(tmp_path, units=31)
    with pytest.raises(ValueError):
        read_blocks(tmp_path)


def test_read_blocks_fails_on_a_missing_trim_bit(tmp_path):
    write_runs(tmp_path, trim_codes=32)
    with pytest.raises(ValueError):
        read_blocks(tmp_path)


def test_read_blocks_fails_on_a_missing_file(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "comparator.log").unlink()
    with pytest.raises(ValueError):
        read_blocks(tmp_path)


def test_read_blocks_fails_on_a_garbled_ac_file(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "ac.txt").write_text("1e1 780 garbage\n")
    with pytest.raises(ValueError):
        read_blocks(tmp_path)


# the switches' transitions

def test_transition_charges_solve_the_four_transitions():
    q = np.array([-31.0, 35.5, 0.7, -0.4])          # rise, fall, stay on, stay off
    solved = np.array(transition_charges(COUNTS @ q))
    assert solved == pytest.approx(np.array(table(*q)), abs=1e-12)
    # the toggle charge needs only the two mid-scale transitions: (alternate - stay) / 32
    alternate, stay = (COUNTS @ q)[:2]
    assert toggle_charge(solved) == pytest.approx((alternate - stay) / 32, abs=1e-12)


def test_the_toggle_charge_is_what_the_states_leave_unexplained():
    q = np.array(table(rise=-31.0, fall=35.5, on=0.7, off=-0.4))
    a = (q[0, 1] - q[0, 0] + q[1, 1] - q[1, 0]) / 2
    c = (q[1, 0] - q[0, 0] + q[1, 1] - q[0, 1]) / 2
    for p in (0, 1):
        for b in (0, 1):
            assert q[p, b] == pytest.approx(q[0, 0] + a * b + c * p + toggle_charge(q) * (p ^ b), abs=1e-12)


def test_each_element_is_charged_by_its_own_transition():
    lines = np.array([[0] * 16 + [1] * 16, [1] * 16 + [0] * 16, [1] * 32, [1] * 16 + [0] * 16])
    q = table(rise=1e-15, fall=2e-15, on=4e-15, off=8e-15)
    current = transition_current(q, lines)
    # first row: its own previous state; then 16 rise + 16 fall, 16 rise + 16 stay on, 16 fall + 16 on
    expected = np.array([16 * 4 + 16 * 8, 16 * 1 + 16 * 2, 16 * 1 + 16 * 4, 16 * 2 + 16 * 4]) * 1e-15
    assert current * PERIOD == pytest.approx(expected, rel=1e-12)
    # one table per element, all alike, is the shared table
    shared = np.broadcast_to(np.array(q), (ELEMENTS, 2, 2))
    assert transition_current(shared, lines) == pytest.approx(current, rel=1e-12)


def test_dwa_toggles_fold_at_mid_scale():
    # the number of elements that change state between words: 32 - |y[n-1] + y[n] - 32|
    y = np.array([16, 16, 10, 22, 20, 20, 13, 9, 25])
    lines = dwa(y)
    toggles = np.count_nonzero(lines[1:] != lines[:-1], axis=1)
    assert np.array_equal(toggles, 32 - np.abs(y[:-1] + y[1:] - 32))


def test_a_delay_alone_costs_no_sndr():
    # a common switching delay d moves -2 I d at each rise and +2 I d at each fall: linear in the
    # states (no toggle charge), the output delayed by d to first order
    delay = 0.8e-9
    plain = run(blocks())
    delayed = run(blocks(transition=table(rise=-2 * UNIT * delay, fall=2 * UNIT * delay)))
    assert delayed.sndr_db == pytest.approx(plain.sndr_db, abs=0.02)
    assert delayed.dynamic_dbc < plain.quantisation_dbc - 20


def test_toggle_charge_adds_distortion_that_doubles_with_it():
    small = run(blocks(transition=table(rise=-1e-15, fall=-1e-15)))
    large = run(blocks(transition=table(rise=-2e-15, fall=-2e-15)))
    assert large.dynamic_dbc - small.dynamic_dbc == pytest.approx(6.02, abs=0.05)
    # 2 fC a toggle is 0.2 % of an element's 1 pC a period: well above the quantisation noise
    assert large.dynamic_dbc > large.quantisation_dbc
    assert large.sndr_db < run(blocks()).sndr_db - 3


def test_calibration_sees_the_switching_at_mid_scale():
    # 16 rises and 16 falls a period at mid-scale: a constant current that the search trims out
    q = table(rise=-20e-15, fall=28e-15)
    model = blocks(transition=q)
    shift = Z * 16 * 8e-15 / PERIOD
    assert midscale_offset(model) == pytest.approx(shift, rel=1e-9)
    result = run(model)
    assert abs(result.residual_v) <= 0.5e-3 + 1e-9
    assert result.calibration.code == calibrate(blocks(trim=0.5e-3 * (np.arange(64) - 32) + shift),
                                                midscale(200)).code


def test_ideal_chain_on_the_tone_benchs_record():
    # ideal units, the 4 MHz, Q 0.71 biquad, the tone bench's 1024 words: 62.84 dB
    assert tone_bench_sndr(blocks()) == pytest.approx(62.84, abs=0.01)
    assert tone_bench_sndr(blocks(transition=table(rise=-1e-15, fall=-1e-15)), dynamic=False) == \
        pytest.approx(62.84, abs=0.01)
    words = tone(TONE_HOLD, TONE_CYCLES)[1]
    assert words.size == TONE_CYCLES and np.all(words[:TONE_HOLD] == 16)


# the adjacent channel

def test_adjacent_channel_of_the_ideal_model():
    # ideal units, 2^14 samples at -3 dBFS: -23.5 dBc after the filter, -13.3 dBc before it, -24.6 dBc
    # from 7.5 to 10 MHz
    result = run(blocks())
    assert result.adjacent_dbc == pytest.approx(-23.54, abs=0.05)
    assert result.adjacent_raw_dbc == pytest.approx(-13.30, abs=0.05)
    assert result.alternate_dbc == pytest.approx(-24.63, abs=0.05)
    assert band_dbc(result.output, ADJACENT) == result.adjacent_dbc
    assert band_dbc(result.output, ALTERNATE) == result.alternate_dbc


def test_band_power_of_a_known_tone_pair():
    n = np.arange(1 << 14)
    record = np.sin(2 * np.pi * 656 * n / n.size) + 0.01 * np.sin(2 * np.pi * 4000 * n / n.size)
    assert band_dbc(record, ADJACENT) == pytest.approx(-40.0, abs=0.01)
    assert band_dbc(record, ALTERNATE) < -150


def test_butterworth_order_grows_with_the_target():
    result = run(blocks())
    low = butterworth_order(result.output, -30, 3e6)
    high = butterworth_order(result.output, -45, 3e6)
    assert low is not None and high is not None and high > low
    # an order that cannot reach it within the search's limit
    assert butterworth_order(result.output, -200, 3e6) is None
