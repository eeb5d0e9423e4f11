# ==============================================================================
# test_agree.py  triangular means and the agreement figure
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import agree  # noqa: E402


def test_triangular_mean_of_a_constant_and_of_a_ramp():
    assert agree.triangular_mean(np.full(128, 0.25)) == pytest.approx(0.25)
    ramp = np.linspace(-1, 1, 128)
    assert agree.triangular_mean(ramp) == pytest.approx(0.0, abs=1e-12)


def test_triangular_mean_weights_the_middle():
    codes = np.zeros(128)
    codes[0] = 1.0
    edge = agree.triangular_mean(codes)
    codes = np.zeros(128)
    codes[63] = 1.0
    middle = agree.triangular_mean(codes)
    assert middle == pytest.approx(64 * edge)
    assert middle == pytest.approx(64 / (64 * 65))


def test_triangular_mean_removes_a_settling_residue():
    cycle = np.arange(128)
    codes = 0.25 + 0.5 * np.exp(-cycle / 3.0)
    assert abs(agree.triangular_mean(codes) - 0.25) < 0.2 * abs(np.mean(codes) - 0.25)


def test_triangular_mean_fails_on_a_garbled_record():
    with pytest.raises(ValueError):
        agree.triangular_mean([0.1, float("nan"), 0.2, 0.3])
    with pytest.raises(ValueError):
        agree.triangular_mean([0.1])


def test_error_is_the_worst_input_in_either_order():
    assert agree.error_pct([-0.5, 0.5], [-0.498, 0.505]) == pytest.approx(0.5)
    assert agree.error_pct([0.5, -0.5], [0.505, -0.498]) == pytest.approx(0.5)


def test_error_fails_when_the_means_do_not_pair():
    with pytest.raises(ValueError):
        agree.error_pct([0.5], [0.5, -0.5])
    with pytest.raises(ValueError):
        agree.error_pct([], [])


def test_windows_hold_128_codes_each_after_settling():
    first, step, second = agree.windows()
    assert first >= 20
    assert step == first + agree.CODES
    assert second > step
    times = agree.sample_times(first)
    assert len(times) == 128
    assert times[1] - times[0] == pytest.approx(25e-9, rel=1e-6, abs=0)
