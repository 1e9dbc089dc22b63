# ==============================================================================
# test_front_end.py    control nets, instances and CPU figures of the lane decks
# ==============================================================================

import subprocess
import sys

import numpy as np
import pytest

from model import front_end as lane
from model import mismatch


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


def test_control_ports_carry_signed_trims():
    codes = np.zeros((4, 7), dtype=int)
    codes[0, 0] = 5          # 0b00101, sign bit high
    codes[3, 6] = -18        # 0b10010, sign bit low
    ports = lane.control_ports(lane.Trims(comparators=tuple(map(tuple, codes)), ctle=-3))
    assert ports[6:11] == ["supply", "supply", "0", "0", "0"]
    first = ports[11:17]
    assert first == ["supply", "0", "supply", "0", "0", "supply"]
    last = ports[-6:]
    assert last == ["0", "supply", "0", "0", "supply", "0"]
    assert set(ports[17:-6]) == {"0"}


def test_trims_refuse_a_wrong_shape_or_range():
    with pytest.raises(ValueError):
        lane.Trims(comparators=((0,) * 7,) * 3)
    with pytest.raises(ValueError):
        lane.control_ports(lane.Trims(ctle=16))
    codes = [[0] * 7 for _ in range(4)]
    codes[1][2] = 32
    with pytest.raises(ValueError):
        lane.control_ports(lane.Trims(comparators=tuple(map(tuple, codes))))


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


def test_instances_carry_the_mismatch_draw():
    draw = mismatch.draw(mismatch.NAMED_SEED)
    text = lane.lane_instance(draw)
    assert "s3_dvt_ref_7=" in text and "ctle_dvt=" in text
    value = float(text.split("s0_dvt_sig_1=")[1].split()[0])
    assert value == pytest.approx(draw.signal[0, 0], rel=1e-5)
    assert "dvt" not in lane.front_end_instance()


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
