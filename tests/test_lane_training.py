# ==============================================================================
# test_lane_training.py    corner conditions, trims and lag of the trained lane
# ==============================================================================

import types

import numpy as np
import pytest

from model import characterise, lane_training, spice


def header(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    return {"header": str(path)}


# corner conditions

def test_conditions_read_from_the_header(tmp_path):
    setting = header(tmp_path, "* ss_hot\n.temp 105\n.param vdd=0.665\n.param rscale=1.15\n"
                               ".param cscale=1.15\n")
    assert lane_training.corner_conditions(setting) == (105.0, 1.15)


def test_conditions_missing_or_repeated_fail(tmp_path):
    for text in ("* tt\n.param cscale=1\n", "* tt\n.temp 25\n",
                 "* tt\n.temp 25\n.temp 0\n.param cscale=1\n"):
        with pytest.raises(spice.SpiceError):
            lane_training.corner_conditions(header(tmp_path, text))


def test_hold_noise_grows_hot_and_falls_with_capacitance(tmp_path):
    typical = lane_training.hold_noise(header(tmp_path, ".temp 27\n.param cscale=1\n"))
    # 1.5 mV and 2 kT/C of 12 fF at 300.15 K
    assert typical == pytest.approx(1.7148e-3, rel=2e-4)
    hot = lane_training.hold_noise(header(tmp_path, ".temp 105\n.param cscale=1\n"))
    large = lane_training.hold_noise(header(tmp_path, ".temp 27\n.param cscale=4\n"))
    assert large < typical < hot


# what the logic found, in the estimate's terms

def trained(codes, ctle=0, delay=1):
    thresholds = {(index, comparator): [(-10, 0.03 * (comparator - 4) - 0.03),
                                        (0, 0.03 * (comparator - 4) + 0.005 * (index + 1)),
                                        (10, 0.03 * (comparator - 4) + 0.045)]
                  for index in range(4) for comparator in range(1, 8)}
    operating = types.SimpleNamespace(codes=[-2, -1, 0, 1, 2],
                                      outputs=np.array([-0.003, -0.002, 0.0015, 0.002, 0.004]))
    found = types.SimpleNamespace(comparator_trims=np.asarray(codes), ctle_trim=ctle,
                                  main_cursor_delay=delay)
    result = lane_training.Trained.__new__(lane_training.Trained)
    result.__dict__.update(comparators=types.SimpleNamespace(thresholds=thresholds),
                           operating=operating, found=found)
    return result


def test_trimmed_thresholds_follow_each_code():
    codes = np.zeros((4, 7), dtype=int)
    codes[0, 0] = 5
    codes[3, 6] = -4
    values = trained(codes).trimmed_thresholds()
    # code 5 lies halfway from 0 to 10: -0.09 + 0.005 and -0.09 + 0.045
    assert values[0, 0] == pytest.approx(-0.09 + 0.025)
    # code -4 lies 0.4 of the way from 0 to -10 in slice 3
    assert values[3, 6] == pytest.approx(0.09 + 0.02 + 0.4 * (-0.03 - 0.02))
    assert values[1, 3] == pytest.approx(0.010)


def test_ctle_residual_at_the_code_found():
    assert trained(np.zeros((4, 7), int), ctle=-1).ctle_residual() == pytest.approx(-0.002)
    assert trained(np.zeros((4, 7), int), ctle=2).ctle_residual() == pytest.approx(0.004)
    with pytest.raises(ValueError):
        trained(np.zeros((4, 7), int), ctle=7).ctle_residual()


def test_lag_counts_from_the_main_cursor():
    assert trained(np.zeros((4, 7), int), delay=1).lag == 0
    assert trained(np.zeros((4, 7), int), delay=0).lag == -1
    assert trained(np.zeros((4, 7), int), delay=2).lag == 1


def test_trims_keep_slice_and_comparator_order():
    codes = np.arange(28).reshape(4, 7) - 14
    trims = trained(codes, ctle=3).trims
    assert trims.comparators[0][0] == -14 and trims.comparators[3][6] == 13
    assert trims.ctle == 3
