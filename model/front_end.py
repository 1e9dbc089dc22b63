# ==============================================================================
# front_end.py    lane decks, bias point and front-end characterisation runs
# ==============================================================================

import dataclasses
import resource
from pathlib import Path

import numpy as np

from model import lane_measure, link, mismatch, prbs, spice
from model.trim_line import trim_bits

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
UI            = 62.5e-12
EDGE          = 15e-12
SWING_PPD     = 0.450       # open-circuit differential, V peak to peak
BIAS_CURRENT  = 50e-6
SPAN          = 2           # ladder span register default, the same at every corner
CLOCK_START   = 0.5e-9      # the lane's ph_0 rises first within a UI of this
DATA_START    = 1.0e-9      # the far end idles until then
SCAN_CLOCK    = 0.25e-9     # first rising edge of ph_0 in the phase scan
SCAN_START    = 0.5e-9      # data start of the phase scan
SCAN_IDLE     = 4           # UI of idle before SCAN_START in the phase fit
SCAN_SYMBOLS  = 40
FIT_CLOCK     = 0.25e-9     # ph_0 of the pulse fit rises first within a UI of this
FIT_START     = 0.25e-9     # fitted samples follow a full span of symbols, so no idle is needed
FIT_SYMBOLS   = 72
STEP          = 2e-12       # print step

# A 4 ps maximum step costs a quarter less CPU and held values within 1.5 mV of 2 ps, but the
# ff_cold lane aborted with it 0.84 ns into the run (timestep too small), so 3 ps serves
# every corner.
MAX_STEP      = 3e-12
HOLD_READ     = 12e-12      # held value read this long after ckb rises
FIRE_LEAD     = -5e-12      # hold common mode read before the comparators fire and kick

SLICES          = 4
COMPARATORS     = 7
TRIM_BITS       = 6
CTLE_TRIM_BITS  = 5
TRIM_PORT_COUNT = SLICES * COMPARATORS * TRIM_BITS


def cpu_seconds(who=resource.RUSAGE_CHILDREN):
    usage = resource.getrusage(who)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def deck(setting, title, body):
    includes = [setting["header"], setting["netlist"]] + [
        ROOT / "benches/lib" / name for name in ("channel.sp", "slice.sp", "front_end.sp", "lane.sp")]
    lines = [f"* {title}", ".param wire=1"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n" + body + "\n.end\n"


def instance(name, ports, subckt, parameters=""):
    rows, line = [], name
    for port in ports + [subckt] + parameters.split():
        if len(line) + len(port) > 96:
            rows.append(line)
            line = "+"
        line += " " + port
    rows.append(line)
    return "\n".join(rows)


def span_levels(span=SPAN):
    """Nets that drive span_0 and span_1 for a register value."""
    if span not in range(4):
        raise ValueError(f"span register holds 0 to 3, not {span}")
    return ["supply" if (span >> bit) & 1 else "0" for bit in range(2)]


@dataclasses.dataclass(frozen=True)
class Trims:
    """Static trim codes, signed: comparators [slice][comparator - 1] and the CTLE."""
    comparators: tuple = ((0,) * COMPARATORS,) * SLICES
    ctle: int = 0

    def __post_init__(self):
        codes = np.asarray(self.comparators)
        if codes.shape != (SLICES, COMPARATORS):
            raise ValueError(f"comparator trims must be {SLICES} x {COMPARATORS}, not {codes.shape}")


def control_ports(trims=Trims()):
    """cal_en, cal_sel, span, CTLE trim and the 168 comparator trim bits, in port order."""
    levels = lambda bits: ["supply" if bit else "0" for bit in bits]
    ports = ["0"] * 4 + span_levels() + levels(trim_bits(int(trims.ctle), CTLE_TRIM_BITS))
    for index in range(SLICES):
        for comparator in range(COMPARATORS):
            code = int(trims.comparators[index][comparator])
            ports += levels(trim_bits(code, TRIM_BITS))
    return ports


def supplies():
    # No rail is called vdd on the long instance lines: ngspice's parameter pass renames a
    # node that shares a parameter's name there, which leaves the lane unpowered.
    return (f"Vdd supply 0 {{vdd}}\n"
            f"Ibias supply ibias {BIAS_CURRENT}\n")


def clocks(first_edge, vdd):
    lines = []
    for phase in range(4):
        delay = first_edge + phase * UI - EDGE / 2
        lines.append(f"Vph_{phase} phsrc_{phase} 0 PULSE(0 {vdd} {delay:.6e} {EDGE} {EDGE} "
                     f"{2 * UI - EDGE:.6e} {4 * UI:.6e})")
        lines.append(f"Rph_{phase} phsrc_{phase} ph_{phase} 50")
    return "\n".join(lines)


def driver(bits, common_mode, start=DATA_START):
    half = SWING_PPD / 4
    positive = lane_measure.driver_pwl(bits, UI, EDGE, common_mode + half, common_mode - half,
                                       start, idle=common_mode)
    negative = lane_measure.driver_pwl(bits, UI, EDGE, common_mode - half, common_mode + half,
                                       start, idle=common_mode)
    return (f"Vdrvp drvp 0 PWL({lane_measure.pwl_text(positive)})\n"
            f"Vdrvn drvn 0 PWL({lane_measure.pwl_text(negative)})\n"
            "Rdrvp drvp txp 50\nRdrvn drvn txn 50\n"
            "Xchannel txp txn padp padn 0 channel")


def transient(stop, vectors, raw_name, start_state, prefix):
    """Transient from the bias operating point, without a DC solution of the whole lane.

    The 28 comparators and the flip-flops leave ngspice's operating-point search without a
    solution, so the run starts from the bias point (uic) and every other node from 0 V.
    """
    saves = " ".join(vectors)
    held = " ".join(f"v({name if top_level(name) else prefix + name})={value:.6g}"
                    for name, value in start_state.items())
    return (f".ic {held}\n"
            f".save {saves}\n"
            ".options klu\n"
            ".control\n"
            f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic\n"
            f"linearize {saves}\n"
            f"write {raw_name} {saves}\n"
            ".endc")


# ------------------------------------------------------------------------------
# Bias point: pad common mode, ladder thresholds and the start state
# ------------------------------------------------------------------------------

TOP_NODES = ("padp", "padn", "ibias", "txp", "txn")


def top_level(name):
    return name in TOP_NODES or name.startswith("xchannel.")


def bias_point(setting, common_mode=None):
    """Operating point of the bias, equaliser and ladder, with the far end idle when given."""
    ladder = " ".join([f"refp_{k}" for k in range(1, 8)] + [f"refn_{k}" for k in range(1, 8)])
    span = " ".join(span_levels())
    far_end = []
    if common_mode is not None:
        far_end = [f"Vdrvp drvp 0 {common_mode:.6g}", f"Vdrvn drvn 0 {common_mode:.6g}",
                   "Rdrvp drvp txp 50", "Rdrvn drvn txn 50", "Xchannel txp txn padp padn 0 channel"]
    body = "\n".join([
        supplies(), *far_end,
        "Xterm padp padn vcm supply 0 term",
        "Xbias ibias nbias_ctle nbias_ladder supply 0 bias",
        "Xctle padp padn ctlep ctlen nbias_ctle 0 0 0 0 0 supply 0 ctle",
        f"Xladder {ladder} calp caln 0 0 0 {span} nbias_ladder supply 0 ref_ladder",
        ".control", "op", "print all", ".endc"])
    name = "bias" if common_mode is None else "bias_idle"
    log = spice.run(deck(setting, "lane bias point", body), setting["folder"], name)
    state = {}
    for line in log.splitlines():
        parts = line.split(" = ")
        if len(parts) != 2 or "#" in parts[0] or "(" in parts[0] or parts[0] == "supply":
            continue
        if parts[0] in ("drvp", "drvn"):
            continue
        state[parts[0].strip()] = float(parts[1])
    needed = ["vcm", "ctlep", "ctlen", "nbias_ctle"] + [f"ref{side}_{k}" for k in range(1, 8) for side in "pn"]
    missing = [name for name in needed if name not in state]
    if missing:
        raise spice.SpiceError(f"bias point lacks {missing}")
    thresholds = np.array([state[f"refp_{k}"] - state[f"refn_{k}"] for k in range(1, 8)])
    return state, thresholds


def idle_bias_point(setting):
    """Start state and ladder thresholds with the far end idle at the pads' own common mode."""
    state, _ = bias_point(setting)
    common_mode = state["vcm"]
    state, thresholds = bias_point(setting, common_mode)
    if np.any(np.diff(thresholds) <= 0):
        raise spice.SpiceError(f"ladder thresholds do not rise: {thresholds}")
    return state, thresholds, common_mode


# ------------------------------------------------------------------------------
# Front-end and lane instances
# ------------------------------------------------------------------------------

def front_end_instance(draw=None, trims=Trims()):
    codes = [f"code{slice_}_{bit}" for slice_ in range(SLICES) for bit in range(3)]
    ports = (["padp", "padn", "ph_0", "ph_1", "ph_2", "ph_3", "ibias"] + control_ports(trims) + codes
             + [f"ckb_{slice_}" for slice_ in range(SLICES)] + ["supply", "0"])
    return instance("Xfront", ports, "front_end", mismatch_text(draw))


def lane_instance(draw=None, trims=Trims()):
    ports = (["padp", "padn", "ph_0", "ph_1", "ph_2", "ph_3", "ibias"] + control_ports(trims)
             + [f"w16_{bit}" for bit in range(48)] + ["clk1", "supply", "0"])
    return instance("Xlane", ports, "lane", mismatch_text(draw))


def mismatch_text(draw):
    return "" if draw is None else mismatch.parameter_text(mismatch.front_end_parameters(draw))


def node_names(prefix):
    hold = [f"v({prefix}xslice{index}.hold{side})" for index in range(SLICES) for side in "pn"]
    return [f"v({prefix}ctlep)", f"v({prefix}ctlen)"], hold


def front_end_run(setting, common_mode, start_state, first_edge, bits, start, name, draw=None):
    """Front end driven with bits from start; returns its waves, named inside it, and the
    run's CPU seconds."""
    stop = start + bits.size * UI
    ctle, hold = node_names("xfront.")
    ckb = [f"v(ckb_{index})" for index in range(SLICES)]
    body = "\n".join([supplies(), clocks(first_edge, setting["vdd"]), driver(bits, common_mode, start),
                      front_end_instance(draw),
                      transient(stop, ctle + hold + ckb, f"{name}.raw", start_state, "xfront.")])
    before = cpu_seconds()
    spice.run(deck(setting, f"lane front end {name}", body), setting["folder"], name)
    spent = cpu_seconds() - before
    waves = spice.read_raw(setting["folder"] / f"{name}.raw")
    spice.check_finished(waves, stop, name)
    return {key.replace("xfront.", ""): value for key, value in waves.items()}, spent


def clock_for_phase(phase, delay, start=DATA_START, earliest=CLOCK_START):
    """First ph_0 edge, within a UI after earliest, that puts a slice aperture at
    start + (n + phase) UI."""
    target = start + phase * UI - 2 * UI - delay
    return earliest + (target - earliest) % UI


# ------------------------------------------------------------------------------
# Sampling phase and held-value pulse
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Characterisation:
    phase: float            # sampling phase, UI after a symbol boundary at the CTLE output
    delay: float            # ph_0 falling edge to the CTLE instant held
    first_edge: float       # the lane's first ph_0 rising edge
    fit_edge: float         # first ph_0 rising edge of the pulse-fit run
    pulse: np.ndarray       # held-value pulse response, one value a UI
    offset: float           # held-value constant of the fit
    hold_common: float      # hold-node common mode just before the comparators fire
    window: np.ndarray      # pre-cursor, main cursor and 12 post-cursors
    fit_waves: dict         # waveforms of the pulse-fit run
    fit_bits: np.ndarray    # bits sent in the pulse-fit run
    scan_cpu: float
    fit_cpu: float


def choose_phase(setting, common_mode, start_state, draw=None):
    """Sampling phase from the loaded CTLE output, and the slices' aperture delay."""
    bits = prbs.prbs7(SCAN_SYMBOLS)
    waves, spent = front_end_run(setting, common_mode, start_state, SCAN_CLOCK, bits, SCAN_START,
                                 "front_scan", draw)
    ctle = waves["v(ctlep)"] - waves["v(ctlen)"]
    phase, _, _, _ = link.best_phase(waves["time"], ctle, prbs.symbols(bits), SCAN_START,
                                     idle=SCAN_IDLE)
    delay = lane_measure.aperture_delay(waves, SCAN_CLOCK, setting["vdd"], SCAN_CLOCK, SCAN_START,
                                        HOLD_READ, UI)
    return phase, delay, spent


def fit_held_pulse(setting, common_mode, start_state, phase, delay, draw=None):
    """Pulse response of the held values with the slices sampling at phase."""
    bits = prbs.prbs7(FIT_SYMBOLS)
    first_edge = clock_for_phase(phase, delay, FIT_START, FIT_CLOCK)
    waves, spent = front_end_run(setting, common_mode, start_state, first_edge, bits, FIT_START,
                                 "front", draw)
    apertures, held = lane_measure.held_samples(waves, setting["vdd"], FIT_CLOCK, HOLD_READ, UI)
    pulse, offset = link.fit_pulse(apertures, held, prbs.symbols(bits), FIT_START)
    _, common = lane_measure.held_samples(waves, setting["vdd"], FIT_CLOCK, FIRE_LEAD, UI,
                                          common=True)
    return pulse, offset, float(np.mean(common)), first_edge, waves, bits, spent


def characterise(setting, common_mode, start_state, draw=None):
    """Phase and clock placement from a short scan, then the held-value pulse response of the
    whole front end at that phase, with the lane's first ph_0 edge."""
    phase, delay, scan_cpu = choose_phase(setting, common_mode, start_state, draw)
    pulse, offset, hold_common, fit_edge, waves, bits, fit_cpu = fit_held_pulse(
        setting, common_mode, start_state, phase, delay, draw)
    _, window = link.cursors(pulse, pre=1, post=12)
    return Characterisation(phase=phase, delay=delay, first_edge=clock_for_phase(phase, delay),
                            fit_edge=fit_edge, pulse=pulse, offset=offset, hold_common=hold_common,
                            window=window, fit_waves=waves, fit_bits=bits, scan_cpu=scan_cpu,
                            fit_cpu=fit_cpu)
