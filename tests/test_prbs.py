import numpy as np
import pytest

from agrrx.prbs import nrz_pwl, prbs7


def test_prbs7_period_balance_and_recurrence():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    n = np.arange(7, 254)
    assert np.array_equal(bits[n], bits[n - 7] ^ bits[n - 6])
    assert not np.array_equal(bits[:126], bits[1:127])


def test_prbs7_longest_runs():
    bits = prbs7(127 * 2)
    runs = {0: 0, 1: 0}
    length, last = 0, None
    for bit in bits:
        length = length + 1 if bit == last else 1
        last = bit
        runs[int(bit)] = max(runs[int(bit)], length)
    assert runs == {0: 6, 1: 7}


def test_prbs7_seed_shifts_the_pattern():
    a, b = prbs7(127, 0x7F), prbs7(127, 0x01)
    assert not np.array_equal(a, b)
    shifts = [s for s in range(127) if np.array_equal(np.roll(a, s), b)]
    assert len(shifts) == 1
    with pytest.raises(ValueError):
        prbs7(10, 0)


def test_nrz_pwl_edges():
    points = nrz_pwl([0, 1, 1, 0], ui=10.0, edge=2.0, low=-1.0, high=1.0, start=5.0)
    assert points == [(0.0, -1.0), (15.0, -1.0), (17.0, 1.0), (35.0, 1.0), (37.0, -1.0), (45.0, -1.0)]
    inverted = nrz_pwl([0, 1], ui=10.0, edge=2.0, low=1.0, high=-1.0)
    assert inverted[1:3] == [(10.0, 1.0), (12.0, -1.0)]


def test_nrz_pwl_rejects_bad_input():
    with pytest.raises(ValueError):
        nrz_pwl([0, 2], ui=10.0, edge=2.0, low=0.0, high=1.0)
    with pytest.raises(ValueError):
        nrz_pwl([0, 1], ui=10.0, edge=10.0, low=0.0, high=1.0)
