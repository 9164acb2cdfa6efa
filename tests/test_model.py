import math

import numpy as np
import pytest

from houvex.dwa import ELEMENTS
from houvex.model import (PERIOD, Blocks, calibrate, discretise, filter_output, fit_biquad,
                          offsets, parse_figures, read_blocks, run, static_levels)
from houvex.patterns import midscale

Z, F0, Q = 781.25, 4e6, 0.71
UNIT = 20e-6


def blocks(units=None, noise=0.0, trim=None, comparator=(0.0, 0.0)):
    if units is None:
        units = np.full(ELEMENTS, UNIT)
    if trim is None:
        trim = 0.5e-3 * (np.arange(64) - 32)
    return Blocks(np.asarray(units, dtype=float), Z, F0, Q, noise, np.asarray(trim, dtype=float),
                  comparator)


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
    (folder / "trim.txt").write_text("".join(f"{c:.1f} {0.5e-3 * (c - 32):.10e}\n"
                                             for c in range(trim_codes)))
    lines = [f"unit{k} = {UNIT:.6e}" for k in range(units)]
    (folder / "blocks.log").write_text("\n".join(lines + ["noise_v = 2.4e-05"]) + "\n")
    (folder / "comparator.log").write_text("offset_mv = 0.1\noffset_swap_mv = -0.1\n")


def test_read_blocks_reads_the_runs(tmp_path):
    write_runs(tmp_path)
    model = read_blocks(tmp_path)
    assert (model.z_dc, model.f0, model.q) == pytest.approx((Z, F0, Q), rel=1e-6)
    assert model.comparator == pytest.approx((1e-4, -1e-4))


def test_read_blocks_fails_on_a_missing_unit(tmp_path):
    write_runs(tmp_path, units=31)
    with pytest.raises(ValueError):
        read_blocks(tmp_path)


def test_read_blocks_fails_on_a_short_trim_record(tmp_path):
    write_runs(tmp_path, trim_codes=40)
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
