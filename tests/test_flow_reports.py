# ==============================================================================
# test_flow_reports.py    readers of the flow bench's OpenROAD reports
# ==============================================================================

import hashlib
import importlib.util
import os
import re
import shutil
from pathlib import Path

import pytest

from model import flow_reports
from model.flow_reports import ReportError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SPEC  = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
flow_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_bench)

UNITS = """\
 time 1ps
 capacitance 1fF
 resistance 1kohm
 voltage 1v
 current 1mA
 power 1pW
 distance 1um
"""

CLOCKS = UNITS + """\
Clock                   Period          Waveform
----------------------------------------------------
clk1                    1000.00        0.00    500.00
clk_logic               2000.00        0.00   1000.00 (generated)
"""

POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           2.8636e-04 3.9780e-05 2.2678e-07 3.2637e-04  22.7%
Combinational        4.9470e-04 3.2984e-04 2.5825e-07 8.2480e-04  57.4%
Clock                1.7492e-04 1.1084e-04 2.0598e-07 2.8596e-04  19.9%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                9.5598e-04 4.8046e-04 6.9102e-07 1.4371e-03 100.0%
                          66.5%      33.4%       0.0%
"""


UNIT_POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           1.2000e-04 2.0000e-05 1.0000e-07 1.4010e-04  46.7%
Combinational        6.0000e-05 5.0000e-05 1.0000e-07 1.1010e-04  36.7%
Clock                3.0000e-05 1.9800e-05 1.0000e-07 4.9900e-05  16.6%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                2.1000e-04 8.9800e-05 3.0000e-07 3.0010e-04 100.0%
                          70.0%      29.9%       0.1%
"""

RESULTS = "build/flow/results/asap7/lane_logic/base"


def case(name, suffix="rpt"):
    return (CASES / f"flow_{name}.{suffix}").read_text()


def reordered(text, order):
    """The report with its path blocks in another order, keeping the units and the total."""
    head, *blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    total = re.search(r"^worst slack .*$", blocks[-1], re.MULTILINE)
    blocks[-1] = blocks[-1][:total.start()]
    return head + "".join(blocks[index] for index in order) + total.group(0) + "\n"


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

def test_time_unit():
    assert flow_reports.time_unit_ns(UNITS) == pytest.approx(1e-3)
    assert flow_reports.time_unit_ns(UNITS.replace("1ps", "1ns")) == 1.0


def test_time_unit_missing_or_doubled():
    with pytest.raises(ReportError):
        flow_reports.time_unit_ns(UNITS.replace(" time 1ps\n", ""))
    with pytest.raises(ReportError):
        flow_reports.time_unit_ns(UNITS + UNITS)
    with pytest.raises(ReportError):
        flow_reports.time_unit_ns(UNITS.replace("1ps", "1ks"))


# ------------------------------------------------------------------------------
# Route report
# ------------------------------------------------------------------------------

def test_route_violations_counted():
    assert flow_reports.route_violations(case("route_check")) == 15


def test_clean_route_check():
    assert flow_reports.route_violations("") == 0


# The detailed router's own report and log after two passes on the decoder
# unit's global routes (-droute_end_iter 1), run by hand.

def test_router_report_counted():
    assert flow_reports.route_violations(case("route_drc")) == 256
    assert flow_reports.router_log_violations(case("route_drc", "log")) == 256


def test_router_report_garbled():
    text = case("route_drc")
    with pytest.raises(ReportError):
        flow_reports.route_violations(text.replace(" on Layer M2\n", "\n", 1))
    with pytest.raises(ReportError):
        flow_reports.route_violations(text.replace("\tsrcs:", "\tsources:", 1))
    with pytest.raises(ReportError):
        flow_reports.route_violations(text[:text.rindex("\tbbox")])


def test_route_check_garbled():
    text = case("route_check")
    with pytest.raises(ReportError):
        flow_reports.route_violations(text.replace("bbox = (", "bbox = [", 1))
    with pytest.raises(ReportError):
        flow_reports.route_violations(text + "violation type: Short\n\tsrcs: net:a net:b\n")
    with pytest.raises(ReportError):
        flow_reports.route_violations("Completing 100% with 15 violations.\n")


def test_missing_report(tmp_path):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.report(tmp_path / "route_check.rpt")


# ------------------------------------------------------------------------------
# Router log
# ------------------------------------------------------------------------------

def test_router_log_last_pass():
    text = case("route", "log")
    assert flow_reports.router_log_violations(text) == 0
    last = text.replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow_reports.router_log_violations(last) == 3


def test_router_log_unfinished():
    text = case("route", "log")
    with pytest.raises(ReportError):
        flow_reports.router_log_violations(text.replace("Complete detail routing", "Stopped"))
    with pytest.raises(ReportError):
        flow_reports.router_log_violations(text[:text.index("[INFO DRT-0199]")])
    with pytest.raises(ReportError):
        flow_reports.router_log_violations("")


# ------------------------------------------------------------------------------
# Record of the routed run
# ------------------------------------------------------------------------------

def write_file(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_record(project, roles):
    lines = ["# role, path, bytes, SHA-256"]
    for role, relative in roles.items():
        data = (project / relative).read_bytes()
        lines.append(f"{role} {relative} {len(data)} {hashlib.sha256(data).hexdigest()}")
    return write_file(project / flow_bench.RECORD, "\n".join(lines) + "\n")


def routed_project(project, violations=15, report=None, log=None):
    """A project tree as the finishing step leaves it, the report newer than the global routes."""
    roles = {"routed": f"{RESULTS}/5_route.odb", "global": f"{RESULTS}/5_1_grt.odb",
             "report": "build/flow/reports/asap7/lane_logic/base/5_route_drc.rpt",
             "log": "build/flow/logs/asap7/lane_logic/base/5_2_route.log",
             "final": "build/flow/final/lane_logic.odb"}
    write_file(project / roles["global"], "global routes of run 1\n")
    write_file(project / roles["report"],
               report if report is not None else case("route_check") if violations else "")
    write_file(project / roles["log"], log or case("route", "log").replace(
        "Number of violations = 0.", f"Number of violations = {violations}."))
    write_file(project / roles["routed"], "routed layout of run 1\n")
    write_file(project / roles["final"], "final layout of run 1\n")
    start = 1_700_000_000
    for offset, role in enumerate(("global", "report", "log", "routed", "final")):
        os.utime(project / roles[role], (start + 60 * offset, start + 60 * offset))
    write_record(project, roles)
    return roles


def routed_count(project):
    record = project / flow_bench.RECORD
    return flow_bench.recorded_route_violations(flow_bench.recorded_files(record, project))


def test_record_read():
    text = (f"# role, path, bytes, SHA-256\n"
            f"routed {RESULTS}/5_route.odb 12 {'a' * 64}\n"
            f"global {RESULTS}/5_1_grt.odb 10 {'b' * 64}\n"
            f"report build/flow/reports/5_route_drc.rpt 0 {'c' * 64}\n"
            f"log build/flow/logs/5_2_route.log 99 {'d' * 64}\n"
            f"final build/flow/final/lane_logic.odb 14 {'e' * 64}\n")
    files = flow_reports.route_record(text)
    assert files["routed"].path == f"{RESULTS}/5_route.odb"
    assert files["routed"].size == 12 and files["global"].size == 10
    assert files["final"].digest == "e" * 64


def test_record_garbled():
    text = "".join(f"{role} build/{role} 1 {'a' * 64}\n" for role in flow_reports.RECORD_ROLES)
    flow_reports.route_record(text)
    with pytest.raises(ReportError):
        flow_reports.route_record(text.replace("log build/log 1 ", ""))
    with pytest.raises(ReportError):
        flow_reports.route_record(text + f"final build/other 1 {'a' * 64}\n")
    with pytest.raises(ReportError):
        flow_reports.route_record(text.replace("build/final", "/work/build/final"))
    with pytest.raises(ReportError):
        flow_reports.route_record(text.replace("build/final", "../build/final"))
    with pytest.raises(ReportError):
        flow_reports.route_record(text.replace(f"final build/final 1 {'a' * 64}",
                                               "final build/final 1 a1b2"))
    with pytest.raises(ReportError):
        flow_reports.route_record(text.replace("final build/final 1", "final build/final"))
    with pytest.raises(ReportError):
        flow_reports.route_record(text.replace("report build/report", "drc build/report"))


def test_routed_run_counted(tmp_path):
    routed_project(tmp_path)
    assert routed_count(tmp_path) == 15


def test_routed_run_of_the_router(tmp_path):
    routed_project(tmp_path, report=case("route_drc"), log=case("route_drc", "log"))
    assert routed_count(tmp_path) == 256


def test_clean_routed_run(tmp_path):
    routed_project(tmp_path, violations=0)
    assert routed_count(tmp_path) == 0


def test_routed_run_in_a_copy(tmp_path):
    routed_project(tmp_path / "project")
    shutil.copytree(tmp_path / "project", tmp_path / "copy")
    assert routed_count(tmp_path / "copy") == 15


def test_finishing_step_rerun(tmp_path):
    roles = routed_project(tmp_path)
    (tmp_path / roles["final"]).write_text("final layout of run 1, finished again\n")
    write_record(tmp_path, roles)
    assert routed_count(tmp_path) == 15


def test_report_older_than_global_routes(tmp_path):
    roles = routed_project(tmp_path)
    report = tmp_path / roles["report"]
    start = (tmp_path / roles["global"]).stat().st_mtime
    os.utime(report, (start - 60, start - 60))
    with pytest.raises(flow_bench.BenchError, match="earlier run"):
        routed_count(tmp_path)
    os.utime(report, (start, start))
    with pytest.raises(flow_bench.BenchError, match="earlier run"):
        routed_count(tmp_path)


def test_record_of_another_run(tmp_path):
    roles = routed_project(tmp_path)
    (tmp_path / roles["routed"]).write_text("routed layout of run 2\n")
    with pytest.raises(flow_bench.BenchError, match="another run"):
        routed_count(tmp_path)


def test_report_of_another_run(tmp_path):
    roles = routed_project(tmp_path)
    report = tmp_path / roles["report"]
    stamp = report.stat().st_mtime
    report.write_text(case("route_check").replace("(2.6320, 0.8440)", "(2.6330, 0.8440)"))
    os.utime(report, (stamp, stamp))
    with pytest.raises(flow_bench.BenchError, match="another run"):
        routed_count(tmp_path)


def test_final_database_of_another_run(tmp_path):
    roles = routed_project(tmp_path)
    (tmp_path / roles["final"]).write_text("final layout of run 2\n")
    with pytest.raises(flow_bench.BenchError, match="another run"):
        routed_count(tmp_path)


def test_routed_run_missing_files(tmp_path):
    roles = routed_project(tmp_path / "report")
    (tmp_path / "report" / roles["report"]).unlink()
    with pytest.raises(flow_bench.BenchError, match="missing"):
        routed_count(tmp_path / "report")
    routed_project(tmp_path / "record")
    (tmp_path / "record" / flow_bench.RECORD).unlink()
    with pytest.raises(flow_bench.BenchError):
        routed_count(tmp_path / "record")


def test_routed_run_garbled_report(tmp_path):
    roles = routed_project(tmp_path)
    report = tmp_path / roles["report"]
    report.write_text(case("route_check").replace("bbox = (", "bbox = [", 1))
    write_record(tmp_path, roles)
    with pytest.raises(ReportError):
        routed_count(tmp_path)


def test_report_disagrees_with_router_log(tmp_path):
    roles = routed_project(tmp_path)
    log = tmp_path / roles["log"]
    log.write_text(log.read_text().replace("Number of violations = 15.",
                                           "Number of violations = 14."))
    write_record(tmp_path, roles)
    with pytest.raises(flow_bench.BenchError, match="last pass"):
        routed_count(tmp_path)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_setup_slack():
    assert flow_reports.worst_slack_ns(case("setup"), "max") == pytest.approx(-0.8320576, abs=1e-6)


def test_hold_slack():
    assert flow_reports.worst_slack_ns(case("hold"), "min") == pytest.approx(0.0029873, abs=1e-7)


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 0, 2), (2, 0, 1), (2, 1, 0)])
def test_setup_worst_in_any_order(order):
    text = reordered(case("setup"), order)
    assert flow_reports.worst_slack_ns(text, "max") == pytest.approx(-0.8320576, abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 2, 0), (2, 1, 0)])
def test_hold_worst_in_any_order(order):
    text = reordered(case("hold"), order)
    assert flow_reports.worst_slack_ns(text, "min") == pytest.approx(0.0029873, abs=1e-7)


def test_worst_slack_must_match_timer():
    text = case("setup")
    with pytest.raises(ReportError):
        flow_reports.worst_slack_ns(text.replace("worst slack max -832.0576", "worst slack max "
                                                 "-803.2919"), "max")
    with pytest.raises(ReportError):
        flow_reports.worst_slack_ns(text.replace("worst slack max -832.0576\n", ""), "max")


def test_slack_of_wrong_kind():
    with pytest.raises(ReportError):
        flow_reports.worst_slack_ns(case("hold"), "max")


def test_slack_missing_or_garbled():
    text = case("setup")
    with pytest.raises(ReportError):
        flow_reports.worst_slack_ns("", "max")
    with pytest.raises(ReportError):
        flow_reports.worst_slack_ns(UNITS + "No paths found.\n", "max")
    with pytest.raises(ReportError):
        flow_reports.worst_slack_ns(text.replace("-832.0576   slack (VIOLATED)",
                                                 "-832.0576   slack"), "max")
    with pytest.raises(ReportError):
        flow_reports.worst_slack_ns(text.replace(" time 1ps\n", ""), "max")
    with pytest.raises(ReportError):
        flow_reports.worst_slack_ns(text[:len(text) // 2], "max")


# ------------------------------------------------------------------------------
# Word crossing
# ------------------------------------------------------------------------------
# The cases come from OpenSTA on a small netlist with the assembler's register
# names and the crossing's exceptions, run by hand, two paths a report.

def crossing(text, kind):
    return flow_reports.crossing_slack_ns(text, kind, "assembler.", "clk1", "clk_logic")


def swapped(text):
    head, first, second = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    return head + second + first


def test_word_crossing_setup():
    text = case("word_setup")
    assert crossing(text, "max") == pytest.approx(-0.0287820, abs=1e-7)
    assert crossing(swapped(text), "max") == pytest.approx(-0.0287820, abs=1e-7)


def test_word_crossing_hold():
    text = case("word_hold")
    assert crossing(text, "min") == pytest.approx(1.9324911, abs=1e-7)
    assert crossing(swapped(text), "min") == pytest.approx(1.9324911, abs=1e-7)


def test_word_crossing_of_wrong_kind():
    with pytest.raises(ReportError):
        crossing(case("word_hold"), "max")
    with pytest.raises(ReportError):
        crossing(case("word_setup"), "min")


def test_word_crossing_other_registers():
    text = case("word_setup")
    with pytest.raises(ReportError, match="does not start"):
        crossing(text.replace("assembler.word32[0]", "fast_sync[1]"), "max")
    with pytest.raises(ReportError, match="does not start"):
        crossing(text.replace("flip-flop clocked by clk1)", "flip-flop clocked by clk_logic)", 1),
                 "max")
    with pytest.raises(ReportError, match="does not end"):
        crossing(text.replace("clocked by clk_logic)", "clocked by clk1)"), "max")


def test_word_crossing_missing_or_garbled():
    text = case("word_setup")
    with pytest.raises(ReportError):
        crossing(UNITS + "No paths found.\n", "max")
    with pytest.raises(ReportError):
        crossing(UNITS, "max")
    with pytest.raises(ReportError):
        crossing(text.replace(" time 1ps\n", ""), "max")
    with pytest.raises(ReportError):
        crossing(text.replace("-28.7820   slack (VIOLATED)", "-28.7820   slack"), "max")


def test_word_crossing_script():
    settings = {"messages": "messages.tcl", "slow": ["slow.lib"], "fast": ["fast.lib"],
                "rcx": "rules"}
    script = flow_bench.corner_script("slow", settings, ["slow.lib"], ["viterbi_unit"], "top.odb",
                                      "top.sdc", "top.spef", "slow", 0.5, "clk_logic", "clk1")
    assert "all_registers -cells -clock clk1" in script
    assert "{assembler.}" in script
    assert "-from $launch -to [get_clocks clk_logic]" in script
    assert "set_power_activity -input -activity 0.5" in script


def test_power_scripts():
    settings = {"messages": "messages.tcl", "slow": ["slow.lib"], "fast": ["fast.lib"],
                "typical": ["typical.lib"], "rcx": "rules"}
    top = flow_bench.power_script("typical", settings, ["typical.lib", "unit_typ.lib"],
                                  ["viterbi_unit"], "top.odb", "top.sdc", "top.spef", "typical",
                                  0.5)
    assert "{typical.lib} {unit_typ.lib}" in top
    assert "set_power_activity -input -activity 0.5" in top
    assert top.rstrip().endswith('puts "typical power finished"')
    unit = flow_bench.unit_script("typical", settings, "unit.odb", "unit.sdc", "unit.spef", "unit",
                                  "unit.vcd", "workload_tb/dut/unit[21]/decoder/measured/layout")
    assert "{typical.lib}" in unit and "slow.lib" not in unit
    assert "read_vcd -scope {workload_tb/dut/unit[21]/decoder/measured/layout} {unit.vcd}" in unit
    assert "report_activity_annotation" in unit
    assert "set_power_activity" not in unit


# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

LATE  = [flow_reports.single(1.05)]
EARLY = [flow_reports.single(0.95)]


def test_late_derate():
    percent, bound = flow_reports.derate_applied(case("late_derated"), case("late_plain"), "max",
                                                 LATE)
    assert percent == pytest.approx(5.0, abs=1e-3)
    assert 0 < bound < 1e-2


def test_early_derate():
    percent, _ = flow_reports.derate_applied(case("early_derated"), case("early_plain"), "min",
                                             EARLY)
    assert percent == pytest.approx(5.0, abs=1e-3)


def test_derate_sign():
    with pytest.raises(ReportError):
        flow_reports.derate_applied(case("late_plain"), case("late_derated"), "max", LATE)
    percent, _ = flow_reports.derate_applied(case("late_plain"), case("late_derated"), "max",
                                             [1 / flow_reports.single(1.05)])
    assert percent == pytest.approx(-4.76, abs=0.01)


def test_data_path_delay():
    path = flow_reports.timing_paths(case("late_derated"), "max")[0]
    assert flow_reports.data_path_delay(path) == pytest.approx(1080.057617 - 80.839760, abs=1e-6)
    hold = flow_reports.timing_paths(case("early_derated"), "min")[0]
    assert hold.points[0][0] == "req_msg[13]"


def test_derate_needs_one_path_each():
    with pytest.raises(ReportError):
        flow_reports.derate_applied(case("setup"), case("late_plain"), "max", LATE)
    with pytest.raises(ReportError):
        flow_reports.derate_applied(case("late_derated"), case("early_plain"), "max", LATE)
    with pytest.raises(ReportError):
        flow_reports.derate_applied(case("late_derated"), "", "max", LATE)


def test_derate_on_another_path():
    plain = case("late_plain").replace("_295_/Y", "_296_/Y")
    with pytest.raises(ReportError):
        flow_reports.derate_applied(case("late_derated"), plain, "max", LATE)


# The timer's derate at single precision. flow_derate_held.rpt and flow_derate_four.rpt are
# OpenROAD's write_sdc -digits 9 at the slow corner of the CI run of c5ba1ad, with the lane's
# SDC (0.95 / 1.05) and with a copy at 0.96 / 1.04, and the corner script's closing line;
# of write_sdc's lines only the comments, clocks, derates and design rule are kept.
# flow_derate_mixed.rpt is the same with derates added on a net, an instance and a library
# cell, a larger late derate on rising data cell delays and a check derate.
# flow_derate_{late,early}_{derated,plain} are that corner's worst paths, byte for byte those
# of the CI run, and flow_derate_four_* the same paths under 0.96 / 1.04.

SINGLE_1_05 = 1.0499999523162842    # the single-precision number nearest 1.05


def held(name):
    return flow_reports.held_derates(case(f"derate_{name}"))


def factors(name, side):
    return [factor for _, factor in held(name)[side]]


def test_single_precision():
    assert flow_reports.single(1.05) == SINGLE_1_05
    assert flow_reports.single_spacing(1.05) == 2.0 ** -23
    assert flow_reports.single_spacing(3000.0) == 2.0 ** -12
    assert str(flow_reports.single_decimal(1.049999952)) == "1.05"
    assert str(flow_reports.single_decimal(0.949999988)) == "0.95"
    below = SINGLE_1_05 - 2.0 ** -23     # one single-precision step under 1.05
    assert str(flow_reports.single_decimal(below)) == "1.0499998"
    assert flow_reports.derate_side_percent("late", below) == pytest.approx(4.99998, abs=1e-9)
    assert flow_reports.derate_side_percent("late", SINGLE_1_05) == 5.0
    assert flow_reports.derate_side_percent("early", flow_reports.single(0.95)) == 5.0
    assert flow_reports.derate_side_percent("early", 1.05) == pytest.approx(-5.0, abs=1e-9)


def test_derate_read_back():
    assert flow_reports.derate_read_back(case("derate_held")) == {
        "early": (5.0, "every cell and net delay"), "late": (5.0, "every cell and net delay")}
    four = flow_reports.derate_read_back(case("derate_four"))
    assert four["late"][0] == 4.0 and four["early"][0] == 4.0
    assert set(factors("held", "late")) == {SINGLE_1_05}
    assert len(factors("held", "late")) == 8     # cell and net, clock and data, rise and fall


def test_derate_read_back_scoped():
    text = case("derate_mixed")
    found = flow_reports.derate_read_back(text)
    assert found["late"] == (4.0, "-cell_delay -late [get_cells {_20148_}]")
    assert found["early"][0] == pytest.approx(3.0, abs=1e-12)
    assert "get_lib_cells" in found["early"][1]
    late = factors("mixed", "late")
    assert min(late) == flow_reports.single(1.04) and max(late) == flow_reports.single(1.06)
    assert flow_reports.single(1.02) not in late          # the check derate is left out
    # the smallest is found whether the scoped lines come before or after the global ones
    lines = text.splitlines(keepends=True)
    scoped = [line for line in lines if line.startswith("set_timing_derate") and "[" in line]
    rest = [line for line in lines if line not in scoped]
    first = lines.index(next(line for line in lines if line.startswith("set_timing_derate")))
    moved = "".join(rest[:first] + scoped + rest[first:])
    assert moved != text
    assert flow_reports.derate_read_back(moved) == found


@pytest.mark.parametrize("line, late, early", [
    ("set_timing_derate -late 1.039999962\n", 4.0, 5.0),
    ("set_timing_derate -early 0.959999979\n", 5.0, 4.0),
    ("set_timing_derate -net_delay -late 1.039999962\n", 4.0, 5.0),
    ("set_timing_derate -cell_delay -clock -fall -early 0.959999979\n", 5.0, 4.0),
    ("set_timing_derate -cell_delay -late 1.019999981 [get_cells {x}]\n", 2.0, 5.0),
    ("set_timing_derate -net_delay -early 0.899999976 [get_nets {y}]\n", 5.0, 10.0),
    ("set_timing_derate -cell_check -late 1.019999981\n", 5.0, 5.0),
])
def test_derate_read_back_worst_line(line, late, early):
    """The smallest derate on either side, from a line after the global ones or, on an
    object, before them."""
    text = case("derate_held")
    placed = [text.replace("# Design Rules", "# Design Rules\n" + line.rstrip())]
    if "[" in line:
        placed.append(text.replace("set_timing_derate -early", line + "set_timing_derate -early"))
    for each in placed:
        assert each != text
        found = flow_reports.derate_read_back(each)
        assert found["late"][0] == pytest.approx(late, abs=1e-12)
        assert found["early"][0] == pytest.approx(min(early, 5.0), abs=1e-12)


def test_derate_read_back_global_order():
    """A later global line overrides an earlier one, as in the timer."""
    text = case("derate_held")
    lower = text.replace("set_timing_derate -late 1.049999952\n",
                         "set_timing_derate -late 1.049999952\n"
                         "set_timing_derate -net_delay -late 1.039999962\n")
    assert flow_reports.derate_read_back(lower)["late"] == (4.0, "-net_delay -clock -fall -late")
    earlier = text.replace("set_timing_derate -early 0.949999988\n",
                           "set_timing_derate -net_delay -late 1.039999962\n"
                           "set_timing_derate -early 0.949999988\n")
    assert flow_reports.derate_read_back(earlier)["late"][0] == 5.0


def test_derate_read_back_unset():
    text = case("derate_held")
    none = text.replace("set_timing_derate -early 0.949999988\n", "").replace(
        "set_timing_derate -late 1.049999952\n", "")
    assert flow_reports.derate_read_back(none)["late"][0] == 0.0
    assert flow_reports.derate_read_back(none)["early"][0] == 0.0
    cells_only = text.replace("-late 1.049999952", "-cell_delay -late 1.049999952")
    assert flow_reports.derate_read_back(cells_only)["late"] == (0.0, "-net_delay -clock -fall -late")
    assert flow_reports.derate_read_back(cells_only)["early"][0] == 5.0


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text.replace("# Created by write_sdc", "# Created by hand"),
    lambda text: text.replace("# end of the derate read-back\n", ""),
    lambda text: text[:text.index("set_timing_derate -late")],
    lambda text: text.replace("-late 1.049999952", "-late 1.05"),
    lambda text: text.replace("-late 1.049999952", "-late 1.050000000"),
    lambda text: text.replace("-late 1.049999952", "-late 1.04999995x"),
    lambda text: text.replace("-late 1.049999952", "-late -1.049999952"),
    lambda text: text.replace("-late 1.049999952", "-late 0.000000000"),
    lambda text: text.replace("-late 1.049999952", "-late -early 1.049999952"),
    lambda text: text.replace("-late 1.049999952", "1.049999952"),
    lambda text: text.replace("-late 1.049999952", "-late -late 1.049999952"),
    lambda text: text.replace("-late 1.049999952", "-late -cell_delay -net_delay 1.049999952"),
    lambda text: text.replace("-late 1.049999952", "-late -rise -fall 1.049999952"),
    lambda text: text.replace("-late 1.049999952", "-late -cell 1.049999952"),
    lambda text: text.replace("-late 1.049999952", "-late 1.049999952 get_cells x"),
])
def test_derate_read_back_garbled(change):
    with pytest.raises(ReportError):
        flow_reports.derate_read_back(change(case("derate_held")))


def test_derate_applied():
    late = flow_reports.derate_applied(case("derate_late_derated"), case("derate_late_plain"),
                                       "max", factors("held", "late"))
    early = flow_reports.derate_applied(case("derate_early_derated"),
                                        case("derate_early_plain"), "min",
                                        factors("held", "early"))
    # the paths' ratios, 1878.953369 / 1789.480225 and 98.236008 / 103.406281 ps
    assert late[0] == pytest.approx(4.999952, abs=1e-6)
    assert early[0] == pytest.approx(4.999960, abs=1e-6)
    # 35 points up to 3.3 ns: 70 arcs at 1.5 x 2.2e-4 ps, twice over 1789 ps
    assert 0.0024 < late[1] < 0.0029
    assert 0.0003 < early[1] < 0.0006
    four = flow_reports.derate_applied(case("derate_four_late_derated"),
                                       case("derate_four_late_plain"), "max",
                                       factors("four", "late"))
    assert four[0] == pytest.approx(3.99996, abs=1e-5)


def test_derate_applied_must_match_held():
    with pytest.raises(ReportError, match="not by the factor it holds, 1.04"):
        flow_reports.derate_applied(case("derate_late_derated"), case("derate_late_plain"),
                                    "max", factors("four", "late"))
    with pytest.raises(ReportError, match="1.05"):
        flow_reports.derate_applied(case("derate_four_late_derated"),
                                    case("derate_four_late_plain"), "max",
                                    factors("held", "late"))
    with pytest.raises(ReportError):       # derated and plain swapped
        flow_reports.derate_applied(case("derate_late_plain"), case("derate_late_derated"),
                                    "max", factors("held", "late"))
    with pytest.raises(ReportError):       # the late factor on the early path
        flow_reports.derate_applied(case("derate_early_derated"), case("derate_early_plain"),
                                    "min", factors("held", "late"))
    with pytest.raises(ReportError):
        flow_reports.derate_applied(case("derate_late_derated"), case("derate_late_plain"),
                                    "max", [])
    # within [1.04, 1.06] the path passes, as under derates set on a few cells
    flow_reports.derate_applied(case("derate_late_derated"), case("derate_late_plain"), "max",
                                factors("mixed", "late"))


def scaled(text, start, factor):
    """The report with every time after start (ps) moved to start + factor * (time - start)."""
    def move(found):
        value = float(found.group(0))
        return f"{start + factor * (value - start):.6f}" if value > start else found.group(0)
    head, tail = text.split("data arrival time", 1)
    body = re.sub(r"(?<=\s)\d+\.\d{6}(?=\s+[v^]|\s+data arrival)", move, head + "data arrival time")
    return body + tail


def test_derate_applied_resolution():
    """A path derated by 1e-4 less than the factor fails; the exact factor passes."""
    plain = case("derate_late_plain")
    start = 1331.441895
    exact = scaled(plain, start, SINGLE_1_05)
    percent, bound = flow_reports.derate_applied(exact, plain, "max", [SINGLE_1_05])
    assert percent == pytest.approx(4.9999952, abs=2e-6)
    with pytest.raises(ReportError):
        flow_reports.derate_applied(scaled(plain, start, 1.0499), plain, "max", [SINGLE_1_05])


def derate_corner(folder, read_back="held", late="", early=""):
    folder.mkdir(parents=True)
    (folder / "derate.rpt").write_text(case(f"derate_{read_back}"))
    for side, prefix in (("late", late), ("early", early)):
        for state in ("derated", "plain"):
            (folder / f"{side}_{state}.rpt").write_text(case(f"derate_{prefix}{side}_{state}"))


def test_derate_figures(tmp_path):
    derate_corner(tmp_path / "slow")
    derate_corner(tmp_path / "fast")
    figures = flow_bench.derate_figures(tmp_path)
    assert figures["derate_pct"] == 5.0
    assert [path[:2] for path in figures["derate_paths"]] == [
        ("slow", "late"), ("slow", "early"), ("fast", "late"), ("fast", "early")]
    assert figures["derate_paths"][0][2] == pytest.approx(4.999952, abs=1e-6)
    note = flow_bench.derate_note(figures)
    assert "slow late 4.99995 +/- 0.00" in note
    assert not re.match(r"\s*\w+\s*=", note)


@pytest.mark.parametrize("lower", ["slow", "fast"])
def test_derate_figures_worst_corner(tmp_path, lower):
    for corner in ("slow", "fast"):
        if corner == lower:
            derate_corner(tmp_path / corner, "four", late="four_", early="four_")
        else:
            derate_corner(tmp_path / corner)
    figures = flow_bench.derate_figures(tmp_path)
    assert figures["derate_pct"] == 4.0
    assert figures["derate_worst"][0] == lower
    paths = {path[:2]: path[2] for path in figures["derate_paths"]}
    assert paths[(lower, "late")] == pytest.approx(4.0, abs=1e-4)
    assert paths[(lower, "early")] == pytest.approx(4.0, abs=1e-4)


def test_derate_figures_held_and_applied_disagree(tmp_path):
    derate_corner(tmp_path / "slow", "held", late="four_", early="")
    derate_corner(tmp_path / "fast")
    with pytest.raises(ReportError, match="not by the factor it holds, 1.05"):
        flow_bench.derate_figures(tmp_path)


def test_derate_figures_missing_or_garbled(tmp_path):
    derate_corner(tmp_path / "slow")
    derate_corner(tmp_path / "fast")
    (tmp_path / "fast" / "derate.rpt").unlink()
    with pytest.raises(flow_bench.BenchError):
        flow_bench.derate_figures(tmp_path)
    (tmp_path / "fast" / "derate.rpt").write_text(case("derate_held")[:400])
    with pytest.raises(ReportError):
        flow_bench.derate_figures(tmp_path)
    (tmp_path / "fast" / "derate.rpt").write_text(case("derate_held"))
    (tmp_path / "slow" / "late_plain.rpt").write_text(case("derate_late_plain")[:1500])
    with pytest.raises(ReportError):
        flow_bench.derate_figures(tmp_path)
    (tmp_path / "slow" / "late_plain.rpt").unlink()
    with pytest.raises(flow_bench.BenchError):
        flow_bench.derate_figures(tmp_path)


def test_derate_script():
    settings = {"messages": "messages.tcl", "slow": ["slow.lib"], "fast": ["fast.lib"],
                "rcx": "rules"}
    script = flow_bench.corner_script("slow", settings, ["slow.lib"], ["viterbi_unit"], "top.odb",
                                      "top.sdc", "top.spef", "slow", 0.5, "clk_logic", "clk1")
    write = script.index("write_sdc -digits 9 {slow/derate.rpt}")
    closing = script.index('puts $read_back "# end of the derate read-back"')
    assert write < closing < script.index('{$state eq "plain"} unset_timing_derate')
    assert "report_checks -path_delay $kind -from $from -to $to -format full -digits 6" in script


# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

def test_clock_periods():
    assert flow_reports.clock_period_ns(CLOCKS, "clk1") == pytest.approx(1.0)
    assert flow_reports.clock_period_ns(CLOCKS, "clk_logic") == pytest.approx(2.0)


def test_clock_missing_or_garbled():
    with pytest.raises(ReportError):
        flow_reports.clock_period_ns(CLOCKS, "nokit_clock")
    with pytest.raises(ReportError):
        flow_reports.clock_period_ns(CLOCKS.replace("2000.00", "two"), "clk_logic")
    with pytest.raises(ReportError):
        flow_reports.clock_period_ns(CLOCKS.replace("2000.00", "0.00"), "clk_logic")
    with pytest.raises(ReportError):
        flow_reports.clock_period_ns(UNITS, "clk1")
    with pytest.raises(ReportError):
        flow_reports.clock_period_ns(CLOCKS.replace(" time 1ps\n", ""), "clk1")


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_total_power():
    assert flow_reports.total_power_mw(POWER) == pytest.approx(1.4371, abs=1e-4)


def test_power_missing_or_garbled():
    with pytest.raises(ReportError):
        flow_reports.total_power_mw("")
    with pytest.raises(ReportError):
        flow_reports.total_power_mw(POWER.replace("(Watts)", ""))
    with pytest.raises(ReportError):
        flow_reports.total_power_mw(POWER.replace("1.4371e-03", "2.8742e-03"))
    with pytest.raises(ReportError):
        flow_reports.total_power_mw(POWER.replace("Total                9.5598e-04", "Total nan"))
    with pytest.raises(ReportError):
        flow_reports.total_power_mw(POWER.replace("8.2480e-04  57.4%", "1.6496e-03  57.4%"))


def test_macro_power():
    assert flow_reports.macro_power_mw(POWER) == 0
    with pytest.raises(ReportError):
        flow_reports.macro_power_mw(POWER.replace("Macro", "Memory"))


UNIT_TYPICAL_POWER = UNIT_POWER.replace("3.0010e-04 100.0%", "6.0020e-04 100.0%").replace(
    "Sequential           1.2000e-04 2.0000e-05 1.0000e-07 1.4010e-04",
    "Sequential           2.4000e-04 4.0000e-05 2.0000e-07 2.8020e-04").replace(
    "Combinational        6.0000e-05 5.0000e-05 1.0000e-07 1.1010e-04",
    "Combinational        1.2000e-04 1.0000e-04 2.0000e-07 2.2020e-04").replace(
    "Clock                3.0000e-05 1.9800e-05 1.0000e-07 4.9900e-05",
    "Clock                6.0000e-05 3.9600e-05 2.0000e-07 9.9800e-05").replace(
    "Total                2.1000e-04 8.9800e-05 3.0000e-07",
    "Total                4.2000e-04 1.7960e-04 6.0000e-07")


def test_power_of_top_and_units():
    figures = flow_bench.power_figures(POWER, UNIT_POWER, 43)
    assert figures["logic_power_top_mw"] == pytest.approx(1.4371, abs=1e-4)
    assert figures["logic_power_unit_mw"] == pytest.approx(0.3001, abs=1e-4)
    assert figures["logic_power_units_mw"] == pytest.approx(12.9043, abs=1e-3)
    assert figures["logic_power_mw"] == pytest.approx(14.3414, abs=1e-3)


def test_power_at_typical():
    assert flow_reports.total_power_mw(UNIT_TYPICAL_POWER) == pytest.approx(0.6002, abs=1e-4)
    figures = flow_bench.power_figures(POWER, UNIT_TYPICAL_POWER, 43, "_typical")
    assert set(figures) == {"logic_power_top_typical_mw", "logic_power_unit_typical_mw",
                            "logic_power_units_typical_mw", "logic_power_typical_mw"}
    assert figures["logic_power_unit_typical_mw"] == pytest.approx(0.6002, abs=1e-4)
    assert figures["logic_power_units_typical_mw"] == pytest.approx(25.8086, abs=1e-3)
    assert figures["logic_power_typical_mw"] == pytest.approx(27.2457, abs=1e-3)


def test_unit_power_alone():
    figures = flow_bench.unit_power_figures(UNIT_POWER, 43)
    assert figures == pytest.approx({"logic_power_unit_mw": 0.3001,
                                     "logic_power_units_mw": 12.9043})
    with pytest.raises(flow_bench.BenchError):
        flow_bench.unit_power_figures(UNIT_POWER, 0)
    with pytest.raises(ReportError):
        flow_bench.unit_power_figures("", 43)


def test_power_counted_once():
    macro = POWER.replace("Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%",
                          "Macro                1.0000e-04 0.0000e+00 0.0000e+00 1.0000e-04   6.5%")
    macro = macro.replace("Total                9.5598e-04 4.8046e-04 6.9102e-07 1.4371e-03",
                          "Total                1.0560e-03 4.8046e-04 6.9102e-07 1.5371e-03")
    assert flow_reports.macro_power_mw(macro) == pytest.approx(0.1)
    with pytest.raises(flow_bench.BenchError):
        flow_bench.power_figures(macro, UNIT_POWER, 43)
    with pytest.raises(flow_bench.BenchError):
        flow_bench.power_figures(POWER, macro, 43)
    with pytest.raises(flow_bench.BenchError):
        flow_bench.power_figures(POWER, UNIT_POWER, 0)
    with pytest.raises(ReportError):
        flow_bench.power_figures(POWER, "", 43)


# ------------------------------------------------------------------------------
# Workload activity
# ------------------------------------------------------------------------------

ANNOTATION = """\
Annotated 31000 pin activities.
vcd         31000
unannotated  1000
"""


def test_annotated_fraction():
    assert flow_reports.annotated_fraction(ANNOTATION) == pytest.approx(31000 / 32000)
    full = ANNOTATION.replace("unannotated  1000", "unannotated     0")
    assert flow_reports.annotated_fraction(full) == 1.0
    half = ANNOTATION.replace("unannotated  1000", "unannotated 31000")
    assert flow_reports.annotated_fraction(half) == pytest.approx(0.5)
    inputs = ANNOTATION + "input        1000\n"
    assert flow_reports.annotated_fraction(inputs) == pytest.approx(31000 / 33000)


def test_annotation_missing_or_garbled():
    for text in ("", ANNOTATION.replace("Annotated 31000 pin activities.\n", ""),
                 ANNOTATION.replace("vcd         31000\n", ""),
                 ANNOTATION.replace("unannotated  1000\n", ""),
                 ANNOTATION.replace("vcd         31000", "vcd         30000"),
                 ANNOTATION.replace("unannotated  1000", "unannotated  many"),
                 ANNOTATION + ANNOTATION,
                 ANNOTATION + "[WARNING STA-1452] clock clk vcd period 4.000 differs\n",
                 "Annotated 0 pin activities.\nunannotated 32000\n"):
        with pytest.raises(ReportError):
            flow_reports.annotated_fraction(text)


def test_vcd_warnings():
    log = ("[WARNING STA-1212] lib.gz line 13156, timing group from output port.\n"
           "[WARNING STA-1452] clock clk vcd period 4.000 differs from SDC clock period 2.000\n"
           "unit slow finished\n")
    assert flow_reports.vcd_warnings(log) == [
        "STA-1452 clock clk vcd period 4.000 differs from SDC clock period 2.000"]
    assert flow_reports.vcd_warnings(log.replace("STA-1452", "STA-1453")) != []
    assert flow_reports.vcd_warnings("unit slow finished\n") == []


def test_workload_annotation_threshold():
    enough = ANNOTATION.replace("unannotated  1000", "unannotated   500")
    assert flow_bench.workload_annotation(enough, "") == pytest.approx(31000 / 31500)
    with pytest.raises(flow_bench.BenchError, match="annotates 96.9%"):
        flow_bench.workload_annotation(ANNOTATION, "")
    with pytest.raises(flow_bench.BenchError, match="STA-1450"):
        flow_bench.workload_annotation(enough, "[WARNING STA-1450] VCD max time is zero.\n")


# ------------------------------------------------------------------------------
# Macro list
# ------------------------------------------------------------------------------

def test_macro_views():
    macros = flow_reports.macro_views(
        "# name lef slow fast typical database\n"
        "viterbi_unit build/viterbi_unit.lef build/viterbi_unit_slow.lib "
        "build/viterbi_unit_fast.lib build/viterbi_unit_typ.lib build/6_final.odb\n")
    assert [(macro.name, macro.slow_lib, macro.fast_lib, macro.typical_lib, macro.database)
            for macro in macros] == [
        ("viterbi_unit", "build/viterbi_unit_slow.lib", "build/viterbi_unit_fast.lib",
         "build/viterbi_unit_typ.lib", "build/6_final.odb")]
    assert flow_reports.macro_views("") == []


def test_macro_list_garbled():
    with pytest.raises(ReportError):
        flow_reports.macro_views("viterbi_unit a.lef a_slow.lib a_fast.lib a.odb\n")
    with pytest.raises(ReportError):
        flow_reports.macro_views("viterbi_unit a.lef s.lib f.lib t.lib a.odb\n"
                                 "viterbi_unit b.lef s.lib f.lib t.lib b.odb\n")


def test_macro_view_missing(tmp_path):
    listing = tmp_path / "macros.txt"
    for name in ("a.lef", "s.lib", "f.lib", "t.lib"):
        (tmp_path / name).write_text("")
    listing.write_text(f"viterbi_unit {tmp_path}/a.lef {tmp_path}/s.lib {tmp_path}/f.lib "
                       f"{tmp_path}/t.lib {tmp_path}/a.odb\n")
    with pytest.raises(flow_bench.BenchError, match="database"):
        flow_bench.read_macros(listing)
    (tmp_path / "a.odb").write_text("")
    (tmp_path / "t.lib").unlink()
    with pytest.raises(flow_bench.BenchError, match="typical view"):
        flow_bench.read_macros(listing)
    (tmp_path / "t.lib").write_text("")
    (tmp_path / "s.lib").unlink()
    with pytest.raises(flow_bench.BenchError, match="slow view"):
        flow_bench.read_macros(listing)


def test_macro_views_relative_to_project(tmp_path):
    for name in ("a.lef", "s.lib", "f.lib", "t.lib", "a.odb"):
        (tmp_path / name).write_text("")
    listing = tmp_path / "macros.txt"
    listing.write_text("viterbi_unit a.lef s.lib f.lib t.lib a.odb\n")
    assert flow_bench.read_macros(listing, tmp_path)[0].database == "a.odb"
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_macros(listing, tmp_path / "elsewhere")


def test_macro_counts():
    assert flow_reports.macro_counts("viterbi_unit 43\n") == {"viterbi_unit": 43}
    for text in ("", "viterbi_unit\n", "viterbi_unit 4.3\n", "viterbi_unit 43\nviterbi_unit 43\n"):
        with pytest.raises(ReportError):
            flow_reports.macro_counts(text)
