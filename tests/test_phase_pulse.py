# ==============================================================================
# test_phase_pulse.py    known answers for the per-phase pulse table
# ==============================================================================

import dataclasses

import numpy as np
import pytest

from model import eye, phase_pulse, prbs
from model.spice import SpiceError

UI        = 62.5e-12
START     = 0.25e-9
DELAY     = 2
PHASE     = 0.75
RATE      = 4.0
TAPS      = {0: 0.3, 1: 1.0, 2: 0.4}   # a pre-cursor, the main cursor and one post-cursor
AMPLITUDE = 0.04
GAIN      = 0.9
OFFSET    = 0.004
VDD       = 0.7
EDGE      = 10e-12
STEP      = 0.5e-12
SETTLE    = 3e-12
COUNT     = 200
MAIN      = DELAY + 1


# ------------------------------------------------------------------------------
# Synthetic front end
# ------------------------------------------------------------------------------

def filtered_symbol(x):
    x = np.asarray(x, dtype=float)
    rise = 1 - np.exp(-RATE * np.clip(x, 0, 1))
    decay = (np.exp(RATE) - 1) * np.exp(-RATE * np.maximum(x, 1))
    return np.where(x < 0, 0.0, np.where(x < 1, rise, decay))


def response(lag, taps=TAPS, delay=DELAY):
    return AMPLITUDE * sum(weight * filtered_symbol(lag - delay - shift)
                           for shift, weight in taps.items())


def front_end(stale=None, taps=TAPS, delay=DELAY, count=COUNT):
    """Four slices on a filtered line; each holds GAIN * value + OFFSET after its opening."""
    symbols = prbs.symbols(prbs.prbs7(count))
    time = np.arange(0, START + (count + 1) * UI, STEP)
    line = np.zeros_like(time)
    for index, symbol in enumerate(symbols):
        line += symbol * response((time - START) / UI - index, taps, delay)
    waves = {"time": time}
    for index in range(eye.SLICES):
        first = START + (index + PHASE) * UI
        phase = (time - first) % (4 * UI)
        rise = np.clip(0.5 + phase / EDGE, 0, 1)
        fall = np.clip(0.5 - (phase - 2 * UI) / EDGE, 0, 1)
        again = np.clip(0.5 + (phase - 4 * UI) / EDGE, 0, 1)
        waves[f"v(ckb_{index})"] = VDD * np.where(phase < UI, rise, np.where(phase < 3 * UI, fall, again))
        openings = first + 4 * UI * np.arange(-4, count // 4 + 2)
        latest = np.searchsorted(openings, time, side="right") - 1
        since = time - openings[latest]
        hold = line.copy()
        holding = (since >= SETTLE) & (since < 2 * UI)
        hold[holding] = (GAIN * np.interp(openings, time, line) + OFFSET)[latest[holding]]
        if stale is not None:
            hold[(since >= 2 * UI) & (since < 3 * UI)] = stale
        waves[f"v(xfront.xslice{index}.holdp)"] = 0.35 + hold / 2
        waves[f"v(xfront.xslice{index}.holdn)"] = 0.35 - hold / 2
    return waves, symbols


@pytest.fixture(scope="module")
def run():
    waves, symbols = front_end()
    return waves, symbols, characterise(waves, symbols)


def characterise(waves, symbols):
    return phase_pulse.characterise(waves, symbols, START, VDD, 0.1e-9, hold_prefix="xfront.")


# ------------------------------------------------------------------------------
# Pulse table
# ------------------------------------------------------------------------------

def test_pedestal_map(run):
    _, _, result = run
    pedestal = result.table.pedestal
    assert pedestal.gain == pytest.approx(GAIN, abs=1e-3)
    assert pedestal.offset == pytest.approx(OFFSET, abs=2e-5)
    assert pedestal.rms < 2e-5
    assert pedestal.apply([0.0, 0.01]) == pytest.approx([pedestal.offset, pedestal.offset + 0.01 * pedestal.gain])


def test_table_on_the_cursor_grid(run):
    _, _, result = run
    table = result.table
    assert table.main_delay == MAIN
    assert table.cursors.shape == (32, phase_pulse.PRE + 1 + phase_pulse.POST)
    lags = MAIN + PHASE + table.phase_ui[:, None] + (np.arange(table.cursors.shape[1]) - table.pre)[None, :]
    # held terms: the map's gain scales the whole pulse
    assert table.cursors == pytest.approx(GAIN * response(lags), abs=1e-4)
    assert table.constant == pytest.approx(np.full(32, OFFSET), abs=1e-4)
    assert table.main == pytest.approx(GAIN * response(MAIN + PHASE), rel=2e-3)
    # the pre-cursor column carries the 0.3 tap at the opening
    assert table.cursors[-1, 0] == pytest.approx(GAIN * 0.3 * response(DELAY + PHASE, {0: 1.0}), rel=1e-3)


def test_a_row_one_ui_earlier_is_one_column_on(run):
    _, _, result = run
    times, values = result.table.whole_pulse()
    order = np.argsort(times)
    assert np.diff(times[order]) == pytest.approx(np.full(times.size - 1, 1 / 32))
    assert values[order] == pytest.approx(GAIN * response(MAIN + PHASE + times[order]), abs=1e-4)


def test_table_main_cursor_matches_the_held_fit(run):
    _, _, result = run
    assert result.held_main == pytest.approx(GAIN * response(MAIN + PHASE), rel=2e-3)
    assert result.main_ratio == pytest.approx(1.0, abs=3e-3)


def test_first_ui_of_the_window_is_not_fitted(run):
    _, symbols, clean = run
    planted, _ = front_end(stale=0.3)
    stale = characterise(planted, symbols)
    assert np.array_equal(stale.tracked, clean.tracked)
    assert np.array_equal(stale.table.cursors, clean.table.cursors)


def test_no_room_for_the_pre_cursor():
    waves, symbols = front_end(taps={0: 1.0}, delay=0, count=120)
    with pytest.raises(phase_pulse.PhasePulseError):
        characterise(waves, symbols)


def test_garbled_runs_fail(run):
    waves, symbols, _ = run
    broken = dict(waves)
    broken["v(xfront.xslice2.holdp)"] = waves["v(xfront.xslice2.holdp)"].copy()
    broken["v(xfront.xslice2.holdp)"][9000] = np.inf
    with pytest.raises(SpiceError):
        characterise(broken, symbols)
    missing = {name: value for name, value in waves.items() if name != "v(ckb_0)"}
    with pytest.raises(SpiceError):
        characterise(missing, symbols)
    with pytest.raises(phase_pulse.PhasePulseError):
        characterise(waves, symbols[:30])
    short, short_symbols = front_end(count=40)
    with pytest.raises(phase_pulse.PhasePulseError):
        characterise(short, short_symbols)


def test_garbled_fits_fail():
    with pytest.raises(phase_pulse.PhasePulseError):
        phase_pulse.fit_pedestal(np.ones(20), np.ones(19))
    with pytest.raises(phase_pulse.PhasePulseError):
        phase_pulse.fit_pedestal(np.full(20, np.nan), np.ones(20))
    with pytest.raises(phase_pulse.PhasePulseError):
        phase_pulse.fit_pedestal(np.ones(5), np.ones(5))
    seen = np.sign(np.random.default_rng(3).standard_normal((60, 16)))
    with pytest.raises(phase_pulse.PhasePulseError):
        phase_pulse.fit_table(np.zeros((32, 59)), seen, eye.phase_grid())
    with pytest.raises(phase_pulse.PhasePulseError):
        phase_pulse.fit_table(np.zeros((31, 60)), seen, eye.phase_grid())
    with pytest.raises(phase_pulse.PhasePulseError):
        phase_pulse.fit_table(np.zeros((32, 20)), seen[:20], eye.phase_grid())


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

def test_eye_agreement_of_a_run_with_its_own_table(run):
    waves, symbols, result = run
    agreement = phase_pulse.eye_agreement(waves, symbols, START, result.table, VDD, 0.1e-9,
                                          hold_prefix="xfront.")
    assert agreement.main_delay == MAIN
    assert agreement.transistor.height == pytest.approx(agreement.model.height, rel=0.005)
    assert agreement.height_error_pct < 0.5
    assert agreement.width_error_pct < 0.5
    # plain eye: every other cursor of the pulse comes off the main one
    cursors = GAIN * response(MAIN + PHASE + np.arange(-3, 20))
    expected = 2 * (cursors[3] - np.abs(np.delete(cursors, 3)).sum())
    assert agreement.transistor.height == pytest.approx(expected, rel=0.002)
    assert agreement.transistor.height == pytest.approx(0.01654, abs=0.0001)
    # watch eye: h1 removed, the pre-cursor left, 2 (0.965 - 0.285) of 36 mV in held terms
    main, pre = GAIN * response(MAIN + PHASE), GAIN * response(MAIN + PHASE - 1)
    assert agreement.transistor_isi_removed.height == pytest.approx(2 * (main - pre), rel=0.002)
    assert agreement.transistor_isi_removed.height == pytest.approx(0.04895, abs=0.0001)
    assert agreement.isi_removed_height_error_pct < 0.5


def test_eye_agreement_is_unsigned_in_either_order(run):
    waves, symbols, result = run
    errors = []
    for scale in (1.25, 0.75):
        table = dataclasses.replace(result.table, cursors=scale * result.table.cursors)
        agreement = phase_pulse.eye_agreement(waves, symbols, START, table, VDD, 0.1e-9,
                                              hold_prefix="xfront.")
        errors.append(agreement.height_error_pct)
    assert errors == pytest.approx([25.0, 25.0], abs=0.5)


def test_eye_agreement_of_a_closed_transistor_eye(run):
    waves, symbols, result = run
    inverted = dict(waves)
    for index in range(eye.SLICES):
        inverted[f"v(xfront.xslice{index}.holdp)"] = waves[f"v(xfront.xslice{index}.holdn)"]
        inverted[f"v(xfront.xslice{index}.holdn)"] = waves[f"v(xfront.xslice{index}.holdp)"]
    agreement = phase_pulse.eye_agreement(inverted, symbols, START, result.table, VDD, 0.1e-9,
                                          hold_prefix="xfront.")
    assert agreement.transistor.height < 0
    assert agreement.height_error_pct == float("inf")
    assert agreement.width_error_pct == float("inf")
    with pytest.raises(SpiceError):
        phase_pulse.eye_agreement(waves, symbols, START, result.table, VDD, 0.1e-9)


def test_eye_widths_unequal_in_either_order(run):
    waves, symbols, result = run
    wider_echo = {0: 0.3, 1: 1.0, 2: 0.55}
    other_waves, _ = front_end(taps=wider_echo)
    other = characterise(other_waves, symbols)
    pairs = (((waves, other.table), (waves, result.table), (other_waves, other.table)),
             ((other_waves, result.table), (other_waves, other.table), (waves, result.table)))
    for (mixed_waves, mixed_table), (own_waves, own_table), (model_waves, model_table) in pairs:
        mixed = phase_pulse.eye_agreement(mixed_waves, symbols, START, mixed_table, VDD, 0.1e-9,
                                          hold_prefix="xfront.")
        transistor = phase_pulse.eye_agreement(own_waves, symbols, START, own_table, VDD, 0.1e-9,
                                               hold_prefix="xfront.").transistor
        model = phase_pulse.eye_agreement(model_waves, symbols, START, model_table, VDD, 0.1e-9,
                                          hold_prefix="xfront.").model
        assert mixed.transistor.width == pytest.approx(transistor.width, abs=1e-9)
        assert mixed.model.width == pytest.approx(model.width, abs=0.01)
        expected = 100 * abs(model.width - transistor.width) / transistor.width
        assert mixed.width_error_pct == pytest.approx(expected, abs=1.5)
        assert mixed.width_error_pct > 5


def test_error_is_taken_against_the_transistor_eye(run):
    waves, symbols, result = run
    agreement = phase_pulse.eye_agreement(waves, symbols, START, result.table, VDD, 0.1e-9,
                                          hold_prefix="xfront.")
    narrow = eye.Eye(np.full(32, 0.02), agreement.model.main, 31, 0.6)
    wide = eye.Eye(np.full(32, 0.04), agreement.model.main, 31, 0.8)
    for transistor, model, height, width in ((wide, narrow, 50.0, 25.0),
                                             (narrow, wide, 100.0, 100 / 3)):
        swapped = dataclasses.replace(agreement, transistor=transistor, model=model)
        assert swapped.height_error_pct == pytest.approx(height)
        assert swapped.width_error_pct == pytest.approx(width)
        watch = dataclasses.replace(agreement, transistor_isi_removed=transistor,
                                    model_isi_removed=model)
        assert watch.isi_removed_height_error_pct == pytest.approx(height)
        assert watch.isi_removed_width_error_pct == pytest.approx(width)
        assert watch.height_error_pct == agreement.height_error_pct


def test_garbled_eye_waveform_fails(run):
    waves, symbols, result = run
    broken = dict(waves)
    broken["v(xfront.xslice3.holdn)"] = waves["v(xfront.xslice3.holdn)"].copy()
    broken["v(xfront.xslice3.holdn)"][12000] = np.nan
    with pytest.raises(SpiceError):
        phase_pulse.eye_agreement(broken, symbols, START, result.table, VDD, 0.1e-9,
                                  hold_prefix="xfront.")
    missing = {name: value for name, value in waves.items() if name != "v(xfront.xslice1.holdp)"}
    with pytest.raises(SpiceError):
        phase_pulse.eye_agreement(missing, symbols, START, result.table, VDD, 0.1e-9,
                                  hold_prefix="xfront.")


# ------------------------------------------------------------------------------
# Folded eyes on file
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def saved(run, tmp_path_factory):
    waves, symbols, result = run
    table = dataclasses.replace(result.table, cursors=0.75 * result.table.cursors)
    agreement = phase_pulse.eye_agreement(waves, symbols, START, table, VDD, 0.1e-9,
                                          hold_prefix="xfront.")
    path = tmp_path_factory.mktemp("eyes") / "eyes.npz"
    agreement.save(path)
    return agreement, path


def test_folded_eyes_round_trip(saved):
    agreement, path = saved
    folded = phase_pulse.load_eyes(path)
    assert folded.sampling_bin == 31
    assert folded.phase_ui == pytest.approx(eye.phase_grid())
    assert np.array_equal(folded.samples["transistor"], agreement.transistor_samples)
    assert np.array_equal(folded.samples["model"], agreement.model_samples)
    assert folded.height_v["transistor"] == agreement.transistor.height
    assert folded.height_v["model"] == pytest.approx(0.75 * agreement.transistor.height, rel=0.01)
    assert folded.width_ui["model"] == agreement.model.width

    # each sample's symbol splits the samples at the sampling bin into the two rails
    for side in ("transistor", "model"):
        values, bits = folded.samples[side][31], folded.bits[side][31]
        assert values[bits > 0].min() - values[bits < 0].max() == pytest.approx(
            folded.height_v[side], abs=1e-12)


def test_missing_or_garbled_eye_file_fails(saved, tmp_path):
    _, path = saved
    with pytest.raises(phase_pulse.PhasePulseError):
        phase_pulse.load_eyes(tmp_path / "absent.npz")
    (tmp_path / "text.npz").write_text("not an archive")
    with pytest.raises(phase_pulse.PhasePulseError):
        phase_pulse.load_eyes(tmp_path / "text.npz")

    with np.load(path) as stored:
        good = {name: stored[name] for name in stored.files}
    nan = good["transistor"].copy()
    nan[3, 40] = np.nan
    faults = {
        "no_model": ({name: value for name, value in good.items() if name != "model"}, "missing"),
        "nan": (dict(good, transistor=nan), "not finite"),
        "zero_bit": (dict(good, model_bit=0 * good["model_bit"]), "symbols garbled"),
        "short": (dict(good, model=good["model"][:, :-1], model_bit=good["model_bit"][:, :-1]),
                  "conversions differ"),
        "bin": (dict(good, sampling_bin=np.array(32)), "outside 32 bins"),
        "figures": (dict(good, height_v=np.array([0.01])), "figures garbled"),
        "wide": (dict(good, width_ui=np.array([0.8, 1.6])), "outside 0 to 1"),
        "nan_width": (dict(good, width_ui=np.array([np.nan, 0.8])), "outside 0 to 1"),
        "bins": (dict(good, sampling_bin=np.array([31, 31])), "sampling bin garbled"),
        "text": (dict(good, phase_ui=np.array(["a"] * 32)), "unreadable"),
        "one_sided": (dict(good, transistor_bit=np.abs(good["transistor_bit"])), "never change"),
    }
    for name, (content, reason) in faults.items():
        broken = tmp_path / f"{name}.npz"
        np.savez(broken, **content)
        with pytest.raises(phase_pulse.PhasePulseError, match=reason):
            phase_pulse.load_eyes(broken)


# ------------------------------------------------------------------------------
# Held-value residual
# ------------------------------------------------------------------------------

def residual_case(rms, span=24, count=300):
    """Held values of a known pulse plus a residual orthogonal to the fit, of known rms."""
    symbols = prbs.symbols(prbs.prbs7(count)).astype(float)
    times = START + (np.arange(count) + 0.5) * UI
    index = np.arange(span - 1, count)
    rows = np.column_stack([symbols[index[:, None] - np.arange(span)[None, :]], np.ones(index.size)])
    pulse = 0.08 * 0.5 ** np.arange(span)
    noise = np.random.default_rng(11).standard_normal(index.size)
    noise -= rows @ np.linalg.lstsq(rows, noise, rcond=None)[0]
    noise *= rms * np.sqrt((index.size - span - 1) / np.sum(noise ** 2))
    held = np.full(count, 0.5)
    held[index] = rows[:, :span] @ pulse + 0.002 + noise
    return times, held, symbols


def test_held_residual_known_answer():
    times, held, symbols = residual_case(0.7e-3)
    result = phase_pulse.held_residual(times, held, symbols, START)
    assert result.rms_mv == pytest.approx(0.7, rel=1e-6)
    assert (result.rows, result.parameters, result.span) == (277, 25, 24)


def test_held_residual_of_a_linear_run_is_zero():
    times, held, symbols = residual_case(0.0)
    assert phase_pulse.held_residual(times, held, symbols, START).rms_mv < 1e-9


def test_held_residual_refuses_a_short_run():
    times, held, symbols = residual_case(1e-3, count=72)
    with pytest.raises(phase_pulse.PhasePulseError):
        phase_pulse.held_residual(times, held, symbols, START)
    shorter = phase_pulse.held_residual(times, held, symbols, START, span=16)
    assert (shorter.rows, shorter.parameters) == (57, 17)


def test_held_residual_garbled_input():
    times, held, symbols = residual_case(1e-3)
    with pytest.raises(phase_pulse.PhasePulseError):
        phase_pulse.held_residual(times[:-1], held, symbols, START)
    broken = held.copy()
    broken[100] = np.nan
    with pytest.raises(phase_pulse.PhasePulseError):
        phase_pulse.held_residual(times, broken, symbols, START)
    with pytest.raises(phase_pulse.PhasePulseError):
        phase_pulse.held_residual(times, held, 0.5 * symbols, START)
    with pytest.raises(phase_pulse.PhasePulseError):
        phase_pulse.held_residual(times, held, symbols, START, span=0)
