# ==============================================================================
# test_margins.py    margin scan runner and its generated table
# ==============================================================================

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("margins_document", ROOT / "doc" / "margins.py")
margins = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(margins)
scan = margins.scan

HEADER = "row,where,value,unit,netlist\n"


def row(name="first_rank_setup", minimum=None, maximum=None, corners=scan.CORNERS, bench="slice_timing"):
    return margins.Row(name=name, bench=bench, figure=f"{bench}.{name}", minimum=minimum, maximum=maximum,
                       unit="ps", corners=tuple(corners), own=True)


def made_run(runs, bench, corner, wire, values_text, exit_code=0, log=""):
    folder = scan.run_folder(bench, corner, wire, runs)
    (folder / "spec").mkdir(parents=True)
    if values_text is not None:
        (folder / "spec" / "values.csv").write_text(values_text)
    scan.status_path(bench, corner, wire, runs).write_text(
        json.dumps({"bench": bench, "corner": corner, "wire": wire, "exit": exit_code,
                    "commit": "0123456789ab", "cpu_s": 42.0, "scan": "python3 benches/margins.py"}))
    (folder.parent / f"{scan.run_name(corner, wire)}.log").write_text(log)


# ------------------------------------------------------------------------------
# Margin of one figure
# ------------------------------------------------------------------------------

def test_margin_of_a_min_row_both_senses():
    setup = row(minimum=20)
    assert setup.margin(40.275) == pytest.approx(20.275, abs=1e-9)
    assert setup.margin(-9.23) == pytest.approx(-29.23, abs=1e-9)


def test_margin_of_a_max_row_both_senses():
    resolve = row("comparator_resolve", maximum=80, bench="comparator")
    assert resolve.margin(45.351) == pytest.approx(34.649, abs=1e-9)
    assert resolve.margin(90.0) == pytest.approx(-10.0, abs=1e-9)


def test_row_with_both_limits_takes_the_nearer_side_in_both_orders():
    band = row(minimum=10, maximum=50)
    assert band.margin(15.0) == pytest.approx(5.0)
    assert band.margin(47.0) == pytest.approx(3.0)
    assert band.margin(60.0) == pytest.approx(-10.0)
    assert band.margin(4.0) == pytest.approx(-6.0)


def test_figure_that_is_not_finite_fails():
    with pytest.raises(margins.MarginError):
        row(minimum=20).margin(float("nan"))


# ------------------------------------------------------------------------------
# Values files
# ------------------------------------------------------------------------------

def test_values_known_answer(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "first_rank_setup,ss_hot wire=2.0,-9.2301,ps,schematic\n"
                    "first_rank_hold,ss_hot wire=2.0,100.756,ps,schematic\n")
    assert margins.read_values(path) == {"first_rank_setup": -9.2301, "first_rank_hold": 100.756}


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\nfirst_rank_setup,tt,1\n",
    HEADER + "first_rank_setup,tt,fast,ps,schematic\n",
    HEADER + "first_rank_setup,tt,nan,ps,schematic\n",
    HEADER + "first_rank_setup,tt,12\n",
    HEADER + "first_rank_setup,tt,1,ps,schematic\nfirst_rank_setup,tt,2,ps,schematic\n",
])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(margins.MarginError):
        margins.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(margins.MarginError, match="missing"):
        margins.read_values(tmp_path / "values.csv")


def test_finished_run_without_its_values_file_fails(tmp_path):
    made_run(tmp_path, "slice_timing", "tt", 2.0, None)
    with pytest.raises(margins.MarginError, match="missing"):
        margins.read_run("slice_timing", "tt", 2.0, tmp_path)


def test_refused_run_without_a_values_file_is_a_failed_bench(tmp_path):
    made_run(tmp_path, "slice_timing", "tt", 2.0, None, exit_code=2)
    assert margins.read_run("slice_timing", "tt", 2.0, tmp_path).state == "bench failed"


def test_runs_not_made_failed_and_measured(tmp_path):
    log = "row first_rank_setup, not measured: 1 of 1 runs gave no value: exited with 3\n"
    made_run(tmp_path, "slice_timing", "tt", 1.0, HEADER + "first_rank_setup,tt wire=1.0,40,ps,schematic\n")
    made_run(tmp_path, "slice_timing", "tt", 2.0, HEADER, exit_code=1, log=log)
    assert margins.read_run("slice_timing", "tt", 1.0, tmp_path).values == {"first_rank_setup": 40.0}
    failed = margins.read_run("slice_timing", "tt", 2.0, tmp_path)
    assert failed.state == "bench failed" and "exited with 3" in failed.reasons["first_rank_setup"]
    assert margins.read_run("slice_timing", "ff_cold", 1.0, tmp_path).state == "not run"


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def scanned(tmp_path):
    made_run(tmp_path, "slice_timing", "ss_hot", 1.0,
             HEADER + "first_rank_setup,ss_hot wire=1.0,40.275,ps,schematic\n"
                      "first_rank_hold,ss_hot wire=1.0,95.9,ps,schematic\n")
    made_run(tmp_path, "slice_timing", "ss_hot", 2.0,
             HEADER + "first_rank_setup,ss_hot wire=2.0,-9.2301,ps,schematic\n", exit_code=1)
    made_run(tmp_path, "comparator", "tt", 1.0, HEADER + "comparator_resolve,tt wire=1.0,38.4,ps,schematic\n")
    made_run(tmp_path, "comparator", "tt", 2.0, HEADER, exit_code=1, log="signoff refused\n")
    return margins.collect(tmp_path, ("slice_timing", "comparator"))


def test_entries_margins_change_and_gaps(tmp_path):
    runs = scanned(tmp_path)
    rows = [row(minimum=20), row("first_rank_hold", minimum=20),
            row("comparator_resolve", maximum=80, corners=["tt"], bench="comparator")]
    table = {(entry["row"], entry["corner"]): entry for entry in margins.entries(rows, runs)}
    setup = table[("first_rank_setup", "ss_hot")]
    assert setup["margin_1"] == pytest.approx(20.275) and setup["result_1"] == "met"
    assert setup["margin_2"] == pytest.approx(-29.2301) and setup["result_2"] == "missed"
    assert setup["change"] == pytest.approx(-49.5051)
    hold = table[("first_rank_hold", "ss_hot")]
    assert hold["margin_2"] is None and hold["result_2"] == "not measured" and hold["change"] is None
    assert table[("first_rank_setup", "tt")]["result_1"] == "not run"
    resolve = table[("comparator_resolve", "tt")]
    assert resolve["margin_1"] == pytest.approx(41.6) and resolve["result_2"] == "bench failed"
    assert ("comparator_resolve", "ss_hot") not in table


def test_document_and_csv_say_what_made_them_and_hide_no_gap(tmp_path):
    runs = scanned(tmp_path)
    rows = [row(minimum=20), row("comparator_resolve", maximum=80, corners=["tt"], bench="comparator")]
    table = margins.entries(rows, runs)
    document, numbers = tmp_path / "margins.rst", tmp_path / "margin_scan.csv"
    margins.write_document(table, runs, document)
    margins.write_csv(table, runs, numbers)
    text = document.read_text()
    assert "Generated by doc/margins.py" in text and "0123456789ab" in text and "make margins" in text
    assert "by python3 benches/margins.py" in text
    assert "-29.23 (missed)" in text and "bench failed: signoff refused" in text and "not run" in text
    assert "first_rank_setup at ss_hot" in text
    lines = numbers.read_text().splitlines()
    assert lines[0].startswith("# generated by doc/margins.py") and "0123456789ab" in lines[0]
    setup = next(line for line in lines if line.startswith("first_rank_setup,ss_hot"))
    assert setup.endswith(",missed,-49.5051")
    resolve = next(line for line in lines if line.startswith("comparator_resolve,tt"))
    assert resolve.endswith(",,,bench failed,")


def test_rows_of_the_configuration():
    rows = {entry.name: entry for entry in margins.load_rows()}
    assert rows["first_rank_setup"].own and rows["first_rank_setup"].minimum == 20
    assert rows["comparator_resolve"].maximum == 80 and not rows["comparator_resolve"].own
    assert rows["energy"].corners == ("tt",)
    assert "energy_stretch" not in rows and "decoder_match" not in rows


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def test_every_run_has_its_own_folder():
    runs = scan.plan(list(scan.BENCHES))
    folders = {scan.run_folder(*run) for run in runs}
    assert len(runs) == len(folders) == len(scan.BENCHES) * len(scan.CORNERS) * len(scan.WIRES)
    words = scan.command("slice_timing", "ss_hot", 2.0)
    assert words[words.index("--at") + 1] == "wire=2"
    assert words[words.index("--out") + 1] == "build/margins/runs/slice_timing/ss_hot-wire2"
    words = scan.command("channel", "ss_hot", 2.0)
    assert "--at" not in words
    assert words[words.index("--out") + 1] == "build/margins/runs/channel/ss_hot-wire2"


def test_estimate_keeps_to_the_process_budget():
    runs = [("offset", "tt", 1.0)] * 4 + [("channel", "tt", 1.0)] * 2
    cpu, wall = scan.estimate(runs, 8)
    assert cpu == pytest.approx(4 * 40.0 + 2 * 0.1)
    assert wall == pytest.approx(20.1)
    assert scan.estimate(runs, 4)[1] == pytest.approx(40.1)
    assert scan.estimate(runs[::-1], 4)[1] == pytest.approx(40.1)
    with pytest.raises(SystemExit):
        scan.plan(["nokit"])
