# ==============================================================================
# link.py    symbol-rate link model from block characterisation
# ==============================================================================

import numpy as np

UI = 62.5e-12
SLICES = 4


class LinkError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def pulse_from_runs(baseline, pulsed):
    """Symbol-spaced pulse response from a run with all symbols -1 and one with a lone +1.

    Both runs hold the same samples, so the response to the +1 is half the difference.
    """
    baseline = np.asarray(baseline, dtype=float)
    pulsed = np.asarray(pulsed, dtype=float)
    if baseline.shape != pulsed.shape or baseline.ndim != 1 or baseline.size < 8:
        raise LinkError("pulse runs must be equal, one-dimensional and at least 8 samples")
    if not (np.all(np.isfinite(baseline)) and np.all(np.isfinite(pulsed))):
        raise LinkError("pulse runs hold values that are not finite")
    return (pulsed - baseline) / 2


def cursors(pulse, pre=1, post=8):
    """Main cursor at the peak, with `pre` samples before and `post` after it."""
    pulse = np.asarray(pulse, dtype=float)
    main = int(np.argmax(pulse))
    if main < pre or main + post >= pulse.size:
        raise LinkError(f"pulse peak at sample {main} leaves no room for the cursors")
    return main, pulse[main - pre:main + post + 1]


def best_phase(wave_time, wave, symbol_start, ui=UI, steps=32, pre=1, post=3):
    """Sampling phase (fraction of a UI) that maximises main cursor less pre-cursor and tail.

    wave is the response to one +1 symbol (baseline removed) at a node, symbol_start
    the time at which that symbol begins at the far end.
    """
    wave_time = np.asarray(wave_time)
    wave = np.asarray(wave)
    best = None
    for step in range(steps):
        phase = step / steps
        times = symbol_start + (np.arange(0, 400) + phase) * ui
        times = times[times <= wave_time[-1]]
        if times.size < 16:
            raise LinkError("pulse waveform too short for the phase scan")
        samples = np.interp(times, wave_time, wave)
        main = int(np.argmax(samples))
        if main < pre:
            continue
        head = np.abs(samples[main - pre:main]).sum()
        tail = np.abs(samples[main + post + 1:]).sum()
        merit = samples[main] - head - tail
        if best is None or merit > best[0]:
            best = (merit, phase, main)
    if best is None:
        raise LinkError("no sampling phase leaves room for a pre-cursor")
    return best[1], best[2], best[0]


# ------------------------------------------------------------------------------
# Flash codes
# ------------------------------------------------------------------------------

def levels(pulse, symbols, offset=0.0):
    """Sample values y_k = offset + sum_j pulse_j * b_{k-j}, pulse[0] the first sample."""
    pulse = np.asarray(pulse, dtype=float)
    symbols = np.asarray(symbols, dtype=float)
    if not np.all(np.abs(symbols) == 1):
        raise LinkError("symbols must be +1 or -1")
    return offset + np.convolve(symbols, pulse)[:symbols.size]


def flash_codes(values, thresholds):
    """Count of thresholds below each value, as a thermometer flash with an encoder gives."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (7,) or np.any(np.diff(thresholds) <= 0):
        raise LinkError("seven rising thresholds are needed")
    values = np.asarray(values, dtype=float)
    return (values[:, None] > thresholds[None, :]).sum(axis=1)

