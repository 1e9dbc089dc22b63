# ==============================================================================
# test_measure_errors.py    PRBS7 error count checks
# ==============================================================================

import numpy as np
import pytest

from model import prbs
from model.measure_errors import measure_errors

WINDOW = 25


def stream(count, offset=0):
    """PRBS7 bits starting at pattern phase `offset`, and the lag to expect."""
    return prbs.prbs7(count + offset)[offset:].copy(), (-offset) % prbs.PERIOD


def test_known_errors():
    bits, lag = stream(1000, offset=40)
    for index in (0, 500, 1000 - WINDOW - 1):
        bits[index] ^= 1

    # the first bit of the window is not compared
    bits[1000 - WINDOW] ^= 1
    assert measure_errors(bits, window=WINDOW) == (3, 1000 - WINDOW, lag)
    assert measure_errors(bits, window=0) == (4, 1000, lag)


def test_error_free_and_dtypes():
    bits, lag = stream(300, offset=5)
    assert measure_errors(bits) == (0, 300 - WINDOW, lag)
    assert measure_errors(bits.astype(bool)) == (0, 300 - WINDOW, lag)
    assert measure_errors(bits.astype(float)) == (0, 300 - WINDOW, lag)


@pytest.mark.parametrize("offset", [0, 1, 63, 126, 127, 200])
def test_offset_recovered(offset):
    bits, lag = stream(400, offset)
    errors, compared, found = measure_errors(bits)
    assert (errors, compared, found) == (0, 400 - WINDOW, lag)


def test_other_seed():
    sent = prbs.pattern(seed=0x15)
    bits = np.resize(sent, 500)
    assert measure_errors(bits, sent=sent) == (0, 500 - WINDOW, 0)


@pytest.mark.parametrize("longer_first", [True, False])
def test_larger_share_wins_in_both_orders(longer_first):
    # 800 bits at one phase and 200 at another, then swapped
    first_length = 800 if longer_first else 200
    first, first_lag = stream(first_length, offset=10)
    second_offset = (first_length + 70) % prbs.PERIOD
    second, second_lag = stream(1000 - first_length, offset=second_offset)
    second_lag = (second_lag + first_length) % prbs.PERIOD
    bits = np.concatenate([first, second])

    errors, compared, lag = measure_errors(bits, window=0)
    assert compared == 1000
    assert lag == (first_lag if longer_first else second_lag)
    shorter = second if longer_first else first
    assert 0 < errors < shorter.size
    assert errors > shorter.size // 4


def test_inverted_stream_is_no_alignment():
    bits, _ = stream(500)
    with pytest.raises(ValueError, match="no alignment"):
        measure_errors(1 - bits)


def test_random_bits_are_no_alignment():
    bits = np.random.default_rng(3).integers(0, 2, 2000)
    with pytest.raises(ValueError, match="no alignment"):
        measure_errors(bits)


def test_error_rate_limit():
    bits, _ = stream(1000)
    flipped = bits.copy()
    flipped[::5] ^= 1
    assert measure_errors(flipped, window=0)[0] == 200
    flipped[1::5] ^= 1
    with pytest.raises(ValueError, match="no alignment"):
        measure_errors(flipped, window=0)


@pytest.mark.parametrize("decided", [
    np.array([], dtype=np.uint8),
    np.full(500, 2),
    np.where(np.arange(500) == 7, np.nan, 1.0),
    np.resize(prbs.pattern(), 127 + WINDOW - 1),
    np.array(["1"] * 500),
    np.zeros((2, 300), dtype=np.uint8),
])
def test_garbled_input_raises(decided):
    with pytest.raises(ValueError):
        measure_errors(decided)


def test_bad_pattern_or_window_raises():
    bits, _ = stream(500)
    with pytest.raises(ValueError):
        measure_errors(bits, sent=np.zeros(126, int))
    with pytest.raises(ValueError):
        measure_errors(bits, sent=np.full(127, 3))
    with pytest.raises(ValueError):
        measure_errors(bits, window=-1)


def test_best_lag_reported_above_the_alignment_limit():
    sent = prbs.pattern()
    rng = np.random.default_rng(11)
    decided = rng.integers(0, 2, 400)
    with pytest.raises(ValueError):
        measure_errors(decided)
    errors, compared, _ = measure_errors(decided, max_error_rate=1.0)
    assert compared == 400 - 25
    assert 0.25 * compared <= errors < 0.5 * compared
    clean = np.resize(sent, 400)
    assert measure_errors(clean, max_error_rate=1.0)[0] == 0
