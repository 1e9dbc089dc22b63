# ==============================================================================
# test_lane_measure.py    known answers for the lane measurements
# ==============================================================================

import numpy as np
import pytest

from model import lane_measure as lm
from model.spice import SpiceError

UI = 62.5e-12


# driver waveform

def test_driver_edges_centred_on_boundaries():
    points = lm.driver_pwl([0, 1, 1, 0], UI, 15e-12, 0.5, 0.3, 1e-9)
    assert points[0] == (0.0, 0.3)
    assert points[1] == pytest.approx((1e-9 + UI - 7.5e-12, 0.3))
    assert points[2] == pytest.approx((1e-9 + UI + 7.5e-12, 0.5))
    assert points[3] == pytest.approx((1e-9 + 3 * UI - 7.5e-12, 0.5))
    assert points[4] == pytest.approx((1e-9 + 3 * UI + 7.5e-12, 0.3))
    assert len(points) == 5


def test_driver_idle_preamble():
    points = lm.driver_pwl([1, 0], UI, 15e-12, 0.5, 0.3, 1e-9, idle=0.4)
    flat = [value for point in points for value in point]
    assert flat == pytest.approx([0.0, 0.4, 1e-9 - 7.5e-12, 0.4, 1e-9 + 7.5e-12, 0.5,
                                  1e-9 + UI - 7.5e-12, 0.5, 1e-9 + UI + 7.5e-12, 0.3])
    with pytest.raises(ValueError):
        lm.driver_pwl([1, 0], UI, 15e-12, 0.5, 0.3, 5e-12, idle=0.4)


def test_driver_rejects_garbled_bits():
    with pytest.raises(ValueError):
        lm.driver_pwl([0, 2, 1], UI, 15e-12, 0.5, 0.3, 0)
    with pytest.raises(ValueError):
        lm.driver_pwl([], UI, 15e-12, 0.5, 0.3, 0)


def test_open_circuit_swing():
    time = np.linspace(0, 1e-9, 101)
    positive = 0.45 + 0.1125 * np.sign(np.sin(2e10 * time))
    negative = 0.9 - positive
    assert lm.open_circuit_swing(time, positive, negative) == pytest.approx(0.45)
    with pytest.raises(SpiceError):
        lm.open_circuit_swing(time, positive * np.nan, negative)


# word sampling

def clock_and_bits():
    time = np.arange(0, 4e-9, 1e-12)
    clock = np.where((time % 1e-9) < 0.5e-9, 0.0, 0.7)
    # bit 0 follows the word count, bit 1 its complement, updated 50 ps after the rising edge
    count = np.floor((time - 0.55e-9) / 1e-9) + 1
    bit0 = np.where(count % 2 == 1, 0.7, 0.0)
    bit1 = 0.7 - bit0
    return time, clock, bit0, bit1


def test_sample_words_after_rising_edges():
    time, clock, bit0, bit1 = clock_and_bits()
    bits, marginal, edges = lm.sample_words(time, clock, [bit0, bit1], 0.7, 0.5e-9)
    # rising edges at 0.5, 1.5, 2.5 ns; the sample at 3.5 + 0.5 ns is past the end
    assert bits[:, 0].tolist() == [1, 0, 1]
    assert bits[:, 1].tolist() == [0, 1, 0]
    assert marginal == 0
    assert edges == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-12)


def test_sample_words_falling_edge_would_differ():
    time, clock, bit0, bit1 = clock_and_bits()
    inverted = 0.7 - clock
    bits, _, edges = lm.sample_words(time, inverted, [bit0, bit1], 0.7, 0.3e-9)
    # rising edges of the inverted clock sit on the falling edges, at 1, 2, 3 ns
    assert bits[:, 0].tolist() == [1, 0, 1]
    assert edges == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-12)


def test_sample_words_garbled():
    time, clock, bit0, _ = clock_and_bits()
    with pytest.raises(SpiceError):
        lm.sample_words(time, clock, [bit0[:-5]], 0.7, 0.1e-9)
    with pytest.raises(SpiceError):
        lm.sample_words(time, clock, [], 0.7, 0.1e-9)
    with pytest.raises(SpiceError):
        lm.sample_words(time, np.zeros_like(time), [bit0], 0.7, 0.1e-9)


def test_marginal_samples_are_counted():
    time, clock, bit0, _ = clock_and_bits()
    middle = np.full_like(time, 0.36)
    _, marginal, _ = lm.sample_words(time, clock, [bit0, middle], 0.7, 0.5e-9)
    assert marginal == 3


def test_words_to_codes_oldest_first():
    word = np.zeros((1, 48), dtype=np.uint8)
    word[0, 0:3] = [1, 0, 0]       # code 1 oldest
    word[0, 3:6] = [0, 1, 1]       # code 6
    word[0, 45:48] = [1, 1, 1]     # code 7 newest
    codes = lm.words_to_codes(word)
    assert codes[:2].tolist() == [1, 6]
    assert codes[-1] == 7
    assert codes.size == 16
    with pytest.raises(SpiceError):
        lm.words_to_codes(np.zeros((2, 47)))


# supply energy

def test_energy_known_answer():
    time = np.linspace(0, 10e-9, 10001)
    current = np.full_like(time, 10e-3)
    energy = lm.energy_per_bit(time, current, 0.7, 2e-9, 10e-9, 16e9)
    assert energy == pytest.approx(0.7 * 10e-3 / 16e9, rel=1e-9)


def test_energy_window_and_garbled():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(time < 5e-9, 20e-3, 10e-3)
    early = lm.energy_per_bit(time, current, 0.7, 0, 4e-9, 16e9)
    late = lm.energy_per_bit(time, current, 0.7, 6e-9, 10e-9, 16e9)
    assert early == pytest.approx(2 * late, rel=1e-3)
    with pytest.raises(SpiceError):
        lm.energy_per_bit(time, current, 0.7, 2e-9, 20e-9, 16e9)
    with pytest.raises(SpiceError):
        lm.energy_per_bit(time[:10], current, 0.7, 0, 1e-9, 16e9)


# held values and aperture

def slice_waves(first_edge=0.3e-9, buffer_delay=9e-12, offset=5e-12, gain=0.8, stop=3e-9):
    """Four slices whose buffered clocks rise buffer_delay after each ph falling edge and hold
    gain times the CTLE output offset after that rising edge."""
    time = np.arange(0, stop, 0.25e-12)
    rng = np.random.default_rng(9)
    frequencies = rng.uniform(1e9, 8e9, 12)
    phases = rng.uniform(0, 2 * np.pi, 12)
    ctle = 0.01 * np.sin(2 * np.pi * frequencies[:, None] * time[None, :] + phases[:, None]).sum(axis=0)
    waves = {"time": time, "v(ctlep)": 0.35 + ctle / 2, "v(ctlen)": 0.35 - ctle / 2}
    for index in range(4):
        rises = first_edge + 2 * UI + buffer_delay + index * UI + np.arange(12) * 4 * UI
        rises = rises[rises < stop - 2 * UI]
        clock = np.zeros(time.size)
        clock[(time > 0.02e-9) & (time < 0.1e-9)] = 0.7       # power-up pulse
        held = np.zeros(time.size)
        for rise in rises:
            clock[(time >= rise) & (time < rise + 2 * UI)] = 0.7
            held[time >= rise] = gain * np.interp(rise + offset, time, ctle)
        waves[f"v(ckb_{index})"] = clock
        waves[f"v(xslice{index}.holdp)"] = 0.3 + held / 2
        waves[f"v(xslice{index}.holdn)"] = 0.3 - held / 2
    return waves, ctle


def test_held_samples_known_answer():
    waves, ctle = slice_waves()
    edges, held = lm.held_samples(waves, 0.7, 0.25e-9, 12e-12, UI)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, UI), abs=0.3e-12)
    assert edges[0] == pytest.approx(0.3e-9 + 2 * UI + 9e-12, abs=0.3e-12)
    expected = 0.8 * np.interp(edges + 5e-12, waves["time"], ctle)
    assert held == pytest.approx(expected, abs=5e-4)
    assert np.std(held) > 0.01
    assert edges.size == 4 * 10


def test_held_common_mode_known_answer():
    waves, _ = slice_waves()
    waves["v(xslice1.holdp)"] = waves["v(xslice1.holdp)"] + 0.05
    waves["v(xslice1.holdn)"] = waves["v(xslice1.holdn)"] + 0.05
    edges, common = lm.held_samples(waves, 0.7, 0.25e-9, -5e-12, UI, common=True)
    assert edges.size == 4 * 10
    slice_one = np.isclose((edges - edges[0]) % (4 * UI), UI, atol=1e-12)
    assert slice_one.sum() == 10
    assert common[slice_one] == pytest.approx(0.35, abs=1e-9)
    assert common[~slice_one] == pytest.approx(0.3, abs=1e-9)
    differential = lm.held_samples(waves, 0.7, 0.25e-9, -5e-12, UI)[1]
    assert np.std(differential) > 0.01


def test_held_samples_garbled():
    waves, _ = slice_waves()
    missing = dict(waves)
    del missing["v(xslice2.holdn)"]
    with pytest.raises(SpiceError):
        lm.held_samples(missing, 0.7, 0.25e-9, 12e-12, UI)
    broken = dict(waves)
    broken["v(ckb_1)"] = waves["v(ckb_1)"] * np.nan
    with pytest.raises(SpiceError):
        lm.held_samples(broken, 0.7, 0.25e-9, 12e-12, UI)
    # a slice that never converts leaves two-UI gaps
    stopped = dict(waves)
    stopped["v(ckb_3)"] = np.zeros(waves["time"].size)
    with pytest.raises(SpiceError):
        lm.held_samples(stopped, 0.7, 0.25e-9, 12e-12, UI)


def test_aperture_delay_known_answer():
    waves, _ = slice_waves(buffer_delay=9e-12, offset=5e-12)
    delay = lm.aperture_delay(waves, 0.3e-9, 0.7, 0.25e-9, 0.6e-9, 12e-12, UI)
    assert delay == pytest.approx(14e-12, abs=0.6e-12)
    # a slice that holds before its buffered edge has a shorter aperture delay
    early, _ = slice_waves(buffer_delay=9e-12, offset=-4e-12)
    assert lm.aperture_delay(early, 0.3e-9, 0.7, 0.25e-9, 0.6e-9, 12e-12, UI) == pytest.approx(
        5e-12, abs=0.6e-12)
    slow, _ = slice_waves(buffer_delay=20e-12, offset=5e-12)
    assert lm.aperture_delay(slow, 0.3e-9, 0.7, 0.25e-9, 0.6e-9, 12e-12, UI) == pytest.approx(
        25e-12, abs=0.6e-12)


def test_aperture_delay_garbled():
    waves, _ = slice_waves()
    missing = dict(waves)
    del missing["v(ctlen)"]
    with pytest.raises(SpiceError):
        lm.aperture_delay(missing, 0.3e-9, 0.7, 0.25e-9, 0.6e-9, 12e-12, UI)
    flat = dict(waves)
    flat["v(ckb_0)"] = np.zeros(waves["time"].size)
    with pytest.raises(SpiceError):
        lm.aperture_delay(flat, 0.3e-9, 0.7, 0.25e-9, 0.6e-9, 12e-12, UI)
