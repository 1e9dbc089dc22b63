# ==============================================================================
# test_flow_reports.py    readers of the flow bench's OpenROAD reports
# ==============================================================================

import importlib.util
import re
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


def case(name):
    return (CASES / f"flow_{name}.rpt").read_text()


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
# Route check
# ------------------------------------------------------------------------------

def test_route_violations_counted():
    assert flow_reports.route_violations(case("route_check")) == 15


def test_clean_route_check():
    assert flow_reports.route_violations("") == 0


def test_route_check_garbled():
    text = case("route_check")
    with pytest.raises(ReportError):
        flow_reports.route_violations(text.replace("bbox = (", "bbox = [", 1))
    with pytest.raises(ReportError):
        flow_reports.route_violations(text + "violation type: Short\n\tsrcs: net:a net:b\n")
    with pytest.raises(ReportError):
        flow_reports.route_violations("Completing 100% with 15 violations.\n")


def test_route_check_agrees_with_markers():
    text = case("route_check")
    assert flow_bench.checked_violations(text, "route check markers 15\n") == 15
    with pytest.raises(flow_bench.BenchError):
        flow_bench.checked_violations(text, "route check markers 14\n")
    with pytest.raises(flow_bench.BenchError):
        flow_bench.checked_violations("", "")


def test_missing_report(tmp_path):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.report(tmp_path / "route_check.rpt")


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
# Derate
# ------------------------------------------------------------------------------

def test_late_derate():
    value = flow_reports.derate_percent(case("late_derated"), case("late_plain"), "max")
    assert value == pytest.approx(5.0, abs=1e-3)


def test_early_derate():
    value = flow_reports.derate_percent(case("early_derated"), case("early_plain"), "min")
    assert value == pytest.approx(5.0, abs=1e-3)


def test_derate_sign():
    value = flow_reports.derate_percent(case("late_plain"), case("late_derated"), "max")
    assert value == pytest.approx(-4.76, abs=0.01)


def test_data_path_delay():
    path = flow_reports.timing_paths(case("late_derated"), "max")[0]
    assert flow_reports.data_path_delay(path) == pytest.approx(1080.057617 - 80.839760, abs=1e-6)
    hold = flow_reports.timing_paths(case("early_derated"), "min")[0]
    assert hold.points[0][0] == "req_msg[13]"


def test_derate_needs_one_path_each():
    with pytest.raises(ReportError):
        flow_reports.derate_percent(case("setup"), case("late_plain"), "max")
    with pytest.raises(ReportError):
        flow_reports.derate_percent(case("late_derated"), case("early_plain"), "max")
    with pytest.raises(ReportError):
        flow_reports.derate_percent(case("late_derated"), "", "max")


def test_derate_on_another_path():
    plain = case("late_plain").replace("_295_/Y", "_296_/Y")
    with pytest.raises(ReportError):
        flow_reports.derate_percent(case("late_derated"), plain, "max")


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


# ------------------------------------------------------------------------------
# Macro list
# ------------------------------------------------------------------------------

def test_macro_views():
    macros = flow_reports.macro_views(
        "# name lef slow fast\n"
        "viterbi_unit build/viterbi_unit.lef build/viterbi_unit_slow.lib build/viterbi_unit_fast.lib\n")
    assert [(macro.name, macro.slow_lib, macro.fast_lib) for macro in macros] == [
        ("viterbi_unit", "build/viterbi_unit_slow.lib", "build/viterbi_unit_fast.lib")]
    assert flow_reports.macro_views("") == []


def test_macro_list_garbled():
    with pytest.raises(ReportError):
        flow_reports.macro_views("viterbi_unit a.lef a_slow.lib\n")
    with pytest.raises(ReportError):
        flow_reports.macro_views("viterbi_unit a.lef s.lib f.lib\nviterbi_unit b.lef s.lib f.lib\n")


def test_macro_view_missing(tmp_path):
    listing = tmp_path / "macros.txt"
    listing.write_text(f"viterbi_unit {tmp_path}/a.lef {tmp_path}/s.lib {tmp_path}/f.lib\n")
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_macros(listing)
