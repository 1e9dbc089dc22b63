# ==============================================================================
# phase_pulse.py    pulse response at every phase from tracked waveforms
# ==============================================================================

import dataclasses

import numpy as np

from model import eye, link

UI                     = eye.UI
BINS                   = eye.BINS
PRE                    = 1
POST                   = 14
HELD_SPAN              = 24     # taps of the held-value fit that the lane bench makes
MIN_ROWS_PER_PARAMETER = 2


class PhasePulseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tracked to held values
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class PedestalMap:
    gain: float
    offset: float       # V
    rms: float          # V, held values about the map
    conversions: int

    def apply(self, values):
        return self.gain * np.asarray(values, dtype=float) + self.offset


def fit_pedestal(tracked, held):
    """Gain and offset that take the tracked value at the opening to the held value.

    The gain is not only the switch's charge injection and feedthrough. The switch keeps
    tracking for a few ps while ckb rises, so the held value carries some of the slope.
    """
    tracked = np.asarray(tracked, dtype=float)
    held = np.asarray(held, dtype=float)
    if tracked.shape != held.shape or tracked.ndim != 1:
        raise PhasePulseError("tracked and held values must match")
    if tracked.size < 8:
        raise PhasePulseError(f"{tracked.size} conversions are too few for a pedestal fit")
    if not np.all(np.isfinite(tracked)) or not np.all(np.isfinite(held)):
        raise PhasePulseError("tracked or held values are not finite")
    rows = np.column_stack([tracked, np.ones(tracked.size)])
    (gain, offset), *_ = np.linalg.lstsq(rows, held, rcond=None)
    residual = held - rows @ np.array([gain, offset])
    rms = float(np.sqrt(np.sum(residual ** 2) / (tracked.size - 2)))
    return PedestalMap(float(gain), float(offset), rms, int(tracked.size))


# ------------------------------------------------------------------------------
# Pulse table
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class PulseTable:
    """Pulse response on one cursor grid for every phase bin.

    Row j is the phase phase_ui[j] UI from the switch opening. Column m is the response at
    (m - pre) UI from the main cursor of the opening phase, so the row one UI earlier is the
    same pulse moved by one column. Values are in held-value terms (V).
    """
    phase_ui: np.ndarray
    cursors: np.ndarray
    constant: np.ndarray
    pre: int
    main_delay: int         # UI from an opening's own symbol back to its main cursor
    rows: int
    pedestal: PedestalMap

    @property
    def sampling_bin(self):
        return self.phase_ui.size - 1

    @property
    def main(self):
        """Main cursor at the opening phase."""
        return float(self.cursors[self.sampling_bin, self.pre])

    def whole_pulse(self):
        """The table as one pulse: times in UI from the opening's main cursor, and values."""
        times = self.phase_ui[None, :] + (np.arange(self.cursors.shape[1]) - self.pre)[:, None]
        return times.reshape(-1), self.cursors.T.reshape(-1)


def fit_table(samples, seen, phase_ui):
    """Least-squares pulse at every bin, with a constant, from samples (bins, conversions)."""
    samples = np.asarray(samples, dtype=float)
    seen = np.asarray(seen, dtype=float)
    if samples.ndim != 2 or seen.ndim != 2 or samples.shape[1] != seen.shape[0]:
        raise PhasePulseError(f"samples {samples.shape} and symbols {seen.shape} do not match")
    if samples.shape[0] != np.size(phase_ui):
        raise PhasePulseError(f"{samples.shape[0]} rows of samples for {np.size(phase_ui)} bins")
    if not np.all(np.isfinite(samples)) or not np.all(np.abs(seen) == 1):
        raise PhasePulseError("samples or symbols garbled")
    parameters = seen.shape[1] + 1
    if seen.shape[0] < MIN_ROWS_PER_PARAMETER * parameters:
        raise PhasePulseError(f"{seen.shape[0]} conversions are too few for {parameters} parameters")
    rows = np.column_stack([seen, np.ones(seen.shape[0])])
    solution = np.linalg.lstsq(rows, samples.T, rcond=None)[0]
    return solution[:-1].T, solution[-1]


@dataclasses.dataclass
class PhasePulse:
    table: PulseTable
    held_pulse: np.ndarray      # link.fit_pulse of the held values, as the lane bench fits it
    held_offset: float
    times: np.ndarray           # switch openings
    slices: np.ndarray
    tracked: np.ndarray         # (bins, conversions), before the pedestal map
    held: np.ndarray

    @property
    def held_main(self):
        return float(self.held_pulse[self.table.main_delay])

    @property
    def main_ratio(self):
        """Table main cursor at the opening over the held-value fit's."""
        return self.table.main / self.held_main


@dataclasses.dataclass
class Conversions:
    """Samples of a run's conversions with the symbols each saw, mapped to held terms."""
    times: np.ndarray
    slices: np.ndarray
    tracked: np.ndarray         # (bins, conversions), before the pedestal map
    held: np.ndarray
    held_pulse: np.ndarray
    held_offset: float
    main_delay: int
    seen: np.ndarray            # symbols of the usable conversions, newest first
    usable: np.ndarray
    pedestal: PedestalMap


def conversions(waves, times, slices, symbols, data_start, bins, depth, pre, ui=UI,
                hold_read=eye.HOLD_READ, hold_prefix=""):
    """Tracked and held samples of every conversion, the main cursor's delay from the
    held-value fit, and the pedestal map fitted at the opening."""
    symbols = np.asarray(symbols)
    tracked = eye.tracked_samples(waves, times, slices, ui, bins, hold_prefix)
    held = eye.held_values(waves, times, slices, hold_read, hold_prefix)
    try:
        held_pulse, held_offset = link.fit_pulse(times, held, symbols, data_start, HELD_SPAN, ui)
    except link.LinkError as fault:
        raise PhasePulseError(f"held-value fit failed: {fault}") from None
    main_delay = int(np.argmax(held_pulse))
    if main_delay < pre:
        raise PhasePulseError(f"main cursor {main_delay} UI back leaves no room for {pre} pre-cursors")

    newest = eye.main_symbols(times, data_start, main_delay, ui) + pre
    seen, usable = eye.symbol_history(symbols, newest, depth)
    pedestal = fit_pedestal(tracked[-1, usable], held[usable])
    return Conversions(times=times, slices=slices, tracked=tracked, held=held,
                       held_pulse=held_pulse, held_offset=float(held_offset),
                       main_delay=main_delay, seen=seen, usable=usable, pedestal=pedestal)


def characterise(waves, symbols, data_start, vdd, clock_start, pre=PRE, post=POST, ui=UI,
                 bins=BINS, hold_read=eye.HOLD_READ, hold_prefix="", clock_prefix=""):
    """Pulse table of a front-end run driven with symbols from data_start.

    The main cursor's delay comes from the held-value fit. Tracked samples are mapped to held
    terms with the pedestal map before the fit.
    """
    times, slices = eye.switch_openings(waves, vdd, clock_start, ui, clock_prefix)
    run = conversions(waves, times, slices, symbols, data_start, bins, pre + 1 + post, pre, ui,
                      hold_read, hold_prefix)

    # fit every bin
    phase_ui = eye.phase_grid(bins)
    cursors, constant = fit_table(run.pedestal.apply(run.tracked[:, run.usable]), run.seen, phase_ui)
    table = PulseTable(phase_ui=phase_ui, cursors=cursors, constant=constant, pre=pre,
                       main_delay=run.main_delay, rows=int(run.seen.shape[0]), pedestal=run.pedestal)
    return PhasePulse(table=table, held_pulse=run.held_pulse, held_offset=run.held_offset,
                      times=times, slices=slices, tracked=run.tracked, held=run.held)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class EyeAgreement:
    """Plain eyes of transistors and model, which are judged, and the eyes with eye.ISI_TAPS
    bits of ISI removed, which are printed only."""
    transistor: eye.Eye
    model: eye.Eye
    transistor_isi_removed: eye.Eye
    model_isi_removed: eye.Eye
    pedestal: PedestalMap       # the transistor run's own map
    main_delay: int
    conversions: int
    phase_ui: np.ndarray
    transistor_samples: np.ndarray  # (bins, conversions), held terms
    model_samples: np.ndarray
    seen: np.ndarray

    @property
    def height_error_pct(self):
        """Model against transistor height, unsigned; a closed transistor eye gives infinity."""
        return _error_pct(self.model.height, self.transistor.height)

    @property
    def width_error_pct(self):
        return _error_pct(self.model.width, self.transistor.width)

    @property
    def isi_removed_height_error_pct(self):
        return _error_pct(self.model_isi_removed.height, self.transistor_isi_removed.height)

    @property
    def isi_removed_width_error_pct(self):
        return _error_pct(self.model_isi_removed.width, self.transistor_isi_removed.width)

    def save(self, path):
        """Folded plain-eye samples of both eyes, with the symbol each sample stands for."""
        centre = self.transistor.centre
        np.savez_compressed(
            path, phase_ui=self.phase_ui, sampling_bin=centre,
            transistor=self.transistor_samples, model=self.model_samples,
            transistor_bit=self.seen[:, self.transistor.main].T,
            model_bit=self.seen[:, self.model.main].T,
            height_v=np.array([self.transistor.height, self.model.height]),
            width_ui=np.array([self.transistor.width, self.model.width]))


@dataclasses.dataclass
class FoldedEyes:
    phase_ui: np.ndarray
    sampling_bin: int
    samples: dict           # transistor and model, (bins, conversions) each
    bits: dict              # symbol of each sample's own bin, same shape
    height_v: dict
    width_ui: dict


def load_eyes(path):
    """Folded eyes that EyeAgreement.save wrote, checked for shape and content."""
    names = ("phase_ui", "sampling_bin", "transistor", "model", "transistor_bit", "model_bit",
             "height_v", "width_ui")
    try:
        with np.load(path) as stored:
            missing = [name for name in names if name not in stored.files]
            if missing:
                raise PhasePulseError(f"{', '.join(missing)} missing")
            data = {name: np.asarray(stored[name]) for name in names}
        return _folded(data)
    except PhasePulseError as fault:
        raise PhasePulseError(f"{path}: {fault}") from None
    except (OSError, ValueError, TypeError) as fault:
        raise PhasePulseError(f"{path}: unreadable ({fault})") from None


def _folded(data):
    phase_ui = data["phase_ui"].astype(float)
    bins = phase_ui.size
    if phase_ui.ndim != 1 or bins < 4 or data["sampling_bin"].shape != ():
        raise PhasePulseError("phase grid or sampling bin garbled")
    centre = int(data["sampling_bin"])
    if not 0 <= centre < bins:
        raise PhasePulseError(f"sampling bin {centre} lies outside {bins} bins")

    samples, bits = {}, {}
    for side in ("transistor", "model"):
        values, signs = data[side].astype(float), data[f"{side}_bit"]
        if values.ndim != 2 or values.shape[0] != bins or values.shape[1] < 2:
            raise PhasePulseError(f"{side} samples have shape {values.shape}")
        if signs.shape != values.shape or not np.all(np.abs(signs) == 1):
            raise PhasePulseError(f"{side} symbols garbled")
        if np.all(signs[centre] > 0) or np.all(signs[centre] < 0):
            raise PhasePulseError(f"{side} symbols never change at the sampling bin")
        if not np.all(np.isfinite(values)):
            raise PhasePulseError(f"{side} samples are not finite")
        samples[side], bits[side] = values, signs.astype(int)
    if samples["transistor"].shape != samples["model"].shape:
        raise PhasePulseError("transistor and model conversions differ")

    height, width = data["height_v"].astype(float), data["width_ui"].astype(float)
    if height.shape != (2,) or width.shape != (2,) or not np.all(np.isfinite(height)):
        raise PhasePulseError("eye figures garbled")
    if not np.all((width >= 0) & (width <= 1)):
        raise PhasePulseError(f"eye widths {width} lie outside 0 to 1 UI")
    sides = ("transistor", "model")
    return FoldedEyes(phase_ui=phase_ui, sampling_bin=centre, samples=samples, bits=bits,
                      height_v=dict(zip(sides, height)), width_ui=dict(zip(sides, width)))


def _error_pct(model, transistor):
    if transistor <= 0:
        return float("inf")
    return float(100 * abs(model - transistor) / transistor)


def eye_agreement(waves, symbols, data_start, table, vdd, clock_start=None, times=None,
                  slices=None, offset=0.0, ui=UI, hold_read=eye.HOLD_READ, hold_prefix="",
                  clock_prefix=""):
    """Eyes of a transistor run and of the model's pulse table for the same conversions.

    Openings come from the run's ckb_i unless times and slices are given. The transistor
    samples are mapped to held terms with the run's own pedestal map, and the main cursor's
    delay comes from the run's own held values. One eye function serves both sides.
    """
    if times is None:
        times, slices = eye.switch_openings(waves, vdd, clock_start, ui, clock_prefix)
    run = conversions(waves, times, slices, symbols, data_start, table.phase_ui.size,
                      table.cursors.shape[1], table.pre, ui, hold_read, hold_prefix)
    centre = table.sampling_bin
    transistor = run.pedestal.apply(run.tracked[:, run.usable])
    model = eye.model_samples(table, run.seen, offset)
    return EyeAgreement(transistor=eye.plain_eye(transistor, run.seen, centre),
                        model=eye.plain_eye(model, run.seen, centre),
                        transistor_isi_removed=eye.eye(transistor, run.seen, centre),
                        model_isi_removed=eye.eye(model, run.seen, centre),
                        pedestal=run.pedestal, main_delay=run.main_delay,
                        conversions=int(run.seen.shape[0]), phase_ui=table.phase_ui,
                        transistor_samples=transistor, model_samples=model, seen=run.seen)


# ------------------------------------------------------------------------------
# Held-value residual
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Residual:
    rms_mv: float
    rows: int
    parameters: int
    span: int


def held_residual(times, held, symbols, data_start, span=HELD_SPAN, ui=UI):
    """Rms residual (mV) of held values to a linear fit of span taps and a constant.

    Only conversions with span symbols behind them are fitted, and the sum of squares is
    divided by rows less parameters. A run with fewer than two rows a parameter is refused.
    """
    times = np.asarray(times, dtype=float)
    held = np.asarray(held, dtype=float)
    symbols = np.asarray(symbols, dtype=float)
    if times.shape != held.shape or times.ndim != 1:
        raise PhasePulseError("opening times and held values must match")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(held)):
        raise PhasePulseError("held values are not finite")
    if symbols.ndim != 1 or not np.all(np.abs(symbols) == 1):
        raise PhasePulseError("symbols must be +1 or -1")
    if span < 1:
        raise PhasePulseError(f"span {span} is not positive")
    index = np.floor((times - data_start) / ui).astype(int)
    usable = (index >= span - 1) & (index < symbols.size)
    rows, parameters = int(np.count_nonzero(usable)), span + 1
    if rows < MIN_ROWS_PER_PARAMETER * parameters:
        raise PhasePulseError(f"{rows} conversions are too few for a {span}-tap fit")
    index = index[usable]
    matrix = np.column_stack([symbols[index[:, None] - np.arange(span)[None, :]], np.ones(rows)])
    solution = np.linalg.lstsq(matrix, held[usable], rcond=None)[0]
    residual = held[usable] - matrix @ solution
    rms = np.sqrt(np.sum(residual ** 2) / (rows - parameters))
    return Residual(rms_mv=float(1e3 * rms), rows=rows, parameters=parameters, span=span)
