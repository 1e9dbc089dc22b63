# ==============================================================================
# characterise.py    comparator thresholds, trim steps and CTLE offset
# ==============================================================================

import ctypes
import ctypes.util
import dataclasses
import os
import re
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
READ_LEAD          = 5e-12         # decisions are read this long before the phase edge starts
STEP               = 1e-12
MAX_STEP           = 3e-12         # the lane's step, which serves every corner
BIAS_CURRENT       = 50e-6
SPAN               = 2             # ladder span register default
SOURCE_RESISTANCE  = 87            # CTLE load resistor of each side, times rscale
INPUT_ROUTE_UM     = 80
CODE_ROUTE_UM      = 40
RETIMER_PIN        = 0.3e-15       # first-rank transmission gate on each code bit

# The ladder's common mode sags about 15 mV at the start and recovers with a time constant
# near 3 ns, which moved comparators 1 and 2 by up to 12 mV, so the searches wait 15 ns.
START_SETTLE       = 60            # conversions before the first search
TRIM_SETTLE        = 2             # conversions discarded after a trim change
RESOLUTION         = 0.5e-3        # bracket width at which a search stops
SEARCH_LIMIT       = 0.25          # furthest level from the start of a search
SEARCH_CONVERSIONS = 24            # most conversions one search may take

COMPARATOR_TRIM_BITS = 6
CTLE_TRIM_BITS       = 5
NOMINAL_TRIM_STEP    = 2e-3        # comparator, per LSB at tt

SLICES      = mismatch.SLICES
COMPARATORS = mismatch.COMPARATORS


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

    def __init__(self, start, step, resolution=RESOLUTION, limit=SEARCH_LIMIT,
                 conversions=SEARCH_CONVERSIONS):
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
# Trim steps and worst cases
# ------------------------------------------------------------------------------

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


def write_thresholds(path, table):
    """Write {(slice, comparator, code): threshold in V} as CSV in mV."""
    lines = [TABLE_HEADER] + [f"{index},{comparator},{code},{1e3 * value:.4f}"
                              for (index, comparator, code), value in sorted(table.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_thresholds(path):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"threshold table missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != TABLE_HEADER:
        raise SpiceError(f"{path}: not a threshold table")
    table = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            index, comparator, code = (int(field) for field in fields[:3])
            value = float(fields[3]) * 1e-3
        except (ValueError, IndexError) as exc:
            raise SpiceError(f"{path}:{number}: unreadable row {line!r}") from exc
        if (len(fields) != 4 or index not in range(SLICES) or comparator not in range(1, COMPARATORS + 1)
                or not np.isfinite(value) or (index, comparator, code) in table):
            raise SpiceError(f"{path}:{number}: bad or repeated row {line!r}")
        trim_bits(code, COMPARATOR_TRIM_BITS)
        table[(index, comparator, code)] = value
    if not table:
        raise SpiceError(f"{path}: no thresholds")
    return table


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
    values and resume. A process holds one session."""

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
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        osdi = pdk / "asap7/models/osdi/bsimcmg.osdi"
        if not osdi.is_file():
            raise SpiceError(f"device model library missing: {osdi}")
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
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.library.ngSpice_Circ(array)
        if status != 0:
            raise SpiceError(f"ngspice could not load the deck ({status})")
        self._check("deck")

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


def operating_point(setting, lane, name="ctle_trim"):
    """CTLE output at every trim code and the ladder thresholds, with the far end idle."""
    vdd = setting["vdd"]
    folder = setting["folder"]
    pads = ["Vdd supply 0 {vdd}", "Xterm padp padn vcm supply 0 term"]
    alone = _deck(setting, "pad common mode", "\n".join(pads + [".control", "op", "let common = v(vcm)",
                  "echo pad_common = $&common", ".endc"]))
    pad_common = spice.measures(spice.run(alone, folder, f"{name}_pads"), ["pad_common"])["pad_common"]

    trims = [f"Vctle_trim_{bit} ctle_trim_{bit} 0 0" for bit in range(CTLE_TRIM_BITS)]
    body = pads + trims + [
        f"Ibias supply ibias {BIAS_CURRENT}",
        f"Vdrvp drvp 0 {pad_common:.6g}", f"Vdrvn drvn 0 {pad_common:.6g}",
        "Rdrvp drvp txp 50", "Rdrvn drvn txn 50", "Xchannel txp txn padp padn 0 channel",
        "Xbias ibias nbias_ctle nbias_ladder supply 0 bias",
        "Xctle padp padn ctlep ctlen nbias_ctle " + " ".join(f"ctle_trim_{bit}" for bit in range(CTLE_TRIM_BITS))
        + f" supply 0 ctle dvt={lane.ctle:.6e}",
        ladder_instance(),
        ".control", "set numdgt=10"]
    codes = ctle_codes()
    for code in codes:
        for bit, value in enumerate(trim_bits(code, CTLE_TRIM_BITS)):
            body.append(f"alter vctle_trim_{bit} dc = {value * vdd:.6g}")
        label = code_name(code)
        body += ["op", "let outp = v(ctlep)", "let outn = v(ctlen)",
                 f"echo ctle_out_{label} = $&outp $&outn", f"echo ctle_plot_{label} = $curplot"]
        if code == 0:
            for k in range(1, 8):
                body += [f"let tapp = v(refp_{k})", f"let tapn = v(refn_{k})", f"echo tap_{k} = $&tapp $&tapn"]
            body += ["echo ladder_state_start", "print all", "echo ladder_state_end"]
    body.append(".endc")
    log = spice.run(_deck(setting, "CTLE trim and ladder operating point", "\n".join(body), ["channel.sp"]),
                    folder, name)
    # An op that fails leaves the previous plot current, and with it stale outputs.
    plots = [re.findall(rf"^ctle_plot_{code_name(code)} = (\S+)", log, re.MULTILINE) for code in codes]
    if any(len(plot) != 1 for plot in plots) or len({plot[0] for plot in plots}) != len(codes):
        raise SpiceError("an operating point of the CTLE trim table did not run")
    outputs, common = [], []
    for code in codes:
        positive, negative = _pair(log, f"ctle_out_{code_name(code)}")
        outputs.append(positive - negative)
        common.append((positive + negative) / 2)
    taps = []
    state = ladder_state(log)
    for k in range(1, 8):
        positive, negative = _pair(log, f"tap_{k}")
        taps.append(positive - negative)
        if k == 4:
            tap_common = (positive + negative) / 2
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

@dataclasses.dataclass
class Search:
    slice: int
    comparator: int      # 1 to 7
    code: int            # trim code of every comparator during the search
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


def predict(points, tap, code):
    """Start and first step of a search from the thresholds already found at other codes."""
    if not points:
        return tap + code * NOMINAL_TRIM_STEP, 4e-3
    if len(points) == 1:
        known_code, known = points[0]
        return known + (code - known_code) * NOMINAL_TRIM_STEP, 2e-3
    if len({point[0] for point in points}) != len(points):
        raise ValueError("one threshold a code")
    # The trim step grows with the code, so the line runs through the two nearest codes.
    nearest = sorted(points, key=lambda point: (abs(point[0] - code), point[0]))[:2]
    (first_code, first), (second_code, second) = nearest
    step = (second - first) / (second_code - first_code)
    inside = min(first_code, second_code) <= code <= max(first_code, second_code)
    return first + step * (code - first_code), 1e-3 if inside else 2e-3


@dataclasses.dataclass
class Plan:
    """Trim codes in the order run, each searched on every comparator of every slice."""
    codes: list
    taps: np.ndarray                      # ladder thresholds, V
    known: dict = dataclasses.field(default_factory=dict)    # (slice, comparator): [(code, V)]
    comparators: tuple = tuple(range(1, COMPARATORS + 1))

    def start(self, index, comparator, code):
        points = [point for point in self.known.get((index, comparator), []) if point[0] != code]
        return predict(points, self.taps[comparator - 1], code)

    def record(self, finished):
        """Keep the latest threshold of each code."""
        if finished.error:
            return
        points = self.known.setdefault((finished.slice, finished.comparator), [])
        points[:] = [point for point in points if point[0] != finished.code]
        points.append((finished.code, finished.search.threshold))

    def conversions_bound(self):
        per_code = len(self.comparators) * SEARCH_CONVERSIONS + TRIM_SETTLE + 2
        return START_SETTLE + len(self.codes) * per_code


def stop_time(slice_, conversion):
    """Pause that reads a slice's decision of one conversion and sets its next input, just
    before the slice's phase rises into the next track window."""
    return FIRST_RISE + slice_ * UI + (conversion + 1) * PERIOD - EDGE / 2 - READ_LEAD


def threshold_deck(setting, lane, common_mode, taps, first_levels, first_code, ladder=None):
    vdd = setting["vdd"]
    lines = ["Vsupply supply 0 {vdd}"]
    for phase in range(SLICES):
        delay = FIRST_RISE + phase * UI - EDGE / 2
        lines += [f"Vph_{phase} phsrc_{phase} 0 PULSE(0 {vdd} {delay:.6e} {EDGE} {EDGE} "
                  f"{2 * UI - EDGE:.6e} {PERIOD:.6e})",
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

    # one trim code for all 28 comparators
    for bit, value in enumerate(trim_bits(first_code, COMPARATOR_TRIM_BITS)):
        lines.append(f"Vtrim_{bit} trim_{bit} 0 {value * vdd:.6g}")

    trims = " ".join(f"trim_{bit}" for _ in range(7) for bit in range(COMPARATOR_TRIM_BITS))
    refs = " ".join([f"refp_{k}" for k in range(1, 8)] + [f"refn_{k}" for k in range(1, 8)])
    state = {}
    for index in range(SLICES):
        for side, sign in (("p", 1), ("n", -1)):
            value = common_mode + sign * first_levels[index] / 2
            lines += [f"Vin_{index}{side} insrc_{index}{side} 0 {value:.9g}",
                      f"Rin_{index}{side} insrc_{index}{side} in_{index}{side} {{{SOURCE_RESISTANCE}*rscale}}",
                      f"Cw_in_{index}{side} in_{index}{side} 0 {{0.2f*{INPUT_ROUTE_UM}*wire*cscale}}"]
            state[f"in_{index}{side}"] = value
            state[f"xslice{index}.hold{side}"] = value
        parameters = mismatch.parameter_text(mismatch.slice_parameters(lane, index))
        lines.append(f"Xslice{index} in_{index}p in_{index}n ckb_{index} 0 calp caln {refs} {trims} "
                     f"code{index}_0 code{index}_1 code{index}_2 supply 0 slice {parameters}")
        for bit in range(3):
            lines += [f"Cw_code{index}_{bit} code{index}_{bit} 0 {{0.2f*{CODE_ROUTE_UM}*wire*cscale}}",
                      f"Cretimer{index}_{bit} code{index}_{bit} 0 {{{RETIMER_PIN * 1e15:.3g}f*cscale}}"]
    for k in range(1, 8):
        state[f"refp_{k}"] = vdd / 2 + taps[k - 1] / 2
        state[f"refn_{k}"] = vdd / 2 - taps[k - 1] / 2
    # Every ladder and cal bus node starts at its operating point. From the taps alone the
    # string started 30 mV low in common mode and comparator 1 read up to 16 mV off.
    state.update(ladder or {})

    lines.append(".ic " + " ".join(f"v({node})={value:.9g}" for node, value in state.items()))
    lines.append(".save " + " ".join(vector for index in range(SLICES) for k in range(1, 8)
                                     for vector in output_vectors(index, k)))
    lines.append(".options klu")
    return _deck(setting, "comparator thresholds through the track switch", "\n".join(lines),
                 ["slice.sp"])


def output_vectors(index, comparator):
    return f"v(xslice{index}.t_{comparator})", f"v(xslice{index}.tb_{comparator})"


def run_plan(setting, lane, common_mode, plan, name, ladder=None):
    """Run every search of a plan in one transient; returns the finished searches and the
    number of conversions simulated."""
    vdd = setting["vdd"]
    if not plan.codes:
        raise ValueError("a plan holds at least one trim code")
    first = plan.codes[0]
    levels = [plan.start(index, plan.comparators[0], first)[0] for index in range(SLICES)]
    stop = FIRST_RISE + (plan.conversions_bound() + 2) * PERIOD
    setting["folder"].mkdir(parents=True, exist_ok=True)
    deck = threshold_deck(setting, lane, common_mode, plan.taps, levels, first, ladder)
    (setting["folder"] / f"{name}.sp").write_text(deck)

    session = SharedSpice(setting["folder"] / f"{name}.log")
    progress = setting["folder"] / f"{name}_searches.txt"
    progress.write_text("")
    try:
        session.load(deck)
        return _drive(session, vdd, common_mode, plan, levels, stop, progress)
    finally:
        session.write_log()


def _drive(session, vdd, common_mode, plan, levels, stop, progress=None):
    applied = [(level, None) for level in levels]
    finished = []
    conversion = 0
    counted_from = START_SETTLE
    started = False

    for group, code in enumerate(plan.codes):
        if group:
            for bit, value in enumerate(trim_bits(code, COMPARATOR_TRIM_BITS)):
                session.command(f"alter vtrim_{bit} dc = {value * vdd:.6g}")
            counted_from = conversion + 2 + TRIM_SETTLE
        pending = [list(plan.comparators) for _ in range(SLICES)]
        active = [None] * SLICES

        while True:
            for index in range(SLICES):
                moment = stop_time(index, conversion)
                if moment >= stop:
                    raise SpiceError(f"plan needs more than {stop:.4g} s of transient")
                session.run_to(moment, None if started else
                               f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic")
                started = True

                # decision of this conversion
                level, owner = applied[index]
                if owner is not None:
                    q, qb = (session.last(vector) for vector in output_vectors(index, owner.comparator))
                    decided = decision(q, qb, vdd)
                    # A search that fails ends alone, and the slice goes on with its next one.
                    try:
                        owner.search.update(level, decided)
                    except SpiceError as failure:
                        owner.error = str(failure)
                    if owner.ended:
                        finished.append(owner)
                        plan.record(owner)
                        if progress:
                            with open(progress, "a") as record:
                                record.write(owner.history() + "\n")

                # input of the next conversion
                following = level, None
                if conversion + 1 >= counted_from:
                    if (active[index] is None or active[index].ended) and pending[index]:
                        comparator = pending[index].pop(0)
                        start, step = plan.start(index, comparator, code)
                        active[index] = Search(index, comparator, code, ThresholdSearch(start, step))
                    if active[index] is not None and not active[index].ended:
                        following = active[index].search.next_level(), active[index]
                if following[0] != level:
                    for side, sign in (("p", 1), ("n", -1)):
                        session.command(f"alter vin_{index}{side} dc = "
                                        f"{common_mode + sign * following[0] / 2:.9g}")
                applied[index] = following
            conversion += 1

            idle = all(owner is None for _, owner in applied)
            if idle and not any(pending) and conversion >= counted_from:
                break
    return finished, conversion
