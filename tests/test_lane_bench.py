# ==============================================================================
# test_lane_bench.py    control nets and CPU figures of the lane bench
# ==============================================================================

import importlib.util
import re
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


# phase-scan level

LIBRARY = BENCH.parent / "lib"


def logical_lines(path, subckt):
    """Lines of one subcircuit with continuations joined, comments and blanks dropped."""
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if text.lower().startswith(f".subckt {subckt} "):
            inside = True
        if not inside or not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
        if text.lower() == f".ends {subckt}":
            break
    if not lines or lines[-1].lower() != f".ends {subckt}":
        raise AssertionError(f"{subckt} not found whole in {path.name}")
    return lines


def without_encoders(lines, names):
    """The sampler's view of a level: no encoder, no code nets or their wires."""
    kept = []
    for line in lines:
        if line.startswith(("Xencode", "Cw_code")):
            continue
        tokens = [token for token in line.split() if not re.fullmatch(r"code\d*_\d", token)]
        tokens = [names.get(token, token) for token in tokens]
        kept.append(" ".join(tokens))
    return kept


def test_sampler_matches_slice_and_front_end():
    names = {"slice": "slice_sampler", "front_end": "front_sampler"}
    for level, sampler in names.items():
        source = LIBRARY / ("slice.sp" if level == "slice" else "front_end.sp")
        expected = without_encoders(logical_lines(source, level), names)
        assert logical_lines(LIBRARY / "sampler.sp", sampler) == expected


def test_sampler_check_sees_a_changed_load(tmp_path):
    changed = tmp_path / "front_end.sp"
    changed.write_text((LIBRARY / "front_end.sp").read_text().replace(
        "Cw_ctlep ctlep vss {0.2f*80*wire*cscale}", "Cw_ctlep ctlep vss {0.2f*40*wire*cscale}"))
    names = {"slice": "slice_sampler", "front_end": "front_sampler"}
    expected = without_encoders(logical_lines(changed, "front_end"), names)
    assert logical_lines(LIBRARY / "sampler.sp", "front_sampler") != expected


def test_front_end_instance_levels():
    full = lane.front_end_instance().split()
    small = lane.front_end_instance("front_sampler").split()
    assert full[-1] == "front_end" and small[-1] == "front_sampler"
    assert len([token for token in full if token.startswith("code")]) == 12
    assert not any(token.startswith("code") for token in small)
    with pytest.raises(ValueError):
        lane.front_end_instance("slice")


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
