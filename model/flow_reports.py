# ==============================================================================
# flow_reports.py    readers of OpenROAD reports on the final layout
# ==============================================================================

import dataclasses
import decimal
import math
import re
import struct

TIME_PREFIX_NS = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6, "": 1e9}
UNIT_LINE      = re.compile(r"^\s*time\s+1(?:\.0*)?([fpnum]?)s\s*$", re.MULTILINE)
NUMBER         = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POINT          = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)(?:\s+\((.*)\))?\s*$")
ARRIVAL        = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
SLACK          = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
WORST_SLACK    = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$", re.MULTILINE)
PATH_TYPE      = re.compile(r"^Path Type: (max|min)\s*$", re.MULTILINE)
CLOCK_ROW      = re.compile(rf"^(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(\s+\(generated\))?\s*$")
POWER_ROW      = re.compile(rf"^(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$", re.MULTILINE)
POWER_TOTAL    = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+", re.MULTILINE)
VCD_ANNOTATED  = re.compile(r"^Annotated (\d+) pin activities\.$")
ANNOTATION_ROW = re.compile(r"^(vcd|saif|input|unannotated)\s+(\d+)$")
VCD_WARNING    = re.compile(r"^\[WARNING STA-(1450|1451|1452|1453)\] (.*)$", re.MULTILINE)
ROUTER_PASS    = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
ROUTER_DONE    = "[INFO DRT-0198] Complete detail routing."
CLOCKED_BY     = re.compile(r"^(Startpoint|Endpoint): \S+ \(.*clocked by (\S+?)\)\s*$", re.MULTILINE)
RECORD_ROLES   = ("routed", "global", "report", "log", "final")
DIGEST         = re.compile(r"^[0-9a-f]{64}$")
WORST_SLACK_TOLERANCE = 0.01  # report units, well above the rounding of -digits 4


class ReportError(ValueError):
    pass


@dataclasses.dataclass
class TimingPath:
    startpoint: str
    endpoint: str
    kind: str
    points: list        # (pin, time) of every point of the data path, in report units
    arrival: float
    slack: float


@dataclasses.dataclass
class Macro:
    name: str
    lef: str
    slow_lib: str
    fast_lib: str
    typical_lib: str
    database: str


@dataclasses.dataclass
class RecordedFile:
    path: str
    size: int
    digest: str


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is not finite: {text!r}")
    return value


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

def time_unit_ns(text):
    """ns per time unit of a report that begins with report_units."""
    units = UNIT_LINE.findall(text)
    if len(units) != 1:
        raise ReportError("the report holds no time unit" if not units else
                          "the report holds more than one time unit")
    return TIME_PREFIX_NS[units[0]]


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

def route_violations(text):
    """Markers in the detailed router's -output_drc report; an empty report is a clean layout."""
    count = 0
    open_violation = False
    for number_, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            if open_violation:
                raise ReportError(f"line {number_}: violation without a bounding box")
            if not stripped.removeprefix("violation type:").strip():
                raise ReportError(f"line {number_}: violation without a type")
            open_violation = True
            count += 1
        elif stripped.startswith(("srcs:", "comment:")) and open_violation:
            continue
        elif re.match(rf"bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) "
                      r"on Layer \S+$", stripped) and open_violation:
            open_violation = False
        else:
            raise ReportError(f"line {number_} of the route report is not understood: {stripped[:80]!r}")
    if open_violation:
        raise ReportError("the last violation has no bounding box")
    return count


def router_log_violations(text):
    """The detailed router's count after its last pass, from the log of its step."""
    counts = ROUTER_PASS.findall(text)
    if not counts:
        raise ReportError("the router's log counts no violations")
    if ROUTER_DONE not in text:
        raise ReportError("the router's log does not end its routing")
    return int(counts[-1])


def route_record(text):
    """Rows of the finishing step's record: ROLE PATH BYTES SHA256, paths inside the project."""
    files = {}
    for number_, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ReportError(f"record line {number_} has {len(fields)} fields, not 4")
        role, path, size, digest = fields
        if role not in RECORD_ROLES:
            raise ReportError(f"record line {number_} names an unknown file {role!r}")
        if role in files:
            raise ReportError(f"the record names its {role} file twice")
        if path.startswith("/") or ".." in path.split("/"):
            raise ReportError(f"the record's {role} path {path} is not inside the project")
        if not size.isdigit() or DIGEST.match(digest) is None:
            raise ReportError(f"record line {number_} has no size and SHA-256: "
                              f"{line.strip()[:80]!r}")
        files[role] = RecordedFile(path, int(size), digest)
    missing = [role for role in RECORD_ROLES if role not in files]
    if missing:
        raise ReportError(f"the record names no {' and no '.join(missing)} file")
    return files


# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

def split_paths(text):
    """Blocks of report_checks -format full text, one a path."""
    if "No paths found." in text:
        raise ReportError("the timer found no paths")
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    return [block for block in blocks if block.startswith("Startpoint: ")]


def parse_path(block):
    header = re.match(r"Startpoint: (\S+)", block)
    endpoint = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
    kind = PATH_TYPE.search(block)
    if endpoint is None or kind is None:
        raise ReportError(f"path from {header.group(1)} has no endpoint or path type")
    startpoint = header.group(1)

    points = []
    arrival = slack = None
    for line in block.splitlines():
        if arrival is None:
            point = POINT.match(line)
            if point:
                points.append((point.group(4), number(point.group(2), "a point's time")))
                continue
            found = ARRIVAL.match(line)
            if found:
                arrival = number(found.group(1), "the data arrival time")
        else:
            found = SLACK.match(line)
            if found:
                slack = number(found.group(1), "the slack")
                break
    if arrival is None or slack is None:
        raise ReportError(f"path from {startpoint} has no arrival time or slack")

    for index, (pin, _) in enumerate(points):
        if pin == startpoint or pin.startswith(startpoint + "/"):
            break
    else:
        raise ReportError(f"path from {startpoint} does not pass its startpoint")
    return TimingPath(startpoint, endpoint.group(1), kind.group(1), points[index:], arrival, slack)


def timing_paths(text, kind):
    """Every path of a report_checks report; kind is max (setup) or min (hold)."""
    paths = [parse_path(block) for block in split_paths(text)]
    if not paths:
        raise ReportError("the report holds no path")
    wrong = [path.startpoint for path in paths if path.kind != kind]
    if wrong:
        raise ReportError(f"path from {wrong[0]} is not a {kind} path")
    return paths


def worst_slack_ns(text, kind):
    """Worst slack over the paths of the report, checked against report_worst_slack."""
    scale = time_unit_ns(text)
    worst = min(path.slack for path in timing_paths(text, kind))
    totals = [(found_kind, value) for found_kind, value in WORST_SLACK.findall(text)]
    if len(totals) != 1 or totals[0][0] != kind:
        raise ReportError(f"the report needs exactly one 'worst slack {kind}' line")
    timer = number(totals[0][1], "the worst slack")
    if abs(timer - worst) > WORST_SLACK_TOLERANCE:
        raise ReportError(f"the worst path slack {worst} differs from the timer's {timer}")
    return worst * scale


def crossing_slack_ns(text, kind, launch, launch_clock, capture_clock):
    """Worst slack of a crossing's paths, each from a register named launch* on launch_clock."""
    scale = time_unit_ns(text)
    paths = timing_paths(text, kind)
    for block, path in zip(split_paths(text), paths):
        clocks = dict(CLOCKED_BY.findall(block))
        if not path.startpoint.startswith(launch) or clocks.get("Startpoint") != launch_clock:
            raise ReportError(f"path from {path.startpoint} does not start at a {launch_clock} "
                              f"register {launch}*")
        if clocks.get("Endpoint") != capture_clock:
            raise ReportError(f"path to {path.endpoint} does not end on {capture_clock}")
    return min(path.slack for path in paths) * scale


def data_path_delay(path):
    """Delay from the startpoint to the data arrival, in report units."""
    return path.arrival - path.points[0][1]


# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
# OpenSTA keeps a derate factor, an arc delay and an arrival in single precision. An arrival
# adds the arcs' delays, each multiplied by the factor, and rounds every product and every sum
# to 24 bits, so the ratio of a path's derated delay to its plain one departs from the factor
# by up to about 1e-5 where a short path ends long after its clock edge. The factors are
# therefore read back as the timer holds them (write_sdc at nine decimals), and the worst paths
# confirm, within a bound on that rounding, that the timer applies them.

SDC_WRITTEN    = "# Created by write_sdc"
DERATE_END     = "# end of the derate read-back"   # the corner script appends it to write_sdc's
DERATE_LINE    = re.compile(rf"^set_timing_derate((?:\s+-\w+)+)\s+({NUMBER})(?:\s+(\[.*\]))?\s*$")
DERATE_DELAYS  = ("-cell_delay", "-net_delay")     # -cell_check scales check times, not delays
DERATE_GROUPS  = {"side": ("-early", "-late"), "kind": DERATE_DELAYS + ("-cell_check",),
                  "path": ("-clock", "-data"), "edge": ("-rise", "-fall")}
HELD_DECIMALS  = 9     # write_sdc -digits: tells every single-precision factor near 1 apart
ARCS_PER_POINT = 2     # a wire and a cell arc lead to each point a full report shows


def single(value):
    """value rounded to single precision."""
    try:
        return struct.unpack("f", struct.pack("f", value))[0]
    except OverflowError:
        raise ReportError(f"{value} is out of single precision's range") from None


def single_spacing(value):
    """Spacing of the single-precision numbers at |value|."""
    if value == 0:
        return math.ldexp(1.0, -149)
    return math.ldexp(1.0, math.frexp(abs(value))[1] - 24)


def single_decimal(value):
    """The shortest decimal that single precision holds as the same number as value."""
    held = single(value)
    for digits in range(1, 10):
        text = f"{held:.{digits}g}"
        if single(float(text)) == held:
            return decimal.Decimal(text)
    raise ReportError(f"{value} has no decimal of nine digits")   # single precision always has


def derate_side_percent(side, factor):
    """A held factor in percent: above 1 on the late side, below 1 on the early side."""
    written = single_decimal(factor)
    return float(100 * (written - 1 if side == "late" else 1 - written))


def held_derates(text):
    """Delay derates of write_sdc's output as the timer holds them: {side: [(scope, factor)]}.

    A global combination of cell or net delay, clock or data path and rise or fall that no
    line sets keeps the factor 1. Lines on instances, library cells or nets follow the global
    ones. Check derates (-cell_check) scale setup and hold times and are left out.
    """
    lines = text.splitlines()
    if not any(line.startswith(SDC_WRITTEN) for line in lines):
        raise ReportError("the derate read-back is not write_sdc's output")
    if not lines or lines[-1].strip() != DERATE_END:
        raise ReportError("the derate read-back does not end with its closing line")
    table = {(side, kind, path, edge): 1.0 for side in DERATE_GROUPS["side"]
             for kind in DERATE_DELAYS for path in DERATE_GROUPS["path"]
             for edge in DERATE_GROUPS["edge"]}
    scoped = []
    for number_, line in enumerate(lines, 1):
        if not line.startswith("set_timing_derate"):
            continue
        found = DERATE_LINE.match(line)
        if found is None:
            raise ReportError(f"derate line {number_} is not understood: {line.strip()[:80]!r}")
        flags = found.group(1).split()
        chosen = {group: [flag for flag in flags if flag in names]
                  for group, names in DERATE_GROUPS.items()}
        if (sum(map(len, chosen.values())) != len(flags) or len(chosen["side"]) != 1
                or any(len(group) > 1 for group in chosen.values())):
            raise ReportError(f"derate line {number_} has flags {' '.join(flags)!r}")
        written = found.group(2)
        factor = single(number(written, f"the factor of derate line {number_}"))
        if factor <= 0 or f"{factor:.{HELD_DECIMALS}f}" != written:
            raise ReportError(f"derate line {number_}: {written} is not a positive single-"
                              f"precision factor at {HELD_DECIMALS} decimals")
        if chosen["kind"] == ["-cell_check"]:
            continue
        if found.group(3):
            scoped.append((chosen["side"][0], f"{' '.join(flags)} {found.group(3)}", factor))
            continue
        for kind in chosen["kind"] or DERATE_DELAYS:
            for path in chosen["path"] or DERATE_GROUPS["path"]:
                for edge in chosen["edge"] or DERATE_GROUPS["edge"]:
                    table[(chosen["side"][0], kind, path, edge)] = factor
    held = {"early": [], "late": []}
    for (side, kind, path, edge), factor in table.items():
        held[side[1:]].append((f"{kind} {path} {edge} {side}", factor))
    for side, scope, factor in scoped:
        held[side[1:]].append((scope, factor))
    return held


def derate_read_back(text):
    """{side: (percent, scope)}: the smallest derate that each side holds anywhere."""
    found = {}
    for side, factors in held_derates(text).items():
        percent, scope = min((derate_side_percent(side, factor), scope)
                             for scope, factor in factors)
        if all(derate_side_percent(side, factor) == percent
               for scope_, factor in factors if not scope_.endswith("]")):
            scope = "every cell and net delay"
        found[side] = (percent, scope)
    return found


def rounding_bound(path, text):
    """Bound on the single-precision rounding of a path's reported data delay, in report units.

    Each arc rounds a sum, by at most half the spacing of single-precision seconds at the
    path's largest time, and a product no larger than twice that time, by at most half the
    spacing there; the report rounds its start and its arrival once more in its own unit and
    again to its decimals.
    """
    seconds = time_unit_ns(text) * 1e-9
    largest = max(abs(time) for time in [time for _, time in path.points] + [path.arrival])
    decimals = re.search(r"^\s*-?\d+(?:\.(\d*))?\s+data arrival time\s*$", text, re.MULTILINE)
    if decimals is None:
        raise ReportError(f"the path from {path.startpoint} has no arrival in fixed decimals")
    arcs = ARCS_PER_POINT * (len(path.points) - 1)
    return (arcs * 1.5 * single_spacing(largest * seconds) / seconds
            + 2 * single_spacing(largest) + 10.0 ** -len(decimals.group(1) or ""))


def derate_pair(derated_text, plain_text, kind):
    """[(path, data path delay in ns, its rounding bound in ns)], derated first, of one path."""
    pair = []
    for text in (derated_text, plain_text):
        found = timing_paths(text, kind)
        if len(found) != 1:
            raise ReportError(f"a derate report holds {len(found)} paths, not one")
        scale = time_unit_ns(text)
        pair.append((found[0], data_path_delay(found[0]) * scale,
                     rounding_bound(found[0], text) * scale))
    (derated_path, derated, _), (plain_path, plain, _) = pair
    if [pin for pin, _ in derated_path.points] != [pin for pin, _ in plain_path.points]:
        raise ReportError("the derated and plain reports follow different paths")
    if plain <= 0 or derated <= 0:
        raise ReportError(f"the path from {plain_path.startpoint} has no delay to derate")
    return pair


def derate_applied(derated_text, plain_text, kind, factors):
    """(percent, bound) of the derate the timer applied on one path, checked against factors.

    factors are the held factors of the path's side; the path's ratio of derated to plain
    delay must lie between the smallest and the largest of them, give or take the rounding
    bound of both delays.
    """
    if not factors:
        raise ReportError("no derate factor to check the path against")
    (path, derated, derated_bound), (_, plain, plain_bound) = derate_pair(derated_text,
                                                                         plain_text, kind)
    low, high = min(factors), max(factors)
    ratio = derated / plain
    below = (derated_bound + low * plain_bound) / plain
    above = (derated_bound + high * plain_bound) / plain
    percent = 100 * (ratio - 1) if kind == "max" else 100 * (1 - ratio)
    bound = 100 * max(below, above)
    if not low - below <= ratio <= high + above:
        held = (f"{single_decimal(low)}" if low == high
                else f"{single_decimal(low)} to {single_decimal(high)}")
        raise ReportError(f"the timer scales the path from {path.startpoint} by {ratio:.7f} "
                          f"(+/- {bound / 100:.7f}), not by the factor it holds, {held}")
    return percent, bound


# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

def clock_periods_ns(text):
    """Period of every clock of report_clock_properties."""
    scale = time_unit_ns(text)
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines)
                     if re.match(r"^Clock\s+Period\s+Waveform", line))
    except StopIteration:
        raise ReportError("the report holds no clock table") from None
    periods = {}
    for line in lines[start + 2:]:
        if not line.strip():
            break
        row = CLOCK_ROW.match(line)
        if row is None:
            raise ReportError(f"clock row is not understood: {line.strip()[:80]!r}")
        if row.group(1) in periods:
            raise ReportError(f"clock {row.group(1)} appears twice")
        period = number(row.group(2), f"the period of {row.group(1)}")
        if period <= 0:
            raise ReportError(f"clock {row.group(1)} has no period")
        periods[row.group(1)] = period * scale
    if not periods:
        raise ReportError("the clock table is empty")
    return periods


def clock_period_ns(text, name):
    periods = clock_periods_ns(text)
    if name not in periods:
        raise ReportError(f"clock {name} is not defined (clocks: {', '.join(sorted(periods))})")
    return periods[name]


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def power_groups_w(text):
    """Total of every group row of report_power, in watts, with the Total row."""
    if not re.search(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", text, re.MULTILINE):
        raise ReportError("the power report has no header in watts")
    totals = POWER_TOTAL.findall(text)
    if len(totals) != 1:
        raise ReportError("the power report needs exactly one total row")
    groups = {}
    for name, *values in POWER_ROW.findall(text):
        parts = [number(value, f"the {name} power") for value in values]
        if any(part < 0 for part in parts):
            raise ReportError(f"the {name} power is negative")
        if abs(sum(parts[:3]) - parts[3]) > 0.01 * max(parts[3], 1e-12):
            raise ReportError(f"internal, switching and leakage power of {name} do not add up")
        if name in groups:
            raise ReportError(f"the power report holds {name} twice")
        groups[name] = parts[3]
    if "Total" not in groups or groups["Total"] <= 0:
        raise ReportError("the power total is not positive")
    rows = sum(value for name, value in groups.items() if name != "Total")
    if abs(rows - groups["Total"]) > 0.01 * groups["Total"]:
        raise ReportError("the groups of the power report do not add up to the total")
    return groups


def total_power_mw(text):
    """Total of report_power, which the timer gives in watts."""
    return power_groups_w(text)["Total"] * 1e3


def macro_power_mw(text):
    groups = power_groups_w(text)
    if "Macro" not in groups:
        raise ReportError("the power report has no macro row")
    return groups["Macro"] * 1e3


# ------------------------------------------------------------------------------
# Activity
# ------------------------------------------------------------------------------

def annotated_fraction(text):
    """Share of the design's pins whose activity read_vcd set, from its own count and
    report_activity_annotation's rows."""
    read = None
    rows = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if found := VCD_ANNOTATED.match(line):
            if read is not None:
                raise ReportError("the annotation report holds two VCD reads")
            read = int(found.group(1))
        elif found := ANNOTATION_ROW.match(line):
            if found.group(1) in rows:
                raise ReportError(f"the annotation report counts {found.group(1)} twice")
            rows[found.group(1)] = int(found.group(2))
        else:
            raise ReportError(f"annotation line is not understood: {line[:80]!r}")
    if read is None:
        raise ReportError("the annotation report holds no VCD read")
    if "unannotated" not in rows or rows.get("vcd", 0) == 0:
        raise ReportError("the annotation report counts no pin from the VCD")
    if rows["vcd"] != read:
        raise ReportError(f"read_vcd annotated {read} pins and the report counts {rows['vcd']}")
    # OpenSTA prints the unannotated count unsigned, so a wrapped count shows
    # as a huge number and gives a small fraction.
    return rows["vcd"] / sum(rows.values())


def vcd_warnings(text):
    """OpenSTA's warnings about the VCD that read_vcd read: zero span, buses, clock periods."""
    return [f"STA-{code} {message.strip()}" for code, message in VCD_WARNING.findall(text)]


# ------------------------------------------------------------------------------
# Hardened macros
# ------------------------------------------------------------------------------

def macro_views(text):
    """Rows of macros.txt: NAME LEF SLOW_LIB FAST_LIB TYPICAL_LIB DATABASE, paths relative to
    the project."""
    macros = []
    for number_, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 6:
            raise ReportError(f"macros line {number_} has {len(fields)} fields, not 6")
        if any(macro.name == fields[0] for macro in macros):
            raise ReportError(f"macro {fields[0]} is listed twice")
        macros.append(Macro(*fields))
    return macros


def macro_counts(text):
    """Rows of NAME COUNT: the instances of each macro in a database."""
    counts = {}
    for number_, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not fields[1].isdigit():
            raise ReportError(f"macro count line {number_} is not understood: "
                              f"{line.strip()[:80]!r}")
        if fields[0] in counts:
            raise ReportError(f"macro {fields[0]} is counted twice")
        counts[fields[0]] = int(fields[1])
    if not counts:
        raise ReportError("the macro count is empty")
    return counts
