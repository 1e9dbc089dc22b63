#!/usr/bin/env python3
# ==============================================================================
# flow.py    OpenROAD read-back of the final lane_logic layout
# ==============================================================================

import argparse
import os
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import asap7_platform, flow_reports  # noqa: E402

DATABASE       = "build/flow/final/lane_logic.odb"
MACROS         = "build/flow/final/macros.txt"
CONSTRAINTS    = "flow/lane_logic.sdc"
WORD_CLOCK     = "clk_logic"
FAST_CLOCK     = "clk1"
INPUT_ACTIVITY = 0.5        # transitions per clk1 cycle on every data input
STEP_SECONDS   = 3600
ROUTE_MARKERS  = "flow_bench_route"
PHYSICAL_ONLY  = ("CORE_SPACER", "CORE_WELLTAP", "CORE_ANTENNACELL", "ENDCAP*")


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

def project_path(text, what):
    path = Path(text)
    path = path if path.is_absolute() else ROOT / path
    if not path.is_file():
        raise BenchError(f"{what} {path} is missing")
    return path


def platform_settings():
    """Liberty of both corners and the RCX rules of the asap7 platform."""
    try:
        found = asap7_platform.files("WC_NLDM_LIB_FILES", "BC_NLDM_LIB_FILES", "RCX_RULES",
                                     "PLATFORM_TCL")
    except asap7_platform.PlatformError as problem:
        raise BenchError(str(problem)) from None
    return {"slow": found["WC_NLDM_LIB_FILES"], "fast": found["BC_NLDM_LIB_FILES"],
            "rcx": found["RCX_RULES"][0], "messages": found["PLATFORM_TCL"][0]}


def read_macros(path):
    try:
        macros = flow_reports.macro_views(path.read_text())
    except (OSError, UnicodeDecodeError, flow_reports.ReportError) as problem:
        raise BenchError(f"macro list {path}: {problem}") from None
    for macro in macros:
        for what, text in (("LEF", macro.lef), ("slow view", macro.slow_lib),
                           ("fast view", macro.fast_lib)):
            project_path(text, f"{macro.name} {what}")
    return macros


# ------------------------------------------------------------------------------
# Scripts
# ------------------------------------------------------------------------------

def route_check_script(database, report):
    return f"""\
read_db {{{database}}}
if {{![design_is_routed]}} {{
    error "the final database holds unrouted nets"
}}
drt::check_drc -output_file {{{report}}} -marker_name {ROUTE_MARKERS}
set markers [[ord::get_db_block] findMarkerCategory {ROUTE_MARKERS}]
puts "route check markers [$markers getMarkerCount]"
puts "route check finished"
"""


def extraction_script(database, rules, spef):
    return f"""\
read_db {{{database}}}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {{{rules}}}
write_spef {{{spef}}}
puts "extraction finished"
"""


def corner_script(corner, settings, libraries, macros, database, constraints, spef, folder,
                  activity):
    power = ""
    if corner == "slow":
        power = f"""
# power
set_power_activity -input -activity {activity}
sta::redirect_file_begin {{{folder}/power.rpt}}
report_power -digits 4
sta::redirect_file_end
"""
    return f"""\
source {{{settings["messages"]}}}
foreach library {{{tcl_list(libraries)}}} {{
    read_liberty $library
}}
read_db {{{database}}}

# masters without a timing view
set checked [dict create]
set untimed {{}}
foreach instance [[ord::get_db_block] getInsts] {{
    set master [$instance getMaster]
    set name [$master getName]
    if {{[dict exists $checked $name]}} continue
    dict set checked $name 1
    set physical 0
    foreach pattern {{{tcl_list(PHYSICAL_ONLY)}}} {{
        if {{[string match $pattern [$master getType]]}} {{ set physical 1 }}
    }}
    if {{!$physical && [get_lib_cells -quiet */$name] eq ""}} {{ lappend untimed $name }}
}}
if {{$untimed ne ""}} {{
    error "masters without a {corner} timing view: $untimed"
}}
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
{power}
# derate
# OpenSTA gives the derate back through no command, so the worst path of each
# kind is reported with it and again once unset_timing_derate has removed it.
# Six digits keep the rounding of a short hold path well below 0.001 %.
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
        self.wall = self.cpu = 0.0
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


def run_pair(steps, threads):
    workers = [threading.Thread(target=step.run, args=(threads,)) for step in steps]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    for step in steps:
        print(f"flow bench: {step.name} took {step.wall:.1f} s, {step.cpu:.1f} s CPU",
              file=sys.stderr)
    for step in steps:
        if step.problem:
            raise BenchError(f"{step.name}: {step.problem}")


def checked_violations(report_text, log_text):
    """Violations of the route check report, which must agree with the markers it left."""
    violations = flow_reports.route_violations(report_text)
    markers = [line.split()[-1] for line in log_text.splitlines()
               if line.startswith("route check markers ")]
    if markers != [str(violations)]:
        raise BenchError(f"the route check report counts {violations} violations and its "
                         f"markers {' '.join(markers) or 'none'}")
    return violations


def report(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise BenchError(f"report {path.name} is unreadable: {problem}") from None


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def measure(arguments, folder):
    database = project_path(arguments.odb, "final database")
    constraints = project_path(arguments.sdc, "SDC")
    macros = read_macros(project_path(arguments.macros, "macro list"))
    settings = platform_settings()
    spef = folder / "lane_logic.spef"
    drc_report = folder / "route_check.rpt"
    for stale in [spef, drc_report] + list(folder.glob("*/*.rpt")):
        stale.unlink(missing_ok=True)

    steps = [Step("route_check", folder, route_check_script(database, drc_report),
                  "route check finished"),
             Step("extraction", folder, extraction_script(database, settings["rcx"], spef),
                  "extraction finished")]
    run_pair(steps, threads=2)

    corners = []
    for corner in ("slow", "fast"):
        corner_folder = folder / corner
        corner_folder.mkdir(exist_ok=True)
        libraries = settings[corner] + [
            project_path(macro.slow_lib if corner == "slow" else macro.fast_lib, "macro view")
            for macro in macros]
        script = corner_script(corner, settings, libraries, [macro.name for macro in macros],
                               database, constraints, spef, corner_folder, arguments.activity)
        corners.append(Step(corner, corner_folder, script, f"{corner} corner finished"))
    run_pair(corners, threads=1)

    figures = {"route_violations": checked_violations(report(drc_report), report(steps[0].log))}

    derates = []
    for corner in ("slow", "fast"):
        reports = folder / corner
        figures[f"setup_slack_{corner}_ns"] = flow_reports.worst_slack_ns(
            report(reports / "setup.rpt"), "max")
        figures[f"hold_slack_{corner}_ns"] = flow_reports.worst_slack_ns(
            report(reports / "hold.rpt"), "min")
        for kind, name in (("max", "late"), ("min", "early")):
            derates.append(flow_reports.derate_percent(
                report(reports / f"{name}_derated.rpt"), report(reports / f"{name}_plain.rpt"),
                kind))
    figures["derate_pct"] = min(derates)

    periods = [flow_reports.clock_periods_ns(report(folder / corner / "clocks.rpt"))
               for corner in ("slow", "fast")]
    if periods[0] != periods[1]:
        raise BenchError(f"the corners hold different clocks: {periods[0]} and {periods[1]}")
    clocks = report(folder / "slow/clocks.rpt")
    figures["word_clock_period_ns"] = flow_reports.clock_period_ns(clocks, arguments.word_clock)
    figures["fast_clock_period_ns"] = flow_reports.clock_period_ns(clocks, arguments.fast_clock)
    figures["input_activity"] = arguments.activity
    figures["logic_power_mw"] = flow_reports.total_power_mw(report(folder / "slow/power.rpt"))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Route check, timing and power of the final "
                                                 "layout, read back in OpenROAD.")
    parser.add_argument("--odb", default=DATABASE)
    parser.add_argument("--macros", default=MACROS)
    parser.add_argument("--sdc", default=CONSTRAINTS)
    parser.add_argument("--word-clock", default=WORD_CLOCK)
    parser.add_argument("--fast-clock", default=FAST_CLOCK)
    parser.add_argument("--activity", type=float, default=INPUT_ACTIVITY,
                        help="transitions per cycle of the fastest clock on data inputs")
    arguments = parser.parse_args()
    if not 0 < arguments.activity <= 2:
        parser.error("the input activity must lie in (0, 2]")

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = measure(arguments, folder)
    except (BenchError, flow_reports.ReportError) as problem:
        print(f"flow bench: {problem}", file=sys.stderr)
        return 1

    print(f"route_violations = {figures['route_violations']}")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_fast_ns", "word_clock_period_ns", "fast_clock_period_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"derate_pct = {figures['derate_pct']:.3f}")
    print(f"input_activity = {figures['input_activity']:g}")
    print(f"logic_power_mw = {figures['logic_power_mw']:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
