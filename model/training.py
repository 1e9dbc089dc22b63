# ==============================================================================
# training.py    PRBS7 alignment and channel estimation
# ==============================================================================

import dataclasses

import numba
import numpy as np

from model import decoder, prbs

PEAK_RATIO         = 4.0
STATUS_OK          = 0
STATUS_NO_PEAK     = 1

LMS_COARSE_STEP    = 2.0 ** -5
LMS_FINE_STEP      = 2.0 ** -9
LMS_COARSE_SAMPLES = 1024


@dataclasses.dataclass(frozen=True)
class Alignment:
    """Lag L puts local symbol (k - L) mod 127 on the main cursor of code k."""
    lag: int
    status: int
    ratio: float

    @property
    def clear(self):
        return self.status == STATUS_OK

# ------------------------------------------------------------------------------
# Local sequence
# ------------------------------------------------------------------------------


def _check_pattern(pattern):
    if pattern is None:
        return prbs.pattern()
    pattern = np.asarray(pattern)
    if pattern.shape != (prbs.PERIOD,) or not np.isin(pattern, (0, 1)).all():
        raise ValueError(f"pattern must be {prbs.PERIOD} bits")
    return pattern.astype(np.uint8)


def local_symbols(count, lag, pattern=None):
    """Free-running local symbols b(k) = pattern((k - lag) mod 127) as +-1."""
    pattern = _check_pattern(pattern)
    index = (np.arange(count) - int(lag)) % prbs.PERIOD
    return prbs.symbols(pattern[index])


def regressors(count, lag, pattern=None):
    """Rows (b(k), b(k-1), b(k-2), b(k-3)) of the aligned local sequence."""
    pattern = _check_pattern(pattern)
    return np.stack([local_symbols(count, lag + j, pattern)
                     for j in range(decoder.TAP_COUNT)], axis=1)

# ------------------------------------------------------------------------------
# Alignment
# ------------------------------------------------------------------------------


def correlate(codes, pattern=None):
    """Correlation of r with the local symbols at lags 0..126.

    Only whole periods of the stream are used, so the off-peak correlation of
    the pattern stays exactly flat.
    """
    r = decoder.samples(codes)
    if r.size < prbs.PERIOD:
        raise ValueError(f"alignment needs at least {prbs.PERIOD} codes, got {r.size}")
    pattern = _check_pattern(pattern)
    used = r.size - r.size % prbs.PERIOD
    folded = r[:used].reshape(-1, prbs.PERIOD).sum(axis=0)
    local = prbs.symbols(pattern)
    return np.array([np.dot(folded, np.roll(local, lag)) for lag in range(prbs.PERIOD)],
                    dtype=float)


def align(codes, pattern=None, ratio=PEAK_RATIO):
    """Lag of the largest single correlation, the main cursor, lowest on a tie.

    Window energy only judges the peak. The four-lag window that starts at the
    main cursor is clear when its energy is more than `ratio` times that of the
    best window sharing no lag with it. Otherwise the status is STATUS_NO_PEAK.
    """
    correlation = correlate(codes, pattern)
    window = decoder.TAP_COUNT
    energy = sum(np.roll(correlation, -j) ** 2 for j in range(window))
    # Adjacent windows differ only by the pre-cursor against the third post-cursor,
    # so the energy nearly ties and must not place h0.
    lag = int(np.argmax(correlation))

    distance = (np.arange(prbs.PERIOD) - lag) % prbs.PERIOD
    apart = (distance >= window) & (distance <= prbs.PERIOD - window)
    rival = float(energy[apart].max())
    peak = float(energy[lag])
    if peak == 0.0:
        measured = 0.0
    elif rival == 0.0:
        measured = np.inf
    else:
        measured = peak / rival
    status = STATUS_OK if measured > ratio else STATUS_NO_PEAK
    return Alignment(lag=lag, status=status, ratio=measured)

# ------------------------------------------------------------------------------
# Channel estimation
# ------------------------------------------------------------------------------


@numba.njit(cache=False)
def _lms(r, rows, coarse_step, fine_step, coarse_samples):
    taps = np.zeros(rows.shape[1])
    for k in range(r.size):
        step = coarse_step if k < coarse_samples else fine_step
        error = r[k] - np.dot(rows[k], taps)
        taps += step * error * rows[k]
    return taps


def lms(codes, lag, pattern=None, coarse_step=LMS_COARSE_STEP,
        fine_step=LMS_FINE_STEP, coarse_samples=LMS_COARSE_SAMPLES):
    """LMS fit of r(k) ~ sum h_j b(k-j) against the aligned local sequence.

    Returns the float taps in units of r and their fixed-point form.
    """
    r = decoder.samples(codes).astype(float)
    rows = regressors(r.size, lag, pattern).astype(float)
    taps = _lms(r, rows, float(coarse_step), float(fine_step), int(coarse_samples))
    return taps, decoder.quantize_taps(taps)


def least_squares(codes, lag, pattern=None):
    """Closed-form least-squares taps, float and fixed point."""
    r = decoder.samples(codes).astype(float)
    rows = regressors(r.size, lag, pattern).astype(float)
    taps = np.linalg.lstsq(rows, r, rcond=None)[0]
    return taps, decoder.quantize_taps(taps)
