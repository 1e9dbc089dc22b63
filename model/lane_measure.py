# ==============================================================================
# lane_measure.py    waveform measurements of the transistor lane
# ==============================================================================

import numpy as np

from model import link
from model.spice import SpiceError

CODES_PER_WORD = 16
BITS_PER_CODE = 3


# ------------------------------------------------------------------------------
# Far-end driver
# ------------------------------------------------------------------------------

def driver_pwl(bits, ui, edge, high, low, start, idle=None):
    """Corner points of an NRZ waveform; each edge is centred on its UI boundary.

    With idle given, the leg holds that level (electrical idle) until the first symbol.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("driver bits must be a non-empty 0/1 sequence")
    if not 0 < edge < ui:
        raise ValueError("edge must be shorter than a UI")
    level = [low, high]
    if idle is None:
        points = [(0.0, level[bits[0]])]
    else:
        if start < edge:
            raise ValueError("idle needs the first symbol to start after one edge")
        points = [(0.0, idle), (start - edge / 2, idle), (start + edge / 2, level[bits[0]])]
    for index in range(1, bits.size):
        if bits[index] != bits[index - 1]:
            centre = start + index * ui
            points.append((centre - edge / 2, level[bits[index - 1]]))
            points.append((centre + edge / 2, level[bits[index]]))
    return points


def pwl_text(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def open_circuit_swing(time, positive, negative):
    """Peak-to-peak differential swing of the driver's source nodes."""
    differential = np.asarray(positive) - np.asarray(negative)
    if differential.size < 2 or not np.all(np.isfinite(differential)):
        raise SpiceError("driver waveform missing or not finite")
    return float(differential.max() - differential.min())


# ------------------------------------------------------------------------------
# Parallel words
# ------------------------------------------------------------------------------

def rising_edges(time, clock, threshold):
    """Times where clock rises through threshold, by linear interpolation."""
    time = np.asarray(time)
    clock = np.asarray(clock)
    if time.shape != clock.shape or time.size < 2:
        raise SpiceError("clock waveform missing")
    below = clock[:-1] < threshold
    above = clock[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_words(time, clock, bit_waves, vdd, delay):
    """Sample every bit `delay` after each rising clock edge.

    Returns (bits[word, bit], marginal, edges) where marginal counts samples within
    10% of vdd of the switching threshold and edges holds the rising edge of each word.
    """
    time = np.asarray(time)
    if not bit_waves:
        raise SpiceError("no word bits given")
    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[edges + delay <= time[-1]]
    if edges.size == 0:
        raise SpiceError("no complete word clock period in the waveform")
    samples = np.empty((edges.size, len(bit_waves)))
    for column, wave in enumerate(bit_waves):
        wave = np.asarray(wave)
        if wave.shape != time.shape:
            raise SpiceError(f"word bit {column} has {wave.size} points, time has {time.size}")
        samples[:, column] = np.interp(edges + delay, time, wave)
    marginal = int(np.count_nonzero(np.abs(samples - vdd / 2) < 0.1 * vdd))
    return (samples > vdd / 2).astype(np.uint8), marginal, edges


def words_to_codes(bits):
    """Flatten words of 16 three-bit codes, oldest code in bits [2:0], into a stream."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != CODES_PER_WORD * BITS_PER_CODE:
        raise SpiceError(f"words must be 48 bits wide, got shape {bits.shape}")
    grouped = bits.reshape(bits.shape[0], CODES_PER_WORD, BITS_PER_CODE).astype(np.int64)
    codes = grouped[:, :, 0] + 2 * grouped[:, :, 1] + 4 * grouped[:, :, 2]
    return codes.reshape(-1)


# ------------------------------------------------------------------------------
# Held values and aperture
# ------------------------------------------------------------------------------

def _vector(waves, name):
    wave = waves.get(name)
    time = waves.get("time")
    if wave is None or time is None:
        raise SpiceError(f"waveform {name} missing")
    wave = np.asarray(wave, dtype=float)
    if wave.shape != np.shape(time) or not np.all(np.isfinite(wave)):
        raise SpiceError(f"waveform {name} garbled")
    return wave


def held_samples(waves, vdd, clock_start, hold_read, ui, slices=4, common=False):
    """Aperture times and held differential values of every slice, in time order.

    The aperture of a conversion is taken at the rising edge of the slice's buffered clock
    (ckb_i), and its held value hold_read later. With common set, the hold nodes' common mode
    is returned in place of the differential value.
    """
    time = _vector(waves, "time")
    records = []
    for index in range(slices):
        edges = rising_edges(time, _vector(waves, f"v(ckb_{index})"), vdd / 2)
        # the buffer output rises once at power-up, before the bench clocks start
        edges = edges[(edges > clock_start) & (edges + hold_read <= time[-1])]
        positive = np.interp(edges + hold_read, time, _vector(waves, f"v(xslice{index}.holdp)"))
        negative = np.interp(edges + hold_read, time, _vector(waves, f"v(xslice{index}.holdn)"))
        held = (positive + negative) / 2 if common else positive - negative
        records += list(zip(edges, held))
    if len(records) < 2 * slices:
        raise SpiceError(f"{len(records)} conversions are too few to read held values")
    records.sort()
    edges = np.array([record[0] for record in records])
    if np.any(np.abs(np.diff(edges) - ui) > 0.2 * ui):
        raise SpiceError("slice sampling instants are not one UI apart")
    return edges, np.array([record[1] for record in records])


def aperture_delay(waves, first_edge, vdd, clock_start, settled, hold_read, ui):
    """ph_0 falling edge to the instant of the CTLE output that the slices hold.

    The clock buffer delay is taken from ph_0's falling edges (a quarter-rate phase with its
    first rising edge at first_edge) to the rising edges of ckb_0. The slices' own delay is
    the sampling offset of held values after settled against the CTLE output.
    """
    time = _vector(waves, "time")
    edges = rising_edges(time, _vector(waves, "v(ckb_0)"), vdd / 2)
    edges = edges[edges > clock_start]
    if edges.size == 0:
        raise SpiceError("ckb_0 never rises after the clocks start")
    falls = first_edge + 2 * ui + np.arange(edges.size + 8) * 4 * ui
    buffer_delay = float(np.median([edge - falls[np.argmin(np.abs(falls - edge))] for edge in edges]))
    instants, held = held_samples(waves, vdd, clock_start, hold_read, ui)
    later = instants > settled
    ctle = _vector(waves, "v(ctlep)") - _vector(waves, "v(ctlen)")
    offset = link.sampling_offset(time, ctle, instants[later], held[later])
    return buffer_delay + offset


# ------------------------------------------------------------------------------
# Supply energy
# ------------------------------------------------------------------------------

def energy_per_bit(time, supply_current, vdd, start, stop, symbol_rate):
    """Supply energy per symbol over [start, stop]; current flows out of the supply."""
    time = np.asarray(time)
    current = np.asarray(supply_current)
    if time.shape != current.shape or time.size < 2:
        raise SpiceError("supply current waveform missing")
    if not 0 <= start < stop <= time[-1] * (1 + 1e-9):
        raise SpiceError(f"energy window [{start}, {stop}] lies outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SpiceError("energy window holds fewer than two points")
    charge = np.trapezoid(current[inside], time[inside])
    symbols = (time[inside][-1] - time[inside][0]) * symbol_rate
    return vdd * charge / symbols
