# ==============================================================================
# threshold_search.py    threshold searches in one paused transient
# ==============================================================================

import dataclasses
import math
from collections import deque

import numpy as np

from model.operating_point import (FIRST_RISE, MAX_STEP, PERIOD, STEP, output_vectors, stop_time,
                                   threshold_deck, trim_net)
from model.shared_spice import shared_session
from model.spice import SpiceError
from model.trim_line import COMPARATORS, COMPARATOR_TRIM_BITS, EVERY, LARGEST_TRIM, SLICES, null_code, trim_bits

# ------------------------------------------------------------------------------
# Search settings
# ------------------------------------------------------------------------------
START_DISCARD      = 1             # conversions of a session before the first search
TRIM_SETTLE        = 1             # conversions after a comparator's trim change

SEARCH_LIMIT       = 0.25          # furthest level from the start of a search
SEARCH_CONVERSIONS = 24            # most conversions one search may take

# Resolution of each kind of search. The code-0 threshold gives the raw offset and
# one end of the trim line, the further codes give the line where the trim lands,
# and the trimmed thresholds are read as a bracket checked against the table. A
# trimmed offset is taken at the bracket edge farther from its tap, so a 1 mV
# bracket can overstate it by 1 mV against the 10 mV limit and never understate it.
RAW_RESOLUTION     = 2e-3
LINE_RESOLUTION    = 1e-3
TRIMMED_RESOLUTION = 1e-3
FURTHER_CODES      = 4             # most codes measured beside code 0
SHAPE_GAIN         = 0.7           # trim scale of an outer comparator less 1, against comparator 4
NULL_MARGIN        = 0.25          # a null this near a measured code needs no neighbour

# Spreads that hold the fitted predictions near their priors while few thresholds are known
RAW_SPREAD         = 5e-3          # systematic offset of a position
GAIN_SPREAD        = 0.5           # threshold per volt of delvtrand, and its change with the tap
WEIGHT_SPREAD      = 0.3           # share of each magnitude bit's nominal weight
SCALE_SPREAD       = 0.5           # share of a position's shape in its trim scale
LINE_FIT_TURNS     = 3             # turns between the bit weights and the position scales

NOMINAL_TRIM_STEP    = 2.3e-3      # comparator 4, per LSB near code 0 at tt


# ------------------------------------------------------------------------------
# Decisions and the threshold search
# ------------------------------------------------------------------------------

def decision(q, qb, vdd):
    """1 when the comparator reads high; a pair of outputs that is not one high and one low fails."""
    if vdd <= 0 or not np.isfinite(q) or not np.isfinite(qb):
        raise SpiceError(f"comparator outputs unreadable (q {q}, qb {qb})")
    if q > 0.75 * vdd and qb < 0.25 * vdd:
        return 1
    if q < 0.25 * vdd and qb > 0.75 * vdd:
        return 0
    raise SpiceError(f"comparator output unresolved (q {q:.3f} V, qb {qb:.3f} V)")


def threshold_from_decisions(levels, decisions):
    """Threshold and its bracket width from levels and the decisions taken at them.

    The threshold lies between the highest level read low and the lowest level read high.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size == 0:
        raise SpiceError("levels and decisions missing or of unequal length")
    if not np.all(np.isfinite(levels)):
        raise SpiceError("a search level is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise SpiceError("a decision is neither 0 nor 1")
    low = levels[decisions == 0]
    high = levels[decisions == 1]
    if low.size == 0 or high.size == 0:
        raise SpiceError("the threshold was never bracketed")
    if low.max() >= high.min():
        raise SpiceError(f"decisions are not monotonic: low at {low.max():.6g} V, high at {high.min():.6g} V")
    return (low.max() + high.min()) / 2, high.min() - low.max()


class ThresholdSearch:
    """Bracket and bisect one comparator's threshold, one conversion a step.

    The first level is start. While every decision falls on one side the level moves away
    from start by step, 2 step, 4 step and so on. Once bracketed, the bracket is halved until
    it is at most resolution wide.
    """

    def __init__(self, start, step, resolution, limit=SEARCH_LIMIT, conversions=SEARCH_CONVERSIONS):
        if not (np.isfinite(start) and step > 0 and resolution > 0 and limit > 0 and conversions > 0):
            raise ValueError("a search needs a finite start and positive step, resolution and limits")
        self.start = float(start)
        self.step = float(step)
        self.resolution = float(resolution)
        self.limit = float(limit)
        self.conversions = int(conversions)
        self.levels = []
        self.decisions = []
        self.low = None
        self.high = None
        self._next = self.start

    @property
    def done(self):
        # bracket widths are binary fractions of step, so a rounding error must not cost a step
        return (self.low is not None and self.high is not None
                and self.high - self.low <= self.resolution * (1 + 1e-9))

    @property
    def threshold(self):
        return threshold_from_decisions(self.levels, self.decisions)[0]

    def next_level(self):
        if self.done:
            raise RuntimeError("search already finished")
        return self._next

    def update(self, level, decided):
        if decided not in (0, 1):
            raise SpiceError(f"decision {decided!r} is neither 0 nor 1")
        self.levels.append(float(level))
        self.decisions.append(int(decided))
        if decided:
            self.high = level if self.high is None else min(self.high, level)
        else:
            self.low = level if self.low is None else max(self.low, level)
        if self.low is not None and self.high is not None and self.low >= self.high:
            raise SpiceError(f"decisions are not monotonic: low at {self.low:.6g} V, high at {self.high:.6g} V")
        if self.done:
            return
        if len(self.levels) >= self.conversions:
            raise SpiceError(f"search from {self.start:.6g} V unfinished after {self.conversions} conversions")
        if self.low is not None and self.high is not None:
            self._next = (self.low + self.high) / 2
            return
        reach = self.step * 2 ** (len(self.levels) - 1)
        self._next = self.high - reach if self.low is None else self.low + reach
        if abs(self._next - self.start) > self.limit:
            raise SpiceError(f"no threshold within {self.limit:.3g} V of {self.start:.6g} V")


# ------------------------------------------------------------------------------
# Session: every search of a plan in one paused transient
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Search:
    slice: int
    comparator: int      # 1 to 7
    code: int            # the comparator's trim code during the search
    search: ThresholdSearch
    error: str = ""      # why the search ended without a threshold

    @property
    def ended(self):
        return bool(self.error) or self.search.done

    def history(self):
        steps = " ".join(f"{1e3 * level:.3f}:{decided}"
                         for level, decided in zip(self.search.levels, self.search.decisions))
        result = self.error or f"threshold {1e3 * self.search.threshold:.3f} mV"
        return f"slice {self.slice} comparator {self.comparator} code {self.code}: {result} ({steps})"


class SlicePlan:
    """Searches queued by slice. A failed search goes once more to the end of its queue,
    because a decision can flip near the threshold when the kick pattern changes."""

    def retry(self, finished, item):
        key = (finished.slice, finished.comparator, finished.code)
        if key in self.retried:
            return False
        self.retried.add(key)
        self.queues[finished.slice].append(item)
        return True


# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------

def ridge(rows, values, weights, prior, spread):
    """Least-squares fit of values against rows, each weighted, drawn toward prior by the
    given spread of each coefficient; with no rows it returns the prior."""
    prior = np.asarray(prior, dtype=float)
    spread = np.asarray(spread, dtype=float)
    if prior.ndim != 1 or prior.shape != spread.shape or not np.all(spread > 0):
        raise ValueError("a fit needs one prior and one positive spread per coefficient")
    rows = np.asarray(rows, dtype=float).reshape(-1, prior.size)
    values = np.asarray(values, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if values.shape != (rows.shape[0],) or weights.shape != values.shape:
        raise ValueError("rows, values and weights of a fit differ in length")
    if not (np.all(np.isfinite(rows)) and np.all(np.isfinite(values)) and np.all(weights > 0)):
        raise ValueError("a fit row or value is not finite")
    normal = (rows.T * weights ** 2) @ rows + np.diag(spread ** -2.0)
    right = (rows.T * weights ** 2) @ values + prior / spread ** 2
    return np.linalg.solve(normal, right)


def magnitude_bits(code):
    """Signed magnitude bits of a trim code, LSB first (sign times each bit)."""
    bits = trim_bits(code, COMPARATOR_TRIM_BITS)[:-1]
    return np.sign(code) * np.array(bits, dtype=float)


class CharacterisationPlan(SlicePlan):
    """Every comparator at code 0, then at further codes near the one that nulls its offset.

    Further codes are added until both codes beside the null are measured, because the
    trim line has steps of up to twice its mean at the carries of the magnitude bits, and
    a code interpolated across them was 2 mV off. Once a slice's code-0 searches have
    ended, a comparator's trim moves to its next code as soon as its last search ends, so
    that it has settled by the time the slice comes back to it.

    Every search starts from a bracket of one resolution beside a predicted threshold and
    widens only when that bracket misses. The code-0 threshold is predicted from the tap,
    the stated delvtrand of the comparator's two pairs and the systematic offset of its
    position, and a further code from the trim weight of each magnitude bit, both fitted
    to the thresholds this plan has already found. Each slice starts at its own comparator,
    so that every position is seen early.
    """

    def __init__(self, taps, lane=None, comparators=tuple(range(1, COMPARATORS + 1)), further=FURTHER_CODES,
                 nominal_step=NOMINAL_TRIM_STEP):
        self.taps = np.asarray(taps, dtype=float)
        if self.taps.shape != (COMPARATORS,) or not np.all(np.isfinite(self.taps)):
            raise ValueError("a plan needs seven finite ladder thresholds")
        self.signal = np.zeros((SLICES, COMPARATORS)) if lane is None else np.asarray(lane.signal, dtype=float)
        self.reference = (np.zeros((SLICES, COMPARATORS)) if lane is None
                          else np.asarray(lane.reference, dtype=float))
        for values in (self.signal, self.reference):
            if values.shape != (SLICES, COMPARATORS) or not np.all(np.isfinite(values)):
                raise ValueError("a plan needs a finite delvtrand for each pair of the four slices")
        self.comparators = tuple(comparators)
        self.further = further
        self.nominal_step = nominal_step
        self.trims = {key: 0 for key in EVERY}
        self.held = {}
        self.known = {}
        self.failed = []
        self.retried = set()
        # inner comparators first, whose trim scale the shape gets nearest
        inward = sorted(self.comparators, key=lambda comparator: (abs(comparator - 4), comparator))
        self.queues = []
        for index in range(SLICES):
            turn = (2 * index) % len(inward)
            order = inward[turn:] + inward[:turn]
            self.queues.append(deque((comparator, 0) for comparator in order))

    def shape(self, comparator):
        # The pairs of an outer comparator sit unbalanced by its tap at the threshold, and
        # their lower gm makes its trim step larger, by 1.6 to 1.9 times at tt.
        return 1 + SHAPE_GAIN * (self.taps[comparator - 1] / np.max(np.abs(self.taps))) ** 2

    def step(self, comparator):
        """Expected trim step of a comparator: the median of the steps measured so far, each
        scaled by shape, or the nominal step before any."""
        scales = []
        for (_, other), points in self.known.items():
            if 0 in points and len(points) > 1:
                code = min((code for code in points if code), key=abs)
                scales.append((points[code] - points[0]) / code / self.shape(other))
        scale = float(np.median(scales)) if scales else self.nominal_step
        return scale * self.shape(comparator)

    # code-0 thresholds
    def raw_terms(self, index, comparator):
        """Fit row of a code-0 threshold less its tap: the position's own offset, then each
        pair's delvtrand alone and times the tap's share of the largest tap."""
        share = self.taps[comparator - 1] / np.max(np.abs(self.taps))
        signal = self.signal[index, comparator - 1]
        reference = self.reference[index, comparator - 1]
        row = np.zeros(COMPARATORS + 4)
        row[comparator - 1] = 1.0
        row[COMPARATORS:] = signal, signal * share, reference, reference * share
        return row

    def raw_fit(self):
        rows, values = [], []
        for (index, comparator), points in self.known.items():
            if 0 in points:
                rows.append(self.raw_terms(index, comparator))
                values.append(points[0] - self.taps[comparator - 1])
        # Both pairs' positive devices sit on the same integration node, so a higher
        # delvtrand on either of them lowers the threshold by about as much.
        prior = [0.0] * COMPARATORS + [-1.0, 0.0, -1.0, 0.0]
        spread = [RAW_SPREAD] * COMPARATORS + [GAIN_SPREAD] * 4
        return ridge(rows, values, np.full(len(values), 1 / RAW_RESOLUTION), prior, spread)

    def predicted_raw(self, index, comparator):
        return float(self.taps[comparator - 1] + self.raw_terms(index, comparator) @ self.raw_fit())

    # trim lines
    def line_fit(self):
        """Threshold change of each magnitude bit for a comparator of scale 1, and the scale
        of each position (its shape to start with), fitted in turn to the measured lines."""
        changes = []
        for (_, comparator), points in self.known.items():
            if 0 in points:
                changes += [(comparator, magnitude_bits(code), value - points[0])
                            for code, value in points.items() if code]
        unit = self.step(4) / self.shape(4)
        prior = unit * 2.0 ** np.arange(COMPARATOR_TRIM_BITS - 1)
        scales = {comparator: self.shape(comparator) for comparator in range(1, COMPARATORS + 1)}
        weights = prior
        for _ in range(LINE_FIT_TURNS):
            rows = [scales[comparator] * bits for comparator, bits, _ in changes]
            values = [change for _, _, change in changes]
            weights = ridge(rows, values, np.full(len(values), 1 / LINE_RESOLUTION), prior,
                            WEIGHT_SPREAD * np.abs(prior))
            for comparator in {comparator for comparator, _, _ in changes}:
                mine = [(bits @ weights, change) for other, bits, change in changes if other == comparator]
                rows, values = zip(*mine)
                shape = self.shape(comparator)
                scales[comparator] = float(ridge(rows, values, np.full(len(values), 1 / LINE_RESOLUTION),
                                                 [shape], [SCALE_SPREAD * shape])[0])
        return weights, scales

    def predicted_line(self, index, comparator, code, fit=None):
        """Threshold at a code from the comparator's own measured codes and the line fit.

        The nearest measured code is the base. Beyond code 0 the comparator's own scale
        comes from its base, weighed against the 2 mV that its code-0 threshold may be off.
        """
        points = self.known.get((index, comparator), {})
        if 0 not in points:
            raise SpiceError(f"slice {index} comparator {comparator} has no code-0 threshold")
        weights, scales = self.line_fit() if fit is None else fit
        scale = scales[comparator]
        base = min(points, key=lambda known: (abs(known - code), abs(known)))
        model = scale * (magnitude_bits(code) @ weights)
        if base == 0:
            return float(points[0] + model)
        below = scale * (magnitude_bits(base) @ weights)
        change = points[base] - points[0]
        trust = min(1.0, abs(change) / (4 * RAW_RESOLUTION)) if below * change > 0 else 0.0
        own = 1 + trust * (float(np.clip(change / below, 0.5, 2.0)) - 1) if below else 1.0
        return float(points[base] + own * (model - below))

    def first_code(self, index, comparator):
        """Code whose predicted threshold lies nearest the tap, never code 0."""
        tap = self.taps[comparator - 1]
        fit = self.line_fit()
        codes = [code for code in range(-LARGEST_TRIM, LARGEST_TRIM + 1) if code]
        return min(codes, key=lambda code: (abs(self.predicted_line(index, comparator, code, fit) - tap),
                                            abs(code)))

    def next_search(self, index):
        queue = self.queues[index]
        if not queue:
            return None
        # a retried code-0 search goes ahead of the further codes that wait for it
        item = next((item for item in queue if item[1] == 0), queue[0])
        queue.remove(item)
        comparator, code = item
        if self.trims[(index, comparator)] != code:
            raise RuntimeError(f"slice {index} comparator {comparator} is not at code {code} for its search")
        start, step, resolution = self.search_settings(index, comparator, code)
        return Search(index, comparator, code, ThresholdSearch(start, step, resolution))

    def search_settings(self, index, comparator, code):
        # The first level is the prediction itself and the second one resolution beyond it,
        # so a prediction up to one resolution off still ends in two conversions.
        points = self.known.get((index, comparator), {})
        if not points:
            return self.predicted_raw(index, comparator), RAW_RESOLUTION, RAW_RESOLUTION
        return self.predicted_line(index, comparator, code), LINE_RESOLUTION, LINE_RESOLUTION

    def record(self, finished):
        key = (finished.slice, finished.comparator)
        if finished.error:
            if not self.retry(finished, (finished.comparator, finished.code)):
                self.failed.append(finished)
        else:
            self.known.setdefault(key, {})[finished.code] = finished.search.threshold
            code = self.next_code(*key)
            if code is not None:
                self.held[key] = code
                self.queues[finished.slice].append((finished.comparator, code))

        # A neighbour's trim moves a threshold by up to 3 mV, so every code-0 search of a
        # slice runs with the whole slice at code 0, and the further codes wait for them.
        if not any(queued == 0 for _, queued in self.queues[finished.slice]):
            for held in [held for held in self.held if held[0] == finished.slice]:
                self.trims[held] = self.held.pop(held)

    def next_code(self, index, comparator):
        points = self.known[(index, comparator)]
        tap = self.taps[comparator - 1]
        if len(points) - 1 >= self.further:
            return None
        if len(points) == 1:
            return self.first_code(index, comparator)
        # done once both codes beside the null are measured, or one lies on it
        target = null_code(list(points.items()), tap)
        below = [code for code in points if code <= target]
        above = [code for code in points if code >= target]
        if below and above and min(above) - max(below) <= 1:
            return None
        if min(abs(code - target) for code in points) <= NULL_MARGIN:
            return None
        nearest = int(np.clip(math.floor(target), -LARGEST_TRIM, LARGEST_TRIM))
        candidates = {nearest, min(nearest + 1, LARGEST_TRIM)}
        missing = sorted((code for code in candidates if code not in points),
                         key=lambda code: (abs(code - target), code))
        return missing[0] if missing else None

    def thresholds(self):
        return {key: sorted(points.items()) for key, points in sorted(self.known.items())}

    def conversions_bound(self):
        return START_DISCARD + 8 + (1 + self.further) * len(self.comparators) * SEARCH_CONVERSIONS


class TrimmedPlan(SlicePlan):
    """Each comparator at its given code, starting from a bracket of one resolution around the
    threshold that the table predicts there."""

    def __init__(self, codes, predicted, resolution=TRIMMED_RESOLUTION):
        missing = [key for key in EVERY if key not in codes or key not in predicted]
        if missing:
            raise ValueError(f"no code or predicted threshold for {missing}")
        self.trims = {key: int(codes[key]) for key in EVERY}
        for code in self.trims.values():
            trim_bits(code, COMPARATOR_TRIM_BITS)
        self.predicted = {key: float(predicted[key]) for key in EVERY}
        self.resolution = resolution
        self.found = {}
        self.failed = []
        self.retried = set()
        self.queues = [deque(range(1, COMPARATORS + 1)) for _ in range(SLICES)]

    def next_search(self, index):
        if not self.queues[index]:
            return None
        comparator = self.queues[index].popleft()
        key = (index, comparator)
        search = ThresholdSearch(self.predicted[key] - self.resolution / 2, self.resolution, self.resolution)
        return Search(index, comparator, self.trims[key], search)

    def record(self, finished):
        if finished.error:
            if self.retry(finished, finished.comparator):
                return
            self.failed.append(finished)
            return
        self.found[(finished.slice, finished.comparator)] = (finished.search.low, finished.search.high)

    def conversions_bound(self):
        return START_DISCARD + TRIM_SETTLE + 8 + COMPARATORS * SEARCH_CONVERSIONS


def run_plan(setting, lane, common_mode, plan, state, name):
    """Run every search of a plan in one transient; returns the conversions simulated."""
    vdd = setting["vdd"]
    levels = [0.0] * SLICES
    stop = FIRST_RISE + (plan.conversions_bound() + 2) * PERIOD
    setting["folder"].mkdir(parents=True, exist_ok=True)
    deck = threshold_deck(setting, lane, common_mode, levels, plan.trims, state)
    (setting["folder"] / f"{name}.sp").write_text(deck)

    session = shared_session(setting["folder"] / f"{name}.log")
    progress = setting["folder"] / f"{name}_searches.txt"
    progress.write_text("")
    try:
        session.load(deck)
        conversions = drive(session, vdd, common_mode, plan, levels, stop, progress)
        return conversions, session.points()
    finally:
        session.write_log()
        session.remove()


def settled(q, qb, vdd):
    """True when the comparator's outputs already sit one high and one low."""
    try:
        decision(q, qb, vdd)
    except SpiceError:
        return False
    return True


def drive(session, vdd, common_mode, plan, levels, stop, progress=None):
    """Pause before every track window, read the slice's decision and set its next level.

    Each slice runs its own searches one after another. A trim change is made at the
    slice's own pause, while its comparators are reset, and its first TRIM_SETTLE
    conversions are not used.

    A decision still settling at the slice's own pause, two UI after the fire, is read
    once more at the next slice's pause, one UI later. The SR latch still holds it then,
    and the encoder's first rank captures it only three UI after the fire, just after that
    pause. The slice keeps its level for one conversion meanwhile, and that conversion is
    not read. Near its threshold at ss_hot with doubled wire loads, a comparator's falling
    output was still at 0.2 to 0.45 V at its own pause (design notes, section 7.3).
    """
    applied = [(level, None) for level in levels]
    late = [None] * SLICES          # (level, search) whose decision is read at the next pause
    active = [None] * SLICES
    trims = dict(plan.trims)
    changed = {key: (0 if code else -TRIM_SETTLE) for key, code in trims.items()}
    conversion = 0
    started = False

    while True:
        for index in range(SLICES):
            moment = stop_time(index, conversion)
            if moment >= stop:
                raise SpiceError(f"plan needs more than {stop:.4g} s of transient")
            session.run_to(moment, None if started else f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}")
            started = True

            # the previous slice's decision that was still settling at its own pause
            previous = (index - 1) % SLICES
            if late[previous] is not None:
                level, owner = late[previous]
                late[previous] = None
                q, qb = (session.last(vector) for vector in output_vectors(previous, owner.comparator))
                _decide(plan, owner, level, q, qb, vdd, progress)

            # decision of this conversion
            level, owner = applied[index]
            deferred = False
            if owner is not None:
                q, qb = (session.last(vector) for vector in output_vectors(index, owner.comparator))
                if settled(q, qb, vdd):
                    _decide(plan, owner, level, q, qb, vdd, progress)
                else:
                    late[index] = level, owner
                    deferred = True

            # trims of this slice
            for comparator in range(1, COMPARATORS + 1):
                key = (index, comparator)
                if plan.trims[key] != trims[key]:
                    old = trim_bits(trims[key], COMPARATOR_TRIM_BITS)
                    new = trim_bits(plan.trims[key], COMPARATOR_TRIM_BITS)
                    for bit in range(COMPARATOR_TRIM_BITS):
                        if old[bit] != new[bit]:
                            session.command(f"alter v{trim_net(index, comparator, bit)} dc = {new[bit] * vdd:.6g}")
                    trims[key] = plan.trims[key]
                    changed[key] = conversion + 1

            # input of the next conversion
            if active[index] is None or active[index].ended:
                active[index] = plan.next_search(index)
            following = level, None
            search = active[index]
            if (not deferred and search is not None and conversion + 1 >= START_DISCARD
                    and conversion + 1 >= changed[(index, search.comparator)] + TRIM_SETTLE):
                following = search.search.next_level(), search
            if following[0] != level:
                for side, sign in (("p", 1), ("n", -1)):
                    session.command(f"alter vin_{index}{side} dc = {common_mode + sign * following[0] / 2:.9g}")
            applied[index] = following
        conversion += 1

        if (all(search is None for search in active) and all(owner is None for _, owner in applied)
                and all(item is None for item in late)):
            return conversion


def _decide(plan, owner, level, q, qb, vdd, progress):
    """One decision of a search; a search that fails ends alone, and its slice goes on with
    its next one."""
    try:
        owner.search.update(level, decision(q, qb, vdd))
    except SpiceError as failure:
        owner.error = str(failure)
    if owner.ended:
        plan.record(owner)
        if progress:
            with open(progress, "a") as record:
                record.write(owner.history() + "\n")


