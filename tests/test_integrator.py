# Integrator bench measurements
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import integrator  # noqa: E402
from model.deck import BenchError  # noqa: E402

PERIOD = 0.5e-9


def triangle(time_axis, middle, swing, period=PERIOD):
    phase = (time_axis / period) % 1.0
    return middle + swing * (np.abs(2 * phase - 1) - 0.5)


# period means
def test_period_means_of_a_triangle_and_an_offset():
    t = np.linspace(0, 4 * PERIOD, 4001)
    v = triangle(t, 0.35, 0.2)
    means = integrator.period_means(t, v, np.arange(5) * PERIOD)
    assert means == pytest.approx([0.35] * 4, abs=1e-4)


def test_period_means_need_points():
    t = np.linspace(0, PERIOD, 3)
    with pytest.raises(BenchError):
        integrator.period_means(t, t, np.array([0.0, 0.1 * PERIOD, 0.2 * PERIOD]))


# step response
def test_step_response_known_answer():
    errors = np.array([5e-3, 2e-3, -0.8e-3, -1.5e-3, -0.5e-3, 0.2e-3])
    overshoot, settle = integrator.step_response(errors, 10e-3)
    assert overshoot == pytest.approx(15.0)
    assert settle == 4


def test_step_response_sign_of_a_falling_step():
    errors = np.array([-5e-3, -1e-3, 1.5e-3, 0.2e-3])
    overshoot, settle = integrator.step_response(errors, -10e-3)
    assert overshoot == pytest.approx(15.0)
    assert settle == 3
    # the same record against a rising step has no overshoot
    assert integrator.step_response(errors, 10e-3)[0] == pytest.approx(50.0)


def test_step_response_rejects_garbage():
    with pytest.raises(BenchError):
        integrator.step_response([], 1e-3)
    with pytest.raises(BenchError):
        integrator.step_response([np.nan, 0.0], 1e-3)
    with pytest.raises(BenchError):
        integrator.step_response([1e-3], 0.0)


def test_jump_on_a_ramp():
    t = np.arange(0, 200e-12, 1e-12)
    v = 0.3 - 0.7e9 * t + np.where(t >= 110e-12, 0.01, 0.0) + np.where(
        (t > 100e-12) & (t < 110e-12), 0.001 * (t - 100e-12) / 1e-12, 0.0)
    assert integrator.jump(t, v, 100e-12, 10e-12) == pytest.approx(0.01, abs=1e-4)


# ramp linearity
def test_linearity_of_a_straight_and_a_bent_ramp():
    assert integrator.linearity({-1: (1.0, 1.0), 1: (2.0, 2.0)}) == pytest.approx(0.0)
    assert integrator.linearity({-1: (1.0, 1.1), 1: (2.0, 1.9)}) == pytest.approx(10.0)
    assert integrator.linearity({-1: (1.0, 0.95), 1: (2.0, 2.4)}) == pytest.approx(20.0)


def test_ramp_slopes_of_a_triangle():
    t = np.linspace(0, 2 * PERIOD, 20001)
    v = triangle(t, 0.35, 0.2)
    slopes = integrator.ramp_slopes(t, v, 0, 2 * PERIOD, 0.25, 0.45)
    expected = 0.2 / (PERIOD / 2)
    for lower, upper in slopes.values():
        assert lower == pytest.approx(expected, rel=1e-3)
        assert upper == pytest.approx(expected, rel=1e-3)


# band plan
def test_band_range_known_answer():
    low, high = integrator.band_range(2e9, 0.2, 0.35, 0.27, 0.475)
    assert low == pytest.approx(1.6e9)
    assert high == pytest.approx(2.5e9)


def test_band_range_rejects_a_window_without_the_mid_level():
    with pytest.raises(BenchError):
        integrator.band_range(2e9, 0.2, 0.5, 0.27, 0.475)
    with pytest.raises(BenchError):
        integrator.band_range(2e9, -0.1, 0.35, 0.27, 0.475)


def test_coverage_stops_at_a_gap():
    ranges = [(0.8e9, 1.3e9), (1.4e9, 2.1e9), (2.0e9, 3.0e9)]
    assert integrator.coverage(ranges) == (1.4e9, 3.0e9)
    assert integrator.coverage(list(reversed(ranges))) == (1.4e9, 3.0e9)
    with pytest.raises(BenchError):
        integrator.coverage([(0.8e9, 1.3e9), (2.5e9, 3e9)])


def test_smallest_overlap_in_both_orders():
    first = [(1.0, 2.0), (1.5, 3.0), (2.9, 4.0)]
    assert integrator.smallest_overlap(first) == pytest.approx((3.0 - 2.9) / 1.5 * 100)
    second = [(1.0, 2.0), (1.9, 3.0), (2.0, 4.0)]
    assert integrator.smallest_overlap(second) == pytest.approx(10.0)
    with pytest.raises(BenchError):
        integrator.smallest_overlap([(1.0, 2.0)])


def test_slowest_slope_takes_the_band_the_search_picks():
    ranges = [(1.0e9, 1.9e9), (1.7e9, 2.6e9)]
    assert integrator.slowest_slope(ranges, [0.4e9, 0.8e9]) == pytest.approx(0.4e9)
    assert integrator.slowest_slope(ranges, [0.9e9, 0.8e9]) == pytest.approx(0.8e9)
    with pytest.raises(BenchError):
        integrator.slowest_slope([(1.0e9, 1.7e9), (1.8e9, 2.6e9)], [0.4e9, 0.8e9])
