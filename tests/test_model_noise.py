"""Noise and drift model tests"""
import math

import numpy as np
import pytest
from scipy import integrate, signal

from model import hold, noise, servo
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


# random jitter
def test_slope_of_the_round_fit():
    fit = make_fit()
    assert noise.ramp_slope(fit, 5) == pytest.approx(0.64e9)
    assert noise.ramp_slope(fit, 5) == pytest.approx(fit.slope(5))


def test_ramp_slope_takes_the_shallower_ramp():
    phase = np.arange(SAMPLES) / SAMPLES
    shallow_rise = np.where(phase < 0.4, 0.5 - 2.5 * phase, (phase - 0.4) / 0.6 - 0.5)
    shallow_fall = np.where(phase < 0.6, 0.5 - phase / 0.6, 2.5 * (phase - 0.6) - 0.5)
    for shape in (shallow_rise, shallow_fall):
        assert noise.ramp_slope(make_fit(shape=shape), 5) == pytest.approx(0.160 * 2.0e9 / 0.6, rel=1e-6)


def test_random_jitter_known_answer():
    jitter = noise.random_jitter(make_fit(notes={"gate_jitter": 0.5 * PS}), 5, limits=WHOLE)
    assert jitter["detector"] == pytest.approx(1 * PS)
    assert jitter["integrator"] == pytest.approx(1 * PS)
    assert jitter["ktc"] == pytest.approx(0.5 * PS)
    assert jitter["gates"] == pytest.approx(0.5 * PS)
    assert jitter["total"] == pytest.approx(math.sqrt(2.5) * PS)
    assert jitter["not_modelled"] == {}


def test_random_jitter_folds_the_detector_into_the_band():
    fit = make_fit()
    at_2_0 = noise.random_jitter(fit, 5)
    assert at_2_0["detector"] == pytest.approx(1 * PS, rel=1e-4)
    assert at_2_0["ktc"] == pytest.approx(0.5 * PS, rel=1e-4)

    # at 2.4 GHz a 1 GHz band keeps 1.0 of 1.2 GHz
    at_2_4 = noise.random_jitter(fit, 5, frequency=2.4e9)
    assert at_2_4["detector"] == pytest.approx(math.sqrt(1e9 / 1.2e9) * PS, rel=1e-4)

    # the integrator's wander is cut by the band, not folded
    expected = math.sqrt(servo.wander_variance(8.192e-24, 100e-15, 2e-9, 10e3, 1e9)) / 0.64e9
    assert at_2_0["integrator"] == pytest.approx(expected)
    assert 0.9 * PS < at_2_0["integrator"] < 1 * PS


def test_gates_are_named_when_not_modelled():
    jitter = noise.random_jitter(make_fit(), 5, limits=WHOLE)
    assert jitter["gates"] is None
    assert "gates" in jitter["not_modelled"]
    assert jitter["total"] == pytest.approx(1.5 * PS)


@pytest.mark.parametrize("rise, fall, worst", [(0.64e-3, 1.28e-3, "fall"), (1.28e-3, 0.64e-3, "rise")])
def test_random_jitter_picks_the_worst_edge(rise, fall, worst):
    notes = {"detector_noise_v_rise": rise, "detector_noise_v_fall": fall}
    jitter = noise.random_jitter(make_fit(notes=notes), 5, limits=WHOLE)
    assert jitter["edge"] == worst
    assert jitter["detector_name"] == {"rise": "R", "fall": "F"}[worst]
    assert jitter["detector"] == pytest.approx(2 * PS)
    assert jitter["total"] == pytest.approx(math.sqrt(4 + 1 + 0.25) * PS)


@pytest.mark.parametrize("rise, fall, worst", [(0.2 * PS, 1.0 * PS, "fall"), (1.0 * PS, 0.2 * PS, "rise")])
def test_random_jitter_picks_the_worst_edge_by_its_gates(rise, fall, worst):
    notes = {"gate_jitter_rise": rise, "gate_jitter_fall": fall}
    jitter = noise.random_jitter(make_fit(notes=notes), 5, limits=WHOLE)
    assert jitter["edge"] == worst
    assert jitter["gates"] == pytest.approx(1.0 * PS)


@pytest.mark.parametrize("change", [{"detector_noise_v": None}, {"hold_cap": -51e-15},
                                    {"integrator_noise": math.nan}, {"ktc_v": -1e-4}, {"servo_tau": 0.0},
                                    {"notes": {"gate_jitter": -1 * PS}}, {"notes": {"detector_noise_v_rise": "x"}},
                                    {"shape": np.zeros(SAMPLES)}])
def test_random_jitter_rejects_a_bad_fit(change):
    with pytest.raises(ValueError):
        noise.random_jitter(make_fit(**change), 5)


@pytest.mark.parametrize("arguments", [{"band": 8}, {"band": 5, "frequency": 0.0},
                                       {"band": 5, "limits": (1e9, 10e3)}, {"band": 5, "limits": (1e4,)}])
def test_random_jitter_rejects_garbled_arguments(arguments):
    with pytest.raises(ValueError):
        noise.random_jitter(make_fit(), **arguments)


# relock interval
DRIFT = 0.4e-9 / 51e-15 / 2.0e9 / 0.64e9
LSB = 2 * PS


def test_relock_without_tracking():
    result = noise.relock_interval(make_fit(), 5, 5 * PS, tracking=False)
    assert result["drift_per_cycle"] == pytest.approx(DRIFT)
    assert result["threshold"] == pytest.approx(30 * PS)
    assert result["cycles"] == pytest.approx(25 * PS / DRIFT)
    assert noise.relock_interval(make_fit(), 5, -5 * PS, tracking=False)["cycles"] == result["cycles"]


@pytest.mark.parametrize("early, late", [(30 * PS, 35 * PS), (35 * PS, 30 * PS)])
def test_relock_takes_the_nearer_trip(early, late):
    result = noise.relock_interval(make_fit(trip_early=early, trip_late=late), 5, 0.0, tracking=False)
    assert result["cycles"] == pytest.approx(30 * PS / DRIFT)


def test_relock_past_the_trip_is_immediate():
    result = noise.relock_interval(make_fit(), 5, 31 * PS, tracking=False)
    assert result["cycles"] == 0.0


def test_relock_with_tracking_runs_the_codes_out():
    result = noise.relock_interval(make_fit(), 5, 5 * PS, tracking=True, code=-27)
    assert result["lsb"] == pytest.approx(LSB)
    assert result["tracking_per_cycle"] == pytest.approx(LSB / 64)
    assert result["codes_left"] == 100
    assert result["cycles"] == pytest.approx(100 * LSB / DRIFT + 25 * PS / DRIFT)
    assert "is tracked" in result["reason"]
    untracked = noise.relock_interval(make_fit(), 5, 5 * PS, tracking=False)["cycles"]
    assert result["cycles"] > untracked


def test_relock_with_drift_faster_than_the_tracking():
    fit = make_fit(leak_current=4e-9)
    result = noise.relock_interval(fit, 5, 5 * PS, tracking=True, code=0)
    assert result["cycles"] == pytest.approx(25 * PS / (10 * DRIFT - LSB / 64))
    assert "outruns" in result["reason"]

    # with few codes left the tracking stops first
    result = noise.relock_interval(fit, 5, 5 * PS, tracking=True, code=125)
    tracked = 2 * 64
    expected = tracked + (25 * PS - (10 * DRIFT - LSB / 64) * tracked) / (10 * DRIFT)
    assert result["cycles"] == pytest.approx(expected)
    assert "run out" in result["reason"]


def test_relock_unbounded_without_leak():
    for tracking, code in ((True, 0), (False, None)):
        result = noise.relock_interval(make_fit(leak_current=0.0), 5, 5 * PS, tracking=tracking, code=code)
        assert result["cycles"] == math.inf
        assert "nothing drifts" in result["reason"]


@pytest.mark.parametrize("arguments", [{"static_skew": math.nan, "tracking": False},
                                       {"static_skew": 0.0, "tracking": True},
                                       {"static_skew": 0.0, "tracking": True, "code": 128},
                                       {"static_skew": 0.0, "tracking": True, "code": 1.5},
                                       {"static_skew": 0.0, "tracking": 1}])
def test_relock_rejects_garbled_arguments(arguments):
    with pytest.raises(ValueError):
        noise.relock_interval(make_fit(), 5, **arguments)


@pytest.mark.parametrize("change", [{"trip_late": -30 * PS}, {"hold_cap": None}, {"lsb_latency": 0.0}])
def test_relock_rejects_a_bad_fit(change):
    with pytest.raises(ValueError):
        noise.relock_interval(make_fit(**change), 5, 0.0, tracking=False)


# plot
def test_plot_writes_a_small_png(tmp_path):
    path = tmp_path / "jitter.png"
    jitter = noise.plot_jitter(make_fit(), 5, path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(path.read_bytes()[16:20], "big"), int.from_bytes(path.read_bytes()[20:24], "big")
    assert (width, height) == (400, 300)
    assert jitter["total"] > 0


def test_plot_fails_on_a_bad_fit(tmp_path):
    with pytest.raises(ValueError):
        noise.plot_jitter(make_fit(ktc_v=None), 5, tmp_path / "jitter.png")
    assert not (tmp_path / "jitter.png").exists()
