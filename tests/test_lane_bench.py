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
