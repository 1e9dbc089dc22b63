# ==============================================================================
# test_characterise.py    threshold search, decisions and trim fit
# ==============================================================================

import numpy as np
import pytest

from model import characterise
from model.spice import SpiceError

VDD = 0.7


def synthetic(threshold, step=0.0):
    """A noiseless comparator: high above threshold + step * code."""
    return lambda level, code=0: int(level > threshold + step * code)


def search(comparator, start, step=4e-3, code=0):
    found = characterise.ThresholdSearch(start, step)
    while not found.done:
        level = found.next_level()
        found.update(level, comparator(level, code))
    return found


# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------

def test_trim_bits_sign_magnitude():
    assert characterise.trim_bits(0, 6) == [0, 0, 0, 0, 0, 0]
    assert characterise.trim_bits(8, 6) == [0, 0, 0, 1, 0, 1]
    assert characterise.trim_bits(-8, 6) == [0, 0, 0, 1, 0, 0]
    assert characterise.trim_bits(31, 6) == [1, 1, 1, 1, 1, 1]
    assert characterise.trim_bits(-15, 5) == [1, 1, 1, 1, 0]
    for bad in (32, -32, 1.0, True):
        with pytest.raises(ValueError):
            characterise.trim_bits(bad, 6)
    with pytest.raises(ValueError):
        characterise.trim_bits(16, 5)


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def test_decision_reads_both_outputs():
    assert characterise.decision(0.69, 0.01, VDD) == 1
    assert characterise.decision(0.01, 0.69, VDD) == 0


def test_garbled_decision_fails():
    for q, qb in ((0.0, 0.0), (0.7, 0.7), (0.35, 0.35), (np.nan, 0.0), (0.6, 0.3)):
        with pytest.raises(SpiceError):
            characterise.decision(q, qb, VDD)


# ------------------------------------------------------------------------------
# Search and threshold
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [-0.0913, -0.0301, 0.0, 0.0042, 0.0159, 0.0687])
def test_search_finds_known_threshold(threshold):
    found = search(synthetic(threshold), start=0.0)
    assert found.high - found.low <= characterise.RESOLUTION * (1 + 1e-9)
    assert found.threshold == pytest.approx(threshold, abs=characterise.RESOLUTION / 2)
    assert len(found.levels) <= 13


def test_search_start_beside_threshold_is_short():
    found = search(synthetic(0.0301), start=0.030, step=1e-3)
    assert found.threshold == pytest.approx(0.0301, abs=0.25e-3)
    assert len(found.levels) <= 3


def test_search_outside_limit_fails():
    with pytest.raises(SpiceError):
        search(synthetic(0.6), start=0.0)


def test_search_stops_after_its_conversions():
    found = characterise.ThresholdSearch(0.0, 1e-3, resolution=1e-9, conversions=5)
    with pytest.raises(SpiceError):
        while not found.done:
            found.update(found.next_level(), synthetic(0.0123)(found.next_level()))


def test_threshold_from_decisions():
    threshold, width = characterise.threshold_from_decisions(
        [0.0, -0.004, -0.012, -0.008, -0.010, -0.009], [1, 1, 0, 1, 0, 0])
    assert threshold == pytest.approx(-0.0085)
    assert width == pytest.approx(0.001)
    # a comparator read the other way round is not monotonic
    with pytest.raises(SpiceError):
        characterise.threshold_from_decisions([0.0, -0.004, -0.012], [0, 0, 1])


@pytest.mark.parametrize("levels, decisions", [
    ([], []),
    ([0.0, 0.01], [1]),
    ([0.0, 0.01], [0, 0]),
    ([0.0, np.nan], [0, 1]),
    ([0.0, 0.01], [0, 2]),
])
def test_garbled_decisions_fail(levels, decisions):
    with pytest.raises(SpiceError):
        characterise.threshold_from_decisions(levels, decisions)


def test_predict_from_known_codes():
    start, step = characterise.predict([], -0.03, 8)
    assert start == pytest.approx(-0.03 + 8 * characterise.NOMINAL_TRIM_STEP)
    start, _ = characterise.predict([(0, -0.025)], -0.03, -8)
    assert start == pytest.approx(-0.025 - 8 * characterise.NOMINAL_TRIM_STEP)
    start, step = characterise.predict([(0, -0.025), (8, -0.009)], -0.03, 31)
    assert start == pytest.approx(-0.025 + 31 * 0.002)
    assert step == pytest.approx(2e-3)
    # a growing step is followed from the nearest codes, in either order
    points = [(16, 0.030), (0, -0.025), (8, -0.009)]
    for order in (points, points[::-1]):
        start, step = characterise.predict(order, -0.03, 31)
        assert start == pytest.approx(0.030 + 15 * 0.039 / 8)
    start, step = characterise.predict(points, -0.03, 4)
    assert start == pytest.approx(-0.017)
    assert step == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        characterise.predict([(16, 0.030), (16, 0.031)], -0.03, 15)


# ------------------------------------------------------------------------------
# Trim steps
# ------------------------------------------------------------------------------

def trimmed_thresholds(offset, step, codes):
    comparator = synthetic(offset, step)
    return [search(comparator, start=offset + step * code, step=2e-3, code=code).threshold
            for code in codes]


def test_trim_step_known_answer():
    codes = [0, 8, -8, 31, -31]
    fit = characterise.fit_trim(codes, trimmed_thresholds(0.011, 2.1e-3, codes))
    # a factor of 2 in the step or a swapped sign is far outside these bounds
    assert fit.step == pytest.approx(2.1e-3, rel=0.02)
    assert fit.intercept == pytest.approx(0.011, abs=0.5e-3)
    assert fit.full_range == pytest.approx(62 * 2.1e-3, abs=0.5e-3)
    assert fit.monotonic


def test_swapped_trim_sign_is_seen():
    codes = [0, 8, -8, 31, -31]
    fit = characterise.fit_trim(codes, trimmed_thresholds(0.011, -2.1e-3, codes))
    assert fit.step == pytest.approx(-2.1e-3, rel=0.02)
    assert fit.full_range < 0
    assert not fit.monotonic


def test_fit_does_not_depend_on_order():
    codes = [-31, -8, 0, 8, 31]
    thresholds = [0.011 + 0.002 * code for code in codes]
    forward = characterise.fit_trim(codes, thresholds)
    backward = characterise.fit_trim(codes[::-1], thresholds[::-1])
    assert forward == backward
    assert forward.full_range == pytest.approx(0.124)


def test_non_monotonic_trim_is_seen():
    codes = [-31, -8, 0, 8, 31]
    thresholds = [-0.05, -0.006, 0.0, -0.001, 0.06]
    assert not characterise.fit_trim(codes, thresholds).monotonic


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
        characterise.fit_trim(codes, thresholds)


# ------------------------------------------------------------------------------
# Worst offset
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    values = [0.003, -0.0151, 0.0149, 0.0]
    assert characterise.worst(values) == (1, -0.0151)
    assert characterise.worst(values[::-1]) == (2, -0.0151)


def test_worst_of_nothing_fails():
    for values in ([], [0.001, np.nan]):
        with pytest.raises(SpiceError):
            characterise.worst(values)


# ------------------------------------------------------------------------------
# Bench timing and deck
# ------------------------------------------------------------------------------

def test_stop_precedes_the_next_track_window():
    for index in range(4):
        for conversion in range(3):
            moment = characterise.stop_time(index, conversion)
            next_rise = characterise.FIRST_RISE + index * characterise.UI + (conversion + 1) * characterise.PERIOD
            fire = next_rise - characterise.PERIOD + 2 * characterise.UI
            assert fire + 80e-12 < moment < next_rise - characterise.EDGE / 2


def test_plan_uses_what_it_found():
    plan = characterise.Plan(codes=[0, 8], taps=np.array([-0.09, -0.06, -0.03, 0, 0.03, 0.06, 0.09]))
    start, _ = plan.start(1, 5, 0)
    assert start == pytest.approx(0.03)

    plan.record(characterise.Search(1, 5, 0, search(synthetic(0.0412), start=0.03)))
    start, _ = plan.start(1, 5, 8)
    assert start == pytest.approx(0.0412 + 8 * characterise.NOMINAL_TRIM_STEP, abs=0.25e-3)

    # a code searched again replaces its earlier threshold
    for threshold in (0.0601, 0.0655):
        plan.record(characterise.Search(1, 5, 8, search(synthetic(threshold), start=0.06)))
    assert len(plan.known[(1, 5)]) == 2
    start, _ = plan.start(1, 5, 16)
    assert start == pytest.approx(0.0655 + 8 * (0.0655 - 0.0412) / 8, abs=0.5e-3)


def test_threshold_deck_passes_mismatch(tmp_path):
    from model import mismatch
    lane = mismatch.draw(mismatch.NAMED_SEED)
    setting = {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    taps = np.array([-0.09, -0.06, -0.03, 0, 0.03, 0.06, 0.09])
    deck = characterise.threshold_deck(setting, lane, 0.35, taps, [0.0, 0.01, -0.01, 0.02], 8)
    assert deck.startswith("* comparator thresholds")
    assert deck.rstrip().endswith(".end")
    assert f"dvt_sig_4={lane.signal[2, 3]:.6e}" in deck.splitlines()[
        next(i for i, line in enumerate(deck.splitlines()) if line.startswith("Xslice2"))]
    assert "Vtrim_3 trim_3 0 0.7" in deck and "Vtrim_5 trim_5 0 0.7" in deck
    assert "Vin_1p insrc_1p 0 0.355" in deck
    assert "{87*rscale}" in deck


# ------------------------------------------------------------------------------
# Search schedule against a synthetic slice
# ------------------------------------------------------------------------------

class SyntheticSlices:
    """Stands in for the session: every comparator decides at its slice's fire time on the
    input level then applied, and holds the decision until the next fire."""

    def __init__(self, thresholds, step, common_mode, levels, inverted=False):
        self.inverted = inverted
        self.thresholds = np.asarray(thresholds)       # [slice, comparator - 1]
        self.step = step
        self.common = common_mode
        self.inputs = {(index, side): common_mode + sign * levels[index] / 2
                       for index in range(4) for side, sign in (("p", 1), ("n", -1))}
        self.trim = [0] * 6
        self.now = 0.0
        self.decided = np.zeros((4, 7), dtype=int)

    def code(self):
        magnitude = sum(bit << index for index, bit in enumerate(self.trim[:5]))
        return magnitude if self.trim[5] else -magnitude

    def command(self, text):
        name, value = text.split()[1], float(text.split("=")[1])
        if name.startswith("vtrim_"):
            self.trim[int(name[6:])] = int(value > VDD / 2)
        else:
            self.inputs[(int(name[4]), name[5])] = value

    def run_to(self, stop, start_command=None):
        for index in range(4):
            for conversion in range(400):
                fire = (characterise.FIRST_RISE + index * characterise.UI
                        + conversion * characterise.PERIOD + 2 * characterise.UI)
                if self.now < fire <= stop:
                    level = self.inputs[(index, "p")] - self.inputs[(index, "n")]
                    limits = self.thresholds[index] + self.step * self.code()
                    self.decided[index] = (level > limits) != self.inverted
        self.now = stop

    def last(self, name):
        index, output = int(name[8]), name.split(".")[1].rstrip(")")
        comparator = int(output.split("_")[1])
        high = self.decided[index, comparator - 1]
        return VDD * (high if output.startswith("t_") else 1 - high)


def test_schedule_finds_every_threshold():
    taps = np.array([-0.09, -0.06, -0.03, 0, 0.03, 0.06, 0.09])
    generator = np.random.default_rng(3)
    thresholds = taps + generator.normal(0, 0.014, size=(4, 7))
    step = 2.3e-3
    plan = characterise.Plan(codes=[0, 8, 31], taps=taps)
    levels = [plan.start(index, 1, 0)[0] for index in range(4)]
    fake = SyntheticSlices(thresholds, step, 0.35, levels)
    finished, conversions = characterise._drive(fake, VDD, 0.35, plan, levels, 1.0)
    assert len(finished) == 3 * 28
    for item in finished:
        expected = thresholds[item.slice, item.comparator - 1] + step * item.code
        assert item.search.threshold == pytest.approx(expected, abs=characterise.RESOLUTION / 2)
    # searches of one slice run back to back, so the slowest slice sets the count
    assert conversions < 3 * (7 * 9 + characterise.TRIM_SETTLE + 2) + characterise.START_SETTLE


def test_schedule_with_a_swapped_input_fails():
    taps = np.array([-0.09, -0.06, -0.03, 0, 0.03, 0.06, 0.09])
    plan = characterise.Plan(codes=[0], taps=taps, comparators=(5,))
    levels = [plan.start(index, 5, 0)[0] for index in range(4)]
    fake = SyntheticSlices(np.tile(taps, (4, 1)), 0.0, 0.35, levels, inverted=True)
    finished, _ = characterise._drive(fake, VDD, 0.35, plan, levels, 1.0)
    assert len(finished) == 4
    assert all("no threshold" in item.error for item in finished)
    assert not plan.known
    with pytest.raises(SpiceError):
        finished[0].search.threshold


def test_failed_search_leaves_the_others(tmp_path):
    taps = np.array([-0.09, -0.06, -0.03, 0, 0.03, 0.06, 0.09])
    thresholds = np.tile(taps, (4, 1))
    thresholds[2, 0] = 0.5
    plan = characterise.Plan(codes=[0], taps=taps)
    levels = [plan.start(index, 1, 0)[0] for index in range(4)]
    fake = SyntheticSlices(thresholds, 0.0, 0.35, levels)
    progress = tmp_path / "searches.txt"
    finished, _ = characterise._drive(fake, VDD, 0.35, plan, levels, 1.0, progress)
    failed = [item for item in finished if item.error]
    assert [(item.slice, item.comparator) for item in failed] == [(2, 1)]
    assert len(finished) == 28
    assert len(progress.read_text().splitlines()) == 28


# ------------------------------------------------------------------------------
# Shared ngspice
# ------------------------------------------------------------------------------

def test_shared_session_pauses_and_takes_new_values(tmp_path):
    session = characterise.SharedSpice(tmp_path / "rc.log")
    session.load("* rc step\nv1 a 0 0\nr1 a b 1k\nc1 b 0 10f\n.save v(b)\n.end\n")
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
    session.write_log()
    assert "condition met" in (tmp_path / "rc.log").read_text()


# ------------------------------------------------------------------------------
# Threshold tables
# ------------------------------------------------------------------------------

def test_threshold_table_round_trip(tmp_path):
    table = {(0, 1, 0): -0.08575, (3, 7, -31): 0.0125, (2, 4, 16): -0.0001}
    characterise.write_thresholds(tmp_path / "table.csv", table)
    read = characterise.read_thresholds(tmp_path / "table.csv")
    assert read.keys() == table.keys()
    for key, value in table.items():
        assert read[key] == pytest.approx(value, abs=1e-9)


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
        characterise.read_thresholds(path)


def test_missing_threshold_table_fails(tmp_path):
    with pytest.raises(SpiceError):
        characterise.read_thresholds(tmp_path / "none.csv")


# ------------------------------------------------------------------------------
# Ladder start state
# ------------------------------------------------------------------------------

LADDER_LOG = "\n".join(
    ["tap_1 = 0.305 0.395", "ladder_state_start"]
    + [f"refp_{k} = {0.35 + (k - 4) * 0.015:.6f}" for k in range(1, 8)]
    + [f"refn_{k} = {0.35 - (k - 4) * 0.015:.6f}" for k in range(1, 8)]
    + ["calp = 0.35", "caln = 0.35", "xladder.sp21 = 0.6051", "ctlep = 0.351", "ladder_state_end"])


def test_ladder_state_known_answer():
    state = characterise.ladder_state(LADDER_LOG)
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
        characterise.ladder_state(log)


def test_threshold_deck_starts_the_ladder_at_its_operating_point(tmp_path):
    from model import mismatch
    setting = {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    taps = np.array([-0.09, -0.06, -0.03, 0, 0.03, 0.06, 0.09])
    ladder = characterise.ladder_state(LADDER_LOG)
    deck = characterise.threshold_deck(setting, mismatch.zero(), 0.35, taps, [0.0] * 4, 0, ladder)
    start = next(line for line in deck.splitlines() if line.startswith(".ic"))
    assert "v(calp)=0.35 " in start and "v(xladder.sp21)=0.6051" in start
