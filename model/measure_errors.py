# ==============================================================================
# measure_errors.py    PRBS7 error count of decided bits
# ==============================================================================

import numpy as np

from model import decoder, prbs

MAX_ERROR_RATE = 0.25


def _check_bits(decided):
    decided = np.asarray(decided)
    if decided.ndim != 1 or decided.size == 0:
        raise ValueError("decided stream is empty or not 1-D")
    if decided.dtype == bool:
        return decided.astype(np.int64)
    if not (np.issubdtype(decided.dtype, np.integer) or np.issubdtype(decided.dtype, np.floating)):
        raise ValueError(f"decided stream has non-numeric type {decided.dtype}")
    if np.issubdtype(decided.dtype, np.floating) and not np.isfinite(decided).all():
        raise ValueError("decided stream holds NaN or infinity")
    if not np.isin(decided, (0, 1)).all():
        raise ValueError("decided stream holds values other than 0 and 1")
    return decided.astype(np.int64)


def measure_errors(decided, sent=None, window=decoder.LOOK_AHEAD, max_error_rate=MAX_ERROR_RATE):
    """Errors of a decided bit stream against the PRBS7 sent.

    Every bit but the last `window` is compared, because a decoder that stops
    at the end of the stream decides those without its full look-ahead. The
    lag L (bit k against pattern bit (k - L) mod 127) is searched over all
    127 values, and the lowest lag wins a tie. Polarity is not searched, so
    an inverted stream finds no alignment.

    A best lag at or above max_error_rate raises; a bench that must report a
    failed lane passes 1.0 and reads the error count at the best lag.

    Returns (errors, compared_bits, lag).
    """
    decided = _check_bits(decided)
    sent = prbs.pattern() if sent is None else np.asarray(sent)
    if sent.shape != (prbs.PERIOD,) or not np.isin(sent, (0, 1)).all():
        raise ValueError(f"sent pattern must be {prbs.PERIOD} bits")
    sent = sent.astype(np.int64)
    window = int(window)
    if window < 0:
        raise ValueError(f"window must not be negative, got {window}")
    if decided.size < prbs.PERIOD + window:
        raise ValueError(f"decided stream of {decided.size} bits is shorter than "
                         f"one period plus the window ({prbs.PERIOD + window})")

    # ones and bits at each pattern phase
    compared = decided[: decided.size - window]
    phase = np.arange(compared.size) % prbs.PERIOD
    ones = np.bincount(phase, weights=compared, minlength=prbs.PERIOD).astype(np.int64)
    totals = np.bincount(phase, minlength=prbs.PERIOD).astype(np.int64)

    # errors at every lag, lag in rows and phase in columns
    steps = np.arange(prbs.PERIOD)
    expected = sent[(steps[None, :] - steps[:, None]) % prbs.PERIOD]
    errors = expected @ (totals - ones) + (1 - expected) @ ones

    lag = int(np.argmin(errors))
    if errors[lag] >= max_error_rate * compared.size:
        raise ValueError(f"no alignment: best lag {lag} has {int(errors[lag])} errors "
                         f"in {compared.size} bits")
    return int(errors[lag]), int(compared.size), lag
