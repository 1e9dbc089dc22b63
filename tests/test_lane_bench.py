# ==============================================================================
# test_lane_bench.py    control nets and CPU figures of the lane bench
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "lane.py"
SPEC = importlib.util.spec_from_file_location("lane_bench", BENCH)
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)


# span register

def test_span_bits_in_port_order():
    assert lane.span_levels(2) == ["0", "supply"]
    assert lane.span_levels(1) == ["supply", "0"]
    assert lane.span_levels(3) == ["supply", "supply"]
    assert lane.span_levels(0) == ["0", "0"]


def test_span_out_of_range():
    for value in (-1, 4, 2.5):
        with pytest.raises(ValueError):
            lane.span_levels(value)


def test_control_ports_order_and_count():
    ports = lane.control_ports()
    # cal_en, cal_sel[2:0], span[1:0], ctle_trim[4:0], 168 comparator trims
    assert len(ports) == 4 + 2 + 5 + 168
    assert ports[4:6] == lane.span_levels(lane.SPAN)
    assert set(ports[:4] + ports[6:]) == {"0"}


# CPU accounting

def test_child_cpu_counts_finished_children():
    before = lane.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    spent = lane.cpu_seconds() - before
    assert 0.05 < spent < 30


# front-end instance

def test_front_end_instance_ports():
    tokens = lane.front_end_instance().split()
    assert tokens[0] == "Xfront" and tokens[-1] == "front_end"
    assert len([token for token in tokens if token.startswith("code")]) == 12
    assert tokens[-3:-1] == ["supply", "0"]


# clock placement

def test_clock_for_phase_puts_the_aperture_on_the_phase():
    delay = 12.5e-12
    for phase in (0.0, 0.40625, 0.9):
        for start, earliest in ((lane.DATA_START, lane.CLOCK_START), (lane.FIT_START, lane.FIT_CLOCK)):
            edge = lane.clock_for_phase(phase, delay, start, earliest)
            assert earliest <= edge < earliest + lane.UI
            # ph_0 falls two UI after it rises, and the slice holds delay later
            aperture = edge + 2 * lane.UI + delay
            offset = ((aperture - start) / lane.UI) % 1.0
            assert min(abs(offset - phase), 1 - abs(offset - phase)) < 1e-6
    # a longer delay moves the clock earlier by the same amount
    first = lane.clock_for_phase(0.5, 10e-12)
    second = lane.clock_for_phase(0.5, 14e-12)
    assert first - second == pytest.approx(4e-12, abs=1e-15)
