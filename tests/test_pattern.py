import numpy as np
import pytest

from measure.pattern import prbs7


def test_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert not np.array_equal(bits[:127], bits[1:128])


def test_longest_runs():
    bits = prbs7(127 + 7)
    runs = np.diff(np.flatnonzero(np.diff(np.r_[2, bits, 2]) != 0))
    assert runs.max() == 7


def test_known_start():
    assert list(prbs7(10)) == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0]


def test_zero_seed_refused():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)
