# ==============================================================================
# test_logic_run.py    lane_logic runs on a characterised table
# ==============================================================================

import dataclasses
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic_link  # noqa: E402
from model import logic_run  # noqa: E402

CHARACTERISED = ROOT / "tests/cases/characterised_tt.json"


def typed_table():
    """The characterised case's table, back in volts."""
    case = json.loads(CHARACTERISED.read_text())
    measured = case["measured"]
    return logic_run.Table(
        thresholds={(entry["slice"], entry["comparator"]): [(code, 1e-3 * value) for code, value in entry["points"]]
                    for entry in measured["thresholds_mv"]},
        taps=[1e-3 * value for value in measured["taps_mv"]],
        ctle_codes=measured["ctle_codes"],
        ctle_outputs=[1e-3 * value for value in measured["ctle_outputs_mv"]],
        pulse=[1e-3 * value for value in case["pulse_mv"]],
        noise=1e-3 * case["noise_mv"])


def small_table(**changes):
    values = {
        "thresholds": {(s, k): [(-31, 0.03 * (k - 4) - 0.1), (0, 0.03 * (k - 4) + 0.002),
                                (31, 0.03 * (k - 4) + 0.1)]
                       for s in range(4) for k in range(1, 8)},
        "taps": [0.03 * (k - 4) for k in range(1, 8)],
        "ctle_codes": [-15, 0, 15],
        "ctle_outputs": [-0.012, 0.0022, 0.015],
        "pulse": [0.0015, 0.0804, 0.0142, -0.0022, 0.00025, 0.0003],
    }
    values.update(changes)
    return values


def written_case(tmp_path, text):
    path = tmp_path / "case.json"
    path.write_text(text)
    return logic_link.load_case(path)

# ------------------------------------------------------------------------------
# Tables and case files
# ------------------------------------------------------------------------------


def test_table_from_mapping_and_object():
    table = logic_run.as_table(small_table())
    assert table.noise is None and table.interpolation_error == logic_run.INTERPOLATION_ERROR_V

    @dataclasses.dataclass
    class Characterised:
        thresholds: dict
        taps: list
        ctle_codes: list
        ctle_outputs: list
        spare: int = 0

    values = small_table()
    del values["pulse"]
    assert logic_run.as_table(Characterised(**values)).taps == values["taps"]
    del values["taps"]
    with pytest.raises(logic_link.CaseError):
        logic_run.as_table(values)


def test_case_in_millivolts_with_signs_kept(tmp_path):
    case = written_case(tmp_path, logic_run.case_text(small_table(), "estimate", 3, None, 2048))
    assert case.seed == 3 and case.stop == "estimate" and case.checked_bits == 2048
    assert case.far_end == "prbs7"
    assert case.pulse_mv == pytest.approx((1.5, 80.4, 14.2, -2.2, 0.25, 0.3))
    assert np.array(case.front.thresholds_mv[(2, 7)]) == pytest.approx(np.array([[-31, -10.0], [0, 92.0], [31, 190.0]]))
    assert case.front.ctle_outputs_mv == pytest.approx((-12.0, 2.2, 15.0))
    assert case.front.interpolation_error_mv == pytest.approx(0.5)
    assert case.noise_mv == pytest.approx(1e3 * logic_run.HOLD_NOISE_V)
    link = logic_link.Link(case)
    assert link.residual_offsets_mv(0)[3, 0] == pytest.approx(2.0)
    assert link.residual_ctle_mv(0b11111) == pytest.approx(15.0)


def test_noise_given_wins_over_table(tmp_path):
    with_noise = small_table(noise=2.5e-3)
    assert written_case(tmp_path, logic_run.case_text(with_noise, "estimate", 1, None, 0)).noise_mv == pytest.approx(2.5)
    assert written_case(tmp_path, logic_run.case_text(with_noise, "estimate", 1, 1e-3, 0)).noise_mv == pytest.approx(1.0)


def test_calibration_needs_no_pulse(tmp_path):
    values = small_table()
    del values["pulse"]
    case = written_case(tmp_path, logic_run.case_text(values, "calibration", 1, None, 0))
    assert case.stop == "calibration" and case.far_end == "idle"
    with pytest.raises(logic_link.CaseError):
        logic_run.case_text(values, "estimate", 1, None, 0)


@pytest.mark.parametrize("change", [
    {"thresholds": {(0, 1): [(0, 0.0), (31, 0.1)]}},
    {"thresholds": {**small_table()["thresholds"], (0, 1): [(0, float("nan")), (31, 0.1)]}},
    {"thresholds": {**small_table()["thresholds"], (0, 1): [(0, 0.0), (32, 0.1)]}},
    {"thresholds": {**small_table()["thresholds"], (0, 1): [(0, 0.0), (0, 0.1)]}},
    {"thresholds": {**small_table()["thresholds"], (4, 1): [(0, 0.0), (31, 0.1)]}},
    {"thresholds": {**small_table()["thresholds"], (0, 1): "garbled"}},
    {"thresholds": [1, 2, 3]},
    {"taps": [0.0] * 7},
    {"taps": ["a"] * 7},
    {"ctle_codes": [-15, 0]},
    {"ctle_codes": [-15, float("nan"), 15]},
    {"interpolation_error": None},
    {"interpolation_error": float("nan")},
    {"ctle_outputs": [0.0, float("inf"), 0.01]},
    {"pulse": [0.08, 0.0015, 0.014]},
])
def test_garbled_table_raises_before_a_run(tmp_path, change):
    with pytest.raises(logic_link.CaseError):
        logic_run.run_case(logic_run.case_text(small_table(**change), "estimate", 1, None, 0), tmp_path, "garbled")
    assert not (tmp_path / "sim_build").exists()

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------


class QuietRunner:
    """Stands in for the cocotb runner and writes a given result, or none."""

    def __init__(self, result):
        self.result = result

    def test(self, extra_env, **ignored):
        if self.result is not None:
            Path(extra_env["LOGIC_RESULT"]).write_text(json.dumps(self.result))
        raise SystemExit(1)


def failed_result():
    return {"case": "characterised_estimate", "failure": "comparator_range", "failure_code": 1, "state": 7,
            "comparator_trims": [[0] * 7] * 4, "ctle_trim": 0, "taps": [0, 0, 0, 0], "lag_register": 0,
            "main_cursor_delay": None, "cycles": 175, "checked_bits": 0, "decoded_errors": None,
            "checks": {"outcome": {"pass": False, "detail": "failure code 1"}}}


def test_failed_training_returns_its_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_run, "_runner", lambda folder: QuietRunner(failed_result()))
    found = logic_run.train(small_table(), tmp_path)
    assert not found.ok and found.failure == "comparator_range" and found.failure_code == 1
    assert found.taps is None and found.failed_checks == ("outcome",)

    unfinished = dict(failed_result(), failure="none", failure_code=0, cycles=None)
    monkeypatch.setattr(logic_run, "_runner", lambda folder: QuietRunner(unfinished))
    assert logic_run.calibrate(small_table(), tmp_path).failure == logic_run.UNFINISHED


def test_crash_or_garbled_result_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_run, "_runner", lambda folder: QuietRunner(None))
    with pytest.raises(logic_run.LogicRunError):
        logic_run.train(small_table(), tmp_path)
    garbled = dict(failed_result(), comparator_trims=[[0] * 6] * 4)
    monkeypatch.setattr(logic_run, "_runner", lambda folder: QuietRunner(garbled))
    with pytest.raises(logic_run.LogicRunError):
        logic_run.train(small_table(), tmp_path)

# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------


def test_train_and_calibrate_on_typed_table(tmp_path):
    table = typed_table()
    found = logic_run.train(table, tmp_path)
    assert found.ok and found.failed_checks == ()
    assert found.main_cursor_delay == logic_link.PRE_CURSORS
    assert found.decoded_errors == 0 and found.checked_bits >= 1024
    assert np.max(np.abs(np.array(found.taps) - [94, 15, -2, 0])) <= 2

    # every trimmed threshold within one trim step of its tap, plus the table's error
    front = logic_link.MeasuredFront(logic_link.load_case(CHARACTERISED).front)
    residual = front.thresholds_mv(found.comparator_trims) - front.nominal_thresholds_mv()
    assert np.all(np.abs(residual) <= front.residual_limits_mv(found.comparator_trims))
    assert np.abs(front.offsets_mv).max() == pytest.approx(30.0)
    assert found.comparator_trims[3, 3] > 0 and found.ctle_trim < 0

    calibrated = logic_run.calibrate(table, tmp_path)
    assert calibrated.ok and calibrated.taps is None
    assert np.array_equal(calibrated.comparator_trims, found.comparator_trims)
    assert calibrated.ctle_trim == found.ctle_trim
    assert calibrated.cycles < found.cycles / 4
