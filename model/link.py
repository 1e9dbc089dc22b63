# ==============================================================================
# link.py    symbol-rate link model from block characterisation
# ==============================================================================

import numpy as np

UI             = 62.5e-12
SLICES         = 4
MIN_SPARE_ROWS = 12     # fitted samples beyond the taps, constant and drift take 10 of them
BOLTZMANN      = 1.380649e-23
KELVIN         = 273.15


class LinkError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def cursors(pulse, pre=1, post=8):
    """Main cursor at the peak, with `pre` samples before and `post` after it."""
    pulse = np.asarray(pulse, dtype=float)
    main = int(np.argmax(pulse))
    if main < pre or main + post >= pulse.size:
        raise LinkError(f"pulse peak at sample {main} leaves no room for the cursors")
    return main, pulse[main - pre:main + post + 1]


def fit_pulse(sample_times, values, symbols, data_start, span=24, ui=UI, idle=None):
    """Least-squares pulse response from samples of a run driven with known symbols.

    Sample k sees symbol n(k) = floor((t_k - data_start) / ui) and the span-1 symbols before
    it; a constant and a linear drift are fitted beside them. Returns (pulse, constant),
    pulse[j] being the response to symbol n(k) - j.

    Without idle, only samples that follow a full span of symbols are fitted. With idle,
    the far end held electrical idle before data_start, so earlier symbols count as zero,
    and every sample from idle UI before data_start on is fitted.
    """
    sample_times = np.asarray(sample_times, dtype=float)
    values = np.asarray(values, dtype=float)
    symbols = np.asarray(symbols, dtype=float)
    if sample_times.shape != values.shape or sample_times.ndim != 1:
        raise LinkError("sample times and values must match")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(sample_times)):
        raise LinkError("samples hold values that are not finite")
    if idle is not None and idle < 0:
        raise LinkError(f"idle of {idle} UI before the data is negative")
    index = np.floor((sample_times - data_start) / ui).astype(int)
    first = span - 1 if idle is None else -int(idle)
    usable = (index >= first) & (index < symbols.size)
    if np.count_nonzero(usable) < span + MIN_SPARE_ROWS:
        raise LinkError(f"{np.count_nonzero(usable)} usable samples are too few for {span} taps")
    index = index[usable]
    lead = span + max(0, -first)
    padded = np.concatenate([np.zeros(lead), symbols])
    rows = np.stack([padded[index - j + lead] for j in range(span)], axis=1)
    times = sample_times[usable]
    drift = (times - times.mean()) / (times.max() - times.min() + 1e-30)
    rows = np.column_stack([rows, np.ones(index.size), drift])
    solution = np.linalg.lstsq(rows, values[usable], rcond=None)[0]
    return solution[:span], solution[span]


def best_phase(wave_time, wave, symbols, data_start, ui=UI, steps=32, pre=1, post=3, span=24,
               idle=None):
    """Sampling phase (fraction of a UI) that maximises main cursor less pre-cursor and tail.

    wave is a node's waveform in a run driven with the given symbols from data_start, and
    idle is passed to fit_pulse. Returns (phase, main cursor index, merit, pulse at that phase).
    """
    wave_time = np.asarray(wave_time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if wave_time.shape != wave.shape or wave_time.size < 2:
        raise LinkError("waveform and its time axis must match")
    lead = 0 if idle is None else int(idle)
    best = None
    for step in range(steps):
        phase = step / steps
        times = data_start + (np.arange(-lead, symbols.size) + phase) * ui
        times = times[(times >= wave_time[0]) & (times <= wave_time[-1])]
        pulse, _ = fit_pulse(times, np.interp(times, wave_time, wave), symbols, data_start, span, ui,
                             idle)
        main = int(np.argmax(pulse))
        if main < pre:
            continue
        head = np.abs(pulse[main - pre:main]).sum()
        tail = np.abs(pulse[main + post + 1:]).sum()
        merit = pulse[main] - head - tail
        if best is None or merit > best[2]:
            best = (phase, main, merit, pulse)
    if best is None:
        raise LinkError("no sampling phase leaves room for a pre-cursor")
    return best


def sampling_offset(wave_time, wave, instants, held, search=40e-12, step=0.5e-12):
    """Delay from clock instants to the point of a node's waveform that the held values match.

    A gain is fitted at every trial delay, and the delay with the least residual is taken.
    """
    wave_time = np.asarray(wave_time)
    instants = np.asarray(instants, dtype=float)
    held = np.asarray(held, dtype=float)
    if instants.shape != held.shape or instants.size < 8:
        raise LinkError("at least eight held samples with their instants are needed")
    best = None
    for delay in np.arange(-search, search + step / 2, step):
        reference = np.interp(instants + delay, wave_time, wave)
        gain = np.dot(reference, held) / max(np.dot(reference, reference), 1e-30)
        residual = np.sum((held - gain * reference) ** 2)
        if gain > 0 and (best is None or residual < best[0]):
            best = (residual, delay)
    if best is None:
        raise LinkError("held samples do not follow the waveform at any delay")
    return float(best[1])


# ------------------------------------------------------------------------------
# Flash codes
# ------------------------------------------------------------------------------

def hold_noise_v(input_noise_mv, capacitance_ff, temperature_c):
    """Input-referred noise with the kT/C of both hold capacitors, differential rms."""
    if capacitance_ff <= 0 or temperature_c + KELVIN <= 0 or input_noise_mv < 0:
        raise LinkError("noise needs a positive capacitance and temperature and a non-negative input noise")
    thermal = 2 * BOLTZMANN * (temperature_c + KELVIN) / (capacitance_ff * 1e-15)
    return float(np.sqrt((input_noise_mv * 1e-3) ** 2 + thermal))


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

