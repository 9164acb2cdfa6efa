import numpy as np
import pytest

from houvex.dwa import dwa, pointers, thermometer


def on(row):
    return np.flatnonzero(row).tolist()


def test_rotation_by_hand():
    codes = [3, 5, 30, 1, 0, 32]
    lines = dwa(codes)
    assert pointers(codes).tolist() == [0, 3, 8, 6, 7, 7]
    assert on(lines[0]) == [0, 1, 2]
    assert on(lines[1]) == [3, 4, 5, 6, 7]
    assert on(lines[2]) == list(range(0, 6)) + list(range(8, 32))
    assert on(lines[3]) == [6]
    assert on(lines[4]) == []
    assert on(lines[5]) == list(range(32))


def test_row_sums_are_the_codes():
    codes = np.random.default_rng(3).integers(1, 32, size=500)
    assert np.array_equal(dwa(codes).sum(axis=1), codes)


def test_midscale_halves_alternate():
    lines = dwa(np.full(6, 16))
    low, high = list(range(16)), list(range(16, 32))
    assert [on(row) for row in lines] == [low, high, low, high, low, high]


def test_every_element_used_equally():
    lines = dwa(np.full(32, 5))
    assert np.all(lines.sum(axis=0) == 5)


def test_start_pointer():
    assert on(dwa([2], pointer=31)[0]) == [0, 31]


@pytest.mark.parametrize("bad", [[33], [-1], [1.5]])
def test_bad_codes_raise(bad):
    with pytest.raises(ValueError):
        dwa(bad)


def test_thermometer():
    lines = thermometer([0, 1, 17, 32])
    assert [row.sum() for row in lines] == [0, 1, 17, 32]
    assert on(lines[2]) == list(range(17))
