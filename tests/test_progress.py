# ==============================================================================
# test_progress.py    ngspice progress lines and the bench step log
# ==============================================================================

import itertools

import pytest

from model import progress, spice

RC_DECK = """* long rc run
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 1p 300n
.endc
.end
"""


# ------------------------------------------------------------------------------
# ngspice progress segments
# ------------------------------------------------------------------------------

def test_reference_time_known_answer():
    assert spice.reference_time(" Reference value :  3.81525e-08") == 3.81525e-08
    assert spice.reference_time("Reference value : 1.2e-09 ") == 1.2e-09
    assert spice.reference_time("No. of Data Rows : 2002405") is None
    assert spice.reference_time("") is None


def test_garbled_reference_fails():
    for segment in (" Reference value :  3.8e-0x", " Reference value : ", " Reference value :  nan",
                    " Reference value :  -1e-9"):
        with pytest.raises(spice.SpiceError):
            spice.reference_time(segment)


def test_segments_split_across_pieces():
    reader = spice.ProgressReader()
    text = ("\n Reference value :  1.00000e-09\r Reference value :  2.50000e-09\r"
            " Reference value :  4.00000e-09\rNo. of Data Rows : 12\n")
    times = []
    for start in range(0, len(text), 7):
        times += reader.feed(text[start:start + 7])
    times += reader.close()
    assert times == [1e-9, 2.5e-9, 4e-9]


def test_last_segment_without_an_end():
    reader = spice.ProgressReader()
    assert reader.feed(" Reference value :  1e-09\r Reference value :  2e-09") == [1e-9]
    assert reader.close() == [2e-9]


def test_batch_run_reports_simulated_time(tmp_path):
    seen = []
    log = spice.run(RC_DECK, tmp_path, "rc", progress=lambda simulated, cpu: seen.append((simulated, cpu)))
    times = [simulated for simulated, _ in seen]
    assert times and times == sorted(times)
    assert 0 < times[-1] <= 300e-9
    assert all(cpu is None or cpu >= 0 for _, cpu in seen)
    # the log reads as before, a line for every progress segment
    assert "\r" not in log
    assert any(line.strip().startswith("Reference value") for line in log.splitlines())


def test_failing_progress_voids_the_run(tmp_path):
    def refuse(simulated, cpu):
        raise OSError("progress file gone")

    with pytest.raises(spice.SpiceError, match="progress file gone"):
        spice.run(RC_DECK, tmp_path, "rc", progress=refuse)


# ------------------------------------------------------------------------------
# Step log
# ------------------------------------------------------------------------------

def fixed_log(folder, wall=(0, 65, 130, 3725), cpu=12.4):
    clock = itertools.chain(wall, itertools.repeat(wall[-1]))
    return progress.Progress(folder, clock=lambda: next(clock), cpu=lambda: cpu)


def test_step_line_known_answer(tmp_path):
    log = fixed_log(tmp_path)
    log.line("front end done")
    log.line("transient", running_cpu=100.0)
    log.line("done", running_cpu=None)
    lines = (tmp_path / "progress.txt").read_text().splitlines()
    assert lines == ["   1:05 wall      12 CPU-s  front end done",
                     "   2:10 wall     112 CPU-s  transient",
                     "  62:05 wall      12 CPU-s  done"]


def test_transient_lines_every_five_percent(tmp_path):
    log = fixed_log(tmp_path, wall=(0,))
    report = log.transient("transient", 20e-9)
    for simulated in (0.5e-9, 0.99e-9, 1.0e-9, 1.5e-9, 3.3e-9, 3.4e-9, 20e-9):
        report(simulated, 5.0)
    lines = (tmp_path / "progress.txt").read_text().splitlines()
    assert [line.split("CPU-s  ")[1] for line in lines] == [
        "transient   5%  1.00 of 20.00 ns simulated",
        "transient  16%  3.30 of 20.00 ns simulated",
        "transient 100%  20.00 of 20.00 ns simulated"]
    assert all("17 CPU-s" in line for line in lines)


def test_transient_needs_a_stop_time(tmp_path):
    with pytest.raises(ValueError):
        fixed_log(tmp_path).transient("transient", 0.0)


def test_new_log_replaces_the_old(tmp_path):
    (tmp_path / "progress.txt").write_text("an earlier run\n")
    fixed_log(tmp_path).line("start")
    assert (tmp_path / "progress.txt").read_text().splitlines() == ["   1:05 wall      12 CPU-s  start"]
