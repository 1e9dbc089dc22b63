# ==============================================================================
# test_ber.py    error-rate estimate and phase sweep checks
# ==============================================================================

import dataclasses
import math

import numpy as np
import pytest

from model import ber, decoder

TAPS     = ber.MIN_TAPS
PHASES   = (np.arange(ber.STEPS_PER_UI) - 16) / ber.STEPS_PER_UI
LADDER   = np.arange(-90, 91, 30) * 1e-3
NOISE_TT = 1.7148e-3    # 1.5 mV input with 2 kT/C of 12 fF at 300.15 K
RJ_UI    = 0.015

# Held-value pulse at tt on 32 phases, row 16 nominal, pre-cursor first, in mV. It was fitted
# to the CTLE output of the front-end pulse-fit run (72 PRBS7 symbols) of the last CI run,
# 5.5 ps later and 1.078 times larger, which matched that run's held values within 0.75 mV rms.
PULSES_TT_MV = np.array([
    [  0.13,  33.15,  70.86,  -2.32,  -4.27,  -3.19,  -1.83,  -0.48,  -0.07,   0.28,   0.48,   0.69,   0.31,   0.29],
    [  0.11,  37.13,  68.13,  -2.85,  -4.63,  -3.23,  -1.73,  -0.44,  -0.03,   0.30,   0.50,   0.70,   0.31,   0.28],
    [  0.10,  41.16,  65.12,  -3.36,  -4.91,  -3.26,  -1.64,  -0.41,   0.01,   0.32,   0.52,   0.70,   0.32,   0.26],
    [  0.09,  45.23,  61.90,  -3.83,  -5.13,  -3.27,  -1.57,  -0.39,   0.03,   0.33,   0.54,   0.69,   0.33,   0.24],
    [  0.07,  49.29,  58.53,  -4.29,  -5.31,  -3.28,  -1.49,  -0.36,   0.05,   0.34,   0.55,   0.67,   0.34,   0.23],
    [  0.06,  53.31,  55.05,  -4.71,  -5.44,  -3.27,  -1.41,  -0.34,   0.07,   0.35,   0.57,   0.66,   0.35,   0.21],
    [  0.05,  57.28,  51.51,  -5.11,  -5.55,  -3.26,  -1.34,  -0.32,   0.09,   0.35,   0.57,   0.64,   0.36,   0.19],
    [  0.03,  61.14,  47.95,  -5.47,  -5.63,  -3.24,  -1.27,  -0.30,   0.10,   0.35,   0.58,   0.62,   0.37,   0.17],
    [  0.02,  64.88,  44.42,  -5.80,  -5.68,  -3.21,  -1.21,  -0.29,   0.12,   0.35,   0.59,   0.60,   0.38,   0.15],
    [  0.01,  68.47,  40.95,  -6.10,  -5.71,  -3.17,  -1.14,  -0.27,   0.13,   0.35,   0.60,   0.58,   0.38,   0.13],
    [  0.02,  71.90,  37.58,  -6.38,  -5.72,  -3.13,  -1.08,  -0.26,   0.13,   0.35,   0.60,   0.55,   0.38,   0.10],
    [  0.04,  75.17,  34.30,  -6.64,  -5.71,  -3.10,  -1.03,  -0.24,   0.14,   0.34,   0.60,   0.52,   0.39,   0.07],
    [  0.09,  78.24,  31.16,  -6.86,  -5.69,  -3.05,  -0.97,  -0.23,   0.15,   0.34,   0.60,   0.50,   0.39,   0.06],
    [  0.16,  81.12,  28.13,  -7.07,  -5.66,  -2.99,  -0.91,  -0.22,   0.15,   0.34,   0.60,   0.47,   0.39,   0.03],
    [  0.28,  83.77,  25.27,  -7.24,  -5.62,  -2.94,  -0.87,  -0.20,   0.16,   0.34,   0.60,   0.45,   0.39,   0.01],
    [  0.47,  86.13,  22.59,  -7.39,  -5.57,  -2.88,  -0.82,  -0.19,   0.17,   0.35,   0.61,   0.43,   0.39,  -0.01],
    [  0.74,  88.23,  20.08,  -7.52,  -5.51,  -2.83,  -0.77,  -0.18,   0.17,   0.35,   0.61,   0.41,   0.38,  -0.02],
    [  1.14,  90.05,  17.76,  -7.62,  -5.43,  -2.77,  -0.74,  -0.17,   0.18,   0.35,   0.61,   0.40,   0.40,  -0.02],
    [  1.66,  91.61,  15.55,  -7.71,  -5.36,  -2.70,  -0.69,  -0.16,   0.19,   0.36,   0.62,   0.37,   0.39,  -0.04],
    [  2.35,  93.01,  13.36,  -7.81,  -5.30,  -2.65,  -0.65,  -0.16,   0.19,   0.37,   0.63,   0.36,   0.40,  -0.03],
    [  3.29,  94.32,  11.10,  -7.94,  -5.24,  -2.61,  -0.62,  -0.16,   0.19,   0.37,   0.64,   0.36,   0.41,  -0.04],
    [  4.48,  94.96,   8.91,  -7.97,  -5.15,  -2.53,  -0.56,  -0.15,   0.20,   0.39,   0.65,   0.33,   0.40,  -0.06],
    [  5.82,  94.80,   6.89,  -7.58,  -4.91,  -2.45,  -0.55,  -0.05,   0.19,   0.43,   0.68,   0.30,   0.38,  -0.11],
    [  7.52,  93.53,   5.36,  -5.76,  -4.41,  -2.56,  -0.62,  -0.17,   0.18,   0.40,   0.70,   0.33,   0.41,  -0.05],
    [  9.29,  90.86,   3.97,  -3.35,  -3.73,  -2.61,  -0.69,  -0.23,   0.16,   0.42,   0.72,   0.33,   0.39,  -0.07],
    [ 11.23,  86.97,   2.77,  -1.20,  -3.15,  -2.70,  -0.77,  -0.37,   0.12,   0.35,   0.70,   0.33,   0.34,   0.02],
    [ 13.38,  83.07,   1.67,  -0.76,  -2.83,  -2.56,  -0.76,  -0.31,   0.17,   0.40,   0.71,   0.31,   0.34,   0.02],
    [ 15.89,  80.11,   0.80,  -1.17,  -2.79,  -2.43,  -0.73,  -0.27,   0.18,   0.40,   0.68,   0.28,   0.32,   0.07],
    [ 18.78,  78.29,   0.03,  -1.89,  -2.88,  -2.28,  -0.64,  -0.22,   0.23,   0.42,   0.69,   0.29,   0.34,   0.11],
    [ 22.03,  76.80,  -0.60,  -2.60,  -2.99,  -2.14,  -0.56,  -0.17,   0.28,   0.43,   0.70,   0.28,   0.31,   0.13],
    [ 25.54,  75.19,  -1.21,  -3.24,  -3.09,  -2.01,  -0.48,  -0.13,   0.32,   0.45,   0.70,   0.28,   0.29,   0.14],
    [ 29.25,  73.23,  -1.80,  -3.77,  -3.19,  -1.90,  -0.42,  -0.08,   0.35,   0.46,   0.70,   0.28,   0.26,   0.14],
])


def flat_link(row, thresholds=None, noise=0.0, rj=0.0, offset=0.0):
    """Link whose 32 rows are equal, so jitter has no effect."""
    row = np.asarray(row, dtype=float)
    thresholds = np.tile(LADDER, (4, 1)) if thresholds is None else thresholds
    return ber.Link(np.tile(row, (ber.STEPS_PER_UI, 1)), PHASES, thresholds, offset, noise, rj)


def cursor_row(values):
    row = np.zeros(TAPS)
    row[:len(values)] = values
    return row


def tt_link():
    return ber.Link(PULSES_TT_MV * 1e-3, PHASES, np.tile(LADDER, (4, 1)), 0.0, NOISE_TT, RJ_UI)


def slicer_link(h0, sigma):
    """No ISI and one sign threshold in reach, so BER = Q(h0 / sigma) at any phase."""
    thresholds = np.tile(np.arange(-3.0, 3.5, 1.0), (4, 1))
    return flat_link(cursor_row([0.0, h0]), thresholds, noise=sigma, rj=0.02)


def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def phase_at(offset, log10_ber, rejected=False):
    estimate = ber.Estimate(q_factor=None if log10_ber is None else ber.q_inverse(10.0 ** log10_ber),
                            points=(), used=())
    rejection = ber.Rejection(random_errors=int(rejected), random_bits=1000, pattern_errors=0,
                              pattern_bits=1000)
    return ber.PhaseResult(offset=offset, phase_ui=offset / 32, lag=0, taps_q=(16, 0, 0, 0),
                           estimate=estimate, rejection=rejection)


def bathtub_sweep():
    """Sweep of typed estimates: a decade of allowance takes one phase off each end."""
    estimates = {offset: -40.0 if abs(offset) < 5 else -3.0 for offset in range(-16, 16)}
    estimates.update({-6: -12.5, -5: -14.0, 5: -15.0, 6: -12.2, 7: None})
    phases = [phase_at(offset, value, rejected=offset in (-16, 15))
              for offset, value in estimates.items()]
    ends = ber.range_ends(phases, allowance=10)
    bare = ber.range_ends(phases)
    return ber.Sweep(phases=tuple(phases), range_ui=(ends[1] - ends[0] + 1) / 32,
                     first_ui=phases[ends[0]].phase_ui, last_ui=phases[ends[1]].phase_ui,
                     pre_cursor=(), tail=(), retrained=False, cpu_s=0.0, allowance=10.0,
                     range_without_allowance_ui=(bare[1] - bare[0] + 1) / 32,
                     first_without_allowance_ui=phases[bare[0]].phase_ui,
                     last_without_allowance_ui=phases[bare[1]].phase_ui)

# ------------------------------------------------------------------------------
# Link samples
# ------------------------------------------------------------------------------


def test_held_values_place_every_cursor():
    # pre-cursor 1, main 10, first post-cursor 100 (volts, for exact sums)
    link = flat_link(cursor_row([1.0, 10.0, 100.0]))
    symbols = np.ones(TAPS + 2)
    symbols[link.head + 1] = -1.0
    held = ber.held_values(link, 16, symbols)
    # slot 0 sees the flipped symbol as pre-cursor, slot 1 as main, slot 2 as post-cursor
    assert held[0] == pytest.approx(-1.0 + 10.0 + 100.0)
    assert held[1] == pytest.approx(1.0 - 10.0 + 100.0)
    assert held[2] == pytest.approx(1.0 + 10.0 - 100.0)


def test_phase_wraps_with_a_column_shift():
    rng = np.random.default_rng(3)
    pulses = rng.normal(size=(ber.STEPS_PER_UI, TAPS))
    assert ber.pulse_row(pulses, 5) == pytest.approx(pulses[5])
    assert ber.pulse_row(pulses, 32 + 5) == pytest.approx(np.append(pulses[5, 1:], 0.0))
    assert ber.pulse_row(pulses, 64 + 5) == pytest.approx(np.append(pulses[5, 2:], [0.0, 0.0]))
    assert ber.pulse_row(pulses, -1) == pytest.approx(np.insert(pulses[31, :-1], 0, 0.0))

    # half a step of jitter past the last row lands between rows 31 and 32
    link = ber.Link(pulses, PHASES, np.tile(LADDER, (4, 1)))
    symbols = rng.choice([-1.0, 1.0], TAPS + 9)
    count = symbols.size - TAPS + 1
    held = ber.held_values(link, 31, symbols, jitter_ui=np.full(count, 0.5 / ber.STEPS_PER_UI))
    row = 0.5 * (pulses[31] + ber.pulse_row(pulses, 32))
    expected = [np.dot(row, symbols[n:n + TAPS][::-1]) for n in range(count)]
    assert held == pytest.approx(expected)


def test_codes_follow_the_slice_of_each_slot():
    thresholds = np.tile(LADDER, (4, 1))
    thresholds[2] += 0.05
    held = np.array([0.0, 0.0, 0.0, 0.0, 0.07, 0.07, 0.07, 0.07])
    assert list(ber.flash_codes(held, thresholds)) == [3, 3, 2, 3, 6, 6, 4, 6]
    assert list(ber.flash_codes(held, thresholds, first_slice=1)) == [3, 2, 3, 3, 6, 4, 6, 6]


def test_training_lag_follows_a_whole_ui():
    link = flat_link(cursor_row([0.005, 0.08, 0.02]), noise=1e-3)
    lag, taps_q, alignment = ber.train(link, 16, seed=4)
    assert alignment.clear and lag == 0
    assert taps_q[0] == pytest.approx(16 * 80 / 15, abs=4)
    # one UI later the main cursor sits one column earlier, and so does the lag
    later, _, _ = ber.train(link, 16 + 32, seed=4)
    assert later == -1

# ------------------------------------------------------------------------------
# Error count and estimate
# ------------------------------------------------------------------------------


def test_count_errors_uses_the_lag():
    rng = np.random.default_rng(5)
    sent = rng.choice([-1, 1], 2000)
    # code k carries the symbol two slots earlier
    codes = np.where(np.roll(sent, 2) > 0, 4, 3)
    errors, bits = ber.count_errors(codes, sent, [16, 0, 0, 0], 2)
    assert errors == 0 and bits == 2000 - decoder.PRE_RUN - decoder.LOOK_AHEAD
    wrong, _ = ber.count_errors(codes, sent, [16, 0, 0, 0], -2)
    assert 0.4 * bits < wrong < 0.6 * bits


def test_estimate_of_a_gaussian_slicer():
    # no ISI and a single sign threshold in reach, so BER = Q(h0 / sigma)
    target = 1e-12
    h0 = 0.1
    sigma = h0 / ber.q_inverse(target)
    thresholds = np.tile(np.arange(-3.0, 3.5, 1.0), (4, 1))
    link = flat_link(cursor_row([0.0, h0]), thresholds, noise=sigma, rj=0.02)
    found = ber.estimate(link, 16, [16, 0, 0, 0], 0, seed=9, ladder=(6, 5, 4, 3),
                         max_symbols=4_000_000, min_errors=20000)
    assert [point.scale for point in found.used] == [3, 4, 5, 6]
    for point in found.points:
        exact = 0.5 * math.erfc(h0 / (point.scale * sigma) / math.sqrt(2))
        assert point.rate == pytest.approx(exact, rel=0.05)
    assert abs(found.log10_ber - math.log10(target)) < math.log10(3)
    assert found.meets(2 * target) and not found.meets(target / 10)


def test_estimate_with_too_few_errors_is_not_zero():
    link = flat_link(cursor_row([0.0, 0.1]), np.tile(np.arange(-3.0, 3.5, 1.0), (4, 1)),
                     noise=1e-3)
    found = ber.estimate(link, 16, [16, 0, 0, 0], 0, seed=9, ladder=(3, 2), max_symbols=50_000)
    assert found.q_factor is None and found.ber is None and not found.meets()
    assert found.points[0].errors == 0 and found.points[0].bits >= 50_000
    assert len(found.points) == 1


def test_fit_keeps_a_free_intercept():
    # Q^-1 = 1 + 4/m exactly, so the value at m = 1 is 5, not 4
    points = [ber.Point(scale=m, errors=round(1e9 * 0.5 * math.erfc((1 + 4 / m) / math.sqrt(2))),
                        bits=10**9) for m in (2.0, 3.0, 4.0)]
    found = ber.extrapolate(points)
    assert found.q_factor == pytest.approx(5.0, abs=0.01)

# ------------------------------------------------------------------------------
# Rejection
# ------------------------------------------------------------------------------


def test_de_bruijn_holds_every_window_once():
    sequence = ber.de_bruijn(4)
    assert sequence.size == 16
    cyclic = np.concatenate([sequence, sequence[:3]])
    windows = {tuple(cyclic[k:k + 4]) for k in range(16)}
    assert len(windows) == 16


def test_pattern_error_rejects_a_phase():
    clean = flat_link(cursor_row([0.0, 0.08, 0.02]))
    assert not ber.reject(clean, 16, [85, 21, 0, 0], 0, seed=1, random_count=20000).rejected

    # nine post-cursors beyond h3 of 6 mV leave 6 mV of worst-case margin, and of 7 mV none
    for step, failing in ((0.006, False), (0.007, True)):
        tail = flat_link(cursor_row([0.0, 0.08, 0.02, 0.0, 0.0] + [step] * 9))
        errors, bits = ber.pattern_errors(tail, 16, [85, 21, 0, 0], 0)
        assert (errors > 0) == failing and bits == 4 * 2 ** TAPS
    rejection = ber.reject(tail, 16, [85, 21, 0, 0], 0, seed=1, random_count=1000)
    assert rejection.rejected and rejection.pattern_errors == errors


def test_a_failed_training_rejects_a_phase():
    rejection = ber.Rejection(random_errors=0, random_bits=10, pattern_errors=0, pattern_bits=10,
                              trained=False)
    assert rejection.rejected

# ------------------------------------------------------------------------------
# Phase range
# ------------------------------------------------------------------------------


def test_range_takes_the_run_around_the_nominal_phase():
    passed = [False, True, True, True, False, True, True, True, True, True, False]
    assert ber.phase_range(passed, 2) == (1, 3)
    assert ber.phase_range(passed, 7) == (5, 9)
    assert ber.phase_range(passed[::-1], 8) == (7, 9)
    assert ber.phase_range(passed[::-1], 3) == (1, 5)
    assert ber.phase_range(passed, 4) is None
    assert ber.phase_range([True] * 6, 0) == (0, 5)


def test_allowance_takes_a_decade_off_the_estimate():
    assert phase_at(0, -12.3).passed() and not phase_at(0, -12.3).passed(allowance=10)
    assert phase_at(0, -13.1).passed(allowance=10)
    assert not phase_at(0, -11.9).passed()
    assert not phase_at(0, -30.0, rejected=True).passed(allowance=10)
    assert not phase_at(0, None).passed()

    swept = bathtub_sweep()
    assert (swept.first_ui, swept.last_ui) == (-5 / 32, 5 / 32)
    assert (swept.first_without_allowance_ui, swept.last_without_allowance_ui) == (-6 / 32, 6 / 32)
    assert swept.range_ui == pytest.approx(11 / 32)
    assert swept.range_without_allowance_ui == pytest.approx(13 / 32)


def test_cursor_fractions_of_the_decoder_main_cursor():
    row = cursor_row([-0.004, 0.08, 0.02, 0.01, 0.005, 0.002, -0.002])
    pre, tail = ber.cursor_fractions(row)
    assert pre == pytest.approx(0.05)
    assert tail == pytest.approx(0.05)
    with pytest.raises(ber.BerError):
        ber.cursor_fractions(row, lag=-1)

# ------------------------------------------------------------------------------
# Count against the estimate
# ------------------------------------------------------------------------------


def test_count_of_a_gaussian_slicer_meets_its_exact_fit():
    h0 = 0.1
    sigma = h0 / ber.q_inverse(1e-12)
    link = slicer_link(h0, sigma)
    found = ber.estimate(link, 16, [16, 0, 0, 0], 0, seed=9, ladder=(6, 5, 4, 3),
                         max_symbols=2_000_000, min_errors=5000)
    count = ber.compare(link, 16, [16, 0, 0, 0], 0, found, seed=9, predicted_errors=1000)

    last = found.used[0]
    assert last.scale == 3
    assert count.decades == pytest.approx(1.5)
    assert math.log10(last.rate) - math.log10(q_function(h0 / (count.scale * sigma))) \
        == pytest.approx(1.5, abs=0.05)
    assert count.rate == pytest.approx(q_function(h0 / (count.scale * sigma)), rel=0.1)
    assert count.ratio == pytest.approx(1.0, abs=0.15)
    assert count.enough and count.errors > 700


def test_count_shows_an_estimate_that_is_low():
    # the typed fit lies 0.25 above the true Q^-1 = k/m, so its rate is low at every scale
    h0 = 0.1
    sigma = h0 / ber.q_inverse(1e-12)
    k = h0 / sigma
    link = slicer_link(h0, sigma)
    last = ber.Point(scale=3.0, errors=round(1e6 * q_function(k / 3)), bits=10**6)
    low = ber.Estimate(q_factor=0.25 + k, points=(last,), used=(ber.Point(4.0, 1, 1), last),
                       intercept=0.25, slope=k)
    count = ber.compare(link, 16, [16, 0, 0, 0], 0, low, seed=5, predicted_errors=1000)

    expected = q_function(k / count.scale) / q_function(0.25 + k / count.scale)
    assert expected > 2
    assert count.ratio == pytest.approx(expected, rel=0.12)
    assert count.log10_estimate == pytest.approx(math.log10(last.rate) - 1.5)


def test_count_scales_the_jitter_as_the_ladder_does():
    # h0 falls linearly to zero 4 steps early and noise is off, so BER = Q(0.125 UI / rj)
    rj = 0.02
    rows = np.zeros((ber.STEPS_PER_UI, TAPS))
    rows[:, ber.PRE] = 0.01 * (np.arange(ber.STEPS_PER_UI) - 12)
    link = ber.Link(rows, PHASES, np.tile(np.arange(-3.0, 3.5, 1.0), (4, 1)), 0.0, 0.0, rj)
    found = ber.estimate(link, 16, [16, 0, 0, 0], 0, seed=3, ladder=(4, 3.5, 3, 2.5),
                         max_symbols=1_000_000, min_errors=2000)
    assert found.used[0].rate == pytest.approx(q_function(0.125 / (2.5 * rj)), rel=0.1)
    count = ber.compare(link, 16, [16, 0, 0, 0], 0, found, seed=3, predicted_errors=600)
    assert count.rate == pytest.approx(q_function(0.125 / (count.scale * rj)), rel=0.12)
    assert count.ratio == pytest.approx(1.0, abs=0.15)


def test_short_count_is_marked():
    h0 = 0.1
    sigma = h0 / ber.q_inverse(1e-12)
    link = slicer_link(h0, sigma)
    found = ber.estimate(link, 16, [16, 0, 0, 0], 0, seed=9, ladder=(6, 5, 4, 3),
                         max_symbols=200_000, min_errors=1000)
    count = ber.compare(link, 16, [16, 0, 0, 0], 0, found, seed=9, max_symbols=20_000)
    assert count.bits < 40_000 and not count.enough


def test_worst_ratio_in_both_orders():
    low = ber.Comparison(offset=-5, scale=2.0, decades=1.5, log10_estimate=-5.0, errors=30,
                         bits=10**6)
    high = ber.Comparison(offset=5, scale=2.0, decades=1.5, log10_estimate=-6.0, errors=12,
                          bits=10**6)
    assert low.ratio == pytest.approx(3.0) and high.ratio == pytest.approx(12.0)
    assert ber.worst_ratio([low, high]) is high
    assert ber.worst_ratio([high, low]) is high


def test_counts_at_the_range_ends_and_nominal_phase():
    h0 = 0.1
    sigma = h0 / ber.q_inverse(1e-12)
    link = slicer_link(h0, sigma)
    found = ber.estimate(link, 16, [16, 0, 0, 0], 0, seed=9, ladder=(6, 5, 4, 3),
                         max_symbols=200_000, min_errors=1000)
    swept = bathtub_sweep()
    fitted = dataclasses.replace(swept, phases=tuple(
        dataclasses.replace(phase, estimate=found) for phase in swept.phases))
    counts = ber.compare_range(link, 16, 9, fitted)
    assert {label: count.offset for label, count in counts.items()} == \
        {"first": -5, "nominal": 0, "last": 5}
    assert all(0.5 < count.ratio < 2 for count in counts.values())

    # without a range only the nominal phase is counted, and a phase without a fit never
    closed = dataclasses.replace(fitted, range_ui=0.0, first_ui=None, last_ui=None)
    assert list(ber.compare_range(link, 16, 9, closed)) == ["nominal"]
    unfitted = dataclasses.replace(fitted, phases=tuple(
        dataclasses.replace(phase, estimate=ber.Estimate(None, (), ())) for phase in swept.phases))
    assert ber.compare_range(link, 16, 9, unfitted) == {}


def test_garbled_comparison_input_raises():
    link = slicer_link(0.1, 0.01)
    point = ber.Point(scale=3.0, errors=100, bits=10**4)
    fitted = ber.Estimate(q_factor=7.0, points=(point,), used=(ber.Point(4.0, 200, 10**4), point),
                          intercept=0.0, slope=7.0)
    unfitted = ber.Estimate(q_factor=None, points=(point,), used=())
    falling = dataclasses.replace(fitted, slope=-1.0)
    bare = dataclasses.replace(fitted, intercept=None, slope=None)
    for found, options in ((unfitted, {}), (falling, {}), (bare, {}),
                           (fitted, {"decades": 0.0}), (fitted, {"decades": float("nan")}),
                           (fitted, {"predicted_errors": 0}), (fitted, {"max_symbols": 0})):
        with pytest.raises(ber.BerError):
            ber.compare(link, 16, [16, 0, 0, 0], 0, found, seed=1, **options)
    with pytest.raises(ber.BerError):
        ber.worst_ratio([])
    with pytest.raises(ber.BerError):
        ber.sweep(link, 16, seed=1, taps_q=[16, 0, 0, 0], allowance=0.5)

# ------------------------------------------------------------------------------
# Bathtub table
# ------------------------------------------------------------------------------


def test_bathtub_table_round_trip(tmp_path):
    path = tmp_path / "bathtub.csv"
    ber.write_bathtub(path, bathtub_sweep(), "tt")
    table = ber.read_bathtub(path)
    assert table.corner == "tt" and table.allowance == 10
    assert table.ends == (-5 / 32, 5 / 32) and table.ends_without_allowance == (-6 / 32, 6 / 32)
    assert list(table.offset) == list(range(-16, 16))
    assert table.log10_ber[16] == -40 and table.log10_ber[10] == -12.5
    assert math.isnan(table.log10_ber[23])
    assert table.rejected[0] and table.rejected[31] and not table.rejected[1:31].any()


def test_garbled_bathtub_table_fails(tmp_path):
    good = tmp_path / "good.csv"
    ber.write_bathtub(good, bathtub_sweep(), "tt")
    lines = good.read_text().splitlines()
    cases = {
        "header": [lines[0].replace("log10_ber", "ber")] + lines[1:],
        "short": lines[:-1],
        "number": lines[:5] + [lines[5].replace("-3.0000", "x")] + lines[6:],
        "infinite": lines[:5] + [lines[5].replace("-3.0000", "inf")] + lines[6:],
        "rejection": lines[:5] + [lines[5].replace(",0,10,", ",2,10,")] + lines[6:],
        "ends": lines[:5] + [lines[5].replace("-0.156250", "-0.125000", 1)] + lines[6:],
        "order": [lines[0], lines[2], lines[1]] + lines[3:],
        "empty": [],
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.csv"
        path.write_text("\n".join(text) + "\n")
        assert path.read_text() != good.read_text() or name == "empty"
        with pytest.raises(ber.BerError):
            ber.read_bathtub(path)
    with pytest.raises(ber.BerError):
        ber.read_bathtub(tmp_path / "missing.csv")

# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------


def test_garbled_link_raises():
    good = np.tile(cursor_row([0.0, 0.08]), (ber.STEPS_PER_UI, 1))
    thresholds = np.tile(LADDER, (4, 1))
    nan = good.copy()
    nan[3, 2] = np.nan
    crossed = thresholds.copy()
    crossed[1, [2, 3]] = crossed[1, [3, 2]]
    cases = [
        (nan, PHASES, thresholds),
        (None, PHASES, thresholds),
        (good, None, thresholds),
        (good[:31], PHASES[:31], thresholds),
        (good[:, :8], PHASES, thresholds),
        (good, PHASES * 2, thresholds),
        (good, PHASES, crossed),
        (good, PHASES, thresholds[:3]),
    ]
    for pulses, phases, levels in cases:
        with pytest.raises(ber.BerError):
            ber.Link(pulses, phases, levels)
    with pytest.raises(ber.BerError):
        ber.Link(good, PHASES, thresholds, noise_v=-1e-3)
    with pytest.raises(ber.BerError):
        ber.Link(good, PHASES, thresholds, rj_ui=float("nan"))


def test_garbled_run_input_raises():
    link = flat_link(cursor_row([0.0, 0.08]))
    with pytest.raises(ber.BerError):
        ber.held_values(link, 16, np.zeros(TAPS + 4))
    with pytest.raises(ber.BerError):
        ber.held_values(link, 16, np.ones(TAPS - 1))
    with pytest.raises(ber.BerError):
        ber.held_values(link, 16, np.ones(TAPS + 4), noise_v=np.full(5, np.nan))
    with pytest.raises(ber.BerError):
        ber.estimate(link, 16, [16, 0, 0, 0], 0, seed=1, ladder=(2.0, 1.0))
    with pytest.raises(ber.BerError):
        ber.estimate(link, 16, [16, 0, 0, 0], 0, seed=1, ladder=(2.0, 3.0))
    with pytest.raises(ber.BerError):
        ber.sweep(link, 16, seed=1)
    with pytest.raises(ValueError):
        ber.count_errors(np.full(200, 9), np.ones(200), [16, 0, 0, 0], 0)

# ------------------------------------------------------------------------------
# Project pulse at tt
# ------------------------------------------------------------------------------


def test_tt_pulse_passes_at_nominal_and_fails_half_a_ui_away():
    link = tt_link()
    lag, taps_q, alignment = ber.train(link, 16, seed=21)
    assert alignment.clear and lag == 0
    nominal = ber.estimate(link, 16, taps_q, lag, seed=21)
    assert nominal.meets() and not ber.reject(link, 16, taps_q, lag, seed=21).rejected
    assert min(point.rate for point in nominal.used) > 0
    away = ber.estimate(link, 0, taps_q, lag, seed=21)
    assert not away.meets() or ber.reject(link, 0, taps_q, lag, seed=21).rejected


def test_tt_sweep_with_frozen_taps():
    link = tt_link()
    lag, taps_q, _ = ber.train(link, 16, seed=21)
    result = ber.sweep(link, 16, seed=21, taps_q=taps_q, lag=lag)
    assert len(result.phases) == ber.STEPS_PER_UI
    assert 0.5 <= result.range_ui <= 0.75
    assert result.first_ui < 0 < result.last_ui
    assert result.range_ui == pytest.approx(result.last_ui - result.first_ui + 1 / 32)
    assert result.allowance == ber.ALLOWANCE == 10
    assert result.first_without_allowance_ui <= result.first_ui
    assert result.last_ui <= result.last_without_allowance_ui
    assert result.range_ui <= result.range_without_allowance_ui
    assert all(0 <= value < 1 for value in result.pre_cursor + result.tail)
    assert result.cpu_s < 120
