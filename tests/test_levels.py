import numpy as np
import pytest

from houvex.levels import (inl_lsb, read_record, sample, step_ends, unit_repeat_pct,
                           unit_sigma_pct)


def ideal_levels(lsb=0.03125, offset=-0.5):
    return offset + lsb * np.arange(33)


def test_inl_of_a_straight_line_is_zero():
    assert inl_lsb(ideal_levels()) == pytest.approx(0, abs=1e-12)


def test_inl_reads_a_bow_in_lsb():
    levels = ideal_levels()
    levels[16] += 0.5 * 0.03125
    assert inl_lsb(levels) == pytest.approx(0.5, rel=1e-9)


def test_inl_independent_of_gain_and_offset():
    levels = ideal_levels()
    levels[7] -= 0.1 * 0.03125
    scaled = 2 * levels + 0.3
    assert inl_lsb(scaled) == pytest.approx(inl_lsb(levels), rel=1e-9)


def test_inl_rejects_falling_levels_and_wrong_count():
    with pytest.raises(ValueError):
        inl_lsb(ideal_levels()[::-1])
    with pytest.raises(ValueError):
        inl_lsb(ideal_levels()[:32])
    levels = ideal_levels()
    levels[3] = np.nan
    with pytest.raises(ValueError):
        inl_lsb(levels)


def onehot_levels(currents, r2=781.25):
    currents = np.asarray(currents)
    return r2 * (2 * currents - currents.sum())


def test_unit_sigma_recovers_a_known_spread():
    rng = np.random.default_rng(7)
    errors = rng.normal(0, 0.004, 32)
    currents = 20e-6 * (1 + errors)
    expected = 100 * np.std(currents, ddof=1) / np.mean(currents)
    assert unit_sigma_pct(onehot_levels(currents)) == pytest.approx(expected, rel=1e-9)


def test_unit_sigma_doubles_with_the_spread():
    rng = np.random.default_rng(8)
    errors = rng.normal(0, 0.003, 32)
    single = unit_sigma_pct(onehot_levels(20e-6 * (1 + errors)))
    double = unit_sigma_pct(onehot_levels(20e-6 * (1 + 2 * errors)))
    assert double / single == pytest.approx(2, rel=0.02)


def test_unit_sigma_rejects_the_wrong_sign_and_count():
    currents = np.full(32, 20e-6)
    currents[0] *= 1.01
    with pytest.raises(ValueError):
        unit_sigma_pct(-onehot_levels(currents))
    with pytest.raises(ValueError):
        unit_sigma_pct(onehot_levels(currents)[:31])


def test_read_record_and_sample(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 0.0 1.0\n 1e-9 2.0 1.0\n 2e-9 4.0 1.0\n")
    times, values = read_record(path)
    assert values.shape == (3, 2)
    assert sample(times, values[:, 0], [0.5e-9, 1.5e-9]) == pytest.approx([1.0, 3.0])
    with pytest.raises(ValueError):
        sample(times, values[:, 0], [3e-9])


@pytest.mark.parametrize("text", ["", " 0.0 1.0\n", " 0.0 1.0\n 1e-9 nan\n", " 0 1\n 1e-9 x\n",
                                  " 1e-9 1\n 0 1\n"])
def test_read_record_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_record(path)


def test_read_record_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_record(tmp_path / "absent.txt")


def test_step_ends_sit_before_each_data_change():
    ends = step_ends(3, 50e-9, 20)
    assert ends == pytest.approx([1e-6 - 1e-9, 2e-6 - 1e-9, 3e-6 - 1e-9])
    assert step_ends(1, 50e-9, 20, lead=1) == pytest.approx([2e-6 - 1e-9])


def test_unit_repeat_reads_a_known_change():
    currents = np.full(32, 20e-6)
    levels = onehot_levels(currents)
    # 0.1 % more in one unit at a fixed sum moves its level by 2 R2 x 20 nA
    again = levels[0] + 2 * 781.25 * 20e-9
    assert unit_repeat_pct(levels, levels[0], again) == pytest.approx(0.1, rel=1e-9)
    assert unit_repeat_pct(levels, again, levels[0]) == unit_repeat_pct(levels, levels[0], again)
    assert unit_repeat_pct(levels, levels[0], levels[0]) == 0


def test_unit_repeat_rejects_garbled_readings():
    levels = onehot_levels(np.full(32, 20e-6))
    with pytest.raises(ValueError):
        unit_repeat_pct(levels, levels[0], np.nan)
    with pytest.raises(ValueError):
        unit_repeat_pct(-levels, levels[0], levels[0])
    with pytest.raises(ValueError):
        unit_repeat_pct(levels[:31], levels[0], levels[0])
