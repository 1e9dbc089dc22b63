# ==============================================================================
# test_channel.py    channel model, S21 and pulse response
# ==============================================================================

import numpy as np
import pytest

from model import channel

ATTENUATOR = """.subckt attenuator inp inn outp outn vss
Rp  inp  outp  100
Rn  inn  outn  100
.ends attenuator
"""

LOWPASS = """.subckt lowpass inp inn outp outn vss
Rp  inp   outp  1u
Rn  inn   outn  1u
Cp  outp  vss   1p
Cn  outn  vss   1p
.ends lowpass
"""

THRU = """.subckt thru inp inn outp outn vss
Rp  inp  outp  1u
Rn  inn  outn  1u
.ends thru
"""


def trapezoid(time, start, edge=channel.EDGE, ui=channel.UI, height=1.0):
    corners = [start, start + edge, start + ui, start + ui + edge]
    return np.interp(time, corners, [0, height, height, 0])


def library(folder, text):
    path = folder / "device.sp"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def channel_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    freq, s21 = channel.simulate_s21(folder / "ac")
    time, response = channel.simulate_pulse(folder / "tran")
    return freq, s21, time, response


# ------------------------------------------------------------------------------
# channel model
# ------------------------------------------------------------------------------

def test_pulse_agrees_with_ifft_of_s21(channel_runs):
    freq, s21, time, response = channel_runs
    ifft_time, ifft_response = channel.pulse_from_s21(freq, s21)
    expected = np.interp(time, ifft_time, ifft_response)

    # peak within 3%, every sample within 2% of the peak
    peak = response.max()
    assert abs(expected.max() / peak - 1) < 0.03
    assert np.abs(response - expected).max() < 0.02 * peak


def test_cursors_add_up_to_dc_level(channel_runs):
    freq, s21, time, response = channel_runs
    dc_level = abs(s21[0]) / 2
    found = channel.cursors(time, response, reference=dc_level)

    # samples one UI apart of a one-UI pulse sum to the DC level
    offsets = found.peak_time + channel.UI * np.arange(-3, int(time[-1] / channel.UI) - 5)
    assert np.sum(np.interp(offsets, time, response)) / dc_level == pytest.approx(1, abs=0.01)
    assert 0 < found.pre < found.main
    assert found.main > found.post[0] > found.post[1] > 0


def test_loss_at_8ghz(channel_runs):
    freq, s21 = channel_runs[:2]
    loss = channel.insertion_loss_db(freq, s21, 8e9)
    assert loss >= 14
    assert abs(loss - 14.5) <= 0.5


def test_loss_curve(channel_runs):
    freq, s21 = channel_runs[:2]
    band = freq <= 40e9
    loss = -20 * np.log10(np.abs(s21[band]))
    assert loss[0] <= 1.0
    assert np.all(np.diff(loss) > 0)


# ------------------------------------------------------------------------------
# ngspice measurements on known answers
# ------------------------------------------------------------------------------

def test_attenuator_is_6db(tmp_path):
    # 100 ohm in series per side halves S21
    freq, s21 = channel.simulate_s21(tmp_path, stop=10e9, spacing=1e9,
                                     library=library(tmp_path, ATTENUATOR), subckt="attenuator")
    assert np.allclose(s21, 0.5, atol=1e-9)
    assert channel.insertion_loss_db(freq, s21, 3.5e9) == pytest.approx(6.0206, abs=1e-4)


def test_lowpass_corner(tmp_path):
    # 1 pF at 25 ohm (source and load in parallel)
    corner = 1 / (2 * np.pi * 25 * 1e-12)
    freq, s21 = channel.simulate_s21(tmp_path, stop=20e9, spacing=10e6,
                                     library=library(tmp_path, LOWPASS), subckt="lowpass")
    assert channel.insertion_loss_db(freq, s21, corner) == pytest.approx(3.0103, abs=0.005)
    assert np.angle(s21[np.argmin(np.abs(freq - 6.37e9))], deg=True) == pytest.approx(-45, abs=0.1)


def test_thru_pulse_is_half_source(tmp_path):
    time, response = channel.simulate_pulse(tmp_path, stop=0.5e-9, delay=30e-12, amplitude=0.8,
                                            library=library(tmp_path, THRU), subckt="thru")
    assert np.abs(response - trapezoid(time, 30e-12, height=0.4)).max() < 1e-6


# ------------------------------------------------------------------------------
# inverse FFT on known answers
# ------------------------------------------------------------------------------

def test_ifft_of_delay_shifts_pulse():
    freq = np.arange(8001) * 25e6
    delay = 100e-12
    time, response = channel.pulse_from_s21(freq, np.exp(-2j * np.pi * freq * delay), delay=20e-12)
    expected = trapezoid(time, 20e-12 + delay, height=0.5)
    assert np.abs(response - expected).max() < 0.01
    assert time[np.argmax(response)] == pytest.approx(20e-12 + delay + channel.EDGE / 2 + channel.UI / 2, abs=25e-12)


def test_ifft_of_constant_scales_pulse():
    freq = np.arange(8001) * 25e6
    time, response = channel.pulse_from_s21(freq, np.full(len(freq), 0.5), delay=40e-12, amplitude=2.0)
    assert np.abs(response - trapezoid(time, 40e-12, height=0.5)).max() < 0.01


def test_ifft_rejects_bad_grid():
    freq = np.arange(1, 101) * 1e9
    with pytest.raises(ValueError):
        channel.pulse_from_s21(freq, np.ones(100))
    with pytest.raises(ValueError):
        channel.pulse_from_s21(np.arange(100) * 1e9, np.ones(100), step=10e-12)
    with pytest.raises(ValueError):
        channel.pulse_from_s21(np.r_[0, 1, 3, 4] * 1e9, np.ones(4))
    with pytest.raises(ValueError):
        channel.pulse_from_s21(np.arange(4) * 1e9, np.r_[1, np.nan, 1, 1])


# ------------------------------------------------------------------------------
# loss and cursor figures
# ------------------------------------------------------------------------------

def test_loss_of_synthetic_responses():
    freq = np.linspace(0, 20e9, 2001)
    assert channel.insertion_loss_db(freq, np.full(len(freq), 0.5), 8e9) == pytest.approx(6.0206, abs=1e-4)
    lowpass = 1 / (1 + 1j * freq / 5e9)
    assert channel.insertion_loss_db(freq, lowpass, 5e9) == pytest.approx(3.0103, abs=1e-4)
    assert channel.insertion_loss_db(freq, lowpass, 10e9) == pytest.approx(6.9897, abs=1e-3)
    with pytest.raises(ValueError):
        channel.insertion_loss_db(freq, lowpass, 30e9)
    with pytest.raises(ValueError):
        channel.insertion_loss_db(freq, np.zeros(len(freq)), 8e9)


def test_cursors_known_samples():
    time = np.arange(2000) * 0.5e-12
    peak = 250e-12
    samples = [0.05, 0.6, 0.3, 0.1, -0.04, 0.02, 0.01]
    response = np.interp(time, peak + channel.UI * np.arange(-1, 6), samples)
    found = channel.cursors(time, response, post=5, reference=0.5)
    assert found.peak_time == pytest.approx(peak, abs=1e-15)
    assert found.pre == pytest.approx(0.1)
    assert found.main == pytest.approx(1.2)
    assert np.allclose(found.post, [0.6, 0.2, -0.08, 0.04, 0.02])


@pytest.mark.parametrize("first, second", [(0.4, 0.7), (0.7, 0.4)])
def test_cursors_take_the_higher_peak(first, second):
    time = np.arange(2000) * 1e-12
    triangle = [0, 1, 0]
    response = (np.interp(time, [200e-12, 250e-12, 300e-12], triangle) * first
                + np.interp(time, [1000e-12, 1050e-12, 1100e-12], triangle) * second)
    found = channel.cursors(time, response)
    assert found.main == pytest.approx(max(first, second))
    assert found.peak_time == pytest.approx(250e-12 if first > second else 1050e-12, abs=1e-15)


def test_cursors_reject_bad_input():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        channel.cursors(time, trapezoid(time, 700e-12), post=5)
    with pytest.raises(ValueError):
        channel.cursors(time, -trapezoid(time, 200e-12))
    with pytest.raises(ValueError):
        channel.cursors(time, np.where(time > 5e-10, np.nan, trapezoid(time, 200e-12)))


# ------------------------------------------------------------------------------
# failed runs and unreadable output
# ------------------------------------------------------------------------------

def test_missing_output_raises(tmp_path):
    with pytest.raises(channel.SimulationError):
        channel.read_table(tmp_path / "absent.txt", ["time", "v(outp)", "v(outn)"])


@pytest.mark.parametrize("text", [
    " time v(outp) v(outn)\n 0.0 0.0 0.0\n 1.0e-12 0.3x 0.1\n",
    " time v(outp) v(outn)\n 0.0 0.0 0.0\n 1.0e-12 0.3\n",
    " time v(outp) v(outn)\n 0.0 0.0 0.0\n 1.0e-12 nan 0.1\n",
    " time v(outp)\n 0.0 0.0\n",
    " time v(outp) v(outn)\n",
    "",
])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(channel.SimulationError):
        channel.read_table(path, ["time", "v(outp)", "v(outn)"])


def test_ngspice_error_raises(tmp_path):
    # exit code 0, but an error in the control block
    deck = "* bad vector\nR1 a 0 1\nV1 a 0 1\n.control\nop\nwrdata out.txt v(absent)\n.endc\n.end\n"
    with pytest.raises(channel.SimulationError):
        channel.run_ngspice(deck, tmp_path, "bad")


def test_missing_library_raises(tmp_path):
    with pytest.raises(channel.SimulationError):
        channel.simulate_s21(tmp_path, stop=1e9, spacing=1e8, library=tmp_path / "absent.sp")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(channel.SimulationError):
        channel.run_ngspice("* empty\n.end\n", tmp_path, "empty")


def test_transient_stopped_early_raises(tmp_path, monkeypatch):
    def short_run(deck, folder, name, timeout):
        (folder / "pulse.txt").write_text(" time v(outp) v(outn)\n 0 0 0\n 1e-10 0.1 -0.1\n")
        return ""

    monkeypatch.setattr(channel, "run_ngspice", short_run)
    with pytest.raises(channel.SimulationError):
        channel.simulate_pulse(tmp_path, stop=1e-9)


def test_ac_stopped_early_raises(tmp_path, monkeypatch):
    def short_run(deck, folder, name, timeout):
        (folder / "s21.txt").write_text(" frequency s21 s21\n 0 1 0\n 1e8 0.9 -0.1\n")
        return ""

    monkeypatch.setattr(channel, "run_ngspice", short_run)
    with pytest.raises(channel.SimulationError):
        channel.simulate_s21(tmp_path, stop=1e9, spacing=1e8)
