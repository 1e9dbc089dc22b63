# ==============================================================================
# test_ctle_crossed.py    crossed-passive CTLE peaking bench
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

from model.spice import SpiceError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "ctle_crossed.py"
SPEC = importlib.util.spec_from_file_location("ctle_crossed_bench", BENCH)
crossed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossed)


def log(peaking="6.25", rscale="0.85", cscale="0.85", wire="1"):
    lines = ["vcm_out = 0.3339", f"rscale_used = {rscale}", f"cscale_used = {cscale}",
             f"wire_used = {wire}", "dc_gain_db = -0.12"]
    if peaking is not None:
        lines.append(f"peaking_db = {peaking}")
    lines += ["peak_freq_ghz = 10.04", "pole_ghz = 22.87"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading one run
# ------------------------------------------------------------------------------

def test_peaking_known_answer():
    assert crossed.peaking(log("6.25"), 0.85) == pytest.approx(6.25, abs=1e-9)
    assert crossed.peaking(log("-3.5", "1.15", "1.15"), 1.15) == pytest.approx(-3.5, abs=1e-9)


def test_peaking_withheld_fails():
    text = log(None) + "ctle bench: output common mode out of range, peaking_db withheld\n"
    with pytest.raises(SpiceError):
        crossed.peaking(text, 0.85)


def test_garbled_or_empty_log_fails():
    for text in (log("nan"), log("6.2.5"), log("inf"), "", "peaking_db =\n"):
        with pytest.raises(SpiceError):
            crossed.peaking(text, 0.85)


def test_scale_that_lost_to_the_header_fails():
    with pytest.raises(SpiceError):
        crossed.peaking(log("6.25", rscale="1.15"), 0.85)
    with pytest.raises(SpiceError):
        crossed.peaking(log("6.25", cscale="1.15"), 0.85)
    with pytest.raises(SpiceError):
        crossed.peaking(log("6.25", rscale="0.85", cscale="0.85").replace("cscale_used", "c"), 0.85)


def test_wire_that_lost_to_the_bench_default_fails():
    assert crossed.peaking(log("6.25", wire="2"), 0.85, 2.0) == pytest.approx(6.25, abs=1e-9)
    with pytest.raises(SpiceError):
        crossed.peaking(log("6.25", wire="1"), 0.85, 2.0)
    with pytest.raises(SpiceError):
        crossed.peaking(log("6.25", wire="2"), 0.85)
    with pytest.raises(SpiceError):
        crossed.peaking(log("6.25").replace("wire_used", "w"), 0.85)


def test_peaking_printed_twice_fails():
    with pytest.raises(SpiceError):
        crossed.peaking(log("6.25") + "peaking_db = 7.0\n", 0.85)


# ------------------------------------------------------------------------------
# Worst of the two
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert crossed.worst({"low": 4.4, "high": 6.5}) == ("low", 4.4)
    assert crossed.worst({"high": 6.5, "low": 4.4}) == ("low", 4.4)
    assert crossed.worst({"low": 7.1, "high": 5.2}) == ("high", 5.2)
    assert crossed.worst({"high": 5.2, "low": 7.1}) == ("high", 5.2)


def test_worst_of_nothing_fails():
    with pytest.raises(SpiceError):
        crossed.worst({})


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

BENCH_TEXT = """ctle title
.param wire=1
Vctle supply 0 {vdd}
.control
op
echo "vcm_out = 1"
.endc

.end
"""


def test_scales_follow_the_header_and_close_the_deck():
    text = crossed.deck(BENCH_TEXT, "/run/header.sp", "/run/cells.sp", 0.85)
    lines = text.splitlines()
    assert lines[0].startswith("ctle title")
    header = lines.index(".include /run/header.sp")
    assert lines[header + 1:header + 3] == [".param rscale=0.85", ".param cscale=0.85"]
    assert lines[-3:] == [".param rscale=0.85", ".param cscale=0.85", ".end"]
    assert lines.index("Rscale_r scale_r 0 {rscale}") < lines.index(".control")
    assert lines.index('echo "rscale_used = $&rscale_used"') == lines.index("op") + 2


def test_deck_without_control_fails():
    with pytest.raises(SpiceError):
        crossed.deck("title\nR1 a 0 1\n.end\n", "h", "n", 1.15)
