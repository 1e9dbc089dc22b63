# ==============================================================================
# test_training_trace.py    trim and tap trace of the logic bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic_tb  # noqa: E402
from model import training_trace  # noqa: E402

ZERO = np.zeros((4, 7), dtype=int)


def codes(first):
    values = ZERO.copy()
    values[0, 0] = first
    return values


def write_trace(path, every=4):
    recorder = training_trace.Recorder(every=every)
    recorder.sample(1, 0, 0, ZERO, [0, 0, 0, 0])
    recorder.sample(2, 1, 0, ZERO, [0, 0, 0, 0])          # state moves
    recorder.sample(3, 1, 0, codes(31), [0, 0, 0, 0])     # trim moves
    recorder.sample(4, 1, 0, codes(31), [256, -512, 0, 0])  # every fourth cycle
    recorder.sample(5, 1, 0, codes(31), [0, 0, 0, 0])     # dropped, neither
    recorder.sample(6, 4, -3, codes(-7), [512, 128, -64, 1])  # the last, kept as the end
    recorder.write(path)
    return recorder


# ------------------------------------------------------------------------------
# Recording and reading
# ------------------------------------------------------------------------------

def test_rows_kept_known_answer(tmp_path):
    write_trace(tmp_path / "trace.csv")
    trace = training_trace.read(tmp_path / "trace.csv")
    assert trace.cycles.tolist() == [1, 2, 3, 4, 6]
    assert trace.states.tolist() == [0, 1, 1, 1, 4]
    assert trace.ctle.tolist() == [0, 0, 0, 0, -3]
    assert trace.comparators.shape == (5, 4, 7)
    assert trace.comparators[:, 0, 0].tolist() == [0, 0, 31, 31, -7]
    assert np.count_nonzero(trace.comparators[:, 1:, :]) == 0
    # estimator LSBs carry 12 fraction bits, taps_q 4
    assert trace.taps[3].tolist() == [1.0, -2.0, 0.0, 0.0]
    assert trace.taps[4].tolist() == pytest.approx([2.0, 0.5, -0.25, 1 / 256], abs=1e-4)


def test_last_cycle_written_once(tmp_path):
    recorder = training_trace.Recorder(every=4)
    recorder.sample(4, 1, 0, ZERO, [0, 0, 0, 0])
    recorder.write(tmp_path / "trace.csv")
    assert training_trace.read(tmp_path / "trace.csv").cycles.tolist() == [4]


def test_slice_and_comparator_order(tmp_path):
    values = np.arange(28).reshape(4, 7) - 14
    recorder = training_trace.Recorder()
    recorder.sample(1, 1, 5, values, [0, 0, 0, 0])
    recorder.write(tmp_path / "trace.csv")
    trace = training_trace.read(tmp_path / "trace.csv")
    assert trace.comparators[0].tolist() == values.tolist()
    header = (tmp_path / "trace.csv").read_text().splitlines()[0].split(",")
    assert header[3:5] == ["s0_c1", "s0_c2"] and header[10] == "s1_c1"


def test_empty_or_short_samples_fail(tmp_path):
    with pytest.raises(training_trace.TraceError):
        training_trace.Recorder().write(tmp_path / "trace.csv")
    with pytest.raises(training_trace.TraceError):
        training_trace.Recorder().sample(1, 0, 0, ZERO[:3], [0, 0, 0, 0])
    with pytest.raises(training_trace.TraceError):
        training_trace.Recorder().sample(1, 0, 0, ZERO, [0, 0, 0])


def garble(path, line, field, text):
    rows = [row.split(",") for row in path.read_text().splitlines()]
    rows[line][field] = text
    path.write_text("\n".join(",".join(row) for row in rows) + "\n")


@pytest.mark.parametrize("line, field, text", [
    (0, 0, "cycles"),       # header
    (2, 5, "x"),            # unknown trim code
    (2, 5, "32"),           # outside the code range
    (2, 2, "16"),           # CTLE code outside its range
    (2, 1, "8"),            # no such state
    (2, -1, "nan"),         # tap
    (2, -1, "200"),         # tap beyond 8 bits
    (3, 0, "2"),            # cycles do not rise
])
def test_garbled_trace_fails(tmp_path, line, field, text):
    path = tmp_path / "trace.csv"
    write_trace(path)
    garble(path, line, field, text)
    with pytest.raises(training_trace.TraceError):
        training_trace.read(path)


def test_missing_or_cut_trace_fails(tmp_path):
    with pytest.raises(training_trace.TraceError):
        training_trace.read(tmp_path / "none.csv")
    path = tmp_path / "trace.csv"
    write_trace(path)
    text = path.read_text()
    path.write_text(text[:text.rindex(",")] + "\n")
    with pytest.raises(training_trace.TraceError):
        training_trace.read(path)
    path.write_text(text.splitlines()[0] + "\n")
    with pytest.raises(training_trace.TraceError):
        training_trace.read(path)


# ------------------------------------------------------------------------------
# Signed reads of the estimator's taps
# ------------------------------------------------------------------------------

def test_signed_read_known_answer():
    assert logic_tb.resolved_signed("0111", "tap") == 7
    assert logic_tb.resolved_signed("1111", "tap") == -1
    assert logic_tb.resolved_signed("1000000000000000", "tap") == -32768
    assert logic_tb.resolved_signed("0000000100000000", "tap") == 256


def test_unknown_tap_fails():
    with pytest.raises(ValueError):
        logic_tb.resolved_signed("01x1", "tap")
    with pytest.raises(ValueError):
        logic_tb.resolved_signed("", "tap")
