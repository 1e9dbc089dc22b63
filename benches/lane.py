#!/usr/bin/env python3
# ==============================================================================
# lane.py    transistor lane bench with model-trained decoder
# ==============================================================================

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import decoder, lane_measure, link, measure_errors, prbs, spice, training  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
UI            = 62.5e-12
EDGE          = 15e-12
SWING_PPD     = 0.450       # open-circuit differential, V peak to peak
BIAS_CURRENT  = 50e-6
SPAN          = 2           # ladder span register default, the same at every corner
CLOCK_START   = 0.5e-9      # first rising edge of ph_0 before the phase is chosen
DATA_START    = 0.25e-9
PULSE_SYMBOL  = 8
PULSE_LENGTH  = 96          # symbols after the lone +1
LANE_SYMBOLS  = 384
SETTLE        = 3.0e-9      # words before this carry start-up, not data
WORD_DELAY    = 0.5e-9      # sample the 1 GHz word half a period after its clock
HOLD_READ     = 12e-12      # held value read this long after ckb rises
APERTURE      = 5e-12       # track switch opens this long after ckb crosses vdd/2
DROP_HEAD     = 16          # decisions without a full start-up run

TRIM_PORTS = [f"s{slice_}_trim_{k}_{bit}" for slice_ in range(4)
              for k in range(1, 8) for bit in range(6)]


def corner():
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SystemExit(f"lane: {missing} is not set; run through signoff") from None


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def deck(setting, title, body):
    includes = [setting["header"], setting["netlist"],
                ROOT / "benches/lib/channel.sp", ROOT / "benches/lib/slice.sp",
                ROOT / "benches/lib/lane.sp"]
    lines = [f"* {title}", ".param wire=1"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n" + body + "\n.end\n"


def lane_instance():
    span = ["vdd" if (SPAN >> bit) & 1 else "0" for bit in range(2)]
    ports = (["padp", "padn", "ph_0", "ph_1", "ph_2", "ph_3", "ibias", "0", "0", "0", "0"]
             + span + ["0"] * 5 + ["0"] * len(TRIM_PORTS)
             + [f"w16_{bit}" for bit in range(48)] + ["clk1", "vdd", "0"])
    text = "Xlane"
    line = text
    rows = []
    for port in ports + ["lane"]:
        if len(line) + len(port) > 96:
            rows.append(line)
            line = "+"
        line += " " + port
    rows.append(line)
    return "\n".join(rows)


def supplies():
    return (f"Vdd vdd 0 {{vdd}}\n"
            f"Ibias vdd ibias {BIAS_CURRENT}\n")


def clocks(first_edge, vdd):
    lines = []
    for phase in range(4):
        delay = first_edge + phase * UI - EDGE / 2
        lines.append(f"Vph_{phase} phsrc_{phase} 0 PULSE(0 {vdd} {delay:.6e} {EDGE} {EDGE} "
                     f"{2 * UI - EDGE:.6e} {4 * UI:.6e})")
        lines.append(f"Rph_{phase} phsrc_{phase} ph_{phase} 50")
    return "\n".join(lines)


def driver(bits, common_mode):
    half = SWING_PPD / 4
    positive = lane_measure.driver_pwl(bits, UI, EDGE, common_mode + half, common_mode - half, DATA_START)
    negative = lane_measure.driver_pwl(bits, UI, EDGE, common_mode - half, common_mode + half, DATA_START)
    return (f"Vdrvp drvp 0 PWL({lane_measure.pwl_text(positive)})\n"
            f"Vdrvn drvn 0 PWL({lane_measure.pwl_text(negative)})\n"
            "Rdrvp drvp txp 50\nRdrvn drvn txn 50\n"
            "Xchannel txp txn padp padn 0 channel")


def transient(stop, vectors, raw_name):
    saves = " ".join(vectors)
    return (".control\n"
            f"tran 1p {stop:.6e} 0 1p\n"
            f"linearize {saves}\n"
            f"write {raw_name} {saves}\n"
            ".endc")


# ------------------------------------------------------------------------------
# Operating point: pad common mode and ladder thresholds
# ------------------------------------------------------------------------------

def operating_point(setting):
    taps = [f"v(xlane.refp_{k}) v(xlane.refn_{k})" for k in range(1, 8)]
    body = "\n".join([
        supplies(), clocks(CLOCK_START, setting["vdd"]), lane_instance(),
        ".control", "op",
        "print v(xlane.vcm) " + " ".join(taps),
        ".endc"])
    log = spice.run(deck(setting, "lane operating point", body), setting["folder"], "op")
    names = ["v(xlane.vcm)"] + [f"v(xlane.ref{side}_{k})" for k in range(1, 8) for side in "pn"]
    values = spice.measures(log, names)
    thresholds = np.array([values[f"v(xlane.refp_{k})"] - values[f"v(xlane.refn_{k})"]
                           for k in range(1, 8)])
    ladder_cm = np.mean([(values[f"v(xlane.refp_{k})"] + values[f"v(xlane.refn_{k})"]) / 2
                         for k in range(1, 8)])
    return values["v(xlane.vcm)"], thresholds, ladder_cm


# ------------------------------------------------------------------------------
# Pulse response at the CTLE output and at the hold capacitors
# ------------------------------------------------------------------------------

HOLD = [f"v(xlane.xslice{index}.holdp) v(xlane.xslice{index}.holdn)" for index in range(4)]
CKB = [f"v(xlane.ckb_{index})" for index in range(4)]


def pulse_run(setting, common_mode, first_edge, name):
    bits = np.zeros(PULSE_SYMBOL + 1 + PULSE_LENGTH, dtype=int)
    bits[PULSE_SYMBOL] = 1
    stop = DATA_START + bits.size * UI
    vectors = ["v(xlane.ctlep)", "v(xlane.ctlen)"] + HOLD + CKB
    body = "\n".join([supplies(), clocks(first_edge, setting["vdd"]), driver(bits, common_mode),
                      lane_instance(), transient(stop, vectors, f"{name}.raw")])
    spice.run(deck(setting, f"lane pulse response {name}", body), setting["folder"], name)
    waves = spice.read_raw(setting["folder"] / f"{name}.raw")
    spice.check_finished(waves, stop, name)
    return waves


def ctle_pulse(waves):
    time = waves["time"]
    differential = waves["v(xlane.ctlep)"] - waves["v(xlane.ctlen)"]
    baseline = differential[time < DATA_START + PULSE_SYMBOL * UI].mean()
    return time, (differential - baseline) / 2


def held_samples(waves, vdd):
    """Held differential value of every slice, in time order, with each sample's slice."""
    time = waves["time"]
    records = []
    for index in range(4):
        edges = lane_measure.rising_edges(time, waves[f"v(xlane.ckb_{index})"], vdd / 2)
        edges = edges[edges + HOLD_READ <= time[-1]]
        held = (np.interp(edges + HOLD_READ, time, waves[f"v(xlane.xslice{index}.holdp)"])
                - np.interp(edges + HOLD_READ, time, waves[f"v(xlane.xslice{index}.holdn)"]))
        records += [(edge, index, value) for edge, value in zip(edges, held)]
    records.sort()
    return np.array([record[0] for record in records]), np.array([record[1] for record in records]), \
        np.array([record[2] for record in records])


def sampled_pulse(waves, vdd):
    """Symbol-spaced pulse response at the hold capacitors, each slice against its own baseline."""
    edges, slices, held = held_samples(waves, vdd)
    if np.any(np.abs(np.diff(edges) - UI) > 0.2 * UI):
        raise spice.SpiceError("slice sampling instants are not one UI apart")
    arrival = DATA_START + PULSE_SYMBOL * UI
    pulse = np.empty_like(held)
    for index in range(4):
        mine = slices == index
        before = mine & (edges < arrival)
        if np.count_nonzero(before) < 2:
            raise spice.SpiceError(f"slice {index} has no baseline before the pulse")
        pulse[mine] = (held[mine] - held[before].mean()) / 2
    baseline = np.mean([held[(slices == index) & (edges < arrival)].mean() for index in range(4)])
    return edges, pulse, baseline


# ------------------------------------------------------------------------------
# Sampling phase
# ------------------------------------------------------------------------------

def aperture_delay(waves, first_edge, vdd):
    """ph_0 falling edge to the slice 0 track switch opening."""
    edges = lane_measure.rising_edges(waves["time"], waves["v(xlane.ckb_0)"], vdd / 2)
    falls = first_edge + 2 * UI + np.arange(64) * 4 * UI
    delays = [edge - falls[np.argmin(np.abs(falls - edge))] for edge in edges]
    return float(np.median(delays)) + APERTURE


def clock_for_phase(phase, delay):
    """First ph_0 edge that puts a slice aperture at DATA_START + (n + phase) UI."""
    target = DATA_START + phase * UI - 2 * UI - delay
    return CLOCK_START + (target - CLOCK_START) % UI


# ------------------------------------------------------------------------------
# The lane
# ------------------------------------------------------------------------------

def lane_run(setting, common_mode, first_edge, bits):
    stop = DATA_START + bits.size * UI
    vectors = ([f"v(w16_{bit})" for bit in range(48)] + ["v(clk1)", "v(drvp)", "v(drvn)", "i(vdd)",
               "v(xlane.ctlep)", "v(xlane.ctlen)", "v(xlane.refp_4)", "v(xlane.refn_4)", "v(xlane.vcm)"]
               + HOLD)
    body = "\n".join([supplies(), clocks(first_edge, setting["vdd"]), driver(bits, common_mode),
                      lane_instance(), transient(stop, vectors, "lane.raw")])
    spice.run(deck(setting, "lane PRBS7", body), setting["folder"], "lane")
    waves = spice.read_raw(setting["folder"] / "lane.raw")
    spice.check_finished(waves, stop, "lane")
    return waves, stop


def main():
    setting = corner()
    vdd = setting["vdd"]
    setting["folder"].mkdir(parents=True, exist_ok=True)

    # operating point
    common_mode, thresholds, ladder_cm = operating_point(setting)
    if np.any(np.diff(thresholds) <= 0):
        raise SystemExit(f"lane: ladder thresholds do not rise: {thresholds}")

    # phase from the CTLE output pulse
    first = pulse_run(setting, common_mode, CLOCK_START, "pulse_scan")
    time, wave = ctle_pulse(first)
    phase, _, _ = link.best_phase(time, wave, DATA_START + PULSE_SYMBOL * UI)
    first_edge = clock_for_phase(phase, aperture_delay(first, CLOCK_START, vdd))

    # model from the held samples at that phase
    second = pulse_run(setting, common_mode, first_edge, "pulse")
    _, pulse, baseline = sampled_pulse(second, vdd)
    main_index, window = link.cursors(pulse, pre=1, post=12)
    offset = baseline + pulse.sum()
    symbols_sent = prbs.symbols(prbs.prbs7(LANE_SYMBOLS))
    model_codes = link.flash_codes(link.levels(window, symbols_sent, offset), thresholds)
    alignment = training.align(model_codes)
    if alignment.status != training.STATUS_OK:
        raise SystemExit(f"lane: no clear correlation peak on the model's codes ({alignment.ratio:.2f})")
    taps, taps_fixed = training.lms(model_codes, alignment.lag)
    model_bits = decoder.decode(model_codes, taps_fixed)
    model_errors, model_compared, _ = measure_errors.measure_errors(model_bits[DROP_HEAD:])

    # transistor lane
    bits = prbs.prbs7(LANE_SYMBOLS)
    waves, stop = lane_run(setting, common_mode, first_edge, bits)
    words, marginal = lane_measure.sample_words(
        waves["time"], waves["v(clk1)"], [waves[f"v(w16_{bit})"] for bit in range(48)], vdd, WORD_DELAY)
    edges = lane_measure.rising_edges(waves["time"], waves["v(clk1)"], vdd / 2)
    edges = edges[edges + WORD_DELAY <= waves["time"][-1]]
    codes = lane_measure.words_to_codes(words[edges >= SETTLE])
    decided = decoder.decode(codes, taps_fixed)
    errors, compared, lag = measure_errors.measure_errors(decided[DROP_HEAD:])

    swing = lane_measure.open_circuit_swing(waves["time"], waves["v(drvp)"], waves["v(drvn)"])
    energy = lane_measure.energy_per_bit(waves["time"], -waves["i(vdd)"], vdd, 2e-9, stop, 1 / UI)
    time = waves["time"]
    steady = time >= 2e-9
    ctle_cm = ((waves["v(xlane.ctlep)"] + waves["v(xlane.ctlen)"]) / 2)[steady].mean()
    hold_cm = ((waves["v(xlane.xslice0.holdp)"] + waves["v(xlane.xslice0.holdn)"]) / 2)[steady].mean()
    tap_cm = ((waves["v(xlane.refp_4)"] + waves["v(xlane.refn_4)"]) / 2)[steady].mean()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = cpu.ru_utime + cpu.ru_stime

    figures = {
        "symbol_rate_gbd": 1e-9 / UI,
        "driver_swing_mvppd": 1e3 * swing,
        "prbs_errors": errors,
        "prbs_bits": compared,
        "bits_simulated": bits.size,
        "prbs_lag": lag,
        "marginal_word_bits": marginal,
        "energy_pj_per_bit": 1e12 * energy,
        "model_errors": model_errors,
        "model_bits": model_compared,
        "sampling_phase_ui": phase,
        "main_cursor_mv": 1e3 * window[1],
        "pre_cursor_mv": 1e3 * window[0],
        "post_cursor_1_mv": 1e3 * window[2],
        "post_cursor_2_mv": 1e3 * window[3],
        "post_cursor_3_mv": 1e3 * window[4],
        "lsb_mv": 1e3 * np.mean(np.diff(thresholds)),
        "tap_h0": taps[0], "tap_h1": taps[1], "tap_h2": taps[2], "tap_h3": taps[3],
        "vcm_pad_v": common_mode,
        "vcm_ctle_out_v": ctle_cm,
        "vcm_hold_v": hold_cm,
        "vcm_ladder_v": tap_cm,
        "vcm_ladder_op_v": ladder_cm,
        "cpu_s": cpu_seconds,
        "cpu_s_per_bit": cpu_seconds / bits.size,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
