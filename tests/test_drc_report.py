# ==============================================================================
# test_drc_report.py    marker counts of a KLayout DRC report database
# ==============================================================================

from pathlib import Path

import pytest

from model import drc_report
from model.drc_report import DrcReportError, Rule

CASES = Path(__file__).resolve().parent / "cases"


def test_known_answer():
    report = drc_report.read(CASES / "drc_known.lyrdb")
    assert report.top_cell == "viterbi_unit"
    assert [(rule.name, rule.markers) for rule in report.rules] == [("GATE.S.1", 3), ("M1.S.6", 1), ("M2.W.1", 0)]
    assert report.markers == 4
    # one GATE.S.1 marker is written inside a flip-flop, as deep mode writes them
    assert [rule.in_cells for rule in report.rules] == [1, 0, 0]
    assert report.rules[1].description == "M1.S.6 : Min. corner-to-corner spacing between two M1 : 20nm"


def test_summary_lists_the_rules_with_markers(tmp_path, capsys):
    out = tmp_path / "summary.txt"
    assert drc_report.main([str(CASES / "drc_known.lyrdb"), "--summary", str(out)]) == 0
    text = out.read_text()
    assert capsys.readouterr().out == text
    rows = [line.split() for line in text.splitlines() if not line.startswith("#")]
    assert rows == [["GATE.S.1", "3", "1"], ["M1.S.6", "1", "0"]]
    assert text.splitlines()[-1] == "# 4 markers (1 inside cells) in 2 of 3 rules, 1 rules without markers"


@pytest.mark.parametrize("case, message", [
    ("drc_garbled.lyrdb", "not readable XML"),
    ("drc_missing.lyrdb", "no report database"),
    ("drc_undeclared.lyrdb", "names the category 'M9.S.8', which the database does not declare"),
])
def test_unreadable_reports_fail(case, message):
    assert not (CASES / "drc_missing.lyrdb").exists()
    with pytest.raises(DrcReportError, match=message):
        drc_report.read(CASES / case)


def test_failing_report_gives_no_summary(tmp_path, capsys):
    out = tmp_path / "summary.txt"
    assert drc_report.main([str(CASES / "drc_undeclared.lyrdb"), "--summary", str(out)]) == 1
    assert "does not declare" in capsys.readouterr().err
    assert not out.exists()


def test_other_xml_is_not_a_report(tmp_path):
    (tmp_path / "other.lyrdb").write_text("<?xml version='1.0'?><layout/>")
    with pytest.raises(DrcReportError, match="not a KLayout report database"):
        drc_report.read(tmp_path / "other.lyrdb")


@pytest.mark.parametrize("text, path", [
    ("'GATE.S.1'", ("GATE.S.1",)),
    ("GATE", ("GATE",)),
    ("'outer'.'in.ner'", ("outer", "in.ner")),
    ("outer.'it\\'s'", ("outer", "it's")),
    ("'  '", ("  ",)),
])
def test_category_paths(text, path):
    assert drc_report.category_path(text) == path


def test_unclosed_quote_fails():
    with pytest.raises(DrcReportError, match="unclosed quote"):
        drc_report.category_path("'GATE.S.1")


@pytest.mark.parametrize("name, description, label", [
    ("GATE.S.1", "GATE.S.1 : Exact horizontal GATE pitch : 54nm", "GATE.S.1"),
    ("  ", "M1.S.2 : Min. spacing between two M1' edges", "M1.S.2"),
    ("LIG.LISD.S.7LIG.LISD.S.7 : Min. corner-to-corner spacing", "", "LIG.LISD.S.7"),
])
def test_labels(name, description, label):
    assert Rule(name, description, 0).label == label
