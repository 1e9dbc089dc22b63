# ==============================================================================
# test_mismatch.py    seeded threshold offsets
# ==============================================================================

import numpy as np
import pytest

from model import mismatch


def test_named_seed_is_reproducible():
    first = mismatch.draw(mismatch.NAMED_SEED)
    second = mismatch.draw(mismatch.NAMED_SEED)
    assert np.array_equal(first.signal, second.signal)
    assert np.array_equal(first.reference, second.reference)
    assert first.ctle == second.ctle


def test_seeds_differ():
    seeds = (mismatch.NAMED_SEED,) + mismatch.OFFSET_SEEDS
    assert len(set(seeds)) == 5
    draws = [mismatch.draw(seed) for seed in seeds]
    for index, one in enumerate(draws):
        for other in draws[index + 1:]:
            assert not np.array_equal(one.signal, other.signal)


def test_sizes():
    lane = mismatch.draw(mismatch.NAMED_SEED)
    assert lane.signal.shape == (4, 7)
    assert lane.reference.shape == (4, 7)
    assert not np.array_equal(lane.signal, lane.reference)


def test_sigma_per_fin():
    assert mismatch.sigma(16) == pytest.approx(10e-3)
    assert mismatch.sigma(675) == pytest.approx(1.54e-3, rel=0.01)
    with pytest.raises(ValueError):
        mismatch.sigma(0)


def test_sigma_of_a_large_draw():
    # 2,000 lanes give 112,000 comparator pairs and 2,000 CTLE pairs
    signal, ctle = [], []
    for seed in range(2000):
        lane = mismatch.draw(seed)
        signal.append(lane.signal.ravel())
        signal.append(lane.reference.ravel())
        ctle.append(lane.ctle)
    signal = np.concatenate(signal)
    ctle = np.array(ctle)
    # four standard errors of a sample sigma, sigma / sqrt(2 n)
    assert np.std(signal) == pytest.approx(10e-3, rel=4 / np.sqrt(2 * signal.size))
    assert np.std(ctle) == pytest.approx(1.54e-3, rel=4 / np.sqrt(2 * ctle.size) + 0.01)
    assert abs(np.mean(signal)) < 4 * 10e-3 / np.sqrt(signal.size)


def test_bad_seed_fails():
    for seed in (-1, 1.5, "7001", None, True):
        with pytest.raises(ValueError):
            mismatch.draw(seed)


def test_instance_parameters():
    lane = mismatch.draw(mismatch.NAMED_SEED)
    one = mismatch.slice_parameters(lane, 2)
    assert len(one) == 14
    assert one["dvt_sig_3"] == lane.signal[2, 2]
    assert one["dvt_ref_7"] == lane.reference[2, 6]
    every = mismatch.front_end_parameters(lane)
    assert len(every) == 4 * 14 + 1
    assert every["s3_dvt_sig_1"] == lane.signal[3, 0]
    assert every["ctle_dvt"] == lane.ctle
    with pytest.raises(ValueError):
        mismatch.slice_parameters(lane, 4)


def test_parameter_text():
    text = mismatch.parameter_text({"dvt_sig_1": 0.0125, "dvt_ref_1": -0.003})
    assert text == "dvt_sig_1=1.250000e-02 dvt_ref_1=-3.000000e-03"


def test_zero_lane():
    lane = mismatch.zero()
    assert not np.any(lane.signal) and not np.any(lane.reference) and lane.ctle == 0
