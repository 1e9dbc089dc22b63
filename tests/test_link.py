# ==============================================================================
# test_link.py    known answers for the symbol-rate link model
# ==============================================================================

import numpy as np
import pytest

from model import link

PULSE = np.array([0.02, 0.30, 0.18, 0.08, 0.04, 0.01])


def test_pulse_from_runs_halves_the_difference():
    baseline = np.full(12, -0.5)
    pulsed = baseline.copy()
    pulsed[3:6] += 2 * np.array([0.3, 0.2, 0.1])
    pulse = link.pulse_from_runs(baseline, pulsed)
    assert pulse[3:6] == pytest.approx([0.3, 0.2, 0.1])
    assert pulse[:3] == pytest.approx(0)


def test_pulse_from_runs_garbled():
    with pytest.raises(link.LinkError):
        link.pulse_from_runs(np.zeros(12), np.zeros(11))
    with pytest.raises(link.LinkError):
        link.pulse_from_runs(np.zeros(12), np.full(12, np.nan))


def test_cursors_pick_the_peak():
    main, window = link.cursors(np.concatenate([np.zeros(3), PULSE, np.zeros(10)]), pre=1, post=3)
    assert main == 4
    assert window == pytest.approx([0.02, 0.30, 0.18, 0.08, 0.04])
    with pytest.raises(link.LinkError):
        link.cursors(PULSE, pre=2, post=3)


def test_levels_known_answer_and_order():
    symbols = np.array([1, -1, -1, 1])
    values = link.levels([1.0, 0.5], symbols, offset=0.1)
    # y_k = 0.1 + b_k + 0.5 b_{k-1}
    assert values == pytest.approx([1.1, -0.4, -1.4, 0.6])
    with pytest.raises(link.LinkError):
        link.levels([1.0], [1, 0, -1])


def test_flash_codes_count_thresholds():
    thresholds = np.arange(-3, 4) * 0.03
    codes = link.flash_codes([-0.2, -0.005, 0.005, 0.061, 0.2], thresholds)
    assert codes.tolist() == [0, 3, 4, 6, 7]
    with pytest.raises(link.LinkError):
        link.flash_codes([0.0], thresholds[::-1])


def test_best_phase_avoids_pre_cursor():
    ui = link.UI
    # a triangle that peaks 0.25 UI after its start, rising over 1 UI, falling over 0.5 UI
    time = np.arange(0, 40 * ui, ui / 64)
    start = 5 * ui
    rise = np.clip((time - start) / ui, 0, None)
    wave = np.where(time < start + ui, rise, np.clip(1 - 2 * (time - start - ui) / ui, 0, None))
    phase, main, merit = link.best_phase(time, wave, start, steps=32, pre=1, post=3)
    # sampled exactly at the apex the pre-cursor is zero and the main cursor one
    assert phase == pytest.approx(0.0, abs=1 / 32)
    assert merit == pytest.approx(1.0, abs=0.1)
