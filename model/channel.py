# ==============================================================================
# channel.py    channel S21 and pulse response from ngspice
# ==============================================================================

import dataclasses
from pathlib import Path

import numpy as np

from model import spice

ROOT = Path(__file__).resolve().parents[1]
CHANNEL_LIBRARY = ROOT / "benches" / "lib" / "channel.sp"

UI = 62.5e-12
EDGE = 15e-12
TERMINATION = 50.0

SimulationError = spice.SpiceError


@dataclasses.dataclass(frozen=True)
class Cursors:
    peak_time: float
    pre: float
    main: float
    post: tuple

    def scaled(self, factor):
        return Cursors(self.peak_time, self.pre * factor, self.main * factor, tuple(value * factor for value in self.post))


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def run_ngspice(deck, folder, name="run", timeout=600):
    """Run one deck in batch mode in its own folder and return the log."""
    return spice.run(deck, folder, name, timeout)


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or lines[0].split() != list(names):
        raise SimulationError(f"{path}: header is not {' '.join(names)}")
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}:{number}: unreadable row '{line.strip()}'") from None
        if len(values) != len(names) or not all(np.isfinite(values)):
            raise SimulationError(f"{path}:{number}: unreadable row '{line.strip()}'")
        rows.append(values)
    return np.array(rows).T


def _bench(library, subckt, sources, analysis, lets, output, written):
    return "\n".join([
        f"* {subckt} between {TERMINATION:g} ohm source and load per side",
        f'.include "{Path(library).resolve()}"',
        *sources,
        f"Rsrcp   srcp  inp   {TERMINATION:g}",
        f"Rsrcn   srcn  inn   {TERMINATION:g}",
        f"Xdut    inp   inn   outp  outn  0  {subckt}",
        f"Rloadp  outp  0     {TERMINATION:g}",
        f"Rloadn  outn  0     {TERMINATION:g}",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        analysis,
        *lets,
        f"wrdata {output} {written}",
        ".endc",
        ".end",
        "",
    ])


def simulate_s21(folder, stop=100e9, spacing=25e6, library=CHANNEL_LIBRARY, subckt="channel", timeout=600):
    """S21 = 2 Vout/Vsource (differential) on a uniform grid from 0 Hz to stop."""
    points = int(round(stop / spacing))
    if points < 2 or abs(points * spacing - stop) > 1e-6 * stop:
        raise ValueError("stop must be a whole number of grid spacings")
    sources = ["Vsrcp   srcp  0     dc 0  ac 0.5", "Vsrcn   srcn  0     dc 0  ac 0.5 180"]
    lets = ["let s21 = 2*(v(outp)-v(outn))/(v(srcp)-v(srcn))"]
    deck = _bench(library, subckt, sources, f"ac lin {points + 1} 0 {stop:.9g}", lets, "s21.txt", "s21")
    run_ngspice(deck, folder, "s21", timeout)

    freq, real, imag = read_table(Path(folder) / "s21.txt", ["frequency", "s21", "s21"])
    expected = np.arange(points + 1) * spacing
    if len(freq) != points + 1 or not np.allclose(freq, expected, rtol=1e-9, atol=1e-3):
        raise SimulationError(f"AC run stopped early or left the grid: {len(freq)} of {points + 1} points")
    return expected, real + 1j * imag


def simulate_pulse(folder, stop=20e-9, step=1e-12, delay=20e-12, amplitude=1.0, ui=UI, edge=EDGE,
                   library=CHANNEL_LIBRARY, subckt="channel", timeout=600):
    """Differential output for a one-UI source pulse, resampled on a uniform grid from 0 to stop."""
    if not 0 < edge < ui:
        raise ValueError("edge must be shorter than the UI")
    shape = f"{delay:.9g} {edge:.9g} {edge:.9g} {ui - edge:.9g} 1"
    sources = [f"Vsrcp   srcp  0     pulse(0 {amplitude / 2:.9g} {shape})",
               f"Vsrcn   srcn  0     pulse(0 {-amplitude / 2:.9g} {shape})"]
    deck = _bench(library, subckt, sources, f"tran {step:.9g} {stop:.9g} 0 {step:.9g}", [], "pulse.txt", "v(outp) v(outn)")
    run_ngspice(deck, folder, "pulse", timeout)

    time, positive, negative = read_table(Path(folder) / "pulse.txt", ["time", "v(outp)", "v(outn)"])
    if time[-1] < stop * (1 - 1e-9) or np.any(np.diff(time) <= 0):
        raise SimulationError(f"transient stopped early at {time[-1]:.4g} s of {stop:.4g} s")
    grid = np.arange(int(round(stop / step)) + 1) * step
    return grid, np.interp(grid, time, positive - negative)


# ------------------------------------------------------------------------------
# frequency-domain pulse response
# ------------------------------------------------------------------------------

def pulse_spectrum(freq, ui=UI, edge=EDGE, delay=20e-12, amplitude=1.0):
    """Spectrum of the trapezoid that simulate_pulse drives, 50% width one UI, linear edges."""
    centre = delay + edge / 2 + ui / 2
    freq = np.asarray(freq, dtype=float)
    return amplitude * ui * np.sinc(freq * ui) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def pulse_from_s21(freq, s21, step=1e-12, ui=UI, edge=EDGE, delay=20e-12, amplitude=1.0):
    """Output for the same source pulse, by inverse FFT of S21 on a grid that starts at 0 Hz."""
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.ndim != 1 or freq.shape != s21.shape or len(freq) < 3:
        raise ValueError("freq and s21 must be equal 1-D arrays of 3 or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s21))):
        raise ValueError("freq and s21 must be finite")
    spacing = freq[1] - freq[0]
    if freq[0] != 0 or spacing <= 0 or not np.allclose(np.diff(freq), spacing, rtol=1e-6):
        raise ValueError("freq must be a uniform grid starting at 0 Hz")

    # The grid is padded with zeros up to 1/(2 step), so S21 must be negligible at its last point.
    size = int(round(1 / (spacing * step)))
    if size < 2 * (len(freq) - 1):
        raise ValueError("step is too coarse for the highest frequency of the grid")
    spectrum = s21 / 2 * pulse_spectrum(freq, ui, edge, delay, amplitude)
    spectrum[0] = spectrum[0].real

    # irfft applies the Hermitian extension
    response = np.fft.irfft(spectrum, size) * size * spacing
    return np.arange(size) / (size * spacing), response


# ------------------------------------------------------------------------------
# figures of a response
# ------------------------------------------------------------------------------

def insertion_loss_db(freq, s21, at):
    """Loss in dB (positive) at one frequency, linear in dB between grid points."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(s21, dtype=complex))
    if freq.shape != magnitude.shape or freq.ndim != 1 or len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be increasing and as long as s21")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz is outside the grid")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError("s21 must be finite and non-zero")
    return float(-np.interp(at, freq, 20 * np.log10(magnitude)))


def cursors(time, response, ui=UI, post=5, reference=1.0):
    """Main cursor at the peak, pre-cursor one UI before it and post cursors at UI steps after."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.ndim != 1 or time.shape != response.shape or len(time) < 3:
        raise ValueError("time and response must be equal 1-D arrays of 3 or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response))) or np.any(np.diff(time) <= 0):
        raise ValueError("time must be increasing and every value finite")
    if reference == 0 or not np.isfinite(reference):
        raise ValueError("reference must be finite and non-zero")

    peak = int(np.argmax(response))
    if response[peak] <= 0:
        raise ValueError("the response has no positive peak")
    peak_time = time[peak]
    if peak_time - ui < time[0] or peak_time + post * ui > time[-1]:
        raise ValueError("the response does not cover the pre-cursor and every post cursor")

    after = np.interp(peak_time + ui * np.arange(1, post + 1), time, response)
    before = np.interp(peak_time - ui, time, response)
    return Cursors(peak_time, before, response[peak], tuple(after)).scaled(1 / reference)
