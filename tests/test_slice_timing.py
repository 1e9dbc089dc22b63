# ==============================================================================
# test_slice_timing.py    first-rank setup and hold measurement
# ==============================================================================

import numpy as np
import pytest

from model import slice_timing
from model.spice import SpiceError

VDD = 0.7
PS = 1e-12
PERIOD = 250 * PS
RAMP = 10 * PS              # 0-100% of every synthetic edge
FIRST = 100 * PS
CODES = [4, 3, 4, 3, 7, 0]
ARRIVAL = [60, 90, 80, 70, 40, 45]          # ps, fire to code at the pin
DECISION = 30                               # ps, fire to comparator output
MASTER = 15                                 # ps, pin to master feedback node
RANK_DELAY = {0: 30, 1: 50, 2: 30, 3: 30}   # ps, capture phase to rank clock
COMPLEMENT_LEAD = 5                         # ps
END = FIRST + 5 * PERIOD + 200 * PS
TIME = np.arange(0, END, 0.1 * PS)


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def steps(times, levels, start):
    """Piecewise-linear wave from level start, moving to levels[k] centred on times[k]."""
    points_t, points_v, level = [0.0], [start], start
    for when, value in zip(times, levels):
        if value == level:
            continue
        points_t += [when - RAMP / 2, when + RAMP / 2]
        points_v += [level, value]
        level = value
    points_t.append(END)
    points_v.append(level)
    return np.interp(TIME, points_t, points_v)


def square(rises, high_time):
    times, levels = [], []
    for rise in rises:
        times += [rise, rise + high_time]
        levels += [VDD, 0.0]
    return steps(times, levels, 0.0)


def waves(arrival=ARRIVAL, rank_delay=RANK_DELAY, captured=CODES):
    fires = FIRST + PERIOD * np.arange(len(CODES))
    rises = FIRST + PERIOD * np.arange(-1, len(CODES) + 1)
    found = {"time": TIME}
    for phase in range(4):
        found[f"v(ckb_{phase})"] = square(rises[rises >= 0] + phase * PERIOD / 4, PERIOD / 2)
    for rank, (clock, complement) in slice_timing.RANK_CLOCKS.items():
        phase = (rank + 3) % 4
        edges = rises + phase * PERIOD / 4 + rank_delay[rank] * PS
        edges = edges[edges > RAMP]
        found[f"v(xretimer.{clock})"] = square(edges, PERIOD / 2)
        found[f"v(xretimer.{complement})"] = VDD - square(edges - COMPLEMENT_LEAD * PS, PERIOD / 2)
    arrivals = fires + np.array(arrival) * PS
    captures = fires + (187.5 + rank_delay[0] + 10) * PS
    for bit in range(3):
        levels = [VDD * ((code >> bit) & 1) for code in CODES]
        found[f"v(code0_{bit})"] = steps(arrivals, levels, levels[0])
        found[f"v(xretimer.xa0.x{bit}.mf)"] = steps(arrivals + MASTER * PS, levels, levels[0])
        held = [VDD * ((code >> bit) & 1) for code in captured]
        found[f"v(xretimer.a0_{bit})"] = steps(captures, held, 0.0)
    found["v(xslice.t_4)"] = steps(fires + DECISION * PS, [VDD * (code >= 4) for code in CODES], VDD)
    return found


PLAN = slice_timing.Plan(codes=CODES, setup_cases=(1, 2), rated_case=3, period=PERIOD)


# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

def test_crossings_direction_and_time():
    time = np.array([0, 10, 20, 30]) * PS
    wave = np.array([0, 0.7, 0.7, 0])
    assert slice_timing.crossings(time, wave, 0.35, True) == pytest.approx([5 * PS])
    assert slice_timing.crossings(time, wave, 0.35, False) == pytest.approx([25 * PS])


def test_transition_time_of_a_ramp():
    wave = steps([50 * PS], [VDD], 0.0)
    assert slice_timing.transition_time(TIME, wave, VDD, True, 0) == pytest.approx(8 * PS, abs=0.05 * PS)
    with pytest.raises(SpiceError):
        slice_timing.transition_time(TIME, wave, VDD, False, 0)


def test_first_departure():
    wave = steps([50 * PS], [VDD], 0.0)
    # 10% of the swing is reached 1 ps into a 10 ps ramp that starts at 45 ps
    assert slice_timing.first_departure(TIME, wave, 0, 0.1 * VDD) == pytest.approx(46 * PS, abs=0.05 * PS)
    assert slice_timing.first_departure(TIME, wave, 60 * PS, 0.1 * VDD) == np.inf


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def test_known_margins():
    figures = slice_timing.measure(waves(), VDD, PLAN)
    # earliest opening: 187.5 + 30 - 5; last bit taken: 90 + 15
    assert figures["setup_margin_ps"] == pytest.approx(107.5, abs=0.2)
    # latest shut: 187.5 + 50 + 4; earliest change: 250 + 40 - 4
    assert figures["hold_margin_ps"] == pytest.approx(44.5, abs=0.2)
    assert figures["clock_to_code_ps"] == pytest.approx(90, abs=0.2)
    assert figures["clock_to_code_rated_ps"] == pytest.approx(70, abs=0.2)
    assert figures["encoder_ps"] == pytest.approx(60, abs=0.2)
    assert figures["code_edge_ps"] == pytest.approx(8, abs=0.1)
    assert figures["rank_opening_spread_ps"] == pytest.approx(20, abs=0.2)
    assert figures["first_rank_wrong_codes"] == 0


def test_worst_setup_case_in_either_order():
    early_late = slice_timing.measure(waves(arrival=[60, 80, 90, 70, 40, 45]), VDD, PLAN)
    late_early = slice_timing.measure(waves(arrival=[60, 90, 80, 70, 40, 45]), VDD, PLAN)
    assert early_late["setup_margin_ps"] == pytest.approx(107.5, abs=0.2)
    assert late_early["setup_margin_ps"] == pytest.approx(107.5, abs=0.2)


def test_worst_rank_in_either_order():
    first_late = slice_timing.measure(waves(rank_delay={0: 30, 1: 50, 2: 20, 3: 30}), VDD, PLAN)
    last_late = slice_timing.measure(waves(rank_delay={0: 30, 1: 20, 2: 30, 3: 50}), VDD, PLAN)
    for figures in (first_late, last_late):
        # setup from the rank that opens at 187.5 + 20 - 5, hold from the one that shuts at 187.5 + 50 + 4
        assert figures["setup_margin_ps"] == pytest.approx(97.5, abs=0.2)
        assert figures["hold_margin_ps"] == pytest.approx(44.5, abs=0.2)


def test_late_code_gives_negative_setup():
    figures = slice_timing.measure(waves(arrival=[60, 230, 80, 70, 40, 45]), VDD, PLAN)
    assert figures["setup_margin_ps"] == pytest.approx(212.5 - 245, abs=0.2)


def test_wrong_capture_is_counted():
    figures = slice_timing.measure(waves(captured=[4, 3, 4, 7, 7, 0]), VDD, PLAN)
    assert figures["first_rank_wrong_codes"] == 1


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_vector_fails():
    found = waves()
    del found["v(xretimer.ck2)"]
    with pytest.raises(SpiceError):
        slice_timing.measure(found, VDD, PLAN)


def test_garbled_waveform_fails():
    found = waves()
    found["v(code0_1)"] = found["v(code0_1)"].copy()
    found["v(code0_1)"][1000] = np.nan
    with pytest.raises(SpiceError):
        slice_timing.measure(found, VDD, PLAN)


def test_code_that_never_moves_fails():
    found = waves()
    found["v(code0_2)"] = np.full_like(TIME, VDD)
    with pytest.raises(SpiceError):
        slice_timing.measure(found, VDD, PLAN)


def test_short_run_fails():
    found = {name: wave[TIME < FIRST + 2 * PERIOD] for name, wave in waves().items()}
    with pytest.raises(SpiceError):
        slice_timing.measure(found, VDD, PLAN)


def test_power_up_edges_are_no_fires():
    found = waves()
    for phase in range(4):
        pulse = steps([5 * PS, 60 * PS], [VDD, 0.0], 0.0)
        found[f"v(ckb_{phase})"] = np.maximum(found[f"v(ckb_{phase})"], pulse)
    figures = slice_timing.measure(found, VDD, PLAN)
    assert figures["setup_margin_ps"] == pytest.approx(107.5, abs=0.2)
    assert figures["hold_margin_ps"] == pytest.approx(44.5, abs=0.2)
