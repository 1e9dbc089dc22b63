# ==============================================================================
# characterise.py    comparator thresholds, trim lines and CTLE offset
# ==============================================================================

import ctypes
import ctypes.util
import dataclasses
import math
import re
import resource
from collections import deque
from pathlib import Path

import numpy as np

from model import mismatch, spice
from model.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
UI                 = 62.5e-12
PERIOD             = 4 * UI        # one conversion of a slice
EDGE               = 15e-12
FIRST_RISE         = 50e-12        # ph_0 crosses vdd/2 rising
READ_LEAD          = 0.0           # pause at the start of a phase edge, a step boundary anyway
STEP               = 1e-12
MAX_STEP           = 3e-12         # the lane's step; 5 ps moved outer thresholds 1.75 mV inward
BIAS_CURRENT       = 50e-6
SPAN               = 2             # ladder span register default
SOURCE_RESISTANCE  = 87            # CTLE load resistor of each side, times rscale
INPUT_ROUTE_UM     = 80
CODE_ROUTE_UM      = 40
RETIMER_PIN        = 0.3e-15       # first-rank transmission gate on each code bit
START_LEVEL        = 15e-3         # input of every slice in the start runs, between taps 4 and 5

# The reference gates of the 28 comparators sit behind 13 kohm. Started from 0 V they
# draw their charge from the ladder, whose common mode then sags about 15 mV and
# recovers with a time constant near 3 ns. Every session therefore starts from the
# node voltages of a short loaded run, with the ladder put back at its operating
# point, and solves the rest of the circuit around them before the transient. With
# uic the devices' inner nodes start at 0 V instead, and their charge moved the
# ladder by 3.5 mV.
START_RUNS         = 2             # loaded runs, each starting from the last one's state
START_CONVERSIONS  = 2             # conversions of each start run
START_DISCARD      = 1             # conversions of a session before the first search
TRIM_SETTLE        = 1             # conversions after a comparator's trim change

SEARCH_LIMIT       = 0.25          # furthest level from the start of a search
SEARCH_CONVERSIONS = 24            # most conversions one search may take

# Resolution of each kind of search. The code-0 threshold gives the raw offset and
# one end of the trim line, the further codes give the line where the trim lands,
# and the trimmed thresholds are read as a bracket checked against the table. A
# trimmed offset is taken at the bracket edge farther from its tap, so a 1 mV
# bracket can overstate it by 1 mV against the 10 mV limit and never understate it.
RAW_STEP           = 8e-3
RAW_RESOLUTION     = 2e-3
LINE_STEP          = 2e-3
LINE_RESOLUTION    = 1e-3
TRIMMED_RESOLUTION = 1e-3
FURTHER_CODES      = 3             # most codes measured beside code 0
NULL_MARGIN        = 0.25          # a null this near a measured code needs no neighbour

COMPARATOR_TRIM_BITS = 6
CTLE_TRIM_BITS       = 5
NOMINAL_TRIM_STEP    = 2.3e-3      # comparator 4, per LSB near code 0 at tt
LARGEST_TRIM         = 2 ** (COMPARATOR_TRIM_BITS - 1) - 1

SLICES      = mismatch.SLICES
COMPARATORS = mismatch.COMPARATORS
EVERY       = tuple((index, comparator) for index in range(SLICES)
                    for comparator in range(1, COMPARATORS + 1))


def cpu_seconds():
    """CPU time of this process and of the ngspice runs it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------

def trim_bits(code, bits):
    """Bit values, LSB first, of a sign-magnitude trim code; the top bit is the sign (1 for a
    positive code)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"a trim code is an integer, not {code!r}")
    largest = 2 ** (bits - 1) - 1
    if abs(code) > largest:
        raise ValueError(f"trim code {code} is outside -{largest} to {largest}")
    magnitude = abs(int(code))
    return [(magnitude >> bit) & 1 for bit in range(bits - 1)] + [1 if code > 0 else 0]


def code_name(code):
    return f"p{code}" if code >= 0 else f"m{-code}"


# ------------------------------------------------------------------------------
# Decisions and the threshold search
# ------------------------------------------------------------------------------

def decision(q, qb, vdd):
    """1 when the comparator reads high; a pair of outputs that is not one high and one low fails."""
    if vdd <= 0 or not np.isfinite(q) or not np.isfinite(qb):
        raise SpiceError(f"comparator outputs unreadable (q {q}, qb {qb})")
    if q > 0.75 * vdd and qb < 0.25 * vdd:
        return 1
    if q < 0.25 * vdd and qb > 0.75 * vdd:
        return 0
    raise SpiceError(f"comparator output unresolved (q {q:.3f} V, qb {qb:.3f} V)")


def threshold_from_decisions(levels, decisions):
    """Threshold and its bracket width from levels and the decisions taken at them.

    The threshold lies between the highest level read low and the lowest level read high.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size == 0:
        raise SpiceError("levels and decisions missing or of unequal length")
    if not np.all(np.isfinite(levels)):
        raise SpiceError("a search level is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise SpiceError("a decision is neither 0 nor 1")
    low = levels[decisions == 0]
    high = levels[decisions == 1]
    if low.size == 0 or high.size == 0:
        raise SpiceError("the threshold was never bracketed")
    if low.max() >= high.min():
        raise SpiceError(f"decisions are not monotonic: low at {low.max():.6g} V, high at {high.min():.6g} V")
    return (low.max() + high.min()) / 2, high.min() - low.max()


class ThresholdSearch:
    """Bracket and bisect one comparator's threshold, one conversion a step.

    The first level is start. While every decision falls on one side the level moves away
    from start by step, 2 step, 4 step and so on. Once bracketed, the bracket is halved until
    it is at most resolution wide.
    """

    def __init__(self, start, step, resolution, limit=SEARCH_LIMIT, conversions=SEARCH_CONVERSIONS):
        if not (np.isfinite(start) and step > 0 and resolution > 0 and limit > 0 and conversions > 0):
            raise ValueError("a search needs a finite start and positive step, resolution and limits")
        self.start = float(start)
        self.step = float(step)
        self.resolution = float(resolution)
        self.limit = float(limit)
        self.conversions = int(conversions)
        self.levels = []
        self.decisions = []
        self.low = None
        self.high = None
        self._next = self.start

    @property
    def done(self):
        # bracket widths are binary fractions of step, so a rounding error must not cost a step
        return (self.low is not None and self.high is not None
                and self.high - self.low <= self.resolution * (1 + 1e-9))

    @property
    def threshold(self):
        return threshold_from_decisions(self.levels, self.decisions)[0]

    def next_level(self):
        if self.done:
            raise RuntimeError("search already finished")
        return self._next

    def update(self, level, decided):
        if decided not in (0, 1):
            raise SpiceError(f"decision {decided!r} is neither 0 nor 1")
        self.levels.append(float(level))
        self.decisions.append(int(decided))
        if decided:
            self.high = level if self.high is None else min(self.high, level)
        else:
            self.low = level if self.low is None else max(self.low, level)
        if self.low is not None and self.high is not None and self.low >= self.high:
            raise SpiceError(f"decisions are not monotonic: low at {self.low:.6g} V, high at {self.high:.6g} V")
        if self.done:
            return
        if len(self.levels) >= self.conversions:
            raise SpiceError(f"search from {self.start:.6g} V unfinished after {self.conversions} conversions")
        if self.low is not None and self.high is not None:
            self._next = (self.low + self.high) / 2
            return
        reach = self.step * 2 ** (len(self.levels) - 1)
        self._next = self.high - reach if self.low is None else self.low + reach
        if abs(self._next - self.start) > self.limit:
            raise SpiceError(f"no threshold within {self.limit:.3g} V of {self.start:.6g} V")


# ------------------------------------------------------------------------------
# Trim lines
# ------------------------------------------------------------------------------

def _line_points(points):
    """Measured (code, threshold) pairs, sorted by code and checked."""
    if not points or any(len(point) != 2 for point in points):
        raise SpiceError("a trim line needs (code, threshold) pairs")
    codes = [point[0] for point in points]
    values = np.array([point[1] for point in points], dtype=float)
    for code in codes:
        trim_bits(code, COMPARATOR_TRIM_BITS)
    if len(set(codes)) != len(codes):
        raise SpiceError(f"a trim code is measured twice: {sorted(codes)}")
    if len(codes) < 2:
        raise SpiceError("a trim line needs at least two codes")
    if not np.all(np.isfinite(values)):
        raise SpiceError("a threshold of the trim line is not finite")
    order = np.argsort(codes)
    return np.array(codes, dtype=float)[order], values[order]


def threshold_at(points, code):
    """Threshold at a trim code from the thresholds measured at other codes.

    Between measured codes the line is piecewise linear. Beyond them it runs straight on
    along the outermost two codes of that end.
    """
    trim_bits(code, COMPARATOR_TRIM_BITS)
    codes, values = _line_points(points)
    if code < codes[0]:
        slope = (values[1] - values[0]) / (codes[1] - codes[0])
        return float(values[0] + slope * (code - codes[0]))
    if code > codes[-1]:
        slope = (values[-1] - values[-2]) / (codes[-1] - codes[-2])
        return float(values[-1] + slope * (code - codes[-1]))
    return float(np.interp(code, codes, values))


def null_code(points, target):
    """Code, not rounded, at which the trim line crosses target, clipped to the trim range.

    Where the line crosses more than once, the crossing nearest code 0 is taken.
    """
    codes = list(range(-LARGEST_TRIM, LARGEST_TRIM + 1))
    error = np.array([threshold_at(points, code) - target for code in codes])
    crossings = []
    for index in range(len(codes) - 1):
        if error[index] == 0:
            crossings.append(float(codes[index]))
        elif error[index] * error[index + 1] < 0:
            crossings.append(codes[index] + error[index] / (error[index] - error[index + 1]))
    if error[-1] == 0:
        crossings.append(float(codes[-1]))
    if crossings:
        return min(crossings, key=lambda crossing: (abs(crossing), crossing))
    return float(codes[int(np.argmin(np.abs(error)))])


@dataclasses.dataclass
class TrimFit:
    step: float          # threshold change per LSB of the trim code, V
    intercept: float     # fitted threshold at code 0, V
    full_range: float    # threshold at the largest code less that at the smallest, V
    monotonic: bool      # every larger code gives a higher threshold
    residual: float      # largest distance from the straight line, V


def fit_trim(codes, thresholds):
    """Straight-line fit of threshold against trim code."""
    codes = np.asarray(codes)
    thresholds = np.asarray(thresholds, dtype=float)
    if codes.ndim != 1 or codes.shape != thresholds.shape:
        raise SpiceError("trim codes and thresholds missing or of unequal length")
    if codes.size < 2 or np.unique(codes).size != codes.size:
        raise SpiceError("a trim fit needs at least two distinct codes")
    if not np.all(np.isfinite(thresholds)) or not np.all(codes == np.round(codes)):
        raise SpiceError("a trim code or threshold is garbled")
    order = np.argsort(codes)
    codes = codes[order].astype(float)
    thresholds = thresholds[order]
    step, intercept = np.polyfit(codes, thresholds, 1)
    residual = np.max(np.abs(thresholds - (step * codes + intercept)))
    return TrimFit(step=float(step), intercept=float(intercept),
                   full_range=float(thresholds[-1] - thresholds[0]),
                   monotonic=bool(np.all(np.diff(thresholds) > 0)), residual=float(residual))


def worst(values):
    """Index and value of the entry with the largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SpiceError("no values, or values that are not finite")
    index = int(np.argmax(np.abs(values)))
    return index, float(values.flat[index])


# ------------------------------------------------------------------------------
# Threshold tables
# ------------------------------------------------------------------------------
TABLE_HEADER = "slice,comparator,code,threshold_mv"


def write_thresholds(path, thresholds):
    """Write {(slice, comparator): [(code, V)]} as CSV in mV."""
    lines = [TABLE_HEADER]
    for (index, comparator), points in sorted(thresholds.items()):
        lines += [f"{index},{comparator},{code},{1e3 * value:.4f}" for code, value in sorted(points)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_thresholds(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"threshold table missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != TABLE_HEADER:
        raise SpiceError(f"{path}: not a threshold table")
    thresholds = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            index, comparator, code = (int(field) for field in fields[:3])
            value = float(fields[3]) * 1e-3
        except (ValueError, IndexError) as exc:
            raise SpiceError(f"{path}:{number}: unreadable row {line!r}") from exc
        points = thresholds.setdefault((index, comparator), [])
        if (len(fields) != 4 or index not in range(SLICES) or comparator not in range(1, COMPARATORS + 1)
                or not np.isfinite(value) or code in [point[0] for point in points]):
            raise SpiceError(f"{path}:{number}: bad or repeated row {line!r}")
        trim_bits(code, COMPARATOR_TRIM_BITS)
        points.append((code, value))
    if not thresholds:
        raise SpiceError(f"{path}: no thresholds")
    return thresholds


# ------------------------------------------------------------------------------
# Shared ngspice
# ------------------------------------------------------------------------------

class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


class SharedSpice:
    """ngspice as a library in this process, so that a transient can pause, take new source
    values and resume. Take it from shared_session()."""

    def __init__(self, log_path=None):
        name = ctypes.util.find_library("ngspice")
        if name is None:
            raise SpiceError("libngspice is not installed")
        self.library = ctypes.CDLL(name)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lines = []
        self.checked = 0
        self.exit_status = None
        self.log_path = Path(log_path) if log_path else None
        # ctypes frees a callback that nothing refers to
        self._print = _PRINT(self._on_print)
        self._exit = _EXIT(self._on_exit)
        self.library.ngSpice_Init(self._print, None, self._exit, None, None, None, None)
        osdi = spice.device_library()
        for text in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", f"osdi {osdi}"):
            self.command(text)

    def _on_print(self, text, identity, user):
        line = text.decode(errors="replace")
        self.lines.append(line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line)
        return 0

    def _on_exit(self, status, unload, quit_, identity, user):
        self.exit_status = status
        return 0

    def _check(self, what):
        fresh = self.lines[self.checked:]
        self.checked = len(self.lines)
        if self.exit_status is not None:
            raise SpiceError(f"{what}: ngspice exited with status {self.exit_status}")
        for line in fresh:
            for pattern in spice.FATAL_PATTERNS:
                if re.search(pattern, line, re.IGNORECASE):
                    raise SpiceError(f"{what}: {line.strip()}")

    def command(self, text):
        status = self.library.ngSpice_Command(text.encode())
        if status != 0:
            raise SpiceError(f"{text}: ngspice returned {status}")
        self._check(text)

    def load(self, deck_text):
        lines = deck_text.splitlines()
        if not lines or not lines[-1].strip().lower().startswith(".end"):
            raise SpiceError("a deck ends with .end")
        # a pause left by an earlier session would stop this one
        self.command("delete all")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.library.ngSpice_Circ(array)
        if status != 0:
            raise SpiceError(f"ngspice could not load the deck ({status})")
        self._check("deck")

    def remove(self):
        """Free the current circuit and its vectors."""
        self.command("destroy all")
        self.command("remcirc")

    def _vector(self, name):
        # ngGet_Vec_Info fills one static record, so it is read before the next call
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise SpiceError(f"vector {name} missing")
        length = info.contents.v_length
        if length < 1:
            raise SpiceError(f"vector {name} is empty")
        return length, info.contents.v_realdata[length - 1]

    def last(self, name):
        """Last value of a saved vector; the vector must run as long as time."""
        points, _ = self._vector("time")
        length, value = self._vector(name)
        if length != points:
            raise SpiceError(f"vector {name} has {length} points, time has {points}")
        if not np.isfinite(value):
            raise SpiceError(f"vector {name} is not finite")
        return value

    def points(self):
        return self._vector("time")[0]

    def run_to(self, stop, start_command=None):
        """Run the transient (start_command) or resume it, up to exactly stop."""
        # Only a running transient may lose its saves along with the old pause.
        if start_command is None:
            self.command("delete all")
        self.command(f"stop when time = {stop:.9e}")
        self.command(start_command or "resume")
        _, reached = self._vector("time")
        if abs(reached - stop) > 1e-16:
            raise SpiceError(f"transient paused at {reached:.6g} s, not at {stop:.6g} s")

    def write_log(self):
        if self.log_path:
            self.log_path.write_text("\n".join(self.lines) + "\n")


_SESSION = None


def shared_session(log_path=None):
    """The process's one ngspice library, with its log restarted.

    A second initialisation in one process loads the device models again, and ngspice then
    finds no definition of nmos_lvt and the others, so every session reuses the first.
    """
    global _SESSION
    if _SESSION is None:
        _SESSION = SharedSpice(log_path)
    else:
        _SESSION.lines = []
        _SESSION.checked = 0
        _SESSION.log_path = Path(log_path) if log_path else None
    return _SESSION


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
    """Four loaded slices with their own input sources and every comparator's own trim.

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

    # trims
    for index, comparator in EVERY:
        for bit, value in enumerate(trim_bits(trims[(index, comparator)], COMPARATOR_TRIM_BITS)):
            net = trim_net(index, comparator, bit)
            lines.append(f"V{net} {net} 0 {value * vdd:.6g}")

    # slices
    refs = " ".join([f"refp_{k}" for k in range(1, 8)] + [f"refn_{k}" for k in range(1, 8)])
    start = dict(state or {})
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
                     f"code{index}_0 code{index}_1 code{index}_2 supply 0 slice {parameters}")
        for bit in range(3):
            lines += [f"Cw_code{index}_{bit} code{index}_{bit} 0 {{0.2f*{CODE_ROUTE_UM}*wire*cscale}}",
                      f"Cretimer{index}_{bit} code{index}_{bit} 0 {{{RETIMER_PIN * 1e15:.3g}f*cscale}}"]

    lines += ic_lines(start)
    if saves is None:
        saves = [vector for index, comparator in EVERY for vector in output_vectors(index, comparator)]
    if saves:
        lines.append(".save " + " ".join(saves))
    lines.append(".options klu")
    return _deck(setting, "comparator thresholds through the track switch", "\n".join(lines),
                 ["slice.sp"])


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


# ------------------------------------------------------------------------------
# Session: every search of a plan in one paused transient
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Search:
    slice: int
    comparator: int      # 1 to 7
    code: int            # the comparator's trim code during the search
    search: ThresholdSearch
    error: str = ""      # why the search ended without a threshold

    @property
    def ended(self):
        return bool(self.error) or self.search.done

    def history(self):
        steps = " ".join(f"{1e3 * level:.3f}:{decided}"
                         for level, decided in zip(self.search.levels, self.search.decisions))
        result = self.error or f"threshold {1e3 * self.search.threshold:.3f} mV"
        return f"slice {self.slice} comparator {self.comparator} code {self.code}: {result} ({steps})"


class SlicePlan:
    """Searches queued by slice. A failed search goes once more to the end of its queue,
    because a decision can flip near the threshold when the kick pattern changes."""

    def retry(self, finished, item):
        key = (finished.slice, finished.comparator, finished.code)
        if key in self.retried:
            return False
        self.retried.add(key)
        self.queues[finished.slice].append(item)
        return True


class CharacterisationPlan(SlicePlan):
    """Every comparator at code 0, then at further codes near the one that nulls its offset.

    Further codes are added until both codes beside the null are measured, because the
    trim line has steps of up to twice its mean at the carries of the magnitude bits, and
    a code interpolated across them was 2 mV off. A comparator's trim
    moves to its next code as soon as its last search ends, so that it has settled by the
    time the slice comes back to it.
    """

    def __init__(self, taps, comparators=tuple(range(1, COMPARATORS + 1)), further=FURTHER_CODES,
                 nominal_step=NOMINAL_TRIM_STEP):
        self.taps = np.asarray(taps, dtype=float)
        if self.taps.shape != (COMPARATORS,) or not np.all(np.isfinite(self.taps)):
            raise ValueError("a plan needs seven finite ladder thresholds")
        self.comparators = tuple(comparators)
        self.further = further
        self.nominal_step = nominal_step
        self.trims = {key: 0 for key in EVERY}
        self.known = {}
        self.failed = []
        self.retried = set()
        self.queues = [deque((comparator, 0) for comparator in self.comparators) for _ in range(SLICES)]

    def shape(self, comparator):
        # The pairs of an outer comparator sit unbalanced by its tap at the threshold, and
        # their lower gm makes its trim step larger, by 1.6 to 1.9 times at tt.
        return 1 + (self.taps[comparator - 1] / np.max(np.abs(self.taps))) ** 2

    def step(self, comparator):
        """Expected trim step of a comparator: the median of the steps measured so far, each
        scaled by shape, or the nominal step before any."""
        scales = []
        for (_, other), points in self.known.items():
            if 0 in points and len(points) > 1:
                code = min((code for code in points if code), key=abs)
                scales.append((points[code] - points[0]) / code / self.shape(other))
        scale = float(np.median(scales)) if scales else self.nominal_step
        return scale * self.shape(comparator)

    def next_search(self, index):
        if not self.queues[index]:
            return None
        comparator, code = self.queues[index].popleft()
        start, step, resolution = self.search_settings(index, comparator, code)
        return Search(index, comparator, code, ThresholdSearch(start, step, resolution))

    def search_settings(self, index, comparator, code):
        points = self.known.get((index, comparator), {})
        if not points:
            return self.taps[comparator - 1], RAW_STEP, RAW_RESOLUTION
        if len(points) == 1:
            known_code, known = next(iter(points.items()))
            return known + (code - known_code) * self.step(comparator), LINE_STEP, LINE_RESOLUTION
        return threshold_at(list(points.items()), code), LINE_RESOLUTION, LINE_RESOLUTION

    def record(self, finished):
        key = (finished.slice, finished.comparator)
        if finished.error:
            if self.retry(finished, (finished.comparator, finished.code)):
                return
            self.failed.append(finished)
            return
        self.known.setdefault(key, {})[finished.code] = finished.search.threshold
        code = self.next_code(*key)
        if code is not None:
            self.trims[key] = code
            self.queues[finished.slice].append((finished.comparator, code))

    def next_code(self, index, comparator):
        points = self.known[(index, comparator)]
        tap = self.taps[comparator - 1]
        if len(points) - 1 >= self.further:
            return None
        if len(points) == 1:
            known_code, known = next(iter(points.items()))
            code = int(np.clip(round(known_code + (tap - known) / self.step(comparator)),
                               -LARGEST_TRIM, LARGEST_TRIM))
            if code == known_code:
                code += 1 if tap >= known else -1
            return code if abs(code) <= LARGEST_TRIM else None
        # done once both codes beside the null are measured, or one lies on it
        target = null_code(list(points.items()), tap)
        below = [code for code in points if code <= target]
        above = [code for code in points if code >= target]
        if below and above and min(above) - max(below) <= 1:
            return None
        if min(abs(code - target) for code in points) <= NULL_MARGIN:
            return None
        nearest = int(np.clip(math.floor(target), -LARGEST_TRIM, LARGEST_TRIM))
        candidates = {nearest, min(nearest + 1, LARGEST_TRIM)}
        missing = sorted((code for code in candidates if code not in points),
                         key=lambda code: (abs(code - target), code))
        return missing[0] if missing else None

    def thresholds(self):
        return {key: sorted(points.items()) for key, points in sorted(self.known.items())}

    def conversions_bound(self):
        return START_DISCARD + 8 + (1 + self.further) * len(self.comparators) * SEARCH_CONVERSIONS


class TrimmedPlan(SlicePlan):
    """Each comparator at its given code, starting from a bracket of one resolution around the
    threshold that the table predicts there."""

    def __init__(self, codes, predicted, resolution=TRIMMED_RESOLUTION):
        missing = [key for key in EVERY if key not in codes or key not in predicted]
        if missing:
            raise ValueError(f"no code or predicted threshold for {missing}")
        self.trims = {key: int(codes[key]) for key in EVERY}
        for code in self.trims.values():
            trim_bits(code, COMPARATOR_TRIM_BITS)
        self.predicted = {key: float(predicted[key]) for key in EVERY}
        self.resolution = resolution
        self.found = {}
        self.failed = []
        self.retried = set()
        self.queues = [deque(range(1, COMPARATORS + 1)) for _ in range(SLICES)]

    def next_search(self, index):
        if not self.queues[index]:
            return None
        comparator = self.queues[index].popleft()
        key = (index, comparator)
        search = ThresholdSearch(self.predicted[key] - self.resolution / 2, self.resolution, self.resolution)
        return Search(index, comparator, self.trims[key], search)

    def record(self, finished):
        if finished.error:
            if self.retry(finished, finished.comparator):
                return
            self.failed.append(finished)
            return
        self.found[(finished.slice, finished.comparator)] = (finished.search.low, finished.search.high)

    def conversions_bound(self):
        return START_DISCARD + TRIM_SETTLE + 8 + COMPARATORS * SEARCH_CONVERSIONS


def run_plan(setting, lane, common_mode, plan, state, name):
    """Run every search of a plan in one transient; returns the conversions simulated."""
    vdd = setting["vdd"]
    levels = [0.0] * SLICES
    stop = FIRST_RISE + (plan.conversions_bound() + 2) * PERIOD
    setting["folder"].mkdir(parents=True, exist_ok=True)
    deck = threshold_deck(setting, lane, common_mode, levels, plan.trims, state)
    (setting["folder"] / f"{name}.sp").write_text(deck)

    session = shared_session(setting["folder"] / f"{name}.log")
    progress = setting["folder"] / f"{name}_searches.txt"
    progress.write_text("")
    try:
        session.load(deck)
        conversions = drive(session, vdd, common_mode, plan, levels, stop, progress)
        return conversions, session.points()
    finally:
        session.write_log()
        session.remove()


def drive(session, vdd, common_mode, plan, levels, stop, progress=None):
    """Pause before every track window, read the slice's decision and set its next level.

    Each slice runs its own searches one after another. A trim change is made at the
    slice's own pause, while its comparators are reset, and its first TRIM_SETTLE
    conversions are not used.
    """
    applied = [(level, None) for level in levels]
    active = [None] * SLICES
    trims = dict(plan.trims)
    changed = {key: (0 if code else -TRIM_SETTLE) for key, code in trims.items()}
    conversion = 0
    started = False

    while True:
        for index in range(SLICES):
            moment = stop_time(index, conversion)
            if moment >= stop:
                raise SpiceError(f"plan needs more than {stop:.4g} s of transient")
            session.run_to(moment, None if started else f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}")
            started = True

            # decision of this conversion
            level, owner = applied[index]
            if owner is not None:
                q, qb = (session.last(vector) for vector in output_vectors(index, owner.comparator))
                # A search that fails ends alone, and the slice goes on with its next one.
                try:
                    owner.search.update(level, decision(q, qb, vdd))
                except SpiceError as failure:
                    owner.error = str(failure)
                if owner.ended:
                    plan.record(owner)
                    if progress:
                        with open(progress, "a") as record:
                            record.write(owner.history() + "\n")

            # trims of this slice
            for comparator in range(1, COMPARATORS + 1):
                key = (index, comparator)
                if plan.trims[key] != trims[key]:
                    old = trim_bits(trims[key], COMPARATOR_TRIM_BITS)
                    new = trim_bits(plan.trims[key], COMPARATOR_TRIM_BITS)
                    for bit in range(COMPARATOR_TRIM_BITS):
                        if old[bit] != new[bit]:
                            session.command(f"alter v{trim_net(index, comparator, bit)} dc = {new[bit] * vdd:.6g}")
                    trims[key] = plan.trims[key]
                    changed[key] = conversion + 1

            # input of the next conversion
            if active[index] is None or active[index].ended:
                active[index] = plan.next_search(index)
            following = level, None
            search = active[index]
            if (search is not None and conversion + 1 >= START_DISCARD
                    and conversion + 1 >= changed[(index, search.comparator)] + TRIM_SETTLE):
                following = search.search.next_level(), search
            if following[0] != level:
                for side, sign in (("p", 1), ("n", -1)):
                    session.command(f"alter vin_{index}{side} dc = {common_mode + sign * following[0] / 2:.9g}")
            applied[index] = following
        conversion += 1

        if all(search is None for search in active) and all(owner is None for _, owner in applied):
            return conversion


# ------------------------------------------------------------------------------
# One seed at one corner
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Characterisation:
    seed: int
    thresholds: dict            # (slice, comparator): [(code, V)], codes rising
    taps: np.ndarray            # ladder thresholds, V
    ctle_codes: list            # CTLE trim codes
    ctle_outputs: np.ndarray    # CTLE output differential at each code, V
    output_common: float        # CTLE output common mode at CTLE code 0, V
    conversions: int            # conversions simulated in the threshold session
    cpu_seconds: float          # operating point, start runs and session
    operating: OperatingPoint = None

    def threshold(self, index, comparator, code):
        return threshold_at(self.thresholds[(index, comparator)], code)

    def raw_offsets(self):
        """Code-0 threshold less its tap, for every comparator, V."""
        offsets = {}
        for (index, comparator), points in self.thresholds.items():
            found = dict(points)
            if 0 not in found:
                raise SpiceError(f"slice {index} comparator {comparator} has no code-0 threshold")
            offsets[(index, comparator)] = found[0] - self.taps[comparator - 1]
        return offsets


def characterise(setting, seed, state=None, name=None):
    """Operating point, and each comparator's threshold at code 0 and at codes near the one
    that nulls its offset, for one mismatch seed at the setting's corner.

    state is a start state from start_state(), which one corner's seeds can share; without
    it the two start runs are made here.
    """
    before = cpu_seconds()
    name = name or f"seed_{seed}"
    lane = mismatch.draw(seed)
    operating = operating_point(setting, lane, f"{name}_ctle_trim")
    if state is None:
        state = start_state(setting, operating, f"{name}_start")
    plan = CharacterisationPlan(operating.taps)
    conversions, _ = run_plan(setting, lane, operating.output_common, plan, state, f"{name}_thresholds")
    if plan.failed:
        raise SpiceError("threshold searches failed:\n" + "\n".join(item.history() for item in plan.failed))
    thresholds = plan.thresholds()
    if len(thresholds) != len(EVERY):
        raise SpiceError(f"{len(EVERY) - len(thresholds)} comparators have no thresholds")
    write_thresholds(setting["folder"] / f"{name}_thresholds.csv", thresholds)
    return Characterisation(seed=seed, thresholds=thresholds, taps=operating.taps.copy(),
                            ctle_codes=list(operating.codes), ctle_outputs=operating.outputs.copy(),
                            output_common=operating.output_common, conversions=conversions,
                            cpu_seconds=cpu_seconds() - before, operating=operating)


@dataclasses.dataclass
class Trimmed:
    codes: dict                 # (slice, comparator): trim code
    brackets: dict              # (slice, comparator): (highest level read low, lowest read high), V
    taps: np.ndarray
    conversions: int
    cpu_seconds: float

    def offsets(self):
        """Bracket midpoint less its tap, for every comparator, V."""
        return {key: (low + high) / 2 - self.taps[key[1] - 1] for key, (low, high) in self.brackets.items()}

    def bounds(self):
        """Bracket edge farther from the tap, as an offset magnitude, for every comparator, V."""
        return {key: max(abs(low - self.taps[key[1] - 1]), abs(high - self.taps[key[1] - 1]))
                for key, (low, high) in self.brackets.items()}


def measure_trimmed(setting, seed, characterisation, codes, ctle_code=0, state=None, name=None):
    """Threshold of every comparator at its given code, through the track switch with the
    input at the CTLE output common mode of ctle_code, read to a TRIMMED_RESOLUTION bracket."""
    before = cpu_seconds()
    name = name or f"seed_{seed}"
    operating = characterisation.operating
    if operating is None:
        raise ValueError("the characterisation carries no operating point")
    if state is None:
        state = start_state(setting, operating, f"{name}_start")
    predicted = {key: characterisation.threshold(*key, codes[key]) for key in EVERY}
    plan = TrimmedPlan(codes, predicted)
    common_mode = float(operating.common[operating.codes.index(ctle_code)])
    conversions, _ = run_plan(setting, mismatch.draw(seed), common_mode, plan, state, f"{name}_trimmed")
    if plan.failed:
        raise SpiceError("trimmed threshold searches failed:\n" + "\n".join(item.history() for item in plan.failed))
    if len(plan.found) != len(EVERY):
        raise SpiceError(f"{len(EVERY) - len(plan.found)} trimmed thresholds not found")
    return Trimmed(codes=dict(plan.trims), brackets=dict(plan.found), taps=characterisation.taps.copy(),
                   conversions=conversions, cpu_seconds=cpu_seconds() - before)
