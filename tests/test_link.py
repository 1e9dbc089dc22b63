# ==============================================================================
# test_link.py    known answers for the symbol-rate link model
# ==============================================================================

import numpy as np
import pytest

from model import link

PULSE = np.array([0.02, 0.30, 0.18, 0.08, 0.04, 0.01])


def test_fit_pulse_recovers_a_known_response():
    rng = np.random.default_rng(7)
    symbols = rng.choice([-1.0, 1.0], size=300)
    start = 1e-9
    times = start + (np.arange(300) + 0.5) * link.UI
    # y_k = 0.01 + sum_j p_j b_{k-j}; the response lags its symbol by two UI
    truth = np.zeros(10)
    truth[2:6] = [0.05, 0.30, 0.12, -0.03]
    values = 0.01 + np.convolve(symbols, truth)[:300]
    pulse, constant = link.fit_pulse(times, values, symbols, start, span=10)
    assert pulse == pytest.approx(truth, abs=1e-9)
    assert constant == pytest.approx(0.01, abs=1e-9)
    # a sign error in the symbols would flip every cursor
    flipped, _ = link.fit_pulse(times, values, -symbols, start, span=10)
    assert flipped[3] == pytest.approx(-0.30, abs=1e-9)


def test_fit_pulse_garbled():
    symbols = np.ones(50)
    times = 1e-9 + np.arange(50) * link.UI
    with pytest.raises(link.LinkError):
        link.fit_pulse(times, np.zeros(49), symbols, 1e-9)
    with pytest.raises(link.LinkError):
        link.fit_pulse(times, np.full(50, np.nan), symbols, 1e-9, span=4)
    with pytest.raises(link.LinkError):
        link.fit_pulse(times, np.zeros(50), symbols, 1e-9, span=40)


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
    rng = np.random.default_rng(3)
    symbols = rng.choice([-1.0, 1.0], size=200)
    start = 0.5e-9
    # response to one symbol: a triangle with its apex 1.25 UI after the symbol starts,
    # rising over one UI and falling over half a UI
    time = np.arange(0, start + 202 * ui, ui / 64)
    def single(t):
        rise = np.clip((t - 0.25 * ui) / ui, 0, None)
        return np.where(t < 1.25 * ui, rise, np.clip(1 - 2 * (t - 1.25 * ui) / ui, 0, None))
    wave = sum(b * single(time - start - n * ui) for n, b in enumerate(symbols))
    phase, main, merit, pulse = link.best_phase(time, wave, symbols, start, steps=32, span=8)
    # sampled on the apex the pre-cursor and the tail are zero and the main cursor one
    assert phase == pytest.approx(0.25, abs=1 / 32)
    assert main == 1
    assert merit == pytest.approx(1.0, abs=0.05)


def test_sampling_offset_known_delay():
    time = np.arange(0, 5e-9, 0.5e-12)
    rng = np.random.default_rng(5)
    # band-limited random wave
    wave = np.convolve(rng.standard_normal(time.size), np.ones(40) / 40, mode="same")
    instants = np.arange(0.5e-9, 4.5e-9, 62.5e-12)
    held = 0.9 * np.interp(instants - 7e-12, time, wave)
    assert link.sampling_offset(time, wave, instants, held) == pytest.approx(-7e-12, abs=0.6e-12)
    later = 0.9 * np.interp(instants + 12e-12, time, wave)
    assert link.sampling_offset(time, wave, instants, later) == pytest.approx(12e-12, abs=0.6e-12)


def test_sampling_offset_garbled():
    time = np.arange(0, 1e-9, 1e-12)
    wave = np.sin(2e10 * time)
    with pytest.raises(link.LinkError):
        link.sampling_offset(time, wave, np.arange(3) * 1e-10, np.zeros(3))
    instants = np.arange(10) * 5e-11 + 1e-10
    with pytest.raises(link.LinkError):
        link.sampling_offset(time, wave, instants, np.zeros(10))


# runs that start from electrical idle

def idle_run(symbols, truth, start, ui, lead):
    """Samples half a UI into each symbol, from lead UI of idle on, of y = sum_j p_j b_{k-j}."""
    padded = np.concatenate([np.zeros(lead), symbols])
    times = start + (np.arange(-lead, symbols.size) + 0.5) * ui
    return times, 0.004 + np.convolve(padded, truth)[:padded.size]


def test_fit_pulse_from_idle_known_answer():
    rng = np.random.default_rng(11)
    symbols = rng.choice([-1.0, 1.0], size=30)
    truth = np.zeros(12)
    truth[1:5] = [0.02, 0.08, -0.03, 0.01]
    times, values = idle_run(symbols, truth, 1e-9, link.UI, lead=4)
    # 30 symbols leave too few samples that follow a full span of symbols
    with pytest.raises(link.LinkError):
        link.fit_pulse(times, values, symbols, 1e-9, span=12)
    pulse, constant = link.fit_pulse(times, values, symbols, 1e-9, span=12, idle=4)
    assert pulse == pytest.approx(truth, abs=1e-9)
    assert constant == pytest.approx(0.004, abs=1e-9)
    flipped, _ = link.fit_pulse(times, values, -symbols, 1e-9, span=12, idle=4)
    assert flipped[2] == pytest.approx(-0.08, abs=1e-9)


def test_fit_pulse_idle_counts_earlier_symbols_as_zero():
    # the same samples read as if a full pattern had run before the data would not fit
    rng = np.random.default_rng(12)
    symbols = rng.choice([-1.0, 1.0], size=40)
    truth = np.array([0.0, 0.05, 0.2, 0.1, 0.05, 0.02])
    times, values = idle_run(symbols, truth, 1e-9, link.UI, lead=0)
    exact, _ = link.fit_pulse(times, values, symbols, 1e-9, span=6, idle=0)
    assert exact == pytest.approx(truth, abs=1e-9)
    wrapped = np.roll(symbols, 3)
    wrong, _ = link.fit_pulse(times, values, wrapped, 1e-9, span=6, idle=0)
    assert np.max(np.abs(wrong - truth)) > 0.01


def test_fit_pulse_idle_garbled():
    symbols = np.ones(50)
    times = 1e-9 + (np.arange(50) + 0.5) * link.UI
    with pytest.raises(link.LinkError):
        link.fit_pulse(times, np.zeros(50), symbols, 1e-9, span=8, idle=-1)
    bad = times.copy()
    bad[7] = np.nan
    with pytest.raises(link.LinkError):
        link.fit_pulse(bad, np.zeros(50), symbols, 1e-9, span=8, idle=0)
    # the idle samples lie before the run's first sample
    with pytest.raises(link.LinkError):
        link.fit_pulse(times[:15], np.zeros(15), symbols, 1e-9, span=8, idle=20)


def test_best_phase_from_idle_run():
    ui = link.UI
    rng = np.random.default_rng(4)
    symbols = rng.choice([-1.0, 1.0], size=26)
    start = 0.5e-9
    # apex 1.75 UI after the symbol starts, rising over one UI and falling over half a UI
    time = np.arange(0.25e-9, start + 28 * ui, ui / 64)
    def single(t):
        rise = np.clip((t - 0.75 * ui) / ui, 0, None)
        return np.where(t < 1.75 * ui, rise, np.clip(1 - 2 * (t - 1.75 * ui) / ui, 0, None))
    wave = sum(b * single(time - start - n * ui) for n, b in enumerate(symbols))
    with pytest.raises(link.LinkError):
        link.best_phase(time, wave, symbols, start, span=8)
    phase, main, merit, _ = link.best_phase(time, wave, symbols, start, span=8, idle=4)
    assert phase == pytest.approx(0.75, abs=1 / 32)
    assert main == 1
    assert merit == pytest.approx(1.0, abs=0.05)
    # the same wave a quarter UI earlier moves the phase back by a quarter UI
    earlier, _, _, _ = link.best_phase(time - ui / 4, wave, symbols, start, span=8, idle=4)
    assert earlier == pytest.approx(0.5, abs=1 / 32)


def test_best_phase_garbled():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(link.LinkError):
        link.best_phase(time, np.zeros(10), np.ones(20), 0.5e-9, span=8, idle=4)


def test_hold_noise_refuses_garbled_conditions():
    for arguments in ((1.5, 0, 27), (1.5, -12, 27), (-0.1, 12, 27), (1.5, 12, -300)):
        with pytest.raises(link.LinkError):
            link.hold_noise_v(*arguments)
