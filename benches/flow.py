#!/usr/bin/env python3
# ==============================================================================
# flow.py    OpenROAD read-back of the final lane_logic layout
# ==============================================================================

import argparse
import hashlib
import importlib.util
import os
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import asap7_platform, flow_reports, link, rtl_decoder, unit_workload  # noqa: E402

RECORD           = "build/flow/final/route_record.txt"
MACROS           = "build/flow/final/macros.txt"
CONSTRAINTS      = "flow/lane_logic.sdc"
UNIT_CONSTRAINTS = "flow/viterbi_unit/viterbi_unit.sdc"
UNIT_DATABASE    = "build/flow/results/asap7/lane_logic_viterbi_unit/base/6_final.odb"
DECODER_BENCH    = ROOT / "benches/decoder.py"
WORD_CLOCK       = "clk_logic"
FAST_CLOCK       = "clk1"
WORD_LAUNCH      = "assembler."   # the word assembler's registers after flattening
INPUT_ACTIVITY   = 0.5            # transitions per clk1 cycle on every data input
STEP_SECONDS     = 3600
MIN_ANNOTATED    = 0.98           # share of the unit's pins with activity from the VCD
PHYSICAL_ONLY    = ("CORE_SPACER", "CORE_WELLTAP", "CORE_ANTENNACELL", "ENDCAP*")


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def tcl_list(items):
    return " ".join("{" + str(item) + "}" for item in items)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def project_path(text, what, project=ROOT):
    path = Path(text)
    path = path if path.is_absolute() else project / path
    if not path.is_file():
        raise BenchError(f"{what} {path} is missing")
    return path


def platform_settings():
    """Liberty of the slow, fast and typical corners and the RCX rules of the asap7 platform."""
    try:
        found = asap7_platform.files("WC_NLDM_LIB_FILES", "BC_NLDM_LIB_FILES",
                                     "TC_NLDM_LIB_FILES", "RCX_RULES", "PLATFORM_TCL")
    except asap7_platform.PlatformError as problem:
        raise BenchError(str(problem)) from None
    return {"slow": found["WC_NLDM_LIB_FILES"], "fast": found["BC_NLDM_LIB_FILES"],
            "typical": found["TC_NLDM_LIB_FILES"], "rcx": found["RCX_RULES"][0],
            "messages": found["PLATFORM_TCL"][0]}


def read_macros(path, project=ROOT):
    try:
        macros = flow_reports.macro_views(path.read_text())
    except (OSError, UnicodeDecodeError, flow_reports.ReportError) as problem:
        raise BenchError(f"macro list {path}: {problem}") from None
    for macro in macros:
        for what, text in (("LEF", macro.lef), ("slow view", macro.slow_lib),
                           ("fast view", macro.fast_lib), ("typical view", macro.typical_lib),
                           ("database", macro.database)):
            project_path(text, f"{macro.name} {what}", project)
    return macros


def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 22), b""):
            digest.update(block)
    return digest.hexdigest()


def recorded_files(record, project):
    """Files of the finishing step's record, each checked against its size and SHA-256."""
    try:
        entries = flow_reports.route_record(record.read_text())
    except (OSError, UnicodeDecodeError) as problem:
        raise BenchError(f"the finishing step's record {record} is unreadable: {problem}") from None
    except flow_reports.ReportError as problem:
        raise BenchError(f"record {record}: {problem}") from None
    files = {}
    for role, entry in entries.items():
        path = project_path(entry.path, f"recorded {role} file", project)
        if path.stat().st_size != entry.size or sha256(path) != entry.digest:
            raise BenchError(f"{entry.path} is not the {role} file that the finishing step read "
                             f"or wrote, so it comes from another run")
        files[role] = path
    return files


def recorded_route_violations(files):
    """The detailed router's count in its last report, which must belong to the recorded run."""
    # The stock flow writes the report before every database that follows it,
    # so its age is judged against the global router's database, the one the
    # detailed router read.
    if files["report"].stat().st_mtime_ns <= files["global"].stat().st_mtime_ns:
        raise BenchError(f"the route report {files['report'].name} is no newer than the global "
                         f"router's database {files['global'].name}, so it comes from an "
                         f"earlier run")
    violations = flow_reports.route_violations(report(files["report"]))
    passes = flow_reports.router_log_violations(report(files["log"]))
    if violations != passes:
        raise BenchError(f"the route report holds {violations} violations and the router's last "
                         f"pass counted {passes}")
    return violations


# ------------------------------------------------------------------------------
# Scripts
# ------------------------------------------------------------------------------

def extraction_script(database, rules, spef):
    return f"""\
read_db {{{database}}}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {{{rules}}}
write_spef {{{spef}}}
puts "extraction finished"
"""


def untimed_check(corner):
    return f"""\
# masters without a timing view
set checked [dict create]
set untimed {{}}
foreach instance [[ord::get_db_block] getInsts] {{
    set master [$instance getMaster]
    set name [$master getName]
    dict incr checked $name
    if {{[dict get $checked $name] > 1}} continue
    set physical 0
    foreach pattern {{{tcl_list(PHYSICAL_ONLY)}}} {{
        if {{[string match $pattern [$master getType]]}} {{ set physical 1 }}
    }}
    if {{!$physical && [get_lib_cells -quiet */$name] eq ""}} {{ lappend untimed $name }}
}}
if {{$untimed ne ""}} {{
    error "masters without a {corner} timing view: $untimed"
}}
"""


def top_session(corner, settings, libraries, macros, database, constraints, spef):
    """The top's final database with its parasitics and constraints, as every corner's
    session of the top opens."""
    return f"""\
source {{{settings["messages"]}}}
foreach library {{{tcl_list(libraries)}}} {{
    read_liberty $library
}}
read_db {{{database}}}

{untimed_check(corner)}
foreach macro {{{tcl_list(macros)}}} {{
    if {{![dict exists $checked $macro]}} {{
        error "macro $macro has no instance in the final database"
    }}
}}

# The constraints count port delays from the tree's mean arrival, so the
# parasitics come first.
read_spef {{{spef}}}
set ::clock_tree_built 1
read_sdc {{{constraints}}}
set_propagated_clock [all_clocks]
"""


def power_report(folder, activity):
    """Vectorless power at the inputs' activity."""
    return f"""\
# power
set_power_activity -input -activity {activity}
sta::redirect_file_begin {{{folder}/power.rpt}}
report_power -digits 4
sta::redirect_file_end
"""


def corner_script(corner, settings, libraries, macros, database, constraints, spef, folder,
                  activity, word_clock, fast_clock):
    power = ""
    if corner == "slow":
        power = f"""
{power_report(folder, activity)}set counts [open {{{folder}/macros.rpt}} w]
foreach macro {{{tcl_list(macros)}}} {{
    puts $counts "$macro [dict get $checked $macro]"
}}
close $counts
"""
    return f"""\
{top_session(corner, settings, libraries, macros, database, constraints, spef)}
# worst paths
foreach {{kind file}} {{max setup min hold}} {{
    sta::redirect_file_begin {folder}/$file.rpt
    report_units
    report_checks -path_delay $kind -format full -digits 4 -no_line_splits
    report_worst_slack -$kind -digits 4
    sta::redirect_file_end
}}
sta::redirect_file_begin {{{folder}/clocks.rpt}}
report_units
report_clock_properties
sta::redirect_file_end

# word crossing
# The paths are chosen by their launching registers, because the reset
# release crosses between the same two clocks.
set launch {{}}
foreach register [all_registers -cells -clock {fast_clock}] {{
    if {{[string first {{{WORD_LAUNCH}}} [get_full_name $register]] == 0}} {{
        lappend launch $register
    }}
}}
if {{$launch eq ""}} {{
    error "no {fast_clock} register of the word assembler"
}}
foreach {{kind file}} {{max word_setup min word_hold}} {{
    sta::redirect_file_begin {folder}/$file.rpt
    report_units
    report_checks -path_delay $kind -from $launch -to [get_clocks {word_clock}] \
        -format full_clock_expanded -digits 4 -no_line_splits
    sta::redirect_file_end
}}
{power}
# derate
# The timer holds each factor, delay and arrival in single precision, so a
# path's ratio of derated to plain delay drifts from the factor by the rounding
# of its sums, some 1e-5. The factors are read back as the timer holds them:
# write_sdc at nine decimals tells single-precision numbers near 1 apart, and a
# closing line shows that the file was written whole. The worst path of each
# kind is then reported with the derate and again once unset_timing_derate has
# removed it, for the bench to check that the timer applies what it holds.
write_sdc -digits {flow_reports.HELD_DECIMALS} {{{folder}/derate.rpt}}
set read_back [open {{{folder}/derate.rpt}} a]
puts $read_back "{flow_reports.DERATE_END}"
close $read_back
foreach {{kind name}} {{max late min early}} {{
    set worst [lindex [find_timing_paths -path_delay $kind -sort_by_slack] 0]
    if {{$worst eq ""}} {{
        error "no $kind path to measure the derate on"
    }}
    set ends($name) [list [get_property $worst startpoint] [get_property $worst endpoint]]
}}
foreach state {{derated plain}} {{
    if {{$state eq "plain"}} unset_timing_derate
    foreach {{kind name}} {{max late min early}} {{
        lassign $ends($name) from to
        sta::redirect_file_begin {folder}/${{name}}_$state.rpt
        report_units
        report_checks -path_delay $kind -from $from -to $to -format full -digits 6 \
            -no_line_splits
        sta::redirect_file_end
    }}
}}
puts "{corner} corner finished"
"""


def power_script(corner, settings, libraries, macros, database, constraints, spef, folder,
                 activity):
    """The top's power at one corner, vectorless at the inputs' activity.

    Only the typical corner uses it, since the slow corner's session reports power beside
    its timing.
    """
    return f"""\
{top_session(corner, settings, libraries, macros, database, constraints, spef)}
{power_report(folder, activity)}puts "{corner} power finished"
"""


def unit_script(corner, settings, database, constraints, spef, folder, vcd, scope):
    """One unit's power at one corner, from the activity of its simulated workload."""
    return f"""\
source {{{settings["messages"]}}}
foreach library {{{tcl_list(settings[corner])}}} {{
    read_liberty $library
}}
read_db {{{database}}}

{untimed_check(corner)}
read_spef {{{spef}}}
read_sdc {{{constraints}}}
set_propagated_clock [all_clocks]
sta::redirect_file_begin {{{folder}/clocks.rpt}}
report_units
report_clock_properties
sta::redirect_file_end

# workload
sta::redirect_file_begin {{{folder}/annotation.rpt}}
read_vcd -scope {{{scope}}} {{{vcd}}}
report_activity_annotation
sta::redirect_file_end

# power
sta::redirect_file_begin {{{folder}/power.rpt}}
report_power -digits 4
sta::redirect_file_end
puts "unit {corner} finished"
"""


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

class Step:
    def __init__(self, name, folder, script, finished):
        self.name = name
        self.folder = folder
        self.script = folder / f"{name}.tcl"
        self.log = folder / f"{name}.log"
        self.finished = finished
        self.script.write_text(script)
        self.wall = self.cpu = self.peak_gb = 0.0
        self.problem = None

    def run(self, threads):
        start = time.monotonic()
        with open(self.log, "w") as log:
            try:
                process = subprocess.Popen(
                    ["openroad", "-no_init", "-no_splash", "-threads", str(threads),
                     "-exit", str(self.script)],
                    stdout=log, stderr=subprocess.STDOUT, cwd=self.folder, start_new_session=True)
            except OSError as problem:
                self.problem = f"openroad did not start: {problem}"
                return
        status = None
        while status is None:
            pid, waited, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                status = waited
                self.cpu = usage.ru_utime + usage.ru_stime
                self.peak_gb = usage.ru_maxrss / 2**20
                process.returncode = os.waitstatus_to_exitcode(waited)
            elif time.monotonic() - start > STEP_SECONDS:
                os.killpg(process.pid, 9)
                os.wait4(process.pid, 0)
                process.returncode = -9
                self.problem = f"timed out after {STEP_SECONDS} s"
                break
            else:
                time.sleep(0.2)
        self.wall = time.monotonic() - start
        if self.problem is None:
            text = self.log.read_text(errors="replace")
            if process.returncode != 0 or self.finished not in text.splitlines():
                tail = "\n".join(text.splitlines()[-8:])
                self.problem = f"openroad stopped (exit {process.returncode}):\n{tail}"


def run_steps(steps, threads):
    workers = [threading.Thread(target=step.run, args=(threads,)) for step in steps]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    for step in steps:
        print(f"flow bench: {step.name} took {step.wall:.1f} s, {step.cpu:.1f} s CPU, "
              f"peak {step.peak_gb:.2f} GB", file=sys.stderr)
    for step in steps:
        if step.problem:
            raise BenchError(f"{step.name}: {step.problem}")


def power_figures(top_text, unit_text, unit_count, corner=""):
    """The top's own power, one unit's, and their sum over the units found in the top.

    corner is "" for the slow corner's names and "_typical" for the typical one's.
    """
    if flow_reports.macro_power_mw(top_text) != 0:
        raise BenchError("the units' views carry power of their own, which the unit's layout "
                         "would count a second time")
    figures = unit_power_figures(unit_text, unit_count, corner)
    top = flow_reports.total_power_mw(top_text)
    figures[f"logic_power_top{corner}_mw"] = top
    figures[f"logic_power{corner}_mw"] = top + figures[f"logic_power_units{corner}_mw"]
    return figures


def unit_power_figures(unit_text, unit_count, corner=""):
    """One unit's power and that of unit_count units."""
    if flow_reports.macro_power_mw(unit_text) != 0:
        raise BenchError("the unit's power report holds macros")
    if unit_count < 1:
        raise BenchError("the final database holds no unit")
    unit = flow_reports.total_power_mw(unit_text)
    return {f"logic_power_unit{corner}_mw": unit,
            f"logic_power_units{corner}_mw": unit * unit_count}


def workload_annotation(text, log):
    """Share of the unit's pins annotated from the workload's VCD, at least MIN_ANNOTATED."""
    warnings = flow_reports.vcd_warnings(log)
    if warnings:
        raise BenchError(f"OpenSTA doubts the workload's VCD: {'; '.join(warnings)}")
    fraction = flow_reports.annotated_fraction(text)
    if fraction < MIN_ANNOTATED:
        raise BenchError(f"the workload's VCD annotates {100 * fraction:.1f}% of the unit's pins, "
                         f"below {100 * MIN_ANNOTATED:.0f}%, so its netlist is not the "
                         f"database's")
    return fraction


def decoder_stream():
    """Codes and taps of the decoder bench's quiet stream, on the tt channel case."""
    spec = importlib.util.spec_from_file_location("decoder_bench", DECODER_BENCH)
    bench = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(bench)
        case = bench.load_case()
        sigma = link.hold_noise_v(case["input_noise_mv"], case["hold_capacitance_ff"],
                                  case["temperature_c"])
        segment = bench.stream(case, sigma, case["seeds"]["quiet"])
    except (OSError, ValueError, SystemExit, link.LinkError) as problem:
        raise BenchError(f"the decoder bench's quiet stream: {problem}") from None
    return segment.codes, segment.taps_q


def report(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise BenchError(f"report {path.name} is unreadable: {problem}") from None


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def derate_figures(folder):
    """The smallest derate that the timer holds at either corner, in percent at single
    precision, and the derate that it applies on each corner's worst late and early paths,
    which must agree with what it holds within the rounding of their sums."""
    worst = None
    paths = []
    for corner in ("slow", "fast"):
        reports = folder / corner
        read_back = report(reports / "derate.rpt")
        held = flow_reports.held_derates(read_back)
        for side, (percent, scope) in flow_reports.derate_read_back(read_back).items():
            if worst is None or percent < worst[0]:
                worst = (percent, corner, side, scope)
        for kind, side in (("max", "late"), ("min", "early")):
            paths.append((corner, side) + flow_reports.derate_applied(
                report(reports / f"{side}_derated.rpt"), report(reports / f"{side}_plain.rpt"),
                kind, [factor for _, factor in held[side]]))
    return {"derate_pct": worst[0], "derate_worst": worst[1:], "derate_paths": paths}


def derate_note(figures):
    """One line on where the derate figure comes from."""
    corner, side, scope = figures["derate_worst"]
    applied = ", ".join(f"{where} {kind} {percent:.5f} +/- {bound:.5f} %"
                        for where, kind, percent, bound in figures["derate_paths"])
    return (f"derate held by the timer, at single precision: smallest at {corner} {side} on "
            f"{scope}; applied on the worst paths: {applied}")


def measure(arguments, folder):
    project = Path(arguments.project).resolve()
    files = recorded_files(project_path(arguments.record, "finishing step's record", project),
                           project)
    figures = {"route_violations": recorded_route_violations(files)}

    database = files["final"]
    constraints = project_path(arguments.sdc, "SDC", project)
    macros = read_macros(project_path(arguments.macros, "macro list", project), project)
    if len(macros) != 1:
        raise BenchError(f"the macro list names {len(macros)} macros, and the units' power "
                         f"needs exactly one")
    unit = macros[0]
    settings = platform_settings()
    spef = folder / "lane_logic.spef"
    for stale in [spef] + list(folder.glob("*/*.rpt")):
        stale.unlink(missing_ok=True)

    run_steps([Step("extraction", folder, extraction_script(database, settings["rcx"], spef),
                    "extraction finished")], threads=2)

    steps = []
    views = {"slow": unit.slow_lib, "fast": unit.fast_lib, "typical": unit.typical_lib}
    for corner in ("slow", "fast", "typical"):
        corner_folder = folder / corner
        corner_folder.mkdir(exist_ok=True)
        libraries = settings[corner] + [project_path(views[corner], "macro view", project)]
        if corner == "typical":
            script = power_script(corner, settings, libraries, [unit.name], database,
                                  constraints, spef, corner_folder, arguments.activity)
            steps.append(Step(corner, corner_folder, script, f"{corner} power finished"))
        else:
            script = corner_script(corner, settings, libraries, [unit.name], database,
                                   constraints, spef, corner_folder, arguments.activity,
                                   arguments.word_clock, arguments.fast_clock)
            steps.append(Step(corner, corner_folder, script, f"{corner} corner finished"))
    run_steps(steps, threads=1)

    for corner in ("slow", "fast"):
        reports = folder / corner
        figures[f"setup_slack_{corner}_ns"] = flow_reports.worst_slack_ns(
            report(reports / "setup.rpt"), "max")
        figures[f"hold_slack_{corner}_ns"] = flow_reports.worst_slack_ns(
            report(reports / "hold.rpt"), "min")
        for kind, name in (("max", "setup"), ("min", "hold")):
            figures[f"word_crossing_{name}_{corner}_ns"] = flow_reports.crossing_slack_ns(
                report(reports / f"word_{name}.rpt"), kind, WORD_LAUNCH, arguments.fast_clock,
                arguments.word_clock)
    figures.update(derate_figures(folder))

    periods = [flow_reports.clock_periods_ns(report(folder / corner / "clocks.rpt"))
               for corner in ("slow", "fast")]
    if periods[0] != periods[1]:
        raise BenchError(f"the corners hold different clocks: {periods[0]} and {periods[1]}")
    clocks = report(folder / "slow/clocks.rpt")
    figures["word_clock_period_ns"] = flow_reports.clock_period_ns(clocks, arguments.word_clock)
    figures["fast_clock_period_ns"] = flow_reports.clock_period_ns(clocks, arguments.fast_clock)
    figures["input_activity"] = arguments.activity
    if abs(figures["word_clock_period_ns"] - unit_workload.PERIOD_NS) > 1e-6:
        raise BenchError(f"the units run on {figures['word_clock_period_ns']} ns and the "
                         f"workload on {unit_workload.PERIOD_NS} ns")

    counts = flow_reports.macro_counts(report(folder / "slow/macros.rpt"))
    units = measure_unit(arguments, folder, project_path(unit.database, "unit database", project),
                         settings, project)
    for corner, tag in (("slow", ""), ("typical", "_typical")):
        figures.update(power_figures(report(folder / corner / "power.rpt"), units[corner],
                                     counts.get(unit.name, 0), tag))
    figures["unit_count"] = counts.get(unit.name, 0)
    figures.update(units["figures"])
    return figures


def measure_unit(arguments, folder, database, settings, project):
    """Power reports of one unit at the slow and typical corners under its simulated workload.

    The unit's final netlist replaces the middle unit of the RTL chain on the
    decoder bench's quiet stream. The simulation has zero delay, so glitches
    are not counted.
    """
    unit_folder = folder / "unit"
    unit_folder.mkdir(exist_ok=True)
    spef = unit_folder / "viterbi_unit.spef"
    for stale in [spef] + list(unit_folder.glob("*/*.rpt")):
        stale.unlink(missing_ok=True)
    constraints = project_path(arguments.unit_sdc, "unit SDC", project)
    netlist = database.with_suffix(".v")
    if not netlist.is_file():
        raise BenchError(f"the unit's final netlist {netlist} is missing")

    codes, taps_q = decoder_stream()
    try:
        workload = unit_workload.simulate(netlist, codes, taps_q, unit_folder / "workload")
    except unit_workload.WorkloadError as problem:
        raise BenchError(f"unit workload: {problem}") from None
    print(f"flow bench: unit workload took {workload.cpu_s:.1f} s CPU", file=sys.stderr)

    run_steps([Step("unit_extraction", unit_folder,
                    extraction_script(database, settings["rcx"], spef), "extraction finished")],
              threads=2)
    steps = []
    for corner in ("slow", "typical"):
        corner_folder = unit_folder / corner
        corner_folder.mkdir(exist_ok=True)
        steps.append(Step(f"unit_{corner}", corner_folder,
                          unit_script(corner, settings, database, constraints, spef,
                                      corner_folder, workload.vcd, workload.scope),
                          f"unit {corner} finished"))
    run_steps(steps, threads=1)

    fractions = []
    for step in steps:
        periods = flow_reports.clock_periods_ns(report(step.folder / "clocks.rpt"))
        if (len(periods) != 1
                or abs(next(iter(periods.values())) - unit_workload.PERIOD_NS) > 1e-6):
            raise BenchError(f"the unit's clocks {periods} are not the one "
                             f"{unit_workload.PERIOD_NS} ns clock of its workload")
        fractions.append(workload_annotation(report(step.folder / "annotation.rpt"),
                                             report(step.log)))
    return {"slow": report(unit_folder / "slow/power.rpt"),
            "typical": report(unit_folder / "typical/power.rpt"),
            "figures": {"unit_workload_cycles": workload.window.cycles,
                        "unit_workload_index": workload.window.measured,
                        "unit_workload_decisions": workload.decided,
                        "unit_workload_cpu_s": workload.cpu_s,
                        "unit_annotated_fraction": min(fractions)}}


def measure_unit_alone(arguments, folder):
    """The unit part of the bench on the unit's own database, with the RTL chain's unit count."""
    project = Path(arguments.project).resolve()
    database = project_path(arguments.unit_database, "unit database", project)
    units = measure_unit(arguments, folder, database, platform_settings(), project)
    figures = {"unit_count": rtl_decoder.units()}
    for corner, tag in (("slow", ""), ("typical", "_typical")):
        figures.update(unit_power_figures(units[corner], figures["unit_count"], tag))
    figures.update(units["figures"])
    return figures


def main():
    parser = argparse.ArgumentParser(description="Route count, timing and power of the final "
                                                 "layout, read back in OpenROAD.")
    parser.add_argument("--project", default=str(ROOT),
                        help="project tree whose build/flow is read; the paths below are "
                             "relative to it")
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--macros", default=MACROS)
    parser.add_argument("--sdc", default=CONSTRAINTS)
    parser.add_argument("--unit-sdc", default=UNIT_CONSTRAINTS)
    parser.add_argument("--word-clock", default=WORD_CLOCK)
    parser.add_argument("--fast-clock", default=FAST_CLOCK)
    parser.add_argument("--activity", type=float, default=INPUT_ACTIVITY,
                        help="transitions per cycle of the fastest clock on the top's data inputs")
    parser.add_argument("--unit-only", action="store_true",
                        help="only the unit's workload power, on --unit-database, for trials")
    parser.add_argument("--unit-database", default=UNIT_DATABASE)
    arguments = parser.parse_args()
    if not 0 < arguments.activity <= 2:
        parser.error("the input activity must lie in (0, 2]")

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = (measure_unit_alone if arguments.unit_only else measure)(arguments, folder)
    except (BenchError, flow_reports.ReportError) as problem:
        print(f"flow bench: {problem}", file=sys.stderr)
        return 1

    if not arguments.unit_only:
        print(f"route_violations = {figures['route_violations']}")
        for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                     "hold_slack_fast_ns", "word_crossing_setup_slow_ns",
                     "word_crossing_hold_slow_ns", "word_crossing_setup_fast_ns",
                     "word_crossing_hold_fast_ns", "word_clock_period_ns",
                     "fast_clock_period_ns"):
            print(f"{name} = {figures[name]:.4f}")
        print(f"derate_pct = {figures['derate_pct']:.5f}")
        print(f"flow bench: {derate_note(figures)}", file=sys.stderr)
        print(f"input_activity = {figures['input_activity']:g}")
    for name in ("unit_count", "unit_workload_index", "unit_workload_cycles",
                 "unit_workload_decisions"):
        print(f"{name} = {figures[name]}")
    print(f"unit_annotated_fraction = {figures['unit_annotated_fraction']:.4f}")
    print(f"unit_workload_cpu_s = {figures['unit_workload_cpu_s']:.1f}")
    names = ["logic_power_unit_mw", "logic_power_units_mw", "logic_power_unit_typical_mw",
             "logic_power_units_typical_mw"]
    if not arguments.unit_only:
        names += ["logic_power_top_mw", "logic_power_mw", "logic_power_top_typical_mw",
                  "logic_power_typical_mw"]
    for name in names:
        print(f"{name} = {figures[name]:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
