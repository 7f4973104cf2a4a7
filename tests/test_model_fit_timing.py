# Detector and path timing fit measurements
import math

import numpy as np
import pytest

from model import fit_timing
from model.deck import BenchError

PS = 1e-12
PERIOD = fit_timing.PERIOD

DETECTOR = """* crossing detector
.subckt detector inp inn sel en clr pulse fired vbn vdd vss
Ntail tail vbn vss vss nmos_rvt l=40n nfin=48 $ tail
Npp dp inp tail vss nmos_slvt l=20n nfin={plus} $ pair
Npn dn inn tail vss nmos_slvt l=20n nfin={minus} $ pair
Nq1 dio2 o1 tail2 vss nmos_slvt l=20n nfin=12 $ second stage
.ends
"""


def triangle_wave(t, swing=0.2, middle=0.35, turn=0.0, period=PERIOD):
    """Triangle peaking at turn + k * period"""
    phase = ((t - turn) / period) % 1.0
    return middle + swing / 2 - 2 * swing * np.minimum(phase, 1 - phase)


# input pair from the netlist
def test_pair_fins_known_answer():
    assert fit_timing.pair_fins(DETECTOR.format(plus=48, minus=48)) == (48, 48)


def test_pair_fins_keep_the_pin_order():
    assert fit_timing.pair_fins(DETECTOR.format(plus=12, minus=48)) == (12, 48)
    assert fit_timing.pair_fins(DETECTOR.format(plus=48, minus=12)) == (48, 12)


@pytest.mark.parametrize("text", [
    "* no detector here\n.subckt other a b\n.ends\n",
    DETECTOR.format(plus=48, minus=48).replace("Npn dn inn", "Npn dn vbn"),
    DETECTOR.format(plus=48, minus=48).replace(" nfin=48 $ pair", " $ pair", 1),
])
def test_pair_fins_refuse_a_garbled_netlist(text):
    with pytest.raises(BenchError):
        fit_timing.pair_fins(text)


def test_pair_sigma_combines_both_devices():
    assert fit_timing.pair_offset_sigma((48, 48)) == pytest.approx(math.sqrt(2) * 10e-3 / math.sqrt(48))
    unequal = math.sqrt((10e-3 / math.sqrt(12)) ** 2 + (10e-3 / math.sqrt(48)) ** 2)
    assert fit_timing.pair_offset_sigma((12, 48)) == pytest.approx(unequal)
    assert fit_timing.pair_offset_sigma((48, 12)) == pytest.approx(unequal)


# noise of a first-order detector
def low_pass(corner=5e9, gain=20.0, density=4e-9):
    frequency = np.logspace(3, 13, 801)
    response = gain / np.sqrt(1 + (frequency / corner) ** 2)
    return frequency, density * response, np.full_like(frequency, density)


def test_noise_known_answer():
    frequency, output, referred = low_pass()
    rms, bandwidth, spots = fit_timing.noise_figures(frequency, output, referred)
    assert bandwidth == pytest.approx(math.pi / 2 * 5e9, rel=0.01)
    assert rms == pytest.approx(4e-9 * math.sqrt(math.pi / 2 * 5e9), rel=0.01)
    assert spots == pytest.approx([4e-9, 4e-9])


def test_noise_spot_densities_in_order():
    frequency, output, white = low_pass()
    referred = 4e-9 * np.sqrt(1 + 1e7 / frequency)
    output = output * referred / white
    _, _, spots = fit_timing.noise_figures(frequency, output, referred)
    assert spots[0] == pytest.approx(4e-9 * math.sqrt(11), rel=0.01)
    assert spots[1] == pytest.approx(4e-9 * math.sqrt(1.1), rel=0.01)


@pytest.mark.parametrize("change", ["short", "negative", "unsorted", "no_gain"])
def test_noise_refuses_a_bad_sweep(change):
    frequency, output, referred = low_pass()
    if change == "short":
        frequency, output, referred = frequency[:5], output[:5], referred[:5]
    elif change == "negative":
        output = output.copy()
        output[10] = -1e-9
    elif change == "unsorted":
        frequency = frequency[::-1].copy()
    else:
        output = referred * 0.5
    with pytest.raises(BenchError):
        fit_timing.noise_figures(frequency, output, referred)


# crossing to pulse
def test_crossing_delay_known_answer():
    crossings = 100 * PS + np.arange(6) * PERIOD
    assert fit_timing.crossing_delays(crossings, crossings + 31 * PS) == pytest.approx(31 * PS)


def test_crossing_delay_ignores_pulses_ahead_of_the_crossing():
    crossings = 100 * PS + np.arange(6) * PERIOD
    with pytest.raises(BenchError):
        fit_timing.crossing_delays(crossings, crossings - 20 * PS, limit=100 * PS)


def test_edge_delay_modulo_the_period():
    reference = np.arange(8) * PERIOD
    assert fit_timing.edge_delay(reference, reference[1:] + 390 * PS) == pytest.approx(390 * PS)
    assert fit_timing.edge_delay(reference, reference[1:] + 40 * PS) == pytest.approx(40 * PS)
    with pytest.raises(BenchError):
        fit_timing.edge_delay(reference + 1e-9, reference[:1])


# replica legs converging
def test_settled_value_of_a_geometric_series():
    series = 303.5 * PS + 40 * PS * 0.5 ** np.arange(6)
    assert fit_timing.settled_value(series) == pytest.approx(303.5 * PS)
    rising = 303.5 * PS - 40 * PS * 0.5 ** np.arange(6)
    assert fit_timing.settled_value(rising) == pytest.approx(303.5 * PS)


def test_settled_value_of_a_steady_or_noisy_series():
    assert fit_timing.settled_value([300 * PS, 300 * PS, 300 * PS]) == pytest.approx(300 * PS)
    assert fit_timing.settled_value([300 * PS, 302 * PS, 301 * PS]) == pytest.approx(301 * PS)


@pytest.mark.parametrize("series", [[300 * PS, 301 * PS], [300 * PS, np.nan, 301 * PS]])
def test_settled_value_refuses_a_short_or_garbled_series(series):
    with pytest.raises(BenchError):
        fit_timing.settled_value(series)


# holds and triangles
def test_tracking_lag_known_answer_and_order():
    t = np.linspace(0, 4 * PERIOD, 8001)
    node = triangle_wave(t)
    held = triangle_wave(t - 9 * PS)
    assert fit_timing.tracking_lag(t, node, held, 0.35, 0, t[-1]) == pytest.approx(9 * PS, abs=0.1 * PS)
    with pytest.raises(BenchError):
        fit_timing.tracking_lag(t, held, node, 0.35, 0, t[-1])


def test_sample_instant_on_a_falling_ramp():
    t = np.linspace(0, PERIOD, 2001)
    ramp = 0.45 - 0.97e9 * t
    held = 0.45 - 0.97e9 * 130 * PS
    assert fit_timing.sample_instant(t, ramp, held, 110 * PS) == pytest.approx(130 * PS, abs=0.1 * PS)
    with pytest.raises(BenchError):
        fit_timing.sample_instant(t, ramp, 0.9, 110 * PS)


def test_mirror_error_of_a_symmetric_and_a_late_triangle():
    t = np.linspace(0, 4 * PERIOD, 16001)
    starts = np.arange(4) * PERIOD
    turns = starts + PERIOD / 2
    node = triangle_wave(t)
    phases = [60 * PS, 150 * PS]
    symmetric = fit_timing.mirror_errors(t, node, node, starts, turns, phases, -1)
    assert list(symmetric.values()) == pytest.approx([0, 0], abs=0.1 * PS)
    late = fit_timing.mirror_errors(t, node, triangle_wave(t - 5 * PS), starts, turns, phases, -1)
    assert list(late.values()) == pytest.approx([5 * PS, 5 * PS], abs=0.1 * PS)
    early = fit_timing.mirror_errors(t, node, triangle_wave(t + 5 * PS), starts, turns, phases, -1)
    assert list(early.values()) == pytest.approx([-5 * PS, -5 * PS], abs=0.1 * PS)


def test_mirror_error_refuses_a_record_without_a_return():
    t = np.linspace(0, PERIOD, 2001)
    with pytest.raises(BenchError):
        fit_timing.mirror_errors(t, triangle_wave(t), np.full_like(t, 0.9), [0.0], [PERIOD / 2], [60 * PS], -1)


# residual of an acquisition
def test_residual_known_answer_and_signs():
    value = fit_timing.residual(150 * PS, 31 * PS, 113 * PS, 390 * PS, 22 * PS)
    assert value == pytest.approx((300 + 31 + 113 - 390 - 22) * PS)
    later = fit_timing.residual(150 * PS, 31 * PS, 113 * PS, 390 * PS, 22 * PS, extra=9 * PS)
    assert later - value == pytest.approx(9 * PS)
    assert fit_timing.residual(150 * PS, 31 * PS, 113 * PS, 380 * PS, 22 * PS) - value == pytest.approx(10 * PS)
    assert fit_timing.residual(150 * PS, 31 * PS, 113 * PS, 390 * PS, 32 * PS) - value == pytest.approx(-10 * PS)


def test_residual_folds_to_the_nearest_edge():
    assert fit_timing.residual(400 * PS, 0, 0, 0, 0) == pytest.approx(-200 * PS)
    assert fit_timing.residual(100 * PS, 0, 0, 0, 0) == pytest.approx(200 * PS)


def invented_fit(mirror_r=0.0, mirror_f=0.0):
    phases = [float(p) for p in fit_timing.MIRROR_PHASES]
    notes = {"cki_lag": 150 * PS, "cki_fall_lag": 400 * PS, "cki_rise_after_fall": 400 * PS,
             "sample_lag_r": 20 * PS, "sample_lag_f": 20 * PS, "detector_delay_rise": 30 * PS,
             "crossing_latency_fall": 110 * PS, "replica_latency_fall": 390 * PS,
             "running_hold_lag_1": 10 * PS, "running_hold_lag_4": 10 * PS,
             "mirror_error_r": {phase: mirror_r for phase in phases},
             "mirror_error_f": {phase: mirror_f for phase in phases}}
    return {"detector_delay": 30 * PS, "crossing_latency": 110 * PS, "replica_latency": 390 * PS,
            "freeze_lag": 20 * PS, "notes": notes}


def test_predicted_residuals_known_answer():
    plain, full = fit_timing.predicted_residuals(invented_fit(), 200 * PS)
    assert plain == pytest.approx((300 + 30 + 110 - 390 - 20) * PS)
    assert full["rise"] == pytest.approx((800 - 500 + 30 + 110 - 390 - 20 + 10) * PS)
    assert full["fall"] == pytest.approx(full["rise"])


def test_predicted_residuals_take_each_edge_own_mirror():
    _, full = fit_timing.predicted_residuals(invented_fit(mirror_r=-4 * PS, mirror_f=-15 * PS), 200 * PS)
    _, base = fit_timing.predicted_residuals(invented_fit(), 200 * PS)
    assert full["rise"] - base["rise"] == pytest.approx(-4 * PS)
    assert full["fall"] - base["fall"] == pytest.approx(-15 * PS)


def test_settled_value_across_the_period_boundary():
    assert fit_timing.settled_value([490 * PS, 498 * PS, 2 * PS]) == pytest.approx(6 * PS)


# replica run until the sawtooth settles
def sawtooth_record(stop, drift):
    t = np.linspace(0, stop, int(round(stop / (2 * PS))) + 1)
    record = {"time": t}
    for node in ("c1", "c2", "c3", "c4"):
        record[f"v({node})"] = triangle_wave(t) + drift * t / PERIOD
    return record


def test_settled_replica_runs_again_while_the_sawtooth_moves(monkeypatch):
    stops = []

    def run(corner, sawtooth, band, presets, stop):
        stops.append(stop)
        return sawtooth_record(stop, 2e-3 if len(stops) < 2 else 0.1e-3)

    monkeypatch.setattr(fit_timing, "replica_run", run)
    _, stop = fit_timing.settled_replica(None, None, 2, {})
    assert stops == [fit_timing.REPLICA_STOP, 4 * fit_timing.REPLICA_STOP]
    assert stop == 4 * fit_timing.REPLICA_STOP


def test_settled_replica_fails_when_the_sawtooth_never_settles(monkeypatch):
    monkeypatch.setattr(fit_timing, "replica_run", lambda corner, sawtooth, band, presets, stop:
                        sawtooth_record(stop, -1e-3))
    with pytest.raises(BenchError):
        fit_timing.settled_replica(None, None, 2, {})
