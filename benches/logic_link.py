# ==============================================================================
# logic_link.py    front-end and far-end model for the logic bench
# ==============================================================================

import collections
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import link, prbs, training, training_trace, trim_line  # noqa: E402

SLICES          = training_trace.SLICES
COMPARATORS     = training_trace.COMPARATORS
WORD_CODES      = 16
TRIM_BITS       = trim_line.COMPARATOR_TRIM_BITS
CTLE_TRIM_BITS  = trim_line.CTLE_TRIM_BITS
PRE_CURSORS     = 1     # pulse samples ahead of the main cursor
TRIM_LARGEST    = training_trace.TRIM_LARGEST
CTLE_LARGEST    = training_trace.CTLE_LARGEST

FAILURE_CODES = {
    "none":                0,
    "comparator_range":    1,
    "comparator_timeout":  2,
    "ctle_range":          3,
    "ctle_timeout":        4,
    "align_no_peak":       5,
    "align_timeout":       6,
    "estimate_timeout":    7,
    "decode_timeout":      8,
}
FAILURE_NAMES = {code: name for name, code in FAILURE_CODES.items()}

STOPS = ("checks", "estimate", "calibration")


class CaseError(ValueError):
    pass

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class Drawn:
    """Offsets drawn at the case seed, and one trim step for every code."""
    lsb_mv: float
    pair_sigma_mv: float
    ctle_sigma_mv: float
    comparator_trim_step_mv: float
    ctle_trim_step_mv: float
    planted_offsets: tuple


@dataclasses.dataclass(frozen=True)
class Measured:
    """Thresholds and CTLE offset measured at a few trim codes each."""
    taps_mv: tuple
    thresholds_mv: dict         # (slice, comparator): ((code, mV), ...) by rising code
    ctle_codes: tuple
    ctle_outputs_mv: tuple
    interpolation_error_mv: float


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    seed: int
    far_end: str
    pulse_mv: tuple
    noise_mv: float
    control_latency_words: int
    front: object               # Drawn or Measured
    outcome: str
    failure: str
    checked_bits: int
    tap_tolerance: int
    closed_eye: bool
    max_cycles: int
    stop: str = "checks"


def _number(table, key, low=None, high=None):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise CaseError(f"{key} must be a number, got {value!r}")
    if (low is not None and value < low) or (high is not None and value > high):
        raise CaseError(f"{key} = {value} lies outside {low} .. {high}")
    return value


def _numbers(values, name, count=None):
    if (not isinstance(values, (list, tuple)) or (count is not None and len(values) != count)
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and np.isfinite(v)
                       for v in values)):
        size = f"{count} " if count is not None else ""
        raise CaseError(f"{name} must hold {size}finite numbers")
    return tuple(float(v) for v in values)


def _code_points(points, name, largest):
    """Points (code, value) by rising code, or CaseError."""
    if not isinstance(points, (list, tuple)) or len(points) < 2:
        raise CaseError(f"{name} needs at least two (code, value) points")
    table = []
    for point in points:
        if not isinstance(point, (list, tuple)) or len(point) != 2:
            raise CaseError(f"{name}: {point!r} is not a (code, value) pair")
        code, value = point
        if (isinstance(code, bool) or not isinstance(code, (int, float)) or not np.isfinite(code)
                or code != int(code) or abs(code) > largest):
            raise CaseError(f"{name}: code {code!r} is not an integer within -{largest} .. {largest}")
        table.append((int(code), _numbers([value], name)[0]))
    table.sort()
    if len({code for code, _ in table}) != len(table):
        raise CaseError(f"{name} repeats a code")
    return tuple(table)


def measured_front(table):
    """Measured front end from its JSON object, or CaseError for a missing or garbled figure."""
    if not isinstance(table, dict):
        raise CaseError("measured must be an object")
    taps = _numbers(table.get("taps_mv"), "taps_mv", COMPARATORS)
    if np.any(np.diff(taps) <= 0):
        raise CaseError("taps_mv must rise from tap 1 to tap 7")

    entries = table.get("thresholds_mv")
    if not isinstance(entries, list):
        raise CaseError("thresholds_mv must be a list of comparators")
    thresholds = {}
    for entry in entries:
        try:
            key = (entry["slice"], entry["comparator"])
            points = entry["points"]
        except (TypeError, KeyError) as problem:
            raise CaseError(f"threshold entry {entry!r} lacks slice, comparator or points") from problem
        if key[0] not in range(SLICES) or key[1] not in range(1, COMPARATORS + 1) or key in thresholds:
            raise CaseError(f"threshold entry {key} names no comparator, or repeats one")
        thresholds[key] = _code_points(points, f"comparator {key}", TRIM_LARGEST)
    if len(thresholds) != SLICES * COMPARATORS:
        raise CaseError(f"thresholds_mv holds {len(thresholds)} comparators, not {SLICES * COMPARATORS}")

    codes = table.get("ctle_codes")
    outputs = table.get("ctle_outputs_mv")
    if not isinstance(codes, list) or not isinstance(outputs, list) or len(codes) != len(outputs):
        raise CaseError("ctle_codes and ctle_outputs_mv must be lists of equal length")
    ctle = _code_points(list(zip(codes, outputs)), "CTLE offset", CTLE_LARGEST)
    return Measured(
        taps_mv=taps,
        thresholds_mv=thresholds,
        ctle_codes=tuple(code for code, _ in ctle),
        ctle_outputs_mv=tuple(value for _, value in ctle),
        interpolation_error_mv=_number(table, "interpolation_error_mv", 0, 10))


def drawn_front(table):
    planted = []
    for entry in table.get("planted_offsets", []):
        try:
            slice_index, comparator, offset = entry["slice"], entry["comparator"], entry["offset_mv"]
        except (TypeError, KeyError) as problem:
            raise CaseError(f"planted offset {entry!r} lacks slice, comparator or offset_mv") from problem
        if slice_index not in range(SLICES) or comparator not in range(1, COMPARATORS + 1):
            raise CaseError(f"planted offset {entry!r} names no comparator")
        planted.append((int(slice_index), int(comparator), float(offset)))
    return Drawn(
        lsb_mv=_number(table, "lsb_mv", 1, 100),
        pair_sigma_mv=_number(table, "pair_sigma_mv", 0, 50),
        ctle_sigma_mv=_number(table, "ctle_sigma_mv", 0, 50),
        comparator_trim_step_mv=_number(table, "comparator_trim_step_mv", 0.1, 10),
        ctle_trim_step_mv=_number(table, "ctle_trim_step_mv", 0.1, 10),
        planted_offsets=tuple(planted))


def load_case(path):
    """Case from its JSON file, or CaseError for a missing or garbled figure."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise CaseError(f"{path}: {problem}") from problem
    if not isinstance(table, dict):
        raise CaseError(f"{path}: a case is a JSON object")
    sources = table.get("sources", {})
    expect = table.get("expect")
    if not isinstance(expect, dict):
        raise CaseError(f"{path}: expect must be an object")

    pulse = _numbers(table.get("pulse_mv"), "pulse_mv")
    if len(pulse) < PRE_CURSORS + 1 or int(np.argmax(pulse)) != PRE_CURSORS:
        raise CaseError("pulse_mv must start with one pre-cursor and peak at the main cursor")

    far_end = table.get("far_end")
    if far_end not in ("prbs7", "random", "idle"):
        raise CaseError(f"far_end must be prbs7, random or idle, got {far_end!r}")
    outcome = expect.get("outcome")
    if outcome not in ("done", "failed"):
        raise CaseError(f"expected outcome must be done or failed, got {outcome!r}")
    failure = expect.get("failure", "none")
    if failure not in FAILURE_CODES or (outcome == "failed") == (failure == "none"):
        raise CaseError(f"failure {failure!r} does not fit outcome {outcome}")
    stop = table.get("stop", "checks")
    if stop not in STOPS:
        raise CaseError(f"stop must be one of {', '.join(STOPS)}, got {stop!r}")

    if "measured" in table:
        front = measured_front(table["measured"])
        figures = ("measured", "noise_mv", "pulse_mv", "seed")
    else:
        front = drawn_front(table)
        figures = ("lsb_mv", "pair_sigma_mv", "ctle_sigma_mv", "comparator_trim_step_mv",
                   "ctle_trim_step_mv", "noise_mv", "pulse_mv", "seed")
    unsourced = [key for key in figures if not str(sources.get(key, "")).strip()]
    if unsourced:
        raise CaseError(f"figures without a source: {', '.join(unsourced)}")

    return Case(
        name=str(table.get("name", Path(path).stem)),
        seed=int(_number(table, "seed", 0)),
        far_end=far_end,
        pulse_mv=pulse,
        noise_mv=_number(table, "noise_mv", 0, 20),
        control_latency_words=int(_number(table, "control_latency_words", 0, 8)),
        front=front,
        outcome=outcome,
        failure=failure,
        checked_bits=int(_number(expect, "checked_bits", 0)),
        tap_tolerance=int(_number(expect, "tap_tolerance", 0, 16)),
        closed_eye=bool(expect.get("closed_eye", False)),
        max_cycles=int(_number(table, "max_cycles", 1000, 1_000_000)),
        stop=stop,
    )

# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------


def sign_magnitude(code, bits):
    """Signed step count of a sign-magnitude trim code, sign in the top bit."""
    code = int(code)
    if not 0 <= code < (1 << bits):
        raise ValueError(f"trim code {code} does not fit {bits} bits")
    magnitude = code & ((1 << (bits - 1)) - 1)
    return magnitude if code >> (bits - 1) else -magnitude


def comparator_trim_mv(code, step_mv):
    """Threshold shift of a comparator trim, trim_5 = 1 raising it."""
    return sign_magnitude(code, TRIM_BITS) * step_mv


def ctle_trim_mv(code, step_mv):
    """Held-value shift of a CTLE trim, trim_4 = 1 raising it."""
    return sign_magnitude(code, CTLE_TRIM_BITS) * step_mv


def unpack_trims(value):
    """Trim codes [slice][comparator - 1] from the 168-bit trim bus."""
    value = int(value)
    if not 0 <= value < (1 << (SLICES * COMPARATORS * TRIM_BITS)):
        raise ValueError("trim bus value does not fit 168 bits")
    mask = (1 << TRIM_BITS) - 1
    return np.array([[(value >> ((s * COMPARATORS + k) * TRIM_BITS)) & mask
                      for k in range(COMPARATORS)] for s in range(SLICES)], dtype=np.int64)


def signed_trims(value):
    """Signed step counts [slice][comparator - 1] of the trim bus."""
    trims = unpack_trims(value)
    magnitude = trims & 0x1F
    return np.where(trims >> 5, magnitude, -magnitude)


def pack_codes(codes):
    """Word of 3-bit codes, the oldest in bits [2:0]."""
    word = 0
    for index, code in enumerate(codes):
        code = int(code)
        if not 0 <= code <= 7:
            raise ValueError(f"code {code} is not 0 .. 7")
        word |= code << (3 * index)
    return word


def unpack_codes(word, count):
    return np.array([(int(word) >> (3 * index)) & 7 for index in range(count)], dtype=np.int64)

# ------------------------------------------------------------------------------
# Front ends
# ------------------------------------------------------------------------------


def interpolate(points, codes):
    """Value at each code, piecewise linear between points and straight beyond the end ones."""
    known = np.array([code for code, _ in points], dtype=float)
    values = np.array([value for _, value in points], dtype=float)
    if known.size < 2 or np.any(np.diff(known) <= 0) or not np.all(np.isfinite(values)):
        raise ValueError("interpolation needs two or more finite points by rising code")
    codes = np.asarray(codes, dtype=float)
    low = values[0] + (codes - known[0]) * (values[1] - values[0]) / (known[1] - known[0])
    high = values[-1] + (codes - known[-1]) * (values[-1] - values[-2]) / (known[-1] - known[-2])
    return np.where(codes < known[0], low, np.where(codes > known[-1], high, np.interp(codes, known, values)))


def local_step(points, code, largest):
    """Larger threshold change of one code up or down from code, within the trim range."""
    code = int(code)
    neighbours = [c for c in (code - 1, code + 1) if -largest <= c <= largest]
    here = float(interpolate(points, code))
    return max(abs(float(interpolate(points, c)) - here) for c in neighbours)


class DrawnFront:
    """Each comparator's offset is the sum of two input-pair offsets, with one trim step."""

    def __init__(self, front, draw):
        self.front = front
        pairs = draw.normal(0.0, front.pair_sigma_mv, size=(SLICES, COMPARATORS, 2))
        self.offsets_mv = pairs.sum(axis=2)
        for slice_index, comparator, offset in front.planted_offsets:
            self.offsets_mv[slice_index, comparator - 1] = offset
        self.ctle_offset_mv = float(draw.normal(0.0, front.ctle_sigma_mv))

    def nominal_thresholds_mv(self):
        return (np.arange(1, COMPARATORS + 1) - 4) * self.front.lsb_mv

    def thresholds_mv(self, steps):
        return (self.nominal_thresholds_mv()[None, :] + self.offsets_mv
                + np.asarray(steps) * self.front.comparator_trim_step_mv)

    def ctle_mv(self, step):
        return self.ctle_offset_mv + step * self.front.ctle_trim_step_mv

    def residual_limits_mv(self, steps):
        return np.full((SLICES, COMPARATORS), 2 * self.front.comparator_trim_step_mv)

    def ctle_limit_mv(self, step):
        return 2 * self.front.ctle_trim_step_mv


class MeasuredFront:
    """Thresholds and CTLE offset interpolated between the measured trim codes.

    A trimmed threshold must land within the larger trim step beside its code
    plus the table's own interpolation error.
    """

    def __init__(self, front):
        self.front = front
        self.points = [[front.thresholds_mv[(s, k)] for k in range(1, COMPARATORS + 1)]
                       for s in range(SLICES)]
        self.ctle_points = tuple(zip(front.ctle_codes, front.ctle_outputs_mv))
        self.offsets_mv = self.thresholds_mv(np.zeros((SLICES, COMPARATORS))) - self.nominal_thresholds_mv()
        self.ctle_offset_mv = self.ctle_mv(0)

    def nominal_thresholds_mv(self):
        return np.array(self.front.taps_mv)

    def thresholds_mv(self, steps):
        steps = np.asarray(steps)
        return np.array([[float(interpolate(self.points[s][k], steps[s, k])) for k in range(COMPARATORS)]
                         for s in range(SLICES)])

    def ctle_mv(self, step):
        return float(interpolate(self.ctle_points, step))

    def residual_limits_mv(self, steps):
        steps = np.asarray(steps)
        return np.array([[local_step(self.points[s][k], steps[s, k], TRIM_LARGEST)
                          for k in range(COMPARATORS)] for s in range(SLICES)]
                        ) + self.front.interpolation_error_mv

    def ctle_limit_mv(self, step):
        return local_step(self.ctle_points, step, CTLE_LARGEST) + self.front.interpolation_error_mv

# ------------------------------------------------------------------------------
# Front end and far end
# ------------------------------------------------------------------------------


@dataclasses.dataclass
class Controls:
    cal_en: int = 0
    cal_sel: int = 0
    comparator_trim: int = 0
    ctle_trim: int = 0
    idle_request: int = 1


class Link:
    """Comparator thresholds with offset and trim, CTLE offset and trim, and the far end.

    The noise is drawn per held value, so it is common to the seven comparators
    of a slice. Controls reach the codes control_latency_words words after they
    are read.
    """

    def __init__(self, case):
        self.case = case
        draw = np.random.default_rng(case.seed)
        if isinstance(case.front, Measured):
            self.front = MeasuredFront(case.front)
        else:
            self.front = DrawnFront(case.front, draw)
        self.offsets_mv = self.front.offsets_mv
        self.ctle_offset_mv = self.front.ctle_offset_mv
        self.noise = np.random.default_rng(case.seed + 1)
        self.data = np.random.default_rng(case.seed + 2)
        self.pulse = np.array(case.pulse_mv)
        self.pattern = prbs.pattern()
        self.pending = collections.deque([Controls()] * case.control_latency_words)
        self.history = np.zeros(0)
        self.sent = 0           # symbols sent since the far end last left idle
        self.data_words = 0
        self.cached_trim = None
        self.cached_rows = None
        self.cached_ctle = (None, 0.0)

    def nominal_thresholds_mv(self):
        return self.front.nominal_thresholds_mv()

    def thresholds_mv(self, comparator_trim):
        return self.front.thresholds_mv(signed_trims(comparator_trim))

    def residual_offsets_mv(self, comparator_trim):
        return self.thresholds_mv(comparator_trim) - self.nominal_thresholds_mv()[None, :]

    def residual_limits_mv(self, comparator_trim):
        return self.front.residual_limits_mv(signed_trims(comparator_trim))

    def residual_ctle_mv(self, ctle_trim):
        return self.front.ctle_mv(sign_magnitude(ctle_trim, CTLE_TRIM_BITS))

    def ctle_limit_mv(self, ctle_trim):
        return self.front.ctle_limit_mv(sign_magnitude(ctle_trim, CTLE_TRIM_BITS))

    def ctle_target_mv(self, comparator_trim):
        """Idle held value at which the zero-threshold comparators read high half the time."""
        return balance_point(self.thresholds_mv(comparator_trim)[:, 3], self.case.noise_mv)

    def line_mv(self, idle):
        """Held values of one word from the far end, and the symbols they carry."""
        if idle or self.case.far_end == "idle":
            self.history = np.zeros(0)
            self.sent = 0
            return np.zeros(WORD_CODES), None
        if self.case.far_end == "random":
            bits = self.data.integers(0, 2, WORD_CODES).astype(np.uint8)
        else:
            start = self.sent % prbs.PERIOD
            bits = np.resize(np.roll(self.pattern, -start), WORD_CODES)
        symbols = 2.0 * bits - 1.0
        window = np.concatenate([self.history, symbols])
        values = link.levels(self.pulse, window)[self.history.size:]
        self.history = window[-(self.pulse.size - 1):] if self.pulse.size > 1 else np.zeros(0)
        self.sent += WORD_CODES
        return values, bits

    def word(self, controls):
        """Codes of the next 16-code word, oldest first, and the bits sent in it."""
        self.pending.append(controls)
        applied = self.pending.popleft()
        values, bits = self.line_mv(applied.idle_request)
        if applied.cal_en:
            tap = applied.cal_sel if applied.cal_sel in range(1, COMPARATORS + 1) else 4
            held = np.full(WORD_CODES, self.nominal_thresholds_mv()[tap - 1])
        else:
            if applied.ctle_trim != self.cached_ctle[0]:
                self.cached_ctle = (applied.ctle_trim, self.residual_ctle_mv(applied.ctle_trim))
            held = values + self.cached_ctle[1]
        held = held + self.noise.normal(0.0, self.case.noise_mv, WORD_CODES)
        if applied.comparator_trim != self.cached_trim:
            self.cached_trim = applied.comparator_trim
            self.cached_rows = self.thresholds_mv(applied.comparator_trim)[np.arange(WORD_CODES) % SLICES]

        # An untrimmed slice may hold crossed thresholds, which the encoder still counts one by one.
        codes = (held[:, None] > self.cached_rows).sum(axis=1)
        if bits is not None:
            self.data_words += 1
        return codes, bits


def balance_point(thresholds, noise):
    """Level at which a set of comparators with Gaussian noise reads high half the time.

    Without noise, the middle of the two central thresholds.
    """
    thresholds = np.sort(np.asarray(thresholds, dtype=float))
    if thresholds.size == 0 or not np.all(np.isfinite(thresholds)) or not noise >= 0:
        raise ValueError("balance point needs finite thresholds and a noise of zero or more")
    if noise == 0:
        return float(np.median(thresholds))
    low, high = thresholds[0], thresholds[-1]
    for _ in range(60):
        middle = (low + high) / 2
        share = np.mean([0.5 * math.erfc((t - middle) / (noise * math.sqrt(2))) for t in thresholds])
        low, high = (middle, high) if share < 0.5 else (low, middle)
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------


def _check_bits(bits, least):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < least:
        raise ValueError(f"at least {least} bits are needed, got {bits.size}")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.uint8)


def prbs_errors(bits):
    """Errors of a decoded stream against PRBS7 at its best phase, and the bits checked.

    The phase is taken from the first period, so a stream that is not PRBS7
    shows about half its bits in error.
    """
    bits = _check_bits(bits, prbs.PERIOD)
    pattern = prbs.pattern()
    first = bits[:prbs.PERIOD]
    phase = int(np.argmax([np.count_nonzero(first == np.roll(pattern, -shift))
                           for shift in range(prbs.PERIOD)]))
    expected = np.resize(np.roll(pattern, -phase), bits.size)
    return int(np.count_nonzero(bits != expected)), int(bits.size)


def raw_sign_error_rate(codes, bits):
    """Share of codes whose sign decision (code >= 4) differs from the bit on their main cursor.

    codes[k] carries the main cursor of bits[k - 1], as link.levels places it.
    """
    codes = np.asarray(codes)
    bits = _check_bits(bits, 2)
    if codes.shape != bits.shape:
        raise ValueError("codes and bits must match")
    decisions = (codes[1:] >= 4).astype(np.uint8)
    return float(np.mean(decisions != bits[:-1]))


def least_squares_taps(codes, bits):
    """Fixed-point least-squares taps of codes against the bits sent, main cursor one code late."""
    codes = np.asarray(codes)
    bits = _check_bits(bits, prbs.PERIOD + 1)
    if codes.shape != bits.shape:
        raise ValueError("codes and bits must match")
    pattern = prbs.pattern()
    first = bits[:prbs.PERIOD]
    matches = [int(np.array_equal(first, np.roll(pattern, -shift))) for shift in range(prbs.PERIOD)]
    if sum(matches) != 1:
        raise ValueError("the bits sent are not a PRBS7 stream")
    phase = matches.index(1)
    # code k carries pattern index phase + k - 1 on its main cursor
    lag = (1 - phase) % prbs.PERIOD
    return training.least_squares(codes, lag)[1]


def taps_from_word(word):
    word = int(word)
    return np.array([((word >> (8 * index)) & 0xFF) - (((word >> (8 * index)) & 0x80) << 1)
                     for index in range(4)], dtype=np.int64)
