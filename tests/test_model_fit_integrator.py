"""Integrator fit measurement tests"""
import math
import types

import numpy as np
import pytest

from model import fit_integrator as fit
from model.deck import BenchError, band_gain

PS = 1e-12
PERIOD = 500 * PS
VDD = 0.7


def square(t, duty=0.5, delay=0.0, edge=10 * PS):
    """Clock of the bench period rising at delay + k periods, linear edges"""
    phase = ((t - delay) % PERIOD) / edge
    high = duty * PERIOD / edge
    return VDD * np.clip(np.minimum(phase, high + 1 - phase), 0, 1)


def triangle(t, swing=0.2, centre=0.35, delay=0.0, drift=0.0):
    """Triangle peaking at delay + k periods and bottoming half a period later"""
    phase = ((t - delay) / PERIOD) % 1.0
    wave = centre + swing / 2 - swing * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)
    return wave + drift * t


def grid(periods=8):
    return np.arange(0, periods * PERIOD, 0.25 * PS)


# clocks

def test_clock_lag_known_answer():
    t = grid()
    lag = fit.clock_lag(t, square(t, delay=30 * PS), square(t, delay=170 * PS), VDD)
    assert lag == pytest.approx(140 * PS, abs=0.01 * PS)


def test_clock_lag_counts_rising_edges_only():
    t = grid()
    # a clock of 30 % duty whose falling edge lies 20 ps after the input's rise must still read its rise
    lag = fit.clock_lag(t, square(t, delay=30 * PS), square(t, duty=0.3, delay=-100 * PS), VDD)
    assert lag == pytest.approx(370 * PS, abs=0.01 * PS)


def test_clock_lag_rejects_a_still_clock():
    t = grid()
    with pytest.raises((BenchError, ValueError)):
        fit.clock_lag(t, square(t), np.zeros_like(t), VDD)


def test_duty_error_known_answer_and_sign():
    t = grid()
    assert fit.duty_error(t, square(t, duty=0.48, delay=5 * PS), VDD, t[0], t[-1]) == pytest.approx(-0.02, abs=1e-4)
    assert fit.duty_error(t, square(t, duty=0.53, delay=5 * PS), VDD, t[0], t[-1]) == pytest.approx(0.03, abs=1e-4)


def test_duty_error_rejects_a_moving_duty():
    t = grid()
    moving = np.where(t < 4 * PERIOD, square(t, duty=0.40), square(t, duty=0.50))
    with pytest.raises(fit.DutyMoving):
        fit.duty_error(t, moving, VDD, t[0], t[-1])


def test_receiver_run_doubles_its_length_while_the_duty_moves(monkeypatch):
    lengths = []

    def attempt(corner, periods):
        lengths.append(periods)
        if len(lengths) < 3:
            raise fit.DutyMoving("duty still moving")
        return "settled"

    monkeypatch.setattr(fit, "receiver_attempt", attempt)
    assert fit.receiver_run(None) == "settled"
    assert lengths == [fit.RECEIVER_PERIODS, 2 * fit.RECEIVER_PERIODS, 4 * fit.RECEIVER_PERIODS]


def test_receiver_run_fails_when_the_duty_never_settles(monkeypatch):
    def attempt(corner, periods):
        raise fit.DutyMoving("duty still moving")

    monkeypatch.setattr(fit, "receiver_attempt", attempt)
    with pytest.raises(BenchError):
        fit.receiver_run(None)


# triangle

def test_triangle_swing_ignores_a_steady_drift():
    t = grid()
    wave = triangle(t, swing=0.2, drift=4e6)
    peaks = np.arange(1, 7) * PERIOD
    swing = fit.triangle_swing(t, wave, peaks, peaks + PERIOD / 2, PERIOD / 4)
    assert swing == pytest.approx(0.2, abs=1e-4)
    assert np.ptp(wave[(t >= PERIOD) & (t <= 2 * PERIOD)]) > 0.2009


def test_triangle_swing_rejects_swapped_edges():
    t = grid()
    peaks = np.arange(1, 7) * PERIOD
    with pytest.raises(BenchError):
        fit.triangle_swing(t, triangle(t), peaks + PERIOD / 2, peaks, PERIOD / 4)


def test_period_shape_known_answer():
    t = grid()
    starts = np.arange(2, 5) * PERIOD + 40 * PS
    shape, swing = fit.period_shape(t, triangle(t, swing=0.24, delay=40 * PS), starts)
    assert swing == pytest.approx(0.24, rel=1e-3)
    assert len(shape) == 256
    assert shape[0] == pytest.approx(0.5, abs=1e-3)
    assert shape[128] == pytest.approx(-0.5, abs=1e-3)
    assert np.mean(shape) == pytest.approx(0.0, abs=1e-6)
    assert np.gradient(shape)[64] < 0


def test_period_shape_rejects_a_flat_node():
    t = grid()
    with pytest.raises(BenchError):
        fit.period_shape(t, np.full_like(t, 0.35), np.arange(2, 5) * PERIOD)


def test_crossing_slopes_keep_each_direction():
    t = grid()
    phase = (t / PERIOD) % 1.0
    # falls 0.2 V in 200 ps, rises in 300 ps
    wave = 0.45 - 0.2 * np.where(phase < 0.4, phase / 0.4, (1 - phase) / 0.6)
    slopes = fit.crossing_slopes(t, wave, 0.35)
    assert slopes[-1] == pytest.approx(0.2 / (200 * PS), rel=1e-3)
    assert slopes[+1] == pytest.approx(0.2 / (300 * PS), rel=1e-3)


# bands

def test_band_fit_proportional():
    bands = [0, 2, 4, 7]
    full, departures = fit.band_fit(bands, [0.07 * band_gain(band) for band in bands])
    assert full == pytest.approx(tuple(0.07 * band_gain(band) for band in range(8)))
    assert all(abs(value) < 1e-12 for value in departures.values())


def test_band_fit_interpolates_a_departure_in_either_order():
    bands = [0, 4, 2, 7]
    swings = [0.07 * band_gain(band) * (0.8 if band == 7 else 1.0) for band in bands]
    full, departures = fit.band_fit(bands, swings)
    reversed_full, _ = fit.band_fit(bands[::-1], swings[::-1])
    assert departures[7] == pytest.approx(-0.2)
    assert full == pytest.approx(reversed_full)
    ratio = full[6] / (0.07 * band_gain(6))
    assert 0.8 < ratio < 1.0
    assert full[3] == pytest.approx(0.07 * band_gain(3))


def test_band_fit_needs_band_zero_and_good_swings():
    with pytest.raises(BenchError):
        fit.band_fit([2, 4], [0.1, 0.2])
    with pytest.raises(BenchError):
        fit.band_fit([0, 4], [0.1, -0.2])
    with pytest.raises(BenchError):
        fit.band_fit([0, 4], [0.1])


# servo

def test_damped_response_of_a_plain_exponential():
    times = (np.arange(12) + 0.5) * PERIOD
    tau, omega, misfit = fit.damped_response(times, 8e-3 * np.exp(-times / (700 * PS)))
    assert tau == pytest.approx(700 * PS, rel=0.02)
    assert omega < 0.05 / PERIOD
    assert misfit < 0.01


def test_damped_response_of_a_ring():
    times = (np.arange(12) + 0.5) * PERIOD
    omega = 2 * np.pi * 150e6
    errors = 8e-3 * np.exp(-times / (1.4e-9)) * np.cos(omega * times)
    tau, found, misfit = fit.damped_response(times, errors)
    assert tau == pytest.approx(1.4e-9, rel=0.02)
    assert found == pytest.approx(omega, rel=0.02)
    assert misfit < 0.01


def test_damped_response_rejects_too_few_or_bad_points():
    with pytest.raises(BenchError):
        fit.damped_response([1e-10, 2e-10], [1e-3, 5e-4])
    times = (np.arange(8) + 0.5) * PERIOD
    with pytest.raises(BenchError):
        fit.damped_response(times, np.full(8, np.nan))


# noise and capacitance

def test_integrated_rc_noise_is_kt_over_c():
    thermal = 1.380649e-23 * 300
    resistance, cap = 325.0, 24e-15
    frequency = np.geomspace(1e3, 1e13, 201)
    density = 4 * thermal * resistance / (1 + (2 * np.pi * frequency * resistance * cap) ** 2)
    assert fit.integrate_density(frequency, density) == pytest.approx(thermal / cap, rel=0.01)


def test_integrate_density_rejects_garbled_spectra():
    with pytest.raises(BenchError):
        fit.integrate_density([1e3, 1e2], [1.0, 1.0])
    with pytest.raises(BenchError):
        fit.integrate_density([1e3, 1e4], [1.0, -1.0])
    with pytest.raises(BenchError):
        fit.integrate_density([1e3], [1.0])


def test_white_and_flicker_known_answer():
    frequency = np.geomspace(1e5, 1e10, 101)
    white, corner, misfit = fit.white_and_flicker(frequency, 2e-22 * (1 + 20e6 / frequency))
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert corner == pytest.approx(20e6, rel=1e-6)
    assert misfit < 1e-6


def test_white_and_flicker_needs_points_in_band():
    with pytest.raises(BenchError):
        fit.white_and_flicker([1e3, 1e4], [1e-22, 1e-22])


def test_capacitance_known_answer_and_flatness():
    frequency = np.geomspace(1e7, 1e10, 61)
    assert fit.capacitance(frequency, 2 * np.pi * frequency * 25e-15) == pytest.approx(25e-15)
    with pytest.raises(BenchError):
        fit.capacitance(frequency, 2 * np.pi * frequency * 25e-15 * (1 + frequency / 1e9))
    with pytest.raises(BenchError):
        fit.capacitance(frequency, -2 * np.pi * frequency * 25e-15)


def test_peak_capacitance_between_a_servo_and_a_load_pole():
    frequency = np.geomspace(1e7, 1e11, 161)
    omega = 2 * np.pi * frequency
    cap, inductive, pole = 100e-15, 4e4, 2 * np.pi * 40e9
    susceptance = omega * cap / (1 + (omega / pole) ** 2) - inductive / omega
    assert fit.peak_capacitance(frequency, susceptance) == pytest.approx(cap, rel=0.03)
    with pytest.raises(BenchError):
        fit.peak_capacitance(frequency, omega * cap * (1 + frequency / 1e11))


# trims

def levels_for(slope, lsb=1e-3, base=0.35):
    direction = 1 if slope else -1
    return [((latency, offset), base + lsb * (direction * latency + offset)) for _, latency, offset in fit.TRIM_WRITES]


def test_trim_steps_known_answer_for_both_slopes():
    for slope in (0, 1):
        steps = fit.trim_steps(levels_for(slope), slope)
        assert steps["latency"] == pytest.approx([1e-3] * 3)
        assert steps["offset"] == pytest.approx([1e-3] * 3)


def test_trim_steps_with_the_slope_swapped_fail_the_common_step():
    steps = fit.trim_steps(levels_for(1), 0)
    with pytest.raises(BenchError):
        fit.common_lsb(steps["latency"])


def test_trim_steps_reject_a_write_of_both_codes():
    with pytest.raises(BenchError):
        fit.trim_steps([((16, 0), 0.36), ((0, 16), 0.36)], 1)


def test_common_lsb():
    assert fit.common_lsb([1.0e-3, 1.1e-3, 0.9e-3]) == pytest.approx(1e-3)
    with pytest.raises(BenchError):
        fit.common_lsb([1e-3, 2e-3])
    with pytest.raises(BenchError):
        fit.common_lsb([])


def test_worst_leak_in_both_orders():
    assert fit.worst_leak({"low": -3e-11, "high": 2e-11}) == pytest.approx(3e-11)
    assert fit.worst_leak({"low": 2e-11, "high": -3e-11}) == pytest.approx(3e-11)
    with pytest.raises(BenchError):
        fit.worst_leak({})
    with pytest.raises(BenchError):
        fit.worst_leak({"mid": math.nan})


def test_corner_temperature_from_the_header(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* ss_cold corner\n.include models\n.temp -40\n")
    corner = types.SimpleNamespace(temp=math.nan, header=header)
    assert fit.corner_temperature(corner) == -40.0
    header.write_text("* no temperature\n")
    with pytest.raises(BenchError):
        fit.corner_temperature(corner)
