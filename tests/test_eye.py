# ==============================================================================
# test_eye.py    known answers for the track-and-hold eye
# ==============================================================================

import numpy as np
import pytest

from model import eye, prbs
from model.spice import SpiceError

UI        = 62.5e-12
START     = 0.25e-9
DELAY     = 2        # UI from a symbol to its first response at the hold node
PHASE     = 0.75     # UI from a symbol boundary at the hold node to the opening
RATE      = 4.0      # UI over the time constant of the filter
TAPS      = {0: 1.0, 1: 0.5, 4: 0.25}
ECHO      = 0.25
AMPLITUDE = 0.05
VDD       = 0.7
EDGE      = 10e-12
STEP      = 0.5e-12
SETTLE    = 3e-12
COUNT     = 300
DEPTH     = 16
PRE       = 1
SLICES    = eye.SLICES


# ------------------------------------------------------------------------------
# Synthetic front end
# ------------------------------------------------------------------------------

def filtered_symbol(x):
    """First-order filtered one-UI rectangle, x in UI from its leading edge."""
    x = np.asarray(x, dtype=float)
    rise = 1 - np.exp(-RATE * np.clip(x, 0, 1))
    decay = (np.exp(RATE) - 1) * np.exp(-RATE * np.maximum(x, 1))
    return np.where(x < 0, 0.0, np.where(x < 1, rise, decay))


def response(lag):
    """Response at the hold node to a symbol lag UI earlier."""
    return AMPLITUDE * sum(weight * filtered_symbol(lag - DELAY - shift)
                           for shift, weight in TAPS.items())


def triangle_response(lag):
    """Triangle two UI wide with a quarter echo one UI later, at the hold node."""
    x = np.asarray(lag, dtype=float) - DELAY
    triangle = np.maximum(0.0, 1 - np.abs(x - 1))
    echo = np.maximum(0.0, 1 - np.abs(x - 2))
    return AMPLITUDE * (triangle + ECHO * echo)


def reference_opening(phase):
    """Inner opening at phase UI from the opening, from the pulse itself."""
    lags = DELAY + PHASE + phase + np.arange(-2, 24)
    cursors = response(lags)
    main = int(np.argmax(cursors))
    rest = np.abs(cursors)
    rest[main:main + 4] = 0
    return 2 * (cursors[main] - rest.sum())


def clock(time, first):
    """ckb: rises through vdd/2 at first + 4n UI, falls 2 UI later."""
    phase = (time - first) % (4 * UI)
    rise = np.clip(0.5 + phase / EDGE, 0, 1)
    fall = np.clip(0.5 - (phase - 2 * UI) / EDGE, 0, 1)
    again = np.clip(0.5 + (phase - 4 * UI) / EDGE, 0, 1)
    return VDD * np.where(phase < UI, rise, np.where(phase < 3 * UI, fall, again))


def front_end(symbols=None, stale=None, gain=1.0, offset=0.0, pulse=response):
    """Waveforms of four slices tracking a filtered NRZ line.

    A slice tracks for SETTLE after each opening, as the switch does while ckb rises, then holds
    gain * value + offset until 2 UI after the opening. With stale given, the hold node carries
    that value through the first UI of every track window.
    """
    if symbols is None:
        symbols = prbs.symbols(prbs.prbs7(COUNT))
    time = np.arange(0, START + (symbols.size + 1) * UI, STEP)
    line = np.zeros_like(time)
    for index, symbol in enumerate(symbols):
        line += symbol * pulse((time - START) / UI - index)
    waves = {"time": time}
    for index in range(SLICES):
        first = START + (index + PHASE) * UI
        waves[f"v(ckb_{index})"] = clock(time, first)
        openings = first + 4 * UI * np.arange(-4, symbols.size // 4 + 2)
        latest = np.searchsorted(openings, time, side="right") - 1
        since = time - openings[latest]
        hold = line.copy()
        held = gain * np.interp(openings, time, line) + offset
        holding = (since >= SETTLE) & (since < 2 * UI)
        hold[holding] = held[latest[holding]]
        if stale is not None:
            hold[(since >= 2 * UI) & (since < 3 * UI)] = stale
        waves[f"v(xslice{index}.holdp)"] = 0.35 + hold / 2
        waves[f"v(xslice{index}.holdn)"] = 0.35 - hold / 2
    return waves, symbols


@pytest.fixture(scope="module")
def run():
    return front_end()


def conversions(waves, symbols):
    times, slices = eye.switch_openings(waves, VDD, 0.1e-9)
    samples = eye.tracked_samples(waves, times, slices)
    newest = eye.main_symbols(times, START, DELAY) + PRE
    seen, usable = eye.symbol_history(symbols, newest, DEPTH)
    return samples[:, usable], seen, times


# ------------------------------------------------------------------------------
# Openings and samples
# ------------------------------------------------------------------------------

def test_openings_are_ckb_rising_edges(run):
    waves, _ = run
    times, slices = eye.switch_openings(waves, VDD, 0.1e-9)
    expected = START + (np.arange(-6, COUNT + 2) + PHASE) * UI
    expected = expected[(expected > 0.1e-9) & (expected < waves["time"][-1] - EDGE)]
    assert times == pytest.approx(expected, abs=0.05e-12)
    assert np.all(slices == np.round((times - START) / UI - PHASE).astype(int) % 4)


def test_tracked_samples_follow_the_line(run):
    waves, _ = run
    times, slices = eye.switch_openings(waves, VDD, 0.1e-9)
    samples = eye.tracked_samples(waves, times, slices)
    assert samples.shape == (eye.BINS, times.size)
    line = 2 * (waves["v(xslice0.holdp)"] - 0.35)
    own = slices == 0
    instant = times[own][20] - 0.5 * UI
    bin_ = np.argmin(np.abs(eye.phase_grid() + 0.5))
    assert samples[bin_, np.nonzero(own)[0][20]] == pytest.approx(
        np.interp(instant, waves["time"], line), abs=1e-9)
    # the last bin is the opening itself
    assert eye.phase_grid()[-1] == 0 and eye.phase_grid()[0] == pytest.approx(-31 / 32)


def test_held_values_after_the_opening():
    waves, symbols = front_end(gain=0.8, offset=0.01)
    times, slices = eye.switch_openings(waves, VDD, 0.1e-9)
    held = eye.held_values(waves, times, slices)
    tracked = eye.tracked_samples(waves, times, slices)[-1]
    assert held == pytest.approx(0.8 * tracked + 0.01, abs=1e-6)


def test_first_ui_of_the_window_is_not_folded(run):
    waves, symbols = run
    planted, _ = front_end(symbols, stale=0.3)
    time = waves["time"]
    times, slices = eye.switch_openings(planted, VDD, 0.1e-9)
    middle = times[40] - 1.5 * UI
    name = f"v(xslice{slices[40]}.holdp)"
    assert np.interp(middle, time, planted[name]) - np.interp(middle, time, waves[name]) > 0.05

    clean = eye.eye(*conversions(waves, symbols)[:2], eye.sampling_bin())
    stale = eye.eye(*conversions(planted, symbols)[:2], eye.sampling_bin())
    assert stale.height == clean.height
    assert stale.width == clean.width
    assert np.array_equal(stale.opening, clean.opening)


# ------------------------------------------------------------------------------
# Eye of a known line
# ------------------------------------------------------------------------------

def test_height_and_width_of_a_known_line(run):
    samples, seen, _ = conversions(*run)
    result = eye.eye(samples, seen, eye.sampling_bin())

    expected = np.array([reference_opening(phase) for phase in eye.phase_grid()])
    assert result.opening == pytest.approx(expected, abs=2e-4)
    # h1 removed, h4 of a quarter left: 2 (0.950 - 0.238 - 0.012) of 50 mV
    assert result.height == pytest.approx(0.0700, abs=0.0003)

    fine = np.linspace(-1, 0, 3201)
    closed = fine[np.array([reference_opening(phase) for phase in fine]) <= 0]
    assert result.width == pytest.approx(1 - (closed.max() - closed.min()), abs=0.005)
    assert result.width == pytest.approx(0.954, abs=0.005)


def test_inverted_line_has_no_eye(run):
    samples, seen, _ = conversions(*run)
    result = eye.eye(samples, -seen, eye.sampling_bin())
    assert result.height < -0.01
    assert result.width == 0.0


def test_model_samples_give_the_same_eye(run):
    samples, seen, _ = conversions(*run)
    lags = DELAY + PHASE + eye.phase_grid()[:, None] + (np.arange(DEPTH) - PRE)[None, :]
    table = response(lags)
    model = eye.model_samples(table, seen, offset=0.02)
    # linear interpolation of the waveform on its 0.5 ps grid
    assert model == pytest.approx(samples + 0.02, abs=1e-4)

    transistor = eye.eye(samples, seen, eye.sampling_bin())
    same = eye.eye(model, seen, eye.sampling_bin())
    double = eye.eye(eye.model_samples(2 * table, seen), seen, eye.sampling_bin())
    assert same.height == pytest.approx(transistor.height, abs=2e-4)
    assert same.width == pytest.approx(transistor.width, abs=0.002)
    assert double.height == pytest.approx(2 * same.height, rel=1e-9)


def test_main_cursor_is_the_largest_in_either_order():
    symbols = prbs.symbols(prbs.prbs7(254)).astype(float)
    seen, _ = eye.symbol_history(symbols, np.arange(10, 254), 6)
    for first, second in ((0.6, 0.4), (0.4, 0.6)):
        values = first * seen[:, 0] + second * seen[:, 1] + 0.05 * seen[:, 5]
        result = eye.eye(values[None, :].repeat(4, axis=0), seen, 0)
        assert np.all(result.main == (0 if first > second else 1))
        # the older of the two is removed as ISI, the newer one stays as a pre-cursor
        expected = 2 * (first - 0.05) if first > second else 2 * (second - first - 0.05)
        assert result.height == pytest.approx(expected, abs=1e-9)


# ------------------------------------------------------------------------------
# Plain eye
# ------------------------------------------------------------------------------

def plain_reference(phase):
    """Plain opening of the triangle line, in units of AMPLITUDE, phase in UI from the opening.

    A fraction u into a UI (u = 0.75 at the opening) the three symbols on the line weigh
    c0 = u, c1 = 1 - u + u / 4 and c2 = (1 - u) / 4. For u above 4/7 the newest symbol leads
    and the opening is 2 (c0 - c1 - c2) = 2 (2u - 1.25), open above u = 0.625. Below, c1 leads
    and the opening is 2 (c1 - c0 - c2) = 2 (0.75 - 1.5u), open below u = 0.5. The height at
    the opening is therefore 2 (1.5 - 1.25) = 0.5, or 25 mV, and the eye is closed from
    u = 0.5 to 0.625 only, a width of 0.875 UI, with its edges 0.25 and 0.125 UI before the
    opening.
    """
    u = (0.75 + np.asarray(phase, dtype=float)) % 1.0
    return np.where(u > 4 / 7, 2 * (2 * u - 1.25), 2 * (0.75 - 1.5 * u))


@pytest.fixture(scope="module")
def triangle():
    return front_end(pulse=triangle_response)


def test_plain_eye_of_a_known_pulse(triangle):
    samples, seen, _ = conversions(*triangle)
    result = eye.plain_eye(samples, seen, eye.sampling_bin())

    assert result.height == pytest.approx(0.5 * AMPLITUDE, abs=1e-6)
    assert result.width == pytest.approx(0.875, abs=1e-6)
    expected = AMPLITUDE * plain_reference(eye.phase_grid())
    assert result.opening == pytest.approx(expected, abs=1e-6)

    # closed 0.25 to 0.125 UI before the opening, so a swapped edge moves the centre
    phase = eye.phase_grid()
    assert np.all(result.opening[(phase > -0.25) & (phase < -0.125)] < 0)
    assert np.all(result.opening[(phase < -0.25) | (phase > -0.125)] > 0)


def test_plain_eye_keeps_the_isi_that_the_watch_eye_removes(triangle):
    samples, seen, _ = conversions(*triangle)
    plain = eye.plain_eye(samples, seen, eye.sampling_bin())
    removed = eye.eye(samples, seen, eye.sampling_bin())
    # c1 and c2 are taken out of the watch eye, which leaves 2 c0 at the opening
    assert removed.height == pytest.approx(2 * 0.75 * AMPLITUDE, abs=1e-6)
    assert plain.height < 0.4 * removed.height
    assert plain.width < removed.width


def test_plain_eye_of_model_samples_matches_the_waveform(triangle):
    samples, seen, _ = conversions(*triangle)
    lags = DELAY + PHASE + eye.phase_grid()[:, None] + (np.arange(DEPTH) - PRE)[None, :]
    table = triangle_response(lags)
    model = eye.plain_eye(eye.model_samples(table, seen), seen, eye.sampling_bin())
    transistor = eye.plain_eye(samples, seen, eye.sampling_bin())
    assert model.height == pytest.approx(transistor.height, abs=1e-6)
    assert model.width == pytest.approx(transistor.width, abs=1e-6)
    halved = eye.plain_eye(eye.model_samples(0.5 * table, seen), seen, eye.sampling_bin())
    assert halved.height == pytest.approx(0.5 * transistor.height, abs=1e-6)


def test_plain_eye_of_an_inverted_line_is_closed(triangle):
    samples, seen, _ = conversions(*triangle)
    result = eye.plain_eye(samples, -seen, eye.sampling_bin())
    assert result.height < -0.01
    assert result.width == 0.0


# ------------------------------------------------------------------------------
# Width
# ------------------------------------------------------------------------------

def test_width_interpolates_both_edges_in_either_order():
    opening = np.full(32, 1.0)
    opening[10:13] = [-1.0, -2.0, -1.0]
    opening[9], opening[13] = 0.5, 0.25
    # later edge between 9 and 10 at 9 + 1/3, earlier edge between 13 and 12 at 13 - 0.2
    assert eye.eye_width(opening, 31) == pytest.approx(1 - (13 - 0.2 - 9 - 1 / 3) / 32)
    assert eye.eye_width(opening[::-1].copy(), 0) == pytest.approx(eye.eye_width(opening, 31))
    assert eye.eye_width(opening, 20) == pytest.approx(eye.eye_width(opening, 31))


def test_eye_closing_between_bins_where_the_main_cursor_changes():
    symbols = prbs.symbols(prbs.prbs7(254)).astype(float)
    seen, _ = eye.symbol_history(symbols, np.arange(10, 254), 6)
    bins = np.arange(32)[:, None]
    newer, older, tail = 0.3 + 0.02 * bins, 0.8 - 0.02 * bins, 0.05
    samples = newer * seen[:, 0] + older * seen[:, 1] + tail * seen[:, 5]
    result = eye.eye(samples, seen, 31)
    assert result.main.tolist() == [1] * 13 + [0] * 19
    # closed from where 2 (older - newer - tail) crosses zero (bin 11.25) to the switch (12.5)
    assert result.width == pytest.approx(1 - 1.25 / 32, abs=1e-9)
    assert result.height == pytest.approx(2 * (0.92 - tail), abs=1e-9)


def test_width_of_an_open_and_a_closed_eye():
    assert eye.eye_width(np.ones(32), 31) == 1.0
    closed = np.ones(32)
    closed[31] = -0.1
    assert eye.eye_width(closed, 31) == 0.0


# ------------------------------------------------------------------------------
# Clock sources of a run that saved no ckb
# ------------------------------------------------------------------------------

def test_openings_from_clock_sources(run):
    waves, _ = run
    # each source's fall mid-point sits 20 ps ahead of the opening its ckb makes
    text = "\n".join(
        f"Vph_{index} phsrc_{index} 0 PULSE(0 0.7 {START + (index + PHASE + 4) * UI - 152.5e-12:.9e} "
        f"1.5e-11 1.5e-11 1.1e-10 2.5e-10)" for index in range(SLICES))
    delays = eye.buffer_delays(waves, text, VDD, 0.1e-9)
    assert delays == pytest.approx(np.full(SLICES, 20e-12), abs=0.05e-12)

    times, slices = eye.source_openings(text, delays, 0.6e-9, waves["time"][-1])
    measured, measured_slices = eye.switch_openings(waves, VDD, 0.1e-9)
    later = measured > 0.6e-9
    assert times == pytest.approx(measured[later], abs=0.05e-12)
    assert np.array_equal(slices, measured_slices[later])


def test_unreadable_clock_source():
    with pytest.raises(SpiceError):
        eye.clock_falls("* deck\nVph_0 a 0 DC 0.7", 0)
    with pytest.raises(SpiceError):
        eye.clock_falls("* deck\nVph_1 a 0 PULSE(0 0.7 1n 15p)", 1)


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_symbol_history_rows():
    symbols = np.array([1, -1, -1, 1, 1, -1])
    seen, usable = eye.symbol_history(symbols, np.array([1, 3, 5, 6]), 3)
    assert usable.tolist() == [False, True, True, False]
    assert seen.tolist() == [[1, -1, -1], [-1, 1, 1]]
    with pytest.raises(eye.EyeError):
        eye.symbol_history(np.array([1, 0, -1]), np.array([2]), 2)


def test_garbled_samples_fail(run):
    samples, seen, _ = conversions(*run)
    centre = eye.sampling_bin()
    broken = samples.copy()
    broken[5, 7] = np.nan
    with pytest.raises(eye.EyeError):
        eye.eye(broken, seen, centre)
    with pytest.raises(eye.EyeError):
        eye.eye(samples[:, :-1], seen, centre)
    with pytest.raises(eye.EyeError):
        eye.eye(samples[:, :30], seen[:30], centre)
    with pytest.raises(eye.EyeError):
        eye.eye(samples, 0.5 * seen, centre)
    with pytest.raises(eye.EyeError):
        eye.eye(samples, seen, 32)
    with pytest.raises(eye.EyeError):
        eye.eye(samples[0], seen, centre)
    with pytest.raises(eye.EyeError):
        eye.model_samples(np.ones((32, DEPTH - 1)), seen)


def test_garbled_waveforms_fail(run):
    waves, _ = run
    missing = {name: value for name, value in waves.items() if name != "v(ckb_2)"}
    with pytest.raises(SpiceError):
        eye.switch_openings(missing, VDD, 0.1e-9)
    broken = dict(waves)
    broken["v(xslice1.holdn)"] = waves["v(xslice1.holdn)"].copy()
    broken["v(xslice1.holdn)"][5000] = np.nan
    times, slices = eye.switch_openings(waves, VDD, 0.1e-9)
    with pytest.raises(SpiceError):
        eye.tracked_samples(broken, times, slices)
    with pytest.raises(SpiceError):
        eye.tracked_samples(waves, times, slices[:-1])
    with pytest.raises(SpiceError):
        eye.held_values(waves, times + 1e-9, slices)
    short = {name: value[:800] for name, value in waves.items()}
    with pytest.raises(SpiceError):
        eye.switch_openings(short, VDD, 0.1e-9)
    # one slice's clock stuck low leaves gaps of two UI
    stuck = dict(waves)
    stuck["v(ckb_3)"] = np.zeros_like(waves["time"])
    with pytest.raises(SpiceError):
        eye.switch_openings(stuck, VDD, 0.1e-9)
