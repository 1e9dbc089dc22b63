# ==============================================================================
# operating_point.py    CTLE trim table, ladder, threshold bench and start state
# ==============================================================================

import dataclasses
import re
from pathlib import Path

import numpy as np

from model import mismatch, spice
from model.spice import SpiceError
from model.trim_line import COMPARATORS, COMPARATOR_TRIM_BITS, CTLE_TRIM_BITS, EVERY, SLICES, code_name, trim_bits

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
UI                 = 62.5e-12
PERIOD             = 4 * UI        # one conversion of a slice
EDGE               = 15e-12
FIRST_RISE         = 50e-12        # ph_0 crosses vdd/2 rising
READ_LEAD          = 2e-12         # pause ahead of the clock breakpoints (design notes 6.14)
STEP               = 1e-12
MAX_STEP           = 3e-12         # the lane's step; 5 ps moved outer thresholds 1.75 mV inward
BIAS_CURRENT       = 50e-6
SPAN               = 2             # ladder span register default
SOURCE_RESISTANCE  = 87            # CTLE load resistor of each side, times rscale
INPUT_ROUTE_UM     = 80
START_LEVEL        = 15e-3         # input of every slice in the start runs, between taps 4 and 5

# A slice's first further codes change up to 13 trim bits at one pause. Stepped straight
# from voltage sources onto the switch gates, that stopped the transient at ff_cold
# (timestep too small), so every bit drives its net through a register's output resistance.
TRIM_SOURCE_RESISTANCE = 2000

# The reference gates of the 28 comparators sit behind 13 kohm. Started from 0 V they
# draw their charge from the ladder, whose common mode then sags about 15 mV and
# recovers with a time constant near 3 ns. Every session therefore starts from the
# node voltages of a short loaded run, with the ladder put back at its operating
# point, and solves the rest of the circuit around them before the transient. With
# uic the devices' inner nodes start at 0 V instead, and their charge moved the
# ladder by 3.5 mV.
START_RUNS         = 2             # loaded runs, each starting from the last one's state
START_CONVERSIONS  = 2             # conversions of each start run


# ------------------------------------------------------------------------------
# Operating point: CTLE trim table and ladder
# ------------------------------------------------------------------------------

def _deck(setting, title, body, libraries=()):
    lines = [f"* {title}", ".param wire=1", f".include {setting['header']}",
             f".include {setting['netlist']}"]
    lines += [f".include {ROOT / 'benches/lib' / name}" for name in libraries]
    return "\n".join(lines) + "\n" + body + "\n.end\n"


def span_nets(span=SPAN):
    if span not in range(4):
        raise ValueError(f"span register holds 0 to 3, not {span}")
    return ["supply" if (span >> bit) & 1 else "0" for bit in range(2)]


def ladder_instance(bias="nbias_ladder"):
    taps = [f"refp_{k}" for k in range(1, 8)] + [f"refn_{k}" for k in range(1, 8)]
    return f"Xladder {' '.join(taps)} calp caln 0 0 0 {' '.join(span_nets())} {bias} supply 0 ref_ladder"


@dataclasses.dataclass
class OperatingPoint:
    pad_common: float           # pads with the far end idle, V
    codes: list                 # CTLE trim codes, in the order run
    outputs: np.ndarray         # CTLE output differential at each code, V
    common: np.ndarray          # CTLE output common mode at each code, V
    taps: np.ndarray            # ladder thresholds refp_k - refn_k at CTLE code 0, V
    tap_common: float           # ladder tap 4 common mode, V
    ladder: dict = dataclasses.field(default_factory=dict)   # ladder and cal bus nodes, V

    @property
    def offset(self):
        return float(self.outputs[self.codes.index(0)])

    @property
    def output_common(self):
        return float(self.common[self.codes.index(0)])


def ctle_codes():
    largest = 2 ** (CTLE_TRIM_BITS - 1) - 1
    return list(range(-largest, largest + 1))


def operating_point(setting, lane, name="ctle_trim", codes=None):
    """CTLE output at every trim code (or the given ones) and the ladder thresholds, with the
    far end idle."""
    vdd = setting["vdd"]
    folder = setting["folder"]
    codes = ctle_codes() if codes is None else list(codes)
    if 0 not in codes:
        raise ValueError("the CTLE trim table includes code 0")

    # pads and ladder, which take nothing from the CTLE
    body = ["Vdd supply 0 {vdd}", "Xterm padp padn vcm supply 0 term", ladder_instance("0"),
            ".control", "set numdgt=10", "op", "let common = v(vcm)", "echo pad_common = $&common"]
    for k in range(1, 8):
        body += [f"let tapp = v(refp_{k})", f"let tapn = v(refn_{k})", f"echo tap_{k} = $&tapp $&tapn"]
    body += ["echo ladder_state_start", "print all", "echo ladder_state_end", ".endc"]
    log = spice.run(_deck(setting, "pads and ladder operating point", "\n".join(body)), folder, f"{name}_ladder")
    pad_common = spice.measures(log, ["pad_common"])["pad_common"]
    state = ladder_state(log)
    taps = []
    for k in range(1, 8):
        positive, negative = _pair(log, f"tap_{k}")
        taps.append(positive - negative)
        if k == 4:
            tap_common = (positive + negative) / 2

    # CTLE trim table
    trims = [f"Vctle_trim_{bit} ctle_trim_{bit} 0 0" for bit in range(CTLE_TRIM_BITS)]
    body = trims + [
        "Vdd supply 0 {vdd}", "Xterm padp padn vcm supply 0 term",
        f"Ibias supply ibias {BIAS_CURRENT}",
        f"Vdrvp drvp 0 {pad_common:.6g}", f"Vdrvn drvn 0 {pad_common:.6g}",
        "Rdrvp drvp txp 50", "Rdrvn drvn txn 50", "Xchannel txp txn padp padn 0 channel",
        "Xbias ibias nbias_ctle nbias_ladder supply 0 bias",
        "Xctle padp padn ctlep ctlen nbias_ctle " + " ".join(f"ctle_trim_{bit}" for bit in range(CTLE_TRIM_BITS))
        + f" supply 0 ctle dvt={lane.ctle:.6e}",
        ".control", "set numdgt=10"]
    for code in codes:
        for bit, value in enumerate(trim_bits(code, CTLE_TRIM_BITS)):
            body.append(f"alter vctle_trim_{bit} dc = {value * vdd:.6g}")
        label = code_name(code)
        body += ["op", "let outp = v(ctlep)", "let outn = v(ctlen)",
                 f"echo ctle_out_{label} = $&outp $&outn", f"echo ctle_plot_{label} = $curplot"]
    body.append(".endc")
    log = spice.run(_deck(setting, "CTLE trim table", "\n".join(body), ["channel.sp"]), folder, name)
    # An op that fails leaves the previous plot current, and with it stale outputs.
    plots = [re.findall(rf"^ctle_plot_{code_name(code)} = (\S+)", log, re.MULTILINE) for code in codes]
    if any(len(plot) != 1 for plot in plots) or len({plot[0] for plot in plots}) != len(codes):
        raise SpiceError("an operating point of the CTLE trim table did not run")
    outputs, common = [], []
    for code in codes:
        positive, negative = _pair(log, f"ctle_out_{code_name(code)}")
        outputs.append(positive - negative)
        common.append((positive + negative) / 2)
    return OperatingPoint(pad_common=pad_common, codes=codes, outputs=np.array(outputs),
                          common=np.array(common), taps=np.array(taps), tap_common=tap_common,
                          ladder=state)


def ladder_state(log):
    """Every node of the ladder and the cal bus at the operating point."""
    if log.count("ladder_state_start") != 1 or log.count("ladder_state_end") != 1:
        raise SpiceError("ladder operating point missing from the log")
    block = log.split("ladder_state_start", 1)[1].split("ladder_state_end", 1)[0]
    state = {}
    for line in block.splitlines():
        name, _, value = line.partition(" = ")
        name = name.strip()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if not (name.startswith("xladder.") or name in LADDER_NETS):
            continue
        try:
            state[name] = float(value)
        except ValueError as exc:
            raise SpiceError(f"ladder node {name} unreadable: {value!r}") from exc
    missing = [name for name in LADDER_NETS if name not in state]
    if missing or not any(name.startswith("xladder.") for name in state):
        raise SpiceError(f"ladder operating point lacks {missing or 'its inner nodes'}")
    return state


LADDER_NETS = tuple([f"refp_{k}" for k in range(1, 8)] + [f"refn_{k}" for k in range(1, 8)]
                    + ["calp", "caln"])


def _pair(log, name):
    hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    if not hits:
        raise SpiceError(f"{name} missing from the log")
    try:
        values = [float(text) for text in hits[-1]]
    except ValueError as exc:
        raise SpiceError(f"{name} unreadable: {hits[-1]}") from exc
    if not np.all(np.isfinite(values)):
        raise SpiceError(f"{name} is not finite")
    return values


# ------------------------------------------------------------------------------
# Threshold bench: four loaded slices behind the CTLE's output resistance
# ------------------------------------------------------------------------------

def clock_source(phase, vdd):
    """Pulse of one 4 GHz phase that is already periodic at t = 0, so that a state taken a
    whole number of periods into a run fits the start of the next."""
    rise = (FIRST_RISE + phase * UI - EDGE / 2) % PERIOD
    if rise + 2 * UI + EDGE <= PERIOD:
        return f"PULSE(0 {vdd:.6g} {rise:.6e} {EDGE} {EDGE} {2 * UI - EDGE:.6e} {PERIOD:.6e})"
    if rise + EDGE <= PERIOD <= rise + 2 * UI:
        fall = rise + 2 * UI - PERIOD
        return f"PULSE({vdd:.6g} 0 {fall:.6e} {EDGE} {EDGE} {PERIOD - 2 * UI - EDGE:.6e} {PERIOD:.6e})"
    raise ValueError(f"phase {phase} has an edge at t = 0")


def trim_net(index, comparator, bit):
    return f"trim_{index}_{comparator}_{bit}"


def ic_lines(state, width=6):
    items = [f"v({node})={value:.9g}" for node, value in state.items()]
    return [".ic " + " ".join(items[start:start + width]) for start in range(0, len(items), width)]


def threshold_deck(setting, lane, common_mode, first_levels, trims, state=None, saves=None):
    """Four slices, each loaded up to the encoder's first rank, with their own input sources
    and every comparator's own trim.

    trims holds the code of each (slice, comparator); state holds node voltages at t = 0.
    """
    vdd = setting["vdd"]
    lines = ["Vsupply supply 0 {vdd}"]
    for phase in range(SLICES):
        lines += [f"Vph_{phase} phsrc_{phase} 0 {clock_source(phase, vdd)}",
                  f"Rph_{phase} phsrc_{phase} ph_{phase} 50",
                  f"Xclock{phase} ph_{phase} ckb_{phase} supply 0 clock_buffer",
                  f"Cw_ph_{phase} ph_{phase} 0 {{0.2f*20*wire*cscale}}",
                  f"Cw_ckb_{phase} ckb_{phase} 0 {{0.2f*60*wire*cscale}}"]

    # the ladder leaves nbias_ladder unconnected inside
    lines.append(ladder_instance("0"))
    for k in range(1, 8):
        lines += [f"Cw_refp_{k} refp_{k} 0 {{0.2f*120*wire*cscale}}",
                  f"Cw_refn_{k} refn_{k} 0 {{0.2f*120*wire*cscale}}"]
    lines += ["Cw_calp calp 0 {0.2f*80*wire*cscale}", "Cw_caln caln 0 {0.2f*80*wire*cscale}"]

    # trims, each behind the output resistance of the register bit that drives it
    start = {node: value for node, value in (state or {}).items() if not node.endswith("_drive")}
    for index, comparator in EVERY:
        for bit, value in enumerate(trim_bits(trims[(index, comparator)], COMPARATOR_TRIM_BITS)):
            net = trim_net(index, comparator, bit)
            lines += [f"V{net} {net}_drive 0 {value * vdd:.6g}",
                      f"R{net} {net}_drive {net} {TRIM_SOURCE_RESISTANCE}"]
            start[net] = value * vdd

    # slices
    refs = " ".join([f"refp_{k}" for k in range(1, 8)] + [f"refn_{k}" for k in range(1, 8)])
    for index in range(SLICES):
        for side, sign in (("p", 1), ("n", -1)):
            value = common_mode + sign * first_levels[index] / 2
            lines += [f"Vin_{index}{side} insrc_{index}{side} 0 {value:.9g}",
                      f"Rin_{index}{side} insrc_{index}{side} in_{index}{side} {{{SOURCE_RESISTANCE}*rscale}}",
                      f"Cw_in_{index}{side} in_{index}{side} 0 {{0.2f*{INPUT_ROUTE_UM}*wire*cscale}}"]
            start[f"insrc_{index}{side}"] = value
            start[f"in_{index}{side}"] = value
            start.setdefault(f"xslice{index}.hold{side}", value)
        trim_ports = " ".join(trim_net(index, comparator, bit) for comparator in range(1, COMPARATORS + 1)
                              for bit in range(COMPARATOR_TRIM_BITS))
        parameters = mismatch.parameter_text(mismatch.slice_parameters(lane, index))
        lines.append(f"Xslice{index} in_{index}p in_{index}n ckb_{index} 0 calp caln {refs} {trim_ports} "
                     f"supply 0 threshold_slice {parameters}")

    lines += ic_lines(start)
    if saves is None:
        saves = [vector for index, comparator in EVERY for vector in output_vectors(index, comparator)]
    if saves:
        lines.append(".save " + " ".join(saves))
    lines.append(".options klu")
    return _deck(setting, "comparator thresholds through the track switch", "\n".join(lines),
                 ["threshold_slice.sp"])


def output_vectors(index, comparator):
    return f"v(xslice{index}.t_{comparator})", f"v(xslice{index}.tb_{comparator})"


def stop_time(slice_, conversion):
    """Pause that reads a slice's decision of one conversion and sets its next input, just
    before the slice's phase rises into the next track window."""
    return FIRST_RISE + slice_ * UI + (conversion + 1) * PERIOD - EDGE / 2 - READ_LEAD


# ------------------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------------------

def first_guess(operating):
    """Ladder and cal bus at their operating point, and each comparator's reference gates at
    their own taps."""
    state = dict(operating.ladder)
    for index, comparator in EVERY:
        for side in "pn":
            state[f"xslice{index}.xcomp{comparator}.r{side}i"] = operating.ladder[f"ref{side}_{comparator}"]
    return state


def state_from_raw(vectors):
    """Last value of every node voltage of a run; device-internal nodes are left out."""
    state = {}
    for name, values in vectors.items():
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            state[name[2:-1]] = float(values[-1])
    if not state:
        raise SpiceError("a start run saved no node voltages")
    return state


def start_state(setting, operating, name="start"):
    """State of every node of the threshold bench, a whole number of periods into a loaded
    run of a lane without mismatch, with the ladder and cal bus at their operating point.

    Each run starts from the last one's state, so that the ladder's recovery from the
    first guess leaves only a small error in the state of the nodes around it.
    """
    state = first_guess(operating)
    trims = {key: 0 for key in EVERY}
    stop = START_CONVERSIONS * PERIOD
    for run in range(START_RUNS):
        deck = threshold_deck(setting, mismatch.zero(), operating.output_common, [START_LEVEL] * SLICES,
                              trims, state, saves=[])
        # only the first guess leaves nodes unset, which an operating point would not settle
        start = " uic" if run == 0 else ""
        control = (f".control\ntran {STEP:.3e} {stop:.6e} {stop - 2 * MAX_STEP:.6e} {MAX_STEP:.3e}{start}\n"
                   f"write {name}_{run}.raw\n.endc\n")
        deck = deck.replace(".options klu\n", ".options klu\n" + control)
        spice.run(deck, setting["folder"], f"{name}_{run}")
        vectors = spice.read_raw(setting["folder"] / f"{name}_{run}.raw")
        spice.check_finished(vectors, stop, f"{name}_{run}")
        state = state_from_raw(vectors)
        for node in [node for node in state if node.startswith(("insrc_", "in_"))]:
            del state[node]
        state.update(operating.ladder)
    return state


