# ==============================================================================
# test_characterise.py    threshold search, trim lines and session schedule
# ==============================================================================

import numpy as np
import pytest

from model import characterise, mismatch, operating_point, shared_spice, threshold_search, trim_line
from model.spice import SpiceError

VDD = 0.7
TAPS = np.array([-0.09, -0.06, -0.03, 0, 0.03, 0.06, 0.09])
RES = threshold_search.RAW_RESOLUTION


def synthetic(threshold, step=0.0):
    """A noiseless comparator: high above threshold + step * code."""
    return lambda level, code=0: int(level > threshold + step * code)


def search(comparator, start, step=4e-3, code=0, resolution=0.5e-3):
    found = threshold_search.ThresholdSearch(start, step, resolution)
    while not found.done:
        level = found.next_level()
        found.update(level, comparator(level, code))
    return found


# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------

def test_trim_bits_sign_magnitude():
    assert trim_line.trim_bits(0, 6) == [0, 0, 0, 0, 0, 0]
    assert trim_line.trim_bits(8, 6) == [0, 0, 0, 1, 0, 1]
    assert trim_line.trim_bits(-8, 6) == [0, 0, 0, 1, 0, 0]
    assert trim_line.trim_bits(31, 6) == [1, 1, 1, 1, 1, 1]
    assert trim_line.trim_bits(-15, 5) == [1, 1, 1, 1, 0]
    for bad in (32, -32, 1.0, True):
        with pytest.raises(ValueError):
            trim_line.trim_bits(bad, 6)
    with pytest.raises(ValueError):
        trim_line.trim_bits(16, 5)


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def test_decision_reads_both_outputs():
    assert threshold_search.decision(0.69, 0.01, VDD) == 1
    assert threshold_search.decision(0.01, 0.69, VDD) == 0


def test_garbled_decision_fails():
    for q, qb in ((0.0, 0.0), (0.7, 0.7), (0.35, 0.35), (np.nan, 0.0), (0.6, 0.3)):
        with pytest.raises(SpiceError):
            threshold_search.decision(q, qb, VDD)


def test_settled_outputs():
    assert threshold_search.settled(0.69, 0.01, VDD)
    assert threshold_search.settled(0.01, 0.69, VDD)
    # a falling output still halfway, as met at ss_hot with doubled wire loads
    for q, qb in ((0.34, 0.64), (0.63, 0.29), (0.7, 0.7), (np.nan, 0.0)):
        assert not threshold_search.settled(q, qb, VDD)


# ------------------------------------------------------------------------------
# Search and threshold
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [-0.0913, -0.0301, 0.0, 0.0042, 0.0159, 0.0687])
def test_search_finds_known_threshold(threshold):
    found = search(synthetic(threshold), start=0.0)
    assert found.high - found.low <= 0.5e-3 * (1 + 1e-9)
    assert found.low <= threshold < found.high
    assert found.threshold == pytest.approx(threshold, abs=0.25e-3)
    assert len(found.levels) <= 13


def test_predicted_bracket_takes_two_conversions():
    # a start at a prediction within one resolution of the threshold
    for error in (-0.0019, -0.0002, 0.0004, 0.00199):
        predicted = 0.03 + error
        found = search(synthetic(0.03), predicted, RES, resolution=RES)
        assert len(found.levels) == 2
        assert found.low <= 0.03 < found.high
        assert found.high - found.low == pytest.approx(RES)


@pytest.mark.parametrize("error, conversions", [(-0.0025, 4), (0.0045, 4), (-0.0121, 6), (-0.019, 8)])
def test_predicted_bracket_widens_on_a_miss(error, conversions):
    predicted = 0.03 + error
    found = search(synthetic(0.03), predicted, RES, resolution=RES)
    assert found.high - found.low <= RES * (1 + 1e-9)
    assert found.low <= 0.03 < found.high
    assert len(found.levels) == conversions


def test_search_start_beside_threshold_is_short():
    found = search(synthetic(0.0301), start=0.030, step=1e-3)
    assert found.threshold == pytest.approx(0.0301, abs=0.25e-3)
    assert len(found.levels) <= 3


def test_search_outside_limit_fails():
    with pytest.raises(SpiceError):
        search(synthetic(0.6), start=0.0)


def test_search_stops_after_its_conversions():
    found = threshold_search.ThresholdSearch(0.0, 1e-3, resolution=1e-9, conversions=5)
    with pytest.raises(SpiceError):
        while not found.done:
            found.update(found.next_level(), synthetic(0.0123)(found.next_level()))


def test_threshold_from_decisions():
    threshold, width = threshold_search.threshold_from_decisions(
        [0.0, -0.004, -0.012, -0.008, -0.010, -0.009], [1, 1, 0, 1, 0, 0])
    assert threshold == pytest.approx(-0.0085)
    assert width == pytest.approx(0.001)
    # a comparator read the other way round is not monotonic
    with pytest.raises(SpiceError):
        threshold_search.threshold_from_decisions([0.0, -0.004, -0.012], [0, 0, 1])


@pytest.mark.parametrize("levels, decisions", [
    ([], []),
    ([0.0, 0.01], [1]),
    ([0.0, 0.01], [0, 0]),
    ([0.0, np.nan], [0, 1]),
    ([0.0, 0.01], [0, 2]),
])
def test_garbled_decisions_fail(levels, decisions):
    with pytest.raises(SpiceError):
        threshold_search.threshold_from_decisions(levels, decisions)


# ------------------------------------------------------------------------------
# Trim lines
# ------------------------------------------------------------------------------

LINE = [(0, -0.020), (6, 0.004), (8, 0.0125)]


def test_threshold_between_measured_codes():
    for points in (LINE, LINE[::-1], [LINE[1], LINE[0], LINE[2]]):
        assert trim_line.threshold_at(points, 0) == pytest.approx(-0.020)
        assert trim_line.threshold_at(points, 3) == pytest.approx(-0.008)
        assert trim_line.threshold_at(points, 7) == pytest.approx(0.00825)


def test_threshold_beyond_measured_codes():
    # straight on along the last two codes of each end, never from the overall fit
    assert trim_line.threshold_at(LINE, 10) == pytest.approx(0.0125 + 2 * 0.00425)
    assert trim_line.threshold_at(LINE, -4) == pytest.approx(-0.020 - 4 * 0.004)
    assert trim_line.threshold_at([(0, 0.01), (-5, -0.005)], -31) == pytest.approx(0.01 - 31 * 0.003)


def test_code_zero_that_breaks_the_rise_leaves_the_line():
    # slice 0, comparator 7 of seed 7002 at tt, wire = 2: code 0 read 88.81 mV with the
    # slice at code 0, codes -3 and 1 read 81.31 and 88.35 mV with the neighbours trimmed
    points = [(0, 0.08881), (1, 0.08835), (-3, 0.08131)]
    for order in (points, points[::-1]):
        step = (0.08835 - 0.08131) / 4
        assert trim_line.threshold_at(order, 0) == pytest.approx(0.08131 + 3 * step)
        assert trim_line.threshold_at(order, 2) == pytest.approx(0.08835 + step)
        assert trim_line.null_code(order, 0.090) == pytest.approx(1 + (0.090 - 0.08835) / step)
    # code 0 stays where the line rises through it, or where only one further code is known
    assert trim_line.threshold_at([(0, 0.085), (1, 0.08835), (-3, 0.08131)], 0) == pytest.approx(0.085)
    assert trim_line.threshold_at([(0, 0.08881), (1, 0.08835)], 0) == pytest.approx(0.08881)
    # nor is it dropped when the further codes fall as well
    assert trim_line.threshold_at([(0, 0.08), (1, 0.09), (2, 0.085)], 0) == pytest.approx(0.08)


@pytest.mark.parametrize("points, code", [
    ([(0, 0.01)], 3),
    ([(0, 0.01), (0, 0.012)], 3),
    ([(0, 0.01), (4, np.nan)], 3),
    ([(0, 0.01), (40, 0.1)], 3),
    ([(0, 0.01), (4, 0.02)], 32),
    ([(0, 0.01), (4.5, 0.02)], 3),
    ([], 0),
])
def test_garbled_trim_line_fails(points, code):
    with pytest.raises((SpiceError, ValueError)):
        trim_line.threshold_at(points, code)


def test_null_code_known_answer():
    line = [(0, -0.020), (4, -0.008)]
    assert trim_line.null_code(line, 0.0) == pytest.approx(20 / 3)
    assert trim_line.null_code(line[::-1], 0.0) == pytest.approx(20 / 3)
    # a trim that works the wrong way round nulls on the other side
    swapped = [(0, -0.020), (4, -0.032)]
    assert trim_line.null_code(swapped, 0.0) == pytest.approx(-20 / 3)
    # a tap out of reach gives the end of the range
    assert trim_line.null_code(line, 0.5) == 31
    assert trim_line.null_code(line, -0.5) == -31


# ------------------------------------------------------------------------------
# Trim steps
# ------------------------------------------------------------------------------

def trimmed_thresholds(offset, step, codes):
    comparator = synthetic(offset, step)
    return [search(comparator, start=offset + step * code, step=2e-3, code=code).threshold
            for code in codes]


def test_trim_step_known_answer():
    codes = [0, 8, -8, 31, -31]
    fit = trim_line.fit_trim(codes, trimmed_thresholds(0.011, 2.1e-3, codes))
    # a factor of 2 in the step or a swapped sign is far outside these bounds
    assert fit.step == pytest.approx(2.1e-3, rel=0.02)
    assert fit.intercept == pytest.approx(0.011, abs=0.5e-3)
    assert fit.full_range == pytest.approx(62 * 2.1e-3, abs=0.5e-3)
    assert fit.monotonic


def test_swapped_trim_sign_is_seen():
    codes = [0, 8, -8, 31, -31]
    fit = trim_line.fit_trim(codes, trimmed_thresholds(0.011, -2.1e-3, codes))
    assert fit.step == pytest.approx(-2.1e-3, rel=0.02)
    assert fit.full_range < 0
    assert not fit.monotonic


def test_fit_does_not_depend_on_order():
    codes = [-31, -8, 0, 8, 31]
    thresholds = [0.011 + 0.002 * code for code in codes]
    forward = trim_line.fit_trim(codes, thresholds)
    backward = trim_line.fit_trim(codes[::-1], thresholds[::-1])
    assert forward == backward
    assert forward.full_range == pytest.approx(0.124)


def test_non_monotonic_trim_is_seen():
    codes = [-31, -8, 0, 8, 31]
    thresholds = [-0.05, -0.006, 0.0, -0.001, 0.06]
    assert not trim_line.fit_trim(codes, thresholds).monotonic


@pytest.mark.parametrize("codes, thresholds", [
    ([], []),
    ([0], [0.0]),
    ([0, 8], [0.0]),
    ([0, 0], [0.0, 0.01]),
    ([0, 8], [0.0, np.inf]),
    ([0, 8.5], [0.0, 0.01]),
])
def test_garbled_trim_fails(codes, thresholds):
    with pytest.raises(SpiceError):
        trim_line.fit_trim(codes, thresholds)


# ------------------------------------------------------------------------------
# Worst offset
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    values = [0.003, -0.0151, 0.0149, 0.0]
    assert trim_line.worst(values) == (1, -0.0151)
    assert trim_line.worst(values[::-1]) == (2, -0.0151)


def test_worst_of_nothing_fails():
    for values in ([], [0.001, np.nan]):
        with pytest.raises(SpiceError):
            trim_line.worst(values)


# ------------------------------------------------------------------------------
# Clock phases
# ------------------------------------------------------------------------------

def pulse(text, time):
    """Value of an ngspice PULSE source with a period, at the given times."""
    low, high, delay, rise, fall, width, period = (float(field) for field in text[6:-1].split())
    phase = np.mod(np.asarray(time) - delay, period)
    value = np.where(phase < rise, low + (high - low) * phase / rise,
                     np.where(phase < rise + width, high,
                              np.where(phase < rise + width + fall,
                                       high + (low - high) * (phase - rise - width) / fall, low)))
    return np.where(np.asarray(time) < delay, low, value)


def test_phases_are_periodic_from_the_start():
    time = np.arange(0, 3 * operating_point.PERIOD, 0.5e-12)
    for phase in range(4):
        text = operating_point.clock_source(phase, VDD)
        wave = pulse(text, time)
        later = pulse(text, time + 5 * operating_point.PERIOD)
        assert np.allclose(wave, later)
        # crosses vdd/2 rising at FIRST_RISE + phase UI, high for two UI
        rising = operating_point.FIRST_RISE + phase * operating_point.UI
        for moment, level in ((rising - 1e-12, 0), (rising + 1e-12, 1), (rising + 120e-12, 1),
                              (rising + 130e-12, 0)):
            value = pulse(text, [moment % operating_point.PERIOD])[0]
            assert (value > VDD / 2) == bool(level), (phase, moment)


def test_phase_with_an_edge_at_the_start_fails(monkeypatch):
    monkeypatch.setattr(operating_point, "FIRST_RISE", 2e-12)
    with pytest.raises(ValueError):
        operating_point.clock_source(0, VDD)


# ------------------------------------------------------------------------------
# Deck and start state
# ------------------------------------------------------------------------------

def test_stop_precedes_the_next_track_window():
    for index in range(4):
        for conversion in range(3):
            moment = operating_point.stop_time(index, conversion)
            next_rise = operating_point.FIRST_RISE + index * operating_point.UI + (conversion + 1) * operating_point.PERIOD
            fire = next_rise - operating_point.PERIOD + 2 * operating_point.UI
            assert fire + 80e-12 < moment <= next_rise - operating_point.EDGE / 2


def setting_for(tmp_path):
    return {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
            "folder": tmp_path}


def test_threshold_deck_has_each_comparators_own_trim(tmp_path):
    lane = mismatch.draw(mismatch.NAMED_SEED)
    trims = {key: 0 for key in trim_line.EVERY}
    trims[(2, 3)] = 9
    trims[(1, 7)] = -4
    deck = operating_point.threshold_deck(setting_for(tmp_path), lane, 0.35, [0.0, 0.01, -0.01, 0.02], trims)
    lines = deck.splitlines()
    assert deck.startswith("* comparator thresholds")
    assert deck.rstrip().endswith(".end")
    slice2 = next(line for line in lines if line.startswith("Xslice2"))
    assert f"dvt_sig_4={lane.signal[2, 3]:.6e}" in slice2
    assert "trim_2_3_0 trim_2_3_1 trim_2_3_2 trim_2_3_3 trim_2_3_4 trim_2_3_5" in slice2
    assert "trim_1_3_0" not in slice2
    # 9 is 01001 with the sign bit set, -4 is 00100 with it clear
    for net, value in (("trim_2_3_0", "0.7"), ("trim_2_3_3", "0.7"), ("trim_2_3_5", "0.7"),
                       ("trim_2_3_1", "0"), ("trim_1_7_2", "0.7"), ("trim_1_7_5", "0"),
                       ("trim_0_1_5", "0")):
        assert f"V{net} {net}_drive 0 {value}" in lines
        assert f"R{net} {net}_drive {net} {operating_point.TRIM_SOURCE_RESISTANCE}" in lines
    assert sum(line.startswith("Vtrim_") for line in lines) == 4 * 7 * 6
    # each trim net starts at its own bit
    start = " ".join(line for line in lines if line.startswith(".ic"))
    assert "v(trim_2_3_3)=0.7 " in start and "v(trim_2_3_1)=0 " in start
    assert "Vin_1p insrc_1p 0 0.355" in lines
    assert "{87*rscale}" in deck


def test_threshold_deck_starts_from_the_given_state(tmp_path):
    trims = {key: 0 for key in trim_line.EVERY}
    state = {"calp": 0.35, "xladder.sp21": 0.6051, "xslice0.holdp": 0.31, "trim_0_1_0_drive": 0.7}
    deck = operating_point.threshold_deck(setting_for(tmp_path), mismatch.zero(), 0.35, [0.02] * 4, trims, state)
    start = " ".join(line for line in deck.splitlines() if line.startswith(".ic"))
    assert "v(calp)=0.35 " in start and "v(xladder.sp21)=0.6051" in start
    # a state's hold node stands, and the other hold nodes start at their input
    assert "v(xslice0.holdp)=0.31 " in start
    assert "v(xslice1.holdp)=0.36 " in start and "v(in_3n)=0.34 " in start
    # a source node takes no initial condition
    assert "trim_0_1_0_drive" not in start


def test_state_from_raw_takes_the_last_node_voltages():
    vectors = {"time": np.array([0.0, 1e-12]), "v(xslice0.xcomp1.dl)": np.array([0.1, 0.2]),
               "v(n.xclock0.n1n#di)": np.array([0.3, 0.4]), "i(vsupply)": np.array([1e-3, 2e-3])}
    assert operating_point.state_from_raw(vectors) == {"xslice0.xcomp1.dl": 0.2}
    with pytest.raises(SpiceError):
        operating_point.state_from_raw({"time": np.array([0.0])})


def test_first_guess_puts_reference_gates_at_their_taps():
    ladder = {f"ref{side}_{k}": 0.35 + (1 if side == "p" else -1) * TAPS[k - 1] / 2
              for k in range(1, 8) for side in "pn"}
    ladder.update({"calp": 0.35, "caln": 0.35, "xladder.mid": 0.35})
    operating = operating_point.OperatingPoint(pad_common=0.45, codes=[0], outputs=np.zeros(1),
                                            common=np.full(1, 0.35), taps=TAPS, tap_common=0.35,
                                            ladder=ladder)
    state = operating_point.first_guess(operating)
    assert state["xslice3.xcomp1.rpi"] == pytest.approx(0.305)
    assert state["xslice3.xcomp1.rni"] == pytest.approx(0.395)
    assert state["xladder.mid"] == 0.35


# ------------------------------------------------------------------------------
# Session schedule against synthetic slices
# ------------------------------------------------------------------------------

class SyntheticSlices:
    """Stands in for the session: every comparator decides at its slice's fire time on the
    input level then applied, and holds the decision until the next fire. A trim change
    acts from the second fire after it when slow is set."""

    def __init__(self, thresholds, line, common_mode, levels, trims, inverted=False, slow=False,
                 lazy=0.0, stuck=False, context=None):
        self.context = context or {}  # threshold shift of a comparator while a neighbour is trimmed
        self.inverted = inverted
        self.slow = slow
        self.lazy = lazy            # overdrive below which outputs still settle 2.5 UI after the fire
        self.stuck = stuck          # outputs never settle
        self.fired = np.full(4, -1.0)
        self.overdrive = np.zeros((4, 7))
        self.thresholds = np.asarray(thresholds)        # [slice, comparator - 1] at code 0
        self.line = line                                # threshold change at a code
        self.common = common_mode
        self.inputs = {(index, side): common_mode + sign * levels[index] / 2
                       for index in range(4) for side, sign in (("p", 1), ("n", -1))}
        self.bits = {key: trim_line.trim_bits(trims[key], 6) for key in trim_line.EVERY}
        self.acting = dict(trims)
        self.pending = {}
        self.now = 0.0
        self.decided = np.zeros((4, 7), dtype=int)
        self.alters = 0

    def code(self, key):
        bits = self.bits[key]
        magnitude = sum(bit << index for index, bit in enumerate(bits[:5]))
        return magnitude if bits[5] else -magnitude

    def command(self, text):
        name, value = text.split()[1], float(text.split("=")[1])
        self.alters += 1
        if name.startswith("vtrim_"):
            index, comparator, bit = (int(field) for field in name[6:].split("_"))
            self.bits[(index, comparator)][bit] = int(value > VDD / 2)
            self.pending[(index, comparator)] = 2 if self.slow else 1
        else:
            self.inputs[(int(name[4]), name[5])] = value

    def run_to(self, stop, start_command=None):
        for index in range(4):
            for conversion in range(-1, 400):
                fire = (operating_point.FIRST_RISE + index * operating_point.UI
                        + conversion * operating_point.PERIOD + 2 * operating_point.UI)
                if self.now < fire <= stop:
                    for comparator in range(1, 8):
                        key = (index, comparator)
                        if key in self.pending:
                            self.pending[key] -= 1
                            if self.pending[key] == 0:
                                del self.pending[key]
                                self.acting[key] = self.code(key)
                    level = self.inputs[(index, "p")] - self.inputs[(index, "n")]
                    limits = [self.thresholds[index, k - 1] + self.line(self.acting[(index, k)], k)
                              + (self.context.get((index, k), 0.0)
                                 if any(self.acting[(index, j)] for j in range(1, 8) if j != k) else 0.0)
                              for k in range(1, 8)]
                    self.decided[index] = (level > np.array(limits)) != self.inverted
                    self.fired[index] = fire
                    self.overdrive[index] = level - np.array(limits)
        self.now = stop

    def last(self, name):
        index, output = int(name[8]), name.split(".")[1].rstrip(")")
        comparator = int(output.split("_")[1])
        high = self.decided[index, comparator - 1]
        if self.stuck:
            return 0.5 * VDD
        if (abs(self.overdrive[index, comparator - 1]) < self.lazy
                and self.now - self.fired[index] < 2.5 * operating_point.UI):
            # the falling output still halfway
            return (0.92 if high else 0.5) * VDD if output.startswith("t_") else (0.5 if high else 0.92) * VDD
        return VDD * (high if output.startswith("t_") else 1 - high)


def growing(step, outer=1.0):
    """A trim line whose step grows by a fifth over each 8 codes, and is outer times larger
    for comparators 1 and 7 than for comparator 4, growing with the square of the tap."""
    return lambda code, comparator=4: (step * code * (1 + 0.2 * abs(code) / 8)
                                       * (1 + (outer - 1) * (TAPS[comparator - 1] / 0.09) ** 2))


def drive_plan(plan, thresholds, line, **options):
    levels = [0.0] * 4
    fake = SyntheticSlices(thresholds, line, 0.35, levels, plan.trims, **options)
    conversions = threshold_search.drive(fake, VDD, 0.35, plan, levels, 1.0)
    return fake, conversions


def offsets(seed=3, spread=0.014):
    return TAPS + np.random.default_rng(seed).normal(0, spread, size=(4, 7))


def best_code(threshold, line, comparator):
    tap = TAPS[comparator - 1]
    return min(range(-31, 32), key=lambda code: abs(threshold + line(code, comparator) - tap))


SYSTEMATIC = np.array([1.5, -0.5, 0.8, -1.2, 0.3, 2.0, -0.7]) * 1e-3


def explained(seed=3):
    """A lane and code-0 thresholds that its delvtrand and a systematic offset of each
    position explain, with gains unequal to 1 and growing with the tap."""
    lane = mismatch.draw(seed)
    share = TAPS / np.max(np.abs(TAPS))
    thresholds = (TAPS + SYSTEMATIC - (0.95 + 0.2 * share) * lane.signal
                  - (1.05 - 0.1 * share) * lane.reference)
    return lane, thresholds


@pytest.mark.parametrize("step, outer", [(2.3e-3, 1.8), (3.5e-3, 1.0), (1.6e-3, 2.5)])
def test_characterisation_measures_the_codes_around_each_null(step, outer):
    lane, thresholds = explained()
    line = growing(step, outer)
    plan = threshold_search.CharacterisationPlan(TAPS, lane)
    _, conversions = drive_plan(plan, thresholds, line)
    assert not plan.failed
    measured = plan.thresholds()
    assert len(measured) == 28
    hits = 0
    for (index, comparator), points in measured.items():
        codes = [code for code, _ in points]
        assert 0 in codes and len(codes) >= 2
        for code, value in points:
            expected = thresholds[index, comparator - 1] + line(code, comparator)
            resolution = RES if code == 0 else threshold_search.LINE_RESOLUTION
            assert abs(value - expected) <= resolution / 2 + 1e-12
        # the best code is measured, or one beside it where the null nearly meets a code
        best = best_code(thresholds[index, comparator - 1], line, comparator)
        assert min(abs(code - best) for code in codes) <= 1, (index, comparator, codes, best)
        hits += best in codes
        assert len(points) <= 1 + threshold_search.FURTHER_CODES
    assert hits >= 26
    assert conversions <= 80
    # without the lane's delvtrand every code-0 search starts far from its threshold
    blind = threshold_search.CharacterisationPlan(TAPS)
    assert drive_plan(blind, thresholds, line)[1] > conversions + 15


def test_raw_prediction_before_any_threshold():
    lane = mismatch.draw(7001)
    plan = threshold_search.CharacterisationPlan(TAPS, lane)
    for index, comparator in ((0, 1), (2, 4), (3, 7)):
        expected = TAPS[comparator - 1] - lane.signal[index, comparator - 1] - lane.reference[index, comparator - 1]
        assert plan.predicted_raw(index, comparator) == pytest.approx(expected, abs=1e-12)


def test_raw_prediction_learns_positions_and_gains():
    lane, thresholds = explained(seed=7001)
    plan = threshold_search.CharacterisationPlan(TAPS, lane)
    # two slices known, the other two predicted
    for index in (0, 1):
        for comparator in range(1, 8):
            plan.known[(index, comparator)] = {0: thresholds[index, comparator - 1]}
    errors = [plan.predicted_raw(index, comparator) - thresholds[index, comparator - 1]
              for index in (2, 3) for comparator in range(1, 8)]
    assert np.max(np.abs(errors)) < RES / 2
    # a plan that is told no delvtrand misses by the offsets themselves
    blind = threshold_search.CharacterisationPlan(TAPS)
    blind.known = dict(plan.known)
    misses = [blind.predicted_raw(index, comparator) - thresholds[index, comparator - 1]
              for index in (2, 3) for comparator in range(1, 8)]
    assert np.max(np.abs(misses)) > 10e-3


def test_first_search_starts_at_its_prediction():
    lane = mismatch.draw(7001)
    plan = threshold_search.CharacterisationPlan(TAPS, lane)
    search = plan.next_search(1)
    predicted = plan.predicted_raw(1, search.comparator)
    assert search.code == 0 and search.comparator == 5
    # inner comparators first, each slice from its own
    fresh = threshold_search.CharacterisationPlan(TAPS, lane)
    assert [fresh.next_search(index).comparator for index in range(4)] == [4, 5, 6, 7]
    assert [comparator for comparator, _ in fresh.queues[0]] == [3, 5, 2, 6, 1, 7]
    assert search.search.next_level() == pytest.approx(predicted)
    assert search.search.step == search.search.resolution == RES


def test_line_prediction_known_answer():
    plan = threshold_search.CharacterisationPlan(TAPS)
    unit = threshold_search.NOMINAL_TRIM_STEP
    plan.known[(0, 4)] = {0: 0.004}
    # nominal weights are binary multiples of the nominal step before any line is measured
    assert plan.predicted_line(0, 4, 5) == pytest.approx(0.004 + 5 * unit)
    assert plan.predicted_line(0, 4, -3) == pytest.approx(0.004 - 3 * unit)
    plan.known[(1, 1)] = {0: -0.1}
    assert plan.predicted_line(1, 1, 2) == pytest.approx(-0.1 + 1.7 * 2 * unit)
    # a measured code is the base of its neighbours, at the comparator's own scale
    plan.known[(0, 4)][4] = 0.004 + 4 * 1.5 * unit
    fit = unit * 2.0 ** np.arange(5), {comparator: plan.shape(comparator) for comparator in range(1, 8)}
    assert plan.predicted_line(0, 4, 5, fit) == pytest.approx(0.004 + 6 * unit + 1.5 * unit)
    assert plan.predicted_line(0, 4, 3, fit) == pytest.approx(0.004 + 6 * unit - 1.5 * unit)


def test_bit_weights_follow_a_carry():
    # a step at the carry from 3 to 4 of twice the others, seen on three comparators
    weights = np.array([2.0, 4.0, 12.0, 16.0, 32.0]) * 1e-3
    plan = threshold_search.CharacterisationPlan(TAPS)
    for index, comparator in ((0, 4), (1, 2), (2, 6)):
        shape = plan.shape(comparator)
        plan.known[(index, comparator)] = {0: TAPS[comparator - 1]}
        for code in (-4, -3, 3, 4, 5):
            plan.known[(index, comparator)][code] = (TAPS[comparator - 1]
                                                     + shape * threshold_search.magnitude_bits(code) @ weights)
    assert np.allclose(plan.line_fit()[0][:3], weights[:3], rtol=0.05)
    plan.known[(3, 4)] = {0: 0.0, 3: 6e-3}
    assert plan.predicted_line(3, 4, 4) == pytest.approx(12e-3, abs=0.2e-3)


@pytest.mark.parametrize("signal", [np.full((4, 7), np.nan), np.zeros((4, 6)), np.zeros(28)])
def test_garbled_delvtrand_fails(signal):
    lane = mismatch.Draw(seed=1, signal=signal, reference=np.zeros((4, 7)), ctle=0.0)
    with pytest.raises(ValueError):
        threshold_search.CharacterisationPlan(TAPS, lane)


def test_garbled_fit_input_fails():
    plan = threshold_search.CharacterisationPlan(TAPS)
    plan.known[(0, 2)] = {0: np.nan}
    with pytest.raises(ValueError):
        plan.predicted_raw(1, 2)
    with pytest.raises(ValueError):
        threshold_search.ridge([[1.0, 2.0]], [1.0], [1.0], [0.0], [1.0])
    with pytest.raises(ValueError):
        threshold_search.ridge([[1.0]], [1.0], [1.0], [0.0], [0.0])
    with pytest.raises(SpiceError):
        plan.predicted_line(2, 5, 3)


def test_unexplained_offset_widens_its_search():
    lane, thresholds = explained()
    thresholds[2, 4] += 0.021
    line = growing(2.3e-3, 1.8)
    plan = threshold_search.CharacterisationPlan(TAPS, lane)
    records = []
    record = plan.record
    plan.record = lambda finished: (records.append(finished), record(finished))
    drive_plan(plan, thresholds, line)
    assert not plan.failed
    found = next(item for item in records if (item.slice, item.comparator, item.code) == (2, 5, 0))
    assert len(found.search.levels) > 4
    assert found.search.low <= thresholds[2, 4] < found.search.high
    assert found.search.high - found.search.low <= RES * (1 + 1e-9)


def test_further_codes_wait_for_the_slices_code_0_searches():
    plan = threshold_search.CharacterisationPlan(TAPS, mismatch.draw(7001))
    order = [comparator for comparator, _ in plan.queues[1]]
    for position, comparator in enumerate(order):
        search = plan.next_search(1)
        assert (search.comparator, search.code) == (comparator, 0)
        search.search.update(TAPS[comparator - 1] + 0.0125, 1)
        search.search.update(TAPS[comparator - 1] + 0.0105, 0)
        plan.record(search)
        held = all(plan.trims[(1, other)] == 0 for other in range(1, 8))
        assert held == (position < 6)
    assert all(plan.trims[(1, comparator)] < 0 for comparator in range(1, 8))
    assert all(plan.trims[(0, comparator)] == 0 for comparator in range(1, 8))
    assert all(code for _, code in plan.queues[1])


def test_failed_last_code_0_search_still_releases_the_trims():
    thresholds = np.tile(TAPS, (4, 1))
    thresholds[2, 6] = 0.5
    line = growing(3e-3)
    plan = threshold_search.CharacterisationPlan(TAPS)
    fake, _ = drive_plan(plan, thresholds, line)
    assert [(item.slice, item.comparator) for item in plan.failed] == [(2, 7)]
    assert not plan.held
    for (index, comparator), points in plan.thresholds().items():
        for code, value in points:
            resolution = RES if code == 0 else threshold_search.LINE_RESOLUTION
            assert abs(value - thresholds[index, comparator - 1] - line(code, comparator)) <= resolution / 2 + 1e-12


def test_learned_step_follows_the_measured_lines():
    plan = threshold_search.CharacterisationPlan(TAPS)
    assert plan.step(4) == pytest.approx(threshold_search.NOMINAL_TRIM_STEP)
    assert plan.step(1) == pytest.approx(1.7 * threshold_search.NOMINAL_TRIM_STEP)
    assert plan.step(6) == pytest.approx(plan.step(2))
    # comparator 4 of two slices and comparator 7 of a third, all at 3 mV a code times shape
    plan.known[(0, 4)] = {0: 0.004, -2: -0.002}
    plan.known[(1, 4)] = {0: -0.003, 1: 0.0, 5: 0.02}
    plan.known[(2, 7)] = {0: 0.1, -4: 0.1 - 4 * 0.003 * 1.7}
    plan.known[(3, 3)] = {0: -0.02}
    assert plan.step(4) == pytest.approx(3e-3)
    assert plan.step(7) == pytest.approx(3e-3 * 1.7)
    assert plan.step(5) == pytest.approx(3e-3 * (1 + 0.7 / 9))


def test_characterisation_follows_a_swapped_trim():
    thresholds = offsets(seed=5)
    line = growing(-2.3e-3, 1.8)
    plan = threshold_search.CharacterisationPlan(TAPS)
    drive_plan(plan, thresholds, line)
    assert not plan.failed
    for (index, comparator), points in plan.thresholds().items():
        raw = thresholds[index, comparator - 1] - TAPS[comparator - 1]
        codes = [code for code, _ in points]
        # the first guess goes the wrong way, and the later codes come back to the null
        if abs(raw) > 0.01:
            assert any(code * raw < 0 for code in codes) and any(code * raw > 0 for code in codes)
        best = best_code(thresholds[index, comparator - 1], line, comparator)
        assert min(abs(code - best) for code in codes) <= 1


def test_slow_trim_needs_its_settle(monkeypatch):
    thresholds = np.tile(TAPS, (4, 1)) + np.array([[0.0307], [-0.0293], [0.0251], [-0.0249]])
    line = growing(2.3e-3, 1.8)
    plan = threshold_search.CharacterisationPlan(TAPS, comparators=(1,), further=1)
    drive_plan(plan, thresholds, line, slow=True)
    for (index, comparator), points in plan.thresholds().items():
        for code, value in points:
            assert value == pytest.approx(thresholds[index, 0] + line(code, 1), abs=RES / 2)
    # without it the first conversion after a change reads the old code
    monkeypatch.setattr(threshold_search, "TRIM_SETTLE", 0)
    plan = threshold_search.CharacterisationPlan(TAPS, comparators=(1,), further=1)
    drive_plan(plan, thresholds, line, slow=True)
    errors = [abs(value - thresholds[index, 0] - line(code, 1))
              for (index, _), points in plan.thresholds().items() for code, value in points]
    assert max(errors) > threshold_search.LINE_RESOLUTION or plan.failed


def test_settling_decisions_are_read_one_ui_later():
    lane, thresholds = explained()
    line = growing(2.3e-3, 1.8)
    quick = threshold_search.CharacterisationPlan(TAPS, lane, further=1)
    _, conversions = drive_plan(quick, thresholds, line)
    plan = threshold_search.CharacterisationPlan(TAPS, lane, further=1)
    _, slower = drive_plan(plan, thresholds, line, lazy=3e-3)
    assert not plan.failed and len(plan.thresholds()) == 28
    for (index, comparator), points in plan.thresholds().items():
        for code, value in points:
            expected = thresholds[index, comparator - 1] + line(code, comparator)
            resolution = RES if code == 0 else threshold_search.LINE_RESOLUTION
            assert abs(value - expected) <= resolution / 2 + 1e-12
    # every late read costs the slice one conversion
    assert slower > conversions


def test_neighbour_context_leaves_a_rising_line(monkeypatch):
    # comparator 7 of slice 0 reads 3 mV lower, more than a step, once its neighbours are
    # trimmed, and its code-0 threshold sits half a step below its tap
    lane, thresholds = explained()
    line = growing(2.3e-3)
    thresholds[0, 6] = TAPS[6] - 0.5 * line(1, 7)
    context = {(0, 7): -3e-3}
    truth = lambda code: thresholds[0, 6] + line(code, 7) + context[(0, 7)]
    best = min(range(-31, 32), key=lambda code: abs(truth(code) - TAPS[6]))
    plan = threshold_search.CharacterisationPlan(TAPS, lane)
    drive_plan(plan, thresholds, line, context=context)
    assert not plan.failed
    points = plan.thresholds()[(0, 7)]
    null = trim_line.null_code(points, TAPS[6])
    assert abs(null - best) <= 1, (points, null, best)
    assert trim_line.threshold_at(points, best + 1) > TAPS[6] > trim_line.threshold_at(points, best - 1)
    # with code 0 kept in the line, the plan ends on a line that misses the null
    monkeypatch.setattr(trim_line, "rising_points", trim_line._line_points)
    kept = threshold_search.CharacterisationPlan(TAPS, lane)
    drive_plan(kept, thresholds, line, context=context)
    points = kept.thresholds()[(0, 7)]
    assert abs(trim_line.null_code(points, TAPS[6]) - best) > 1


def test_outputs_that_never_settle_fail_every_search():
    plan = threshold_search.CharacterisationPlan(TAPS, comparators=(4,))
    drive_plan(plan, np.tile(TAPS, (4, 1)), growing(3e-3), stuck=True)
    assert len(plan.failed) == 4 and not plan.known
    assert all("unresolved" in item.error for item in plan.failed)


def test_swapped_input_fails_every_search():
    plan = threshold_search.CharacterisationPlan(TAPS, comparators=(5,))
    drive_plan(plan, np.tile(TAPS, (4, 1)), growing(3e-3), inverted=True)
    assert len(plan.failed) == 4
    assert all("no threshold" in item.error for item in plan.failed)
    assert not plan.known
    with pytest.raises(SpiceError):
        plan.failed[0].search.threshold


def test_failed_search_leaves_the_others(tmp_path):
    thresholds = np.tile(TAPS, (4, 1))
    thresholds[2, 0] = 0.5
    plan = threshold_search.CharacterisationPlan(TAPS, further=1)
    levels = [0.0] * 4
    fake = SyntheticSlices(thresholds, growing(3e-3), 0.35, levels, plan.trims)
    progress = tmp_path / "searches.txt"
    threshold_search.drive(fake, VDD, 0.35, plan, levels, 1.0, progress)
    assert [(item.slice, item.comparator) for item in plan.failed] == [(2, 1)]
    assert len(plan.thresholds()) == 27
    # the failed search was tried twice
    assert len(progress.read_text().splitlines()) == 2 + 27 * 2
    assert plan.retried == {(2, 1, 0)}


def test_trimmed_plan_brackets_each_threshold():
    thresholds = offsets(seed=11)
    line = growing(3.1e-3)
    codes = {key: int(np.random.default_rng(key[0] * 7 + key[1]).integers(-9, 10)) for key in trim_line.EVERY}
    truth = {key: thresholds[key[0], key[1] - 1] + line(codes[key]) for key in trim_line.EVERY}
    # predictions up to 2 mV off either way
    predicted = {key: value + (-1) ** key[1] * 0.002 * (key[0] / 3) for key, value in truth.items()}
    plan = threshold_search.TrimmedPlan(codes, predicted)
    fake, conversions = drive_plan(plan, thresholds, line)
    assert not plan.failed and len(plan.found) == 28
    trimmed = characterise.Trimmed(codes=codes, brackets=plan.found, taps=TAPS, conversions=conversions,
                                   cpu_seconds=0.0)
    offsets_found, bounds = trimmed.offsets(), trimmed.bounds()
    for key, (low, high) in plan.found.items():
        assert low < truth[key] < high
        assert high - low <= threshold_search.TRIMMED_RESOLUTION * (1 + 1e-9)
        offset = truth[key] - TAPS[key[1] - 1]
        assert offsets_found[key] == pytest.approx(offset, abs=threshold_search.TRIMMED_RESOLUTION / 2)
        assert abs(offset) <= bounds[key] <= abs(offset) + threshold_search.TRIMMED_RESOLUTION
    # a prediction within half a resolution takes two conversions
    exact = threshold_search.TrimmedPlan(codes, truth)
    _, quick = drive_plan(exact, thresholds, line)
    assert quick <= threshold_search.START_DISCARD + threshold_search.TRIM_SETTLE + 7 * 2 + 1


def test_trimmed_plan_needs_every_comparator():
    codes = {key: 0 for key in trim_line.EVERY}
    predicted = dict.fromkeys(trim_line.EVERY, 0.0)
    del predicted[(3, 7)]
    with pytest.raises(ValueError):
        threshold_search.TrimmedPlan(codes, predicted)
    codes[(0, 1)] = 40
    with pytest.raises(ValueError):
        threshold_search.TrimmedPlan(codes, dict.fromkeys(trim_line.EVERY, 0.0))


def test_trimmed_bounds_in_both_orders():
    taps = TAPS
    brackets = {(0, 1): (-0.0935, -0.0925), (0, 2): (-0.0555, -0.0545)}
    trimmed = characterise.Trimmed(codes={}, brackets=brackets, taps=taps, conversions=0, cpu_seconds=0.0)
    assert trimmed.bounds()[(0, 1)] == pytest.approx(0.0035)
    assert trimmed.bounds()[(0, 2)] == pytest.approx(0.0055)
    assert trimmed.offsets()[(0, 1)] == pytest.approx(-0.003)
    assert trimmed.offsets()[(0, 2)] == pytest.approx(0.005)


# ------------------------------------------------------------------------------
# Shared ngspice
# ------------------------------------------------------------------------------

RC = "* rc step\nv1 a 0 0\nr1 a b 1k\nc1 b 0 10f\n.save v(b)\n.end\n"


def test_shared_session_pauses_and_takes_new_values(tmp_path):
    for run in range(2):
        session = shared_spice.shared_session(tmp_path / f"rc_{run}.log")
        assert session is shared_spice.shared_session(tmp_path / f"rc_{run}.log")
        session.load(RC)
        session.run_to(100e-12, "tran 0.1p 1n 0 0.5p")
        assert session.last("v(b)") == pytest.approx(0.0, abs=1e-9)

        # tau = 10 ps after a 1 V step at the pause
        session.command("alter v1 dc = 1")
        session.run_to(110e-12)
        assert session.last("v(b)") == pytest.approx(1 - np.exp(-1), abs=0.02)
        session.run_to(200e-12)
        assert session.last("v(b)") == pytest.approx(1.0, abs=1e-3)

        with pytest.raises(SpiceError):
            session.last("v(nowhere)")
        # the transient ends at 1 ns, so a pause past it is never reached
        with pytest.raises(SpiceError):
            session.run_to(2e-9)
        session.remove()
        session.write_log()
        assert "condition met" in (tmp_path / f"rc_{run}.log").read_text()


# ------------------------------------------------------------------------------
# Threshold tables
# ------------------------------------------------------------------------------

def test_threshold_table_round_trip(tmp_path):
    table = {(0, 1): [(0, -0.08575), (4, -0.0751)], (3, 7): [(-31, 0.0125)], (2, 4): [(16, -0.0001)]}
    trim_line.write_thresholds(tmp_path / "table.csv", table)
    read = trim_line.read_thresholds(tmp_path / "table.csv")
    assert read.keys() == table.keys()
    for key, points in table.items():
        assert [code for code, _ in read[key]] == [code for code, _ in sorted(points)]
        for (_, value), (_, expected) in zip(read[key], sorted(points)):
            assert value == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("text", [
    "",
    "slice,comparator,code\n0,1,0\n",
    "slice,comparator,code,threshold_mv\n",
    "slice,comparator,code,threshold_mv\n0,1,0,abc\n",
    "slice,comparator,code,threshold_mv\n4,1,0,1.0\n",
    "slice,comparator,code,threshold_mv\n0,8,0,1.0\n",
    "slice,comparator,code,threshold_mv\n0,1,32,1.0\n",
    "slice,comparator,code,threshold_mv\n0,1,0,1.0\n0,1,0,2.0\n",
    "slice,comparator,code,threshold_mv\n0,1,0,nan\n",
])
def test_garbled_threshold_table_fails(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises((SpiceError, ValueError)):
        trim_line.read_thresholds(path)


def test_missing_threshold_table_fails(tmp_path):
    with pytest.raises(SpiceError):
        trim_line.read_thresholds(tmp_path / "none.csv")


# ------------------------------------------------------------------------------
# Ladder start state
# ------------------------------------------------------------------------------

LADDER_LOG = "\n".join(
    ["tap_1 = 0.305 0.395", "ladder_state_start"]
    + [f"refp_{k} = {0.35 + (k - 4) * 0.015:.6f}" for k in range(1, 8)]
    + [f"refn_{k} = {0.35 - (k - 4) * 0.015:.6f}" for k in range(1, 8)]
    + ["calp = 0.35", "caln = 0.35", "xladder.sp21 = 0.6051", "ctlep = 0.351", "ladder_state_end"])


def test_ladder_state_known_answer():
    state = operating_point.ladder_state(LADDER_LOG)
    assert state["refp_1"] == pytest.approx(0.305)
    assert state["refn_1"] == pytest.approx(0.395)
    assert state["xladder.sp21"] == pytest.approx(0.6051)
    assert "ctlep" not in state


@pytest.mark.parametrize("log", [
    "",
    LADDER_LOG.replace("ladder_state_end", ""),
    LADDER_LOG.replace("calp = 0.35\n", ""),
    LADDER_LOG.replace("xladder.sp21 = 0.6051\n", ""),
    LADDER_LOG.replace("caln = 0.35", "caln = garbled"),
])
def test_garbled_ladder_state_fails(log):
    with pytest.raises(SpiceError):
        operating_point.ladder_state(log)
