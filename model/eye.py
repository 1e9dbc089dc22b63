# ==============================================================================
# eye.py    track-and-hold eye for model and transistor waveforms
# ==============================================================================

import re

import numpy as np

from model.lane_measure import rising_edges
from model.spice import SpiceError

UI                     = 62.5e-12
SLICES                 = 4
BINS                   = 32
HOLD_READ              = 12e-12    # held value read this long after ckb rises
ISI_TAPS               = 3
MIN_ROWS_PER_PARAMETER = 2


class EyeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Phase bins
# ------------------------------------------------------------------------------

def phase_grid(bins=BINS):
    """Bin phases in UI relative to the switch opening, covering the last UI of the track window.

    The last bin sits on the opening itself and the first one 1/bins UI after the window's
    first UI ends, so nothing from the first UI is folded.
    """
    if bins < 4:
        raise EyeError(f"{bins} phase bins are too few")
    return (np.arange(bins) + 1.0) / bins - 1.0


def sampling_bin(bins=BINS):
    return bins - 1


# ------------------------------------------------------------------------------
# Transistor waveforms
# ------------------------------------------------------------------------------

def _wave(waves, name):
    time = waves.get("time")
    wave = waves.get(name)
    if time is None or wave is None:
        raise SpiceError(f"waveform {name} missing")
    wave = np.asarray(wave, dtype=float)
    if wave.shape != np.shape(time) or wave.size < 2 or not np.all(np.isfinite(wave)):
        raise SpiceError(f"waveform {name} garbled")
    return wave


def _hold(waves, index, prefix):
    positive = _wave(waves, f"v({prefix}xslice{index}.holdp)")
    negative = _wave(waves, f"v({prefix}xslice{index}.holdn)")
    return positive - negative


def _time(waves):
    time = waves.get("time")
    if time is None:
        raise SpiceError("time vector missing")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.diff(time) > 0):
        raise SpiceError("time vector garbled")
    return time


def _in_order(times, slices, ui):
    order = np.argsort(times)
    times = np.asarray(times, dtype=float)[order]
    slices = np.asarray(slices, dtype=int)[order]
    if times.size < 2 * SLICES:
        raise SpiceError(f"{times.size} switch openings are too few")
    if np.any(np.abs(np.diff(times) - ui) > 0.2 * ui):
        raise SpiceError("switch openings are not one UI apart")
    return times, slices


def switch_openings(waves, vdd, clock_start, ui=UI, clock_prefix=""):
    """Switch-opening instants (ckb_i rising through vdd/2) of every slice, in time order.

    Returns (times, slice of each). The buffer output rises once at power-up, so edges up to
    clock_start are ignored.
    """
    time = _time(waves)
    times, slices = [], []
    for index in range(SLICES):
        edges = rising_edges(time, _wave(waves, f"v({clock_prefix}ckb_{index})"), vdd / 2)
        edges = edges[edges > clock_start]
        times += list(edges)
        slices += [index] * edges.size
    return _in_order(times, slices, ui)


def clock_falls(deck_text, phase):
    """Mid-points of the falling edges of the bench source Vph_<phase>, as (first, period)."""
    pattern = rf"^Vph_{phase}\s+\S+\s+\S+\s+PULSE\(([^)]*)\)"
    hit = re.search(pattern, deck_text, re.IGNORECASE | re.MULTILINE)
    if hit is None:
        raise SpiceError(f"clock source Vph_{phase} missing from the deck")
    try:
        _, _, delay, rise, fall, width, period = (float(field) for field in hit.group(1).split())
    except ValueError:
        raise SpiceError(f"clock source Vph_{phase} unreadable: {hit.group(1)}") from None
    return delay + rise + width + fall / 2, period


def buffer_delays(waves, deck_text, vdd, clock_start, clock_prefix=""):
    """Delay from each bench phase's falling mid-point to the rising edge of its ckb_i."""
    time = _time(waves)
    delays = np.empty(SLICES)
    for index in range(SLICES):
        first, period = clock_falls(deck_text, index)
        edges = rising_edges(time, _wave(waves, f"v({clock_prefix}ckb_{index})"), vdd / 2)
        edges = edges[edges > clock_start]
        if edges.size == 0:
            raise SpiceError(f"ckb_{index} never rises after the clocks start")
        # nearest source fall before each edge
        lag = (edges - first) % period
        delays[index] = float(np.median(lag))
    return delays


def source_openings(deck_text, delays, start, stop, ui=UI):
    """Switch openings of a run that saved no ckb_i, from its bench clock sources and the
    buffer delays measured in another run of the same front end."""
    times, slices = [], []
    for index in range(SLICES):
        first, period = clock_falls(deck_text, index)
        edges = first + delays[index] + period * np.arange(int((stop - first) / period) + 2)
        edges = edges[(edges > start) & (edges < stop)]
        times += list(edges)
        slices += [index] * edges.size
    return _in_order(times, slices, ui)


def tracked_samples(waves, times, slices, ui=UI, bins=BINS, hold_prefix=""):
    """Differential hold-node values at every phase bin of each conversion, (bins, conversions)."""
    time = _time(waves)
    times = np.asarray(times, dtype=float)
    slices = np.asarray(slices, dtype=int)
    if times.shape != slices.shape or times.ndim != 1 or times.size == 0:
        raise SpiceError("opening times and slices must match")
    if times.min() - ui < time[0] or times.max() > time[-1]:
        raise SpiceError("a track window lies outside the run")
    instants = times[None, :] + phase_grid(bins)[:, None] * ui
    samples = np.empty((bins, times.size))
    for index in np.unique(slices):
        mine = slices == index
        samples[:, mine] = np.interp(instants[:, mine], time, _hold(waves, index, hold_prefix))
    return samples


def held_values(waves, times, slices, hold_read=HOLD_READ, hold_prefix=""):
    """Differential held value of each conversion, read hold_read after its opening."""
    time = _time(waves)
    times = np.asarray(times, dtype=float)
    slices = np.asarray(slices, dtype=int)
    if times.shape != slices.shape or times.ndim != 1 or times.size == 0:
        raise SpiceError("opening times and slices must match")
    if times.max() + hold_read > time[-1]:
        raise SpiceError("a held value lies beyond the run")
    held = np.empty(times.size)
    for index in np.unique(slices):
        mine = slices == index
        held[mine] = np.interp(times[mine] + hold_read, time, _hold(waves, index, hold_prefix))
    return held


# ------------------------------------------------------------------------------
# Symbols seen by each conversion
# ------------------------------------------------------------------------------

def main_symbols(times, data_start, main_delay, ui=UI):
    """Index of the symbol on the main cursor at each opening."""
    times = np.asarray(times, dtype=float)
    return np.floor((times - data_start) / ui).astype(int) - int(main_delay)


def symbol_history(symbols, newest, depth):
    """Symbols each conversion saw, newest first, for the conversions whose history lies
    inside the sequence.

    Returns (seen, usable): seen[c, d] = symbols[newest[c] - d] for the usable conversions.
    """
    symbols = np.asarray(symbols)
    newest = np.asarray(newest, dtype=int)
    if symbols.ndim != 1 or not np.all(np.abs(symbols) == 1):
        raise EyeError("symbols must be a sequence of +1 and -1")
    if depth < 1:
        raise EyeError(f"history depth {depth} is not positive")
    usable = (newest - depth + 1 >= 0) & (newest < symbols.size)
    index = newest[usable][:, None] - np.arange(depth)[None, :]
    return symbols[index].astype(float), usable


def model_samples(table, seen, offset=0.0):
    """Samples that the model's pulse table gives for the symbols each conversion saw.

    table is a (bins, columns) array or a pulse table with a cursors attribute; column m holds
    the response to the symbol in column m of seen.
    """
    cursors = np.asarray(getattr(table, "cursors", table), dtype=float)
    seen = np.asarray(seen, dtype=float)
    if cursors.ndim != 2 or seen.ndim != 2 or seen.shape[1] != cursors.shape[1]:
        raise EyeError(f"pulse table {cursors.shape} and symbols {seen.shape} do not match")
    if not np.all(np.isfinite(cursors)) or not np.all(np.abs(seen) == 1):
        raise EyeError("pulse table or symbols garbled")
    return offset + cursors @ seen.T


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

class Eye:
    """Inner opening per bin, with height (V) at the sampling bin and width (UI)."""

    def __init__(self, opening, main, centre, width):
        self.opening = opening
        self.main = main
        self.centre = centre
        self.height = float(opening[centre])
        self.width = width

    def __repr__(self):
        return f"Eye(height={self.height:.6g}, width={self.width:.4f})"


def _fit(rows, values):
    rows = np.column_stack([rows, np.ones(rows.shape[0])])
    return np.linalg.lstsq(rows, values, rcond=None)[0]


def _opening(values, seen, coefficients, main, isi_taps):
    # post-cursor ISI of the bits before the main one
    window = slice(main + 1, main + isi_taps + 1)
    corrected = values - seen[:, window] @ coefficients[window]

    bit = seen[:, main]
    if np.all(bit > 0) or np.all(bit < 0):
        raise EyeError(f"main symbol {main} never changes")
    return corrected[bit > 0].min() - corrected[bit < 0].max()


def eye(samples, seen, centre, isi_taps=ISI_TAPS):
    """Eye of samples (bins, conversions) against the symbols each conversion saw.

    At every bin the samples are fitted to every symbol of the history and a constant. The main
    cursor is the symbol with the largest coefficient among those with isi_taps symbols of
    history behind them. The ISI of those isi_taps symbols is removed with their coefficients,
    and the inner opening is the lowest value with the main symbol +1 less the highest with -1.

    The taps come from the whole fit and not from a fit of the main cursor and isi_taps alone,
    because over a few hundred PRBS7 symbols the shorter fit picks up the rest of the pulse.
    """
    samples = np.asarray(samples, dtype=float)
    seen = np.asarray(seen, dtype=float)
    if samples.ndim != 2 or seen.ndim != 2:
        raise EyeError("samples must be (bins, conversions) and symbols (conversions, depth)")
    bins, conversions = samples.shape
    depth = seen.shape[1]
    if seen.shape[0] != conversions:
        raise EyeError(f"{conversions} conversions of samples against {seen.shape[0]} of symbols")
    if not np.all(np.isfinite(samples)):
        raise EyeError("samples hold values that are not finite")
    if not np.all(np.abs(seen) == 1):
        raise EyeError("symbols must be +1 or -1")
    if not 0 <= centre < bins:
        raise EyeError(f"sampling bin {centre} lies outside {bins} bins")
    if depth < isi_taps + 1:
        raise EyeError(f"{depth} symbols of history leave no room for {isi_taps} ISI taps")
    if conversions < MIN_ROWS_PER_PARAMETER * (depth + 1):
        raise EyeError(f"{conversions} conversions are too few for {depth} symbols of history")

    # main cursor and opening per bin
    coefficients = np.array([_fit(seen, samples[index])[:depth] for index in range(bins)])
    main = np.argmax(coefficients[:, :depth - isi_taps], axis=1)
    opening = np.array([_opening(samples[index], seen, coefficients[index], main[index], isi_taps)
                        for index in range(bins)])

    # split the profile where the main cursor changes
    # The opening jumps there, so each side is continued on its own main cursor up to the point
    # where the two coefficients cross. A gap between bins can close the eye that way. From the
    # last bin to the first, the history moves on by one symbol, and so do the columns.
    positions, values = [], []
    for index in range(bins):
        positions.append(float(index))
        values.append(opening[index])
        after = (index + 1) % bins
        shift = 1 if after == 0 else 0
        old, new = main[index], main[after]
        if new == old + shift or old + shift >= depth or new - shift < 0:
            continue
        ahead = coefficients[index, old] - coefficients[index, new - shift]
        behind = coefficients[after, old + shift] - coefficients[after, new]
        fraction = ahead / (ahead - behind) if ahead > behind else 0.5
        old_after = _opening(samples[after], seen, coefficients[after], old + shift, isi_taps)
        new_before = _opening(samples[index], seen, coefficients[index], new - shift, isi_taps)
        positions += [index + fraction] * 2
        values += [opening[index] + fraction * (old_after - opening[index]),
                   new_before + fraction * (opening[after] - new_before)]
    width = eye_width(values, positions.index(float(centre)), positions, bins)
    return Eye(opening, main, centre, width)


def plain_eye(samples, seen, centre):
    """Eye with every bit's ISI left in, as an oscilloscope shows it.

    Each bin is split by the symbol with the largest coefficient in a linear fit of that bin,
    and the opening is the lowest sample of that symbol +1 less the highest of -1. The width is
    the span of positive opening.
    """
    return eye(samples, seen, centre, isi_taps=0)


def eye_width(values, centre, positions=None, period=None):
    """Span in UI around point centre, cyclic, where the opening stays positive.

    values is the opening at positions (bins, rising, default 0, 1, ...) over a period of
    bins. The edges are interpolated to the zero crossings, and at a point given twice the
    eye closes there if either side is closed.
    """
    values = np.asarray(values, dtype=float)
    count = values.size
    positions = np.arange(count, dtype=float) if positions is None else np.asarray(positions, float)
    period = count if period is None else period
    if positions.shape != values.shape or np.any(np.diff(positions) < 0):
        raise EyeError("opening positions must rise with the values")
    if values[centre] <= 0:
        return 0.0
    if np.all(values > 0):
        return 1.0
    reach = []
    for step in (1, -1):
        index, distance = centre, 0.0
        while True:
            following = (index + step) % count
            gap = (positions[following] - positions[index]) * step % period
            if values[following] <= 0:
                distance += gap * values[index] / (values[index] - values[following])
                break
            distance += gap
            index = following
        reach.append(distance)
    return float(sum(reach) / period)
