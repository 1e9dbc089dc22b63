# ==============================================================================
# ber.py    error-rate estimate and sampling-phase sweep
# ==============================================================================

import csv
import dataclasses
import functools
import math
import sys
import time

import numba
import numpy as np
from scipy import special

from model import decoder, prbs, training

STEPS_PER_UI     = 32
PRE              = 1            # pre-cursor columns ahead of the main cursor
SLICES           = 4
COMPARATORS      = 7
MIN_TAPS         = PRE + 13     # pre-cursor, main cursor and 12 post-cursors

TARGET           = 1e-12
ALLOWANCE        = 10.0         # the range is judged on the estimate times this
MIN_ERRORS       = 100
LADDER           = (16.0, 12.0, 10.0, 8.0, 7.0, 6.0, 5.0, 4.0, 3.5, 3.0, 2.5, 2.25, 2.0, 1.75,
                    1.5, 1.25)
FIT_POINTS       = 4
MAX_SYMBOLS      = 1 << 21      # largest count at one point of the ladder
RANDOM_SYMBOLS   = 1_000_000    # rejection run at the stated noise
TRAINING_SYMBOLS = 4096
PATTERN_ORDER    = 12           # least de Bruijn order of the noise-free pattern run
FIRST_CHUNK      = 1 << 14
LAST_CHUNK       = 1 << 19

# Count against the estimate
COUNT_DECADES    = 1.5          # below the last fitted point
COUNT_PREDICTED  = 40           # errors the fit predicts for the count
COUNT_ERRORS     = 20           # fewer counted leave a rough ratio
COUNT_SYMBOLS    = 1 << 25

# Jitter draws are clipped at this many sigma, so the interpolated rows stay within a table
# built around the phase. At 6 sigma the clip moves one conversion in 5e8.
JITTER_CLIP      = 6.0

# Seed streams
STREAM_LADDER    = 1
STREAM_RANDOM    = 2
STREAM_TRAINING  = 3
STREAM_COUNT     = 4


class BerError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Link at a phase
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Link:
    """Held-value model of the lane on a grid of 32 phases over one UI.

    pulses[j, m] is the held response, in volts, at phase_ui[j] and (m - PRE) UI from the
    main cursor of the nominal phase. thresholds[i] are the seven trimmed thresholds of
    slice i.
    """
    pulses: np.ndarray
    phase_ui: np.ndarray
    thresholds: np.ndarray
    ctle_offset: float = 0.0
    noise_v: float = 0.0
    rj_ui: float = 0.0

    def __post_init__(self):
        pulses = np.array(self.pulses, dtype=float)
        phase_ui = np.array(self.phase_ui, dtype=float)
        thresholds = np.array(self.thresholds, dtype=float)
        if pulses.ndim != 2 or pulses.shape[0] != STEPS_PER_UI or pulses.shape[1] < MIN_TAPS:
            raise BerError(f"pulse table must be {STEPS_PER_UI} phases by at least {MIN_TAPS} "
                           f"taps, got {pulses.shape}")
        if not np.isfinite(pulses).all():
            raise BerError("pulse table holds values that are not finite")
        if phase_ui.shape != (STEPS_PER_UI,) or not np.isfinite(phase_ui).all():
            raise BerError(f"phase grid must hold {STEPS_PER_UI} finite phases")
        if np.abs(np.diff(phase_ui) - 1 / STEPS_PER_UI).max() > 1e-9:
            raise BerError(f"phase grid must rise in steps of 1/{STEPS_PER_UI} UI")
        if thresholds.shape != (SLICES, COMPARATORS) or not np.isfinite(thresholds).all():
            raise BerError(f"thresholds must be {SLICES} slices of {COMPARATORS} finite values")
        if (np.diff(thresholds, axis=1) <= 0).any():
            raise BerError("thresholds of every slice must rise")
        for name in ("ctle_offset", "noise_v", "rj_ui"):
            value = getattr(self, name)
            if isinstance(value, bool) or not np.isfinite(value):
                raise BerError(f"{name} must be a finite number, got {value!r}")
        if self.noise_v < 0 or self.rj_ui < 0:
            raise BerError("noise and jitter must not be negative")
        object.__setattr__(self, "pulses", pulses)
        object.__setattr__(self, "phase_ui", phase_ui)
        object.__setattr__(self, "thresholds", thresholds)

    @property
    def taps(self):
        return self.pulses.shape[1]

    @property
    def head(self):
        """Symbols ahead of the first slot's main cursor that its held value needs."""
        return self.taps - 1 - PRE


def pulse_row(pulses, index):
    """Row of the pulse table at grid index, which may lie beyond the grid.

    Index j + 32 q is row j sampled q UI later, which is row j moved q columns towards the
    pre-cursor. Columns moved in from beyond the table are zero.
    """
    pulses = np.asarray(pulses, dtype=float)
    whole, row = divmod(int(index), pulses.shape[0])
    shifted = np.zeros(pulses.shape[1])
    taps = pulses.shape[1]
    if whole >= 0:
        shifted[:max(taps - whole, 0)] = pulses[row, whole:]
    else:
        shifted[-whole:] = pulses[row, :taps + whole]
    return shifted


def rows_around(pulses, index, reach):
    """Rows index - reach .. index + reach of the table, reach at least 1."""
    reach = max(int(reach), 1)
    return np.stack([pulse_row(pulses, index + k) for k in range(-reach, reach + 1)]), reach


@numba.njit(cache=False)
def _held(symbols, rows, centre, shift, noise, offset):
    count = noise.size
    taps = rows.shape[1]
    last = rows.shape[0] - 2
    held = np.empty(count)
    for n in range(count):
        position = centre + shift[n]
        lower = int(math.floor(position))
        if lower < 0:
            lower = 0
        elif lower > last:
            lower = last
        fraction = position - lower
        value = offset + noise[n]
        base = n + taps - 1
        for m in range(taps):
            weight = (1.0 - fraction) * rows[lower, m] + fraction * rows[lower + 1, m]
            value += weight * symbols[base - m]
        held[n] = value
    return held


@numba.njit(cache=False)
def _flash(held, thresholds, first_slice):
    codes = np.empty(held.size, np.int64)
    slices = thresholds.shape[0]
    for n in range(held.size):
        level = thresholds[(n + first_slice) % slices]
        code = 0
        for k in range(level.size):
            if held[n] > level[k]:
                code += 1
        codes[n] = code
    return codes


def held_values(link, index, symbols, jitter_ui=None, noise_v=None):
    """Held values of slots 0 .. N-1 at grid index, N = symbols.size - taps + 1.

    Slot n has its main cursor on symbols[n + head]:
    held[n] = sum_m p(index + jitter[n] * 32)[m] * symbols[n + head + PRE - m] + offset + noise[n],
    the row taken by linear interpolation between grid rows.
    """
    symbols = np.asarray(symbols, dtype=float)
    count = symbols.size - link.taps + 1
    if symbols.ndim != 1 or count < 1:
        raise BerError(f"at least {link.taps} symbols are needed")
    if not np.all(np.abs(symbols) == 1):
        raise BerError("symbols must be +1 or -1")
    jitter_ui = np.zeros(count) if jitter_ui is None else np.asarray(jitter_ui, dtype=float)
    noise_v = np.zeros(count) if noise_v is None else np.asarray(noise_v, dtype=float)
    if jitter_ui.shape != (count,) or noise_v.shape != (count,):
        raise BerError(f"jitter and noise must hold one value for each of {count} slots")
    if not (np.isfinite(jitter_ui).all() and np.isfinite(noise_v).all()):
        raise BerError("jitter and noise must be finite")
    shift = jitter_ui * STEPS_PER_UI
    rows, centre = rows_around(link.pulses, index, math.ceil(np.abs(shift).max(initial=0.0)) + 1)
    return _held(symbols, rows, float(centre), shift, noise_v, float(link.ctle_offset))


def flash_codes(held, thresholds, first_slice=0):
    """Code of slot n: thresholds of slice (n + first_slice) mod 4 that held[n] exceeds."""
    held = np.asarray(held, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if held.ndim != 1 or not np.isfinite(held).all():
        raise BerError("held values must be a finite 1-D array")
    if thresholds.shape != (SLICES, COMPARATORS) or (np.diff(thresholds, axis=1) <= 0).any():
        raise BerError(f"thresholds must be {SLICES} slices of {COMPARATORS} rising values")
    return _flash(held, thresholds, int(first_slice))


def noisy_codes(link, index, symbols, scale, rng, first_slice=0):
    """Codes with noise and jitter of the link times scale, drawn from rng."""
    count = np.asarray(symbols).size - link.taps + 1
    sigma = link.rj_ui * scale
    jitter = np.clip(rng.standard_normal(count), -JITTER_CLIP, JITTER_CLIP) * sigma
    noise = rng.standard_normal(count) * (link.noise_v * scale)
    held = held_values(link, index, symbols, jitter, noise)
    return _flash(held, link.thresholds, int(first_slice))


# ------------------------------------------------------------------------------
# Decoding and error count
# ------------------------------------------------------------------------------

def signed_lag(lag):
    """Training lag 0..126 as the nearest signed offset."""
    lag = int(lag) % prbs.PERIOD
    return lag - prbs.PERIOD if lag > prbs.PERIOD // 2 else lag


def count_errors(codes, sent, taps_q, lag):
    """Decoded errors against the symbols sent, and the bits compared.

    sent[n] is the symbol on the main cursor of slot n, and decided bit k is compared with
    sent[k - lag]. Bits without the decoder's pre-run or look-ahead inside the stream are
    dropped.
    """
    codes = np.asarray(codes)
    sent = np.asarray(sent)
    if codes.shape != sent.shape:
        raise BerError("codes and symbols sent must match")
    decided = decoder.decode(codes, taps_q)
    first = max(decoder.PRE_RUN, lag)
    stop = min(codes.size - decoder.LOOK_AHEAD, codes.size + lag)
    if stop - first < 1:
        raise BerError(f"{codes.size} codes leave no decided bit to compare")
    expected = sent[first - lag:stop - lag] > 0
    errors = np.count_nonzero(decided[first:stop].astype(bool) != expected)
    return int(errors), int(stop - first)


def random_symbols(rng, count, taps):
    """Random +-1 symbols for count slots, history included."""
    return 2.0 * rng.integers(0, 2, count + taps - 1) - 1.0


def _generator(seed, stream, offset, step=0):
    return np.random.Generator(np.random.PCG64(
        np.random.SeedSequence([int(seed), stream, int(offset) + 1024, int(step)])))


def run_random(link, index, taps_q, lag, scale, rng, limit, stop_errors):
    """Errors and bits over random data, in growing chunks up to limit bits.

    Counting stops at the end of the chunk in which stop_errors is reached.
    """
    errors = compared = 0
    chunk = FIRST_CHUNK
    edges = decoder.PRE_RUN + decoder.LOOK_AHEAD + abs(int(lag))
    while compared < limit and errors < stop_errors:
        size = min(chunk, limit - compared + edges)
        symbols = random_symbols(rng, size, link.taps)
        codes = noisy_codes(link, index, symbols, scale, rng)
        found, bits = count_errors(codes, symbols[link.head:link.head + size], taps_q, lag)
        errors += found
        compared += bits
        chunk = min(2 * chunk, LAST_CHUNK)
    return errors, compared


# ------------------------------------------------------------------------------
# Estimate by extrapolation
# ------------------------------------------------------------------------------

def q_inverse(rate):
    """x with Q(x) = rate."""
    return float(-special.ndtri(rate))


def log10_q(x):
    return float(special.log_ndtr(-x) / math.log(10))


@dataclasses.dataclass(frozen=True)
class Point:
    scale: float
    errors: int
    bits: int

    @property
    def rate(self):
        return self.errors / self.bits


@dataclasses.dataclass(frozen=True)
class Estimate:
    """BER at the stated noise and jitter, from the points fitted.

    Q^-1(BER_m) = intercept + slope / m is fitted on the points with enough errors, and
    q_factor is its value at m = 1. Without two such points q_factor is None.
    """
    q_factor: float | None
    points: tuple
    used: tuple
    intercept: float | None = None
    slope: float | None = None

    @property
    def log10_ber(self):
        return None if self.q_factor is None else log10_q(self.q_factor)

    @property
    def ber(self):
        return None if self.q_factor is None else 10.0 ** self.log10_ber

    def meets(self, target=TARGET):
        return self.q_factor is not None and self.q_factor >= q_inverse(target)

    def log10_ber_at(self, scale):
        """The fitted curve at noise and jitter times scale."""
        self._check_fit()
        return log10_q(self.intercept + self.slope / float(scale))

    def scale_at(self, log10_ber):
        """Scale at which the fitted curve gives 10^log10_ber."""
        self._check_fit()
        excess = q_inverse(10.0 ** log10_ber) - self.intercept
        if self.slope <= 0 or excess <= 0:
            raise BerError(f"the fit (intercept {self.intercept:.3g}, slope {self.slope:.3g}) "
                           f"never reaches 1e{log10_ber:.2f} at a positive scale")
        return self.slope / excess

    def _check_fit(self):
        if self.intercept is None or self.slope is None:
            raise BerError("the estimate holds no fitted curve")
        if not (math.isfinite(self.intercept) and math.isfinite(self.slope)):
            raise BerError("the fitted curve is not finite")


def extrapolate(points, min_errors=MIN_ERRORS, fit_points=FIT_POINTS):
    """Gaussian-tail fit with a free intercept on the lowest scales with enough errors."""
    counted = sorted((point for point in points if point.errors >= min_errors),
                     key=lambda point: point.scale)
    used = tuple(counted[:fit_points])
    if len(used) < 2:
        return Estimate(q_factor=None, points=tuple(points), used=used)
    inverse_scale = np.array([1.0 / point.scale for point in used])
    q = np.array([q_inverse(point.rate) for point in used])
    slope, intercept = np.polyfit(inverse_scale, q, 1)
    return Estimate(q_factor=float(intercept + slope), points=tuple(points), used=used,
                    intercept=float(intercept), slope=float(slope))


def estimate(link, index, taps_q, lag, seed, ladder=LADDER, max_symbols=MAX_SYMBOLS,
             min_errors=MIN_ERRORS, fit_points=FIT_POINTS):
    """BER at grid index from errors at inflated noise and jitter.

    The ladder is walked from its largest scale down and stops after the first scale that
    reaches fewer than min_errors in max_symbols bits.
    """
    ladder = [float(m) for m in ladder]
    if len(ladder) < 2 or any(m <= 1 for m in ladder) or np.any(np.diff(ladder) >= 0):
        raise BerError("the ladder must fall through at least two scales above 1")
    points = []
    for step, scale in enumerate(ladder):
        rng = _generator(seed, STREAM_LADDER, index, step)
        errors, bits = run_random(link, index, taps_q, lag, scale, rng, max_symbols, min_errors)
        points.append(Point(scale=scale, errors=errors, bits=bits))
        if errors < min_errors:
            break
    return extrapolate(points, min_errors, fit_points)


# ------------------------------------------------------------------------------
# Rejection
# ------------------------------------------------------------------------------

def de_bruijn(order):
    """Binary de Bruijn sequence B(2, order) as +-1, every window of order bits once per cycle."""
    order = int(order)
    if not 1 <= order <= 20:
        raise BerError(f"de Bruijn order must be 1..20, got {order}")
    return 2 * np.array(_lyndon_bits(order), dtype=np.int64) - 1


@functools.lru_cache(maxsize=4)
def _lyndon_bits(order):
    word = [0] * (order + 1)
    sequence = []

    # Lyndon words in lexicographic order, joined
    def extend(t, p):
        if t > order:
            if order % p == 0:
                sequence.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        if word[t - p] == 0:
            word[t] = 1
            extend(t + 1, t)

    extend(1, 1)
    return tuple(sequence)


@dataclasses.dataclass(frozen=True)
class Rejection:
    random_errors: int
    random_bits: int
    pattern_errors: int
    pattern_bits: int
    trained: bool = True

    @property
    def rejected(self):
        return self.random_errors > 0 or self.pattern_errors > 0 or not self.trained


def pattern_errors(link, index, taps_q, lag, order=None):
    """Noise-free errors of a de Bruijn sequence at each of the four slice alignments.

    Three cycles are run, so that the middle one sees its whole history and look-ahead, and
    only its bits are counted.
    """
    order = max(PATTERN_ORDER, link.taps) if order is None else int(order)
    cycle = de_bruijn(order)
    period = cycle.size
    symbols = np.tile(cycle, 3).astype(float)
    held = held_values(link, index, symbols)
    slots = held.size
    sent = symbols[link.head:link.head + slots]
    middle = slice(period - link.head, 2 * period - link.head)
    errors = bits = 0
    for first_slice in range(SLICES):
        codes = _flash(held, link.thresholds, first_slice)
        decided = decoder.decode(codes, taps_q).astype(bool)
        positions = np.arange(slots)[middle]
        wrong = decided[positions] != (sent[positions - lag] > 0)
        errors += int(np.count_nonzero(wrong))
        bits += positions.size
    return errors, bits


def reject(link, index, taps_q, lag, seed, random_count=RANDOM_SYMBOLS, order=None):
    """Rejection of a phase on any error in random data at the stated noise or in the pattern."""
    rng = _generator(seed, STREAM_RANDOM, index)
    random_found, random_bits = run_random(link, index, taps_q, lag, 1.0, rng, random_count, 1)
    found, bits = pattern_errors(link, index, taps_q, lag, order)
    return Rejection(random_errors=random_found, random_bits=random_bits, pattern_errors=found,
                     pattern_bits=bits)


# ------------------------------------------------------------------------------
# Training at a phase
# ------------------------------------------------------------------------------

def train(link, index, seed, count=TRAINING_SYMBOLS):
    """Alignment and fixed-point taps from noisy PRBS7 codes at grid index.

    Slot n carries PRBS7 bit n on its main cursor, so the lag is the decoder's offset from
    the nominal main cursor. Returns (signed lag, taps_q, alignment).
    """
    bits = prbs.pattern()[np.arange(-link.head, count + PRE) % prbs.PERIOD]
    symbols = prbs.symbols(bits).astype(float)
    codes = noisy_codes(link, index, symbols, 1.0, _generator(seed, STREAM_TRAINING, index))
    alignment = training.align(codes)
    lag = signed_lag(alignment.lag)
    _, taps_q = training.lms(codes, alignment.lag)
    return lag, taps_q, alignment


# ------------------------------------------------------------------------------
# Phase sweep
# ------------------------------------------------------------------------------

def cursor_fractions(row, lag=0):
    """Pre-cursor and tail beyond h3, in magnitude, as fractions of the decoder's h0."""
    row = np.asarray(row, dtype=float)
    main = PRE + int(lag)
    if not 1 <= main < row.size or row[main] <= 0:
        raise BerError(f"no positive main cursor at column {main}")
    tail = np.abs(row[main + decoder.TAP_COUNT:]).sum()
    return abs(row[main - 1]) / row[main], tail / row[main]


def phase_range(passed, nominal):
    """First and last position of the run of passing phases that holds nominal, or None."""
    passed = [bool(value) for value in passed]
    if not 0 <= nominal < len(passed):
        raise BerError(f"nominal position {nominal} lies outside {len(passed)} phases")
    if not passed[nominal]:
        return None
    first = last = nominal
    while first > 0 and passed[first - 1]:
        first -= 1
    while last < len(passed) - 1 and passed[last + 1]:
        last += 1
    return first, last


@dataclasses.dataclass(frozen=True)
class PhaseResult:
    offset: int                 # grid steps from the nominal phase
    phase_ui: float
    lag: int
    taps_q: tuple
    estimate: Estimate
    rejection: Rejection

    def passed(self, target=TARGET, allowance=1.0):
        """Not rejected, and the estimate times allowance at most target."""
        return self.estimate.meets(target / allowance) and not self.rejection.rejected


@dataclasses.dataclass(frozen=True)
class Sweep:
    """Phases of a sweep and the range judged with the allowance, beside the range without it."""
    phases: tuple
    range_ui: float
    first_ui: float | None
    last_ui: float | None
    pre_cursor: tuple           # fractions of h0 at the first and last phase of the range
    tail: tuple
    retrained: bool
    cpu_s: float
    allowance: float = 1.0
    range_without_allowance_ui: float = 0.0
    first_without_allowance_ui: float | None = None
    last_without_allowance_ui: float | None = None


def range_ends(phases, target=TARGET, allowance=1.0):
    """Positions of the first and last phase of the range around the middle phase, or None."""
    return phase_range([phase.passed(target, allowance) for phase in phases], len(phases) // 2)


def sweep(link, nominal, seed, taps_q=None, lag=0, retrain=False, target=TARGET,
          allowance=ALLOWANCE, random_count=RANDOM_SYMBOLS, training_count=TRAINING_SYMBOLS,
          **options):
    """Estimate and rejection at the 32 phases from -16 to +15 steps around grid index nominal.

    Frozen, every phase decodes with the taps and lag of the nominal phase. Retrained, each
    phase trains its own, and a phase without a clear correlation peak is rejected. The range
    counts the passing phases around the nominal one at 1/32 UI each, with the estimate
    multiplied by allowance, and the range without it is kept beside.
    """
    started = time.process_time()
    nominal = int(nominal)
    if not 0 <= nominal < STEPS_PER_UI:
        raise BerError(f"nominal index {nominal} lies outside the grid")
    allowance = float(allowance)
    if not (math.isfinite(allowance) and allowance >= 1):
        raise BerError(f"the allowance must be a finite factor of at least 1, got {allowance}")
    if not retrain:
        if taps_q is None:
            raise BerError("a frozen sweep needs the taps of the nominal phase")
        taps_q = decoder.check_taps_q(taps_q)
        lag = int(lag)

    results = []
    for offset in range(-STEPS_PER_UI // 2, STEPS_PER_UI // 2):
        index = nominal + offset
        trained = True
        if retrain:
            lag, taps_q, alignment = train(link, index, seed, training_count)
            trained = alignment.clear
        found = estimate(link, index, taps_q, lag, seed, **options)
        rejection = dataclasses.replace(reject(link, index, taps_q, lag, seed, random_count),
                                        trained=trained)
        results.append(PhaseResult(offset=offset,
                                   phase_ui=float(link.phase_ui[nominal] + offset / STEPS_PER_UI),
                                   lag=int(lag), taps_q=tuple(int(t) for t in taps_q),
                                   estimate=found, rejection=rejection))

    # range without the allowance, a watch figure
    bare = range_ends(results, target)
    watch = {"allowance": allowance}
    if bare is not None:
        watch.update(range_without_allowance_ui=(bare[1] - bare[0] + 1) / STEPS_PER_UI,
                     first_without_allowance_ui=results[bare[0]].phase_ui,
                     last_without_allowance_ui=results[bare[1]].phase_ui)

    ends = range_ends(results, target, allowance)
    if ends is None:
        return Sweep(phases=tuple(results), range_ui=0.0, first_ui=None, last_ui=None,
                     pre_cursor=(), tail=(), retrained=retrain,
                     cpu_s=time.process_time() - started, **watch)
    fractions = [cursor_fractions(pulse_row(link.pulses, nominal + results[end].offset),
                                  results[end].lag) for end in ends]
    return Sweep(phases=tuple(results), range_ui=(ends[1] - ends[0] + 1) / STEPS_PER_UI,
                 first_ui=results[ends[0]].phase_ui, last_ui=results[ends[1]].phase_ui,
                 pre_cursor=tuple(f[0] for f in fractions), tail=tuple(f[1] for f in fractions),
                 retrained=retrain, cpu_s=time.process_time() - started, **watch)


def both_modes(link, nominal, seed, taps_q, lag=0, **options):
    """Frozen and retrained sweeps of one link, for the difference of their ranges."""
    frozen = sweep(link, nominal, seed, taps_q=taps_q, lag=lag, **options)
    retrained = sweep(link, nominal, seed, retrain=True, **options)
    return frozen, retrained


# ------------------------------------------------------------------------------
# Count against the estimate
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Comparison:
    """Direct count at a scale where the fit lies some decades below its last point."""
    offset: int
    scale: float
    decades: float              # below the rate of the last fitted point
    log10_estimate: float       # the fitted curve at scale
    errors: int
    bits: int
    min_errors: int = COUNT_ERRORS
    cpu_s: float = 0.0

    @property
    def rate(self):
        return self.errors / self.bits

    @property
    def ratio(self):
        """Count over estimate, above 1 where the estimate is low."""
        return self.rate / 10.0 ** self.log10_estimate

    @property
    def enough(self):
        return self.errors >= self.min_errors


def compare(link, index, taps_q, lag, found, seed, decades=COUNT_DECADES,
            predicted_errors=COUNT_PREDICTED, min_errors=COUNT_ERRORS,
            max_symbols=COUNT_SYMBOLS, offset=0):
    """Errors counted at the scale where the estimate's fit lies decades below its last point.

    Noise and jitter are scaled together, as on the ladder. The count runs for as many
    symbols as the fit needs to predict predicted_errors, at most max_symbols, so a low
    estimate shows as a surplus of errors. A count below min_errors is marked as short.
    """
    if found.q_factor is None or len(found.used) < 2:
        raise BerError("a phase without a fitted estimate has nothing to compare")
    decades = float(decades)
    if not (math.isfinite(decades) and decades > 0):
        raise BerError(f"the count must lie a positive number of decades below, got {decades}")
    if min(int(predicted_errors), int(min_errors), int(max_symbols)) < 1:
        raise BerError("the count needs at least one error predicted and one symbol")
    started = time.process_time()
    last = min(found.used, key=lambda point: point.scale)
    scale = found.scale_at(math.log10(last.rate) - decades)
    predicted = found.log10_ber_at(scale)
    symbols = min(math.ceil(int(predicted_errors) / 10.0 ** predicted), int(max_symbols))
    rng = _generator(seed, STREAM_COUNT, index)
    errors, bits = run_random(link, index, taps_q, lag, scale, rng, symbols, sys.maxsize)
    return Comparison(offset=int(offset), scale=float(scale),
                      decades=math.log10(last.rate) - predicted, log10_estimate=predicted,
                      errors=errors, bits=bits, min_errors=int(min_errors),
                      cpu_s=time.process_time() - started)


def compare_range(link, nominal, seed, swept, **options):
    """Counts at the first phase of the judged range, the nominal phase and the last one.

    Without a range only the nominal phase is counted, and a phase without a fit is skipped.
    Returns a mapping of "first", "nominal" and "last" to comparisons.
    """
    phases = {phase.offset: phase for phase in swept.phases}
    if 0 not in phases:
        raise BerError("the sweep holds no nominal phase")
    chosen = {"nominal": 0}
    if swept.first_ui is not None:
        step = 1 / STEPS_PER_UI
        chosen["first"] = round((swept.first_ui - phases[0].phase_ui) / step)
        chosen["last"] = round((swept.last_ui - phases[0].phase_ui) / step)
    comparisons = {}
    for label in ("first", "nominal", "last"):
        if label not in chosen or phases[chosen[label]].estimate.q_factor is None:
            continue
        phase = phases[chosen[label]]
        comparisons[label] = compare(link, int(nominal) + phase.offset, phase.taps_q, phase.lag,
                                     phase.estimate, seed, offset=phase.offset, **options)
    return comparisons


def worst_ratio(comparisons):
    """The comparison whose count stands highest over its estimate."""
    comparisons = list(comparisons)
    if not comparisons:
        raise BerError("no comparison to pick from")
    return max(comparisons, key=lambda comparison: comparison.ratio)


# ------------------------------------------------------------------------------
# Bathtub table
# ------------------------------------------------------------------------------

BATHTUB_COLUMNS = ("corner", "offset", "phase_ui", "log10_ber", "rejected", "allowance",
                   "first_ui", "last_ui", "first_without_allowance_ui",
                   "last_without_allowance_ui")


def write_bathtub(path, swept, corner):
    """Every phase of a sweep with its estimate, and the range's ends on every row."""
    ends = [swept.first_ui, swept.last_ui, swept.first_without_allowance_ui,
            swept.last_without_allowance_ui]
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(BATHTUB_COLUMNS)
        for phase in swept.phases:
            estimate = phase.estimate.log10_ber
            writer.writerow([corner, phase.offset, f"{phase.phase_ui:.6f}",
                             "" if estimate is None else f"{estimate:.4f}",
                             int(phase.rejection.rejected), f"{swept.allowance:g}"]
                            + ["" if end is None else f"{end:.6f}" for end in ends])


@dataclasses.dataclass(frozen=True)
class Bathtub:
    corner: str
    offset: np.ndarray
    phase_ui: np.ndarray
    log10_ber: np.ndarray       # nan where a phase has no fit
    rejected: np.ndarray
    allowance: float
    ends: tuple                 # (first, last) with the allowance, or None
    ends_without_allowance: tuple


def read_bathtub(path):
    """A bathtub table as written by write_bathtub, checked whole."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as fault:
        raise BerError(f"bathtub table {path} cannot be read: {fault}") from None
    if not rows or tuple(rows[0]) != BATHTUB_COLUMNS:
        raise BerError(f"bathtub table {path} lacks the header {','.join(BATHTUB_COLUMNS)}")
    body = rows[1:]
    if len(body) != STEPS_PER_UI or any(len(row) != len(BATHTUB_COLUMNS) for row in body):
        raise BerError(f"bathtub table {path} must hold {STEPS_PER_UI} full rows")

    def number(text, blank_ok=False):
        if text == "" and blank_ok:
            return math.nan
        try:
            value = float(text)
        except ValueError:
            raise BerError(f"bathtub table {path} holds {text!r} where a number belongs") from None
        if not math.isfinite(value):
            raise BerError(f"bathtub table {path} holds a value that is not finite")
        return value

    columns = {name: [row[k] for row in body] for k, name in enumerate(BATHTUB_COLUMNS)}
    for name in ("corner", "allowance") + BATHTUB_COLUMNS[6:]:
        if len(set(columns[name])) != 1:
            raise BerError(f"bathtub table {path} changes {name} between rows")
    if not columns["corner"][0]:
        raise BerError(f"bathtub table {path} names no corner")
    offset = np.array([number(text) for text in columns["offset"]])
    if not np.array_equal(offset, np.arange(-STEPS_PER_UI // 2, STEPS_PER_UI // 2)):
        raise BerError(f"bathtub table {path} must step through offsets -16 to +15")
    phase_ui = np.array([number(text) for text in columns["phase_ui"]])
    if np.abs(np.diff(phase_ui) - 1 / STEPS_PER_UI).max() > 1e-5:
        raise BerError(f"bathtub table {path} phases must rise by 1/{STEPS_PER_UI} UI")
    if set(columns["rejected"]) - {"0", "1"}:
        raise BerError(f"bathtub table {path} marks a rejection other than 0 or 1")
    allowance = number(columns["allowance"][0])
    if allowance < 1:
        raise BerError(f"bathtub table {path} has an allowance below 1")

    def pair(first, last):
        first, last = (number(columns[name][0], blank_ok=True) for name in (first, last))
        if math.isnan(first) != math.isnan(last) or (not math.isnan(first) and last < first):
            raise BerError(f"bathtub table {path} has a garbled range")
        return None if math.isnan(first) else (first, last)

    return Bathtub(corner=columns["corner"][0], offset=offset.astype(int), phase_ui=phase_ui,
                   log10_ber=np.array([number(text, blank_ok=True)
                                       for text in columns["log10_ber"]]),
                   rejected=np.array([text == "1" for text in columns["rejected"]]),
                   allowance=allowance, ends=pair("first_ui", "last_ui"),
                   ends_without_allowance=pair("first_without_allowance_ui",
                                               "last_without_allowance_ui"))
