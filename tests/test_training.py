# ==============================================================================
# test_training.py    alignment and channel estimation checks
# ==============================================================================

import numpy as np
import pytest

from model import decoder, prbs, training

# Channel C of Table II of "A Maximum Likelihood Sequence Equalizing
# Architecture Using Viterbi Algorithm for ADC-Based Serial Link", chapter III
CHANNEL_C = np.array([1.0, 0.72, 0.36, 0.21, 0.03])
LEAD      = 8


def prbs_levels(channel, count, offset):
    """Levels of a channel driven by PRBS7, and the lag the codes must show."""
    bits = prbs.prbs7(count + LEAD + offset)[offset:]
    symbols = prbs.symbols(bits).astype(float)
    levels = np.convolve(symbols, channel)[: symbols.size][LEAD:]
    return levels, (-(LEAD + offset)) % prbs.PERIOD


def exact_codes(taps, count=4096, offset=0):
    """Codes of integer taps whose levels all fall on the r grid."""
    levels, lag = prbs_levels(np.asarray(taps, float), count, offset)
    codes = (levels + decoder.CODE_MAX) / 2
    assert np.array_equal(codes, np.round(codes)) and codes.min() >= 0 and codes.max() <= 7
    return codes.astype(np.int64), lag


def channel_c_codes(count=4096, offset=0, snr_db=None, seed=0):
    levels, lag = prbs_levels(CHANNEL_C, count, offset)
    if snr_db is not None:
        rng = np.random.default_rng(seed)
        sigma = np.sqrt(np.var(levels) / 10 ** (snr_db / 10))
        levels = levels + rng.normal(0.0, sigma, levels.size)
    gain = decoder.SAMPLE_MAX / np.abs(CHANNEL_C).sum()
    return decoder.flash_codes(gain * levels), lag

# ------------------------------------------------------------------------------
# Alignment
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("offset", [0, 1, 37, 118, 126])
def test_known_lag(offset):
    codes, lag = channel_c_codes(offset=offset)
    alignment = training.align(codes)
    assert alignment.clear and alignment.status == training.STATUS_OK
    assert alignment.lag == lag


def test_correlation_known_answer():
    # r = 3 b(k) + 2 b(k-1) + b(k-2) + b(k-3) over whole periods
    codes, lag = exact_codes([3, 2, 1, 1], count=4 * 127)
    correlation = training.correlate(codes)
    assert correlation[lag] == 4 * (127 * 3 - 4)
    assert correlation[(lag + 1) % 127] == 4 * (127 * 2 - 5)
    assert correlation[(lag - 1) % 127] == -4 * 7


@pytest.mark.parametrize("strong_first", [True, False])
def test_stronger_window_wins_in_both_orders(strong_first):
    # echoes (2, 2, 1, 1) and (1) at lags 20 and 70, then swapped
    local = prbs.symbols(prbs.pattern())
    index = np.arange(1270)
    strong, weak = (20, 70) if strong_first else (70, 20)
    r = (2 * local[(index - strong) % 127] + 2 * local[(index - strong - 1) % 127]
         + local[(index - strong - 2) % 127] + local[(index - strong - 3) % 127]
         + local[(index - weak) % 127])
    codes = (r + decoder.CODE_MAX) // 2
    alignment = training.align(codes)
    assert alignment.clear
    assert alignment.lag == strong


@pytest.mark.parametrize("strong, weak, expected", [(5, 2, 400836 / 62148),
                                                   (3, 2, 143716 / 63076)])
def test_peak_ratio_known_answer(strong, weak, expected):
    # single echoes at lags 30 and 90 over 10 periods; the main cursor is the
    # stronger echo, although the windows starting up to 3 lags ahead tie with its own
    local = prbs.symbols(prbs.pattern())
    index = np.arange(1270)
    r = strong * local[(index - 30) % 127] + weak * local[(index - 90) % 127]
    alignment = training.align((r + decoder.CODE_MAX) // 2)
    assert alignment.ratio == pytest.approx(expected, rel=1e-12)
    assert alignment.clear == (expected > training.PEAK_RATIO)
    assert alignment.lag == 30
    assert training.PEAK_RATIO == 4.0


@pytest.mark.parametrize("main", [20, 101])
def test_main_cursor_beats_precursor_window(main):
    # pulse (1, 3, 2, 1) with its pre-cursor first: the window that starts at the
    # pre-cursor holds 15 against 14, but h0 must land on the main cursor
    local = prbs.symbols(prbs.pattern())
    index = np.arange(1270)
    pulse = {-1: 1, 0: 3, 1: 2, 2: 1}
    r = sum(weight * local[(index - main - shift) % 127] for shift, weight in pulse.items())
    codes = (r + decoder.CODE_MAX) // 2
    correlation = training.correlate(codes)
    energy = sum(np.roll(correlation, -j) ** 2 for j in range(4))
    assert np.argmax(energy) == (main - 1) % 127
    alignment = training.align(codes)
    assert alignment.clear and alignment.lag == main


def test_closed_eye_still_aligns():
    # noise-free channel C, where raw sign decisions are about 12% wrong
    codes, lag = channel_c_codes(count=2048, offset=53)
    local = training.local_symbols(codes.size, lag)
    raw_errors = np.mean(decoder.slicer(codes) != (local > 0))
    assert 0.10 < raw_errors < 0.15
    alignment = training.align(codes)
    assert alignment.clear and alignment.lag == lag
    assert training.lms(codes, alignment.lag)[1].tolist() == [48, 32, 16, 16]


@pytest.mark.parametrize("seed", range(6))
def test_random_codes_have_no_peak(seed):
    codes = np.random.default_rng(seed).integers(0, 8, 1016)
    alignment = training.align(codes)
    assert not alignment.clear
    assert alignment.status == training.STATUS_NO_PEAK
    assert alignment.ratio < training.PEAK_RATIO


def test_alignment_garbled_input_raises():
    with pytest.raises(ValueError):
        training.align(np.zeros(126, int))
    with pytest.raises(ValueError):
        training.align(np.full(200, 9))
    with pytest.raises(ValueError):
        training.align(np.full(200, np.nan))
    with pytest.raises(ValueError):
        training.align(np.zeros(200, int), pattern=np.zeros(100, int))

# ------------------------------------------------------------------------------
# Channel estimation
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("taps", [[3, 2, 1, 1], [4, -1, 1, 1], [1, 3, -2, 1]])
def test_known_taps(taps):
    codes, lag = exact_codes(taps, offset=29)
    fitted, fitted_q = training.least_squares(codes, lag)
    assert np.allclose(fitted, taps, atol=1e-9)
    assert fitted_q.tolist() == [16 * tap for tap in taps]

    # LMS within 0.02 of r on exact levels
    fitted, fitted_q = training.lms(codes, lag)
    assert np.abs(fitted - taps).max() < 0.02
    assert fitted_q.tolist() == [16 * tap for tap in taps]


def test_lms_follows_least_squares_with_noise():
    # within 0.15 of r at 10 dB SNR
    codes, lag = channel_c_codes(snr_db=10.0, seed=4)
    alignment = training.align(codes)
    assert alignment.clear and alignment.lag == lag
    fitted = training.lms(codes, lag)[0]
    reference = training.least_squares(codes, lag)[0]
    assert np.abs(fitted - reference).max() < 0.15
    assert np.abs(reference - [3.0, 2.17, 1.09, 0.63]).max() < 0.2


def test_wrong_lag_gives_wrong_taps():
    codes, lag = exact_codes([3, 2, 1, 1])
    fitted = training.least_squares(codes, lag + 1)[0]
    assert np.abs(fitted - [3, 2, 1, 1]).max() > 1.0
