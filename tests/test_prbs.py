# ==============================================================================
# test_prbs.py    PRBS7 generator checks
# ==============================================================================

import numpy as np
import pytest

from model import prbs


def test_period_is_127():
    bits = prbs.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    shorter = [shift for shift in range(1, 127)
               if np.array_equal(np.roll(bits[:127], shift), bits[:127])]
    assert shorter == []


def test_first_bits_of_all_ones_seed():
    # register 1111111, new bit = bit 7 XOR bit 6, shifted in at bit 1
    expected = [0, 0, 0, 0, 0, 0, 1,
                0, 0, 0, 0, 0, 1, 1,
                0, 0, 0, 0, 1, 0, 1]
    assert prbs.prbs7(21).tolist() == expected


def test_balance():
    bits = prbs.pattern()
    assert int(bits.sum()) == 64
    assert int((bits == 0).sum()) == 63


def test_other_seed_is_a_shift():
    base = prbs.pattern()
    other = prbs.pattern(seed=0x01)
    assert not np.array_equal(base, other)
    assert any(np.array_equal(np.roll(base, shift), other) for shift in range(127))


def test_symbols():
    assert prbs.symbols([0, 1, 1, 0]).tolist() == [-1, 1, 1, -1]
    with pytest.raises(ValueError):
        prbs.symbols([0, 2])


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed)


def test_negative_count_raises():
    with pytest.raises(ValueError):
        prbs.prbs7(-1)
