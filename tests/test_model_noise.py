"""Noise and drift model tests"""
import math

import numpy as np
import pytest
from scipy import integrate, signal

from model import hold, servo
from model.params import Fit

PS = 1e-12
SAMPLES = 200


def triangle_shape(samples=SAMPLES):
    """C1 over one period from the CKI rising edge: falling, then rising, peak to peak 1"""
    phase = np.arange(samples) / samples
    return np.where(phase < 0.5, 0.5 - 2 * phase, 2 * phase - 1.5)


def make_fit(**changes):
    """Round values: 160 mV at 2.0 GHz gives 0.64 mV/ps, and each noise source reads 1 ps or 0.5 ps"""
    values = dict(
        corner="tt", vdd=0.7, temp=25.0,
        band_swing=(0.160,) * 8, shape=triangle_shape(), vcm=0.35, vwin_lo=0.25, vwin_hi=0.45,
        cki_lag=30 * PS, cki_duty_error={0.45: 0.001, 0.5: 0.0, 0.55: -0.001},
        servo_tau=2e-9, servo_overshoot=0.16,
        # 0.64 mV rms over the whole band on 100 fF with 2 ns
        integrator_noise=8.192e-24, integrating_cap=100e-15,
        hold_cap=51e-15, ktc_v=0.32e-3, leak_current=0.4e-9, lsb_latency=1.28e-3, lsb_offset=1.0e-3,
        detector_noise_v=0.64e-3, detector_offset_sigma=5e-3, detector_delay=30 * PS,
        freeze_lag=30 * PS, crossing_latency=60 * PS, replica_latency=100 * PS, direct_latency=90 * PS,
        offset_steps=(45 * PS,) * 4, trip_early=35 * PS, trip_late=30 * PS,
        near_windows={"rise_early": 50 * PS, "rise_late": 50 * PS, "fall_early": 50 * PS,
                      "fall_late": 50 * PS, "crossing_early": 50 * PS, "crossing_late": 50 * PS},
        notes={},
    )
    values.update(changes)
    return Fit(**values)


WHOLE = (0.0, math.inf)


# restoring loop against its closed form
def restoring_loop(noise_density, capacitance, tau, steps=200_000, per_tau=20, seed=11):
    """Node level under white current noise held over each step and a restoring conductance C/tau"""
    step = tau / per_tau
    current = np.random.default_rng(seed).normal(0.0, math.sqrt(noise_density / (2 * step)), steps)
    decay = math.exp(-step / tau)
    level = signal.lfilter([tau / capacitance * (1 - decay)], [1.0, -decay], current)
    return level[10 * per_tau:], step


def band_variance(level, step, low, high):
    """Variance of a record between two frequencies, from its one-sided periodogram"""
    spectrum = 2 * np.abs(np.fft.rfft(level - level.mean())) ** 2 * step / level.size
    frequency = np.fft.rfftfreq(level.size, step)
    inside = (frequency >= low) & (frequency < high)
    return float(spectrum[inside].sum() / (level.size * step))


def test_wander_matches_the_simulated_loop():
    density, capacitance, tau = 8.192e-24, 100e-15, 2e-9
    level, step = restoring_loop(density, capacitance, tau)
    print(f"simulated {level.size} steps of {step * 1e12:.0f} ps")
    assert np.var(level) == pytest.approx(servo.wander_variance(density, capacitance, tau, *WHOLE), rel=0.04)
    for low, high in ((1e6, 1e9), (20e6, 200e6)):
        expected = servo.wander_variance(density, capacitance, tau, low, high)
        assert band_variance(level, step, low, high) == pytest.approx(expected, rel=0.04)


def test_wander_with_tau_or_cap_off_by_two_fails_the_simulation():
    density, capacitance, tau = 8.192e-24, 100e-15, 2e-9
    level, step = restoring_loop(density, capacitance, tau)
    simulated = band_variance(level, step, 1e6, 1e9)
    for wrong in ((density, 2 * capacitance, tau), (density, capacitance / 2, tau),
                  (density, capacitance, 2 * tau), (density, capacitance, tau / 2)):
        assert servo.wander_variance(*wrong, 1e6, 1e9) != pytest.approx(simulated, rel=0.3)


def test_wander_closed_form_known_answers():
    # the whole band gives S tau / 4 C^2, and a thermal conductance C/tau gives kT/C
    assert servo.wander_variance(8.192e-24, 100e-15, 2e-9, *WHOLE) == pytest.approx(0.64e-3 ** 2)
    kelvin = 300.0
    thermal = 4 * hold.BOLTZMANN * kelvin * 100e-15 / 2e-9
    assert servo.wander_variance(thermal, 100e-15, 2e-9, *WHOLE) == pytest.approx(
        hold.BOLTZMANN * kelvin / 100e-15)
    quad, _ = integrate.quad(lambda f: 1 / ((2 * math.pi * f) ** 2 + 1 / 2e-9 ** 2), 10e3, 1e9, limit=200)
    assert servo.wander_variance(1e-24, 100e-15, 2e-9, 10e3, 1e9) == pytest.approx(1e-24 / 100e-15 ** 2 * quad,
                                                                                    rel=1e-6)


@pytest.mark.parametrize("arguments", [(0.0, 100e-15, 2e-9, 0, 1e9), (1e-24, -100e-15, 2e-9, 0, 1e9),
                                       (1e-24, 100e-15, 0.0, 0, 1e9), (1e-24, 100e-15, 2e-9, 1e9, 1e6),
                                       (1e-24, 100e-15, 2e-9, -1.0, 1e9), (1e-24, math.nan, 2e-9, 0, 1e9)])
def test_wander_rejects_garbled_arguments(arguments):
    with pytest.raises(ValueError):
        servo.wander_variance(*arguments)


# step response
def test_step_response_overshoot_and_envelope():
    fit = make_fit()
    time = np.linspace(0, 20 * fit.servo_tau, 200_001)
    response = servo.step_response(fit, time)
    assert response[0] == pytest.approx(0.0, abs=1e-12)
    assert response.max() == pytest.approx(1.16, abs=1e-6)
    peak = time[np.argmax(response)]
    assert peak == pytest.approx(fit.servo_tau * math.log(1 / 0.16), rel=1e-3)

    # the undershoot half a ring later is smaller by the envelope over that time
    later = time > 1.5 * peak
    assert 1 - response[later].min() == pytest.approx(0.16 * math.exp(-peak / fit.servo_tau), rel=1e-3)
    assert servo.step_response(fit, -1e-9) == 0.0


def test_step_response_without_overshoot_is_critically_damped():
    fit = make_fit(servo_overshoot=0.0)
    assert servo.step_response(fit, fit.servo_tau) == pytest.approx(1 - 2 / math.e)
    assert servo.step_response(fit, 3 * fit.servo_tau) == pytest.approx(1 - 4 * math.exp(-3))


@pytest.mark.parametrize("overshoot", [-0.1, 1.0, math.nan])
def test_step_response_rejects_impossible_overshoot(overshoot):
    with pytest.raises(ValueError):
        servo.step_response(make_fit(servo_overshoot=overshoot), 1e-9)


# held level
def test_drift_of_a_known_current():
    # 0.4 nA on 51 fF at 0.64 mV/ps and 2.0 GHz: 6.13 ps per 1,000 cycles
    assert hold.drift_rate(0.4e-9, 51e-15) == pytest.approx(7843.1, rel=1e-4)
    per_cycle = hold.drift_per_cycle(0.4e-9, 51e-15, 2.0e9, 0.64e9)
    assert per_cycle * 1000 == pytest.approx(6.127 * PS, rel=1e-3)
    assert hold.drift_per_cycle(-0.4e-9, 51e-15, 2.0e9, 0.64e9) == per_cycle
    assert hold.drift_per_cycle(0.4e-9, 51e-15, 1.0e9, 0.64e9) == pytest.approx(2 * per_cycle)


def test_ktc_known_answer():
    # 64 fF at 125 C is 0.293 mV, 0.46 ps at 0.64 mV/ps
    assert hold.ktc(64e-15, 125.0) == pytest.approx(0.2931e-3, rel=1e-3)
    assert hold.ktc(16e-15, 125.0) == pytest.approx(2 * hold.ktc(64e-15, 125.0))


@pytest.mark.parametrize("call", [lambda: hold.drift_rate(1e-9, 0.0), lambda: hold.drift_rate(math.nan, 1e-15),
                                  lambda: hold.drift_per_cycle(1e-9, 1e-15, 2e9, -1.0),
                                  lambda: hold.ktc(-1e-15, 25.0), lambda: hold.ktc(1e-15, -300.0)])
def test_hold_rejects_garbled_arguments(call):
    with pytest.raises(ValueError):
        call()
