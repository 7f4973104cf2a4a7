"""Fitted latency details in the core model"""
import numpy as np
import pytest

from model import correction, crossing, phasecomp, sweeps
from model.core import Core, Pins
from model.triangle import Triangle
from test_model_core import make_fit, run_steps

PS = 1e-12
# With make_fit, CKI rises at 100 ps and falls at 350 ps, and a hold samples 30 ps after its FB edge
FREEZE = 120 * PS
PHASES = [float(phase) for phase in np.arange(40, 220, 10) * PS]


def with_notes(**notes):
    print(f"fit notes: {', '.join(sorted(notes)) or 'none'}", flush=True)
    return make_fit(notes=notes)


def skews(fit, rise=FREEZE, codes=(0, 0, 0, 0)):
    tri = Triangle(fit, 4)
    found = crossing.acquisition(fit, tri, rise, rise + tri.period / 2, codes)
    return float(found["skew_r"]), float(found["skew_f"])


def locked_skews(fit, tree=300 * PS, **pins):
    core = Core(fit, tree)
    settings = Pins(band=4, **pins)
    run_steps(core, settings, 4)
    settings.arm, settings.clrflags = True, False
    flags = run_steps(core, settings, 4)
    rise, fall = core.skews()
    return float(np.median(rise)), float(np.median(fall)), flags, core


def table(points):
    """Mirror errors at PHASES by linear interpolation between (phase ps, error ps) points"""
    phases, errors = zip(*points)
    return {phase: float(np.interp(phase / PS, phases, errors)) * PS for phase in PHASES}


# notes absent or unrelated
def test_absent_notes_give_the_plain_answers():
    plain = make_fit()
    other = with_notes(working_band=5, detector_pair_fins=48)
    assert skews(other) == pytest.approx(skews(plain), abs=1e-16)
    assert locked_skews(other)[:2] == pytest.approx((crossing.residual(plain),) * 2, abs=0.01 * PS)
    tri = Triangle(plain, 4)
    assert crossing.mirror_shift(plain, tri, 150 * PS, True, "r") == 0.0
    assert crossing.running_lag(plain, "f") == 0.0
    assert crossing.sample_lag(plain, "r") == plain.freeze_lag
    assert phasecomp.receiver_delay(plain, False) == 0.0
    assert phasecomp.crossing_window(plain, "f") == (50 * PS, 50 * PS)
    assert tri.high == pytest.approx(0.5)


# running holds
def test_running_hold_lag_moves_each_crossing_by_exactly_its_lag():
    base = skews(make_fit())
    lagged = skews(with_notes(running_hold_lag_1=7 * PS, running_hold_lag_4=11 * PS))
    assert lagged[0] - base[0] == pytest.approx(7 * PS, abs=0.01 * PS)
    assert lagged[1] - base[1] == pytest.approx(11 * PS, abs=0.01 * PS)


def test_running_hold_lag_in_the_step_function():
    base_rise, base_fall, _, base = locked_skews(make_fit())
    rise, fall, flags, core = locked_skews(with_notes(running_hold_lag_1=7 * PS, running_hold_lag_4=11 * PS))
    print(f"locked skews {rise / PS:.2f} and {fall / PS:.2f} ps against {base_rise / PS:.2f} and "
          f"{base_fall / PS:.2f} ps", flush=True)
    assert flags["d1"] and flags["d2"]
    assert rise - base_rise == pytest.approx(7 * PS, abs=0.05 * PS)
    # The CLK_IN leg's falling edge comes from the same holds, so the falling freeze moves by the
    # lags' difference and the F sample with it, 4 ps later on a falling ramp of even slope
    moved = core.freeze_edges[1] - base.freeze_edges[1]
    assert moved == pytest.approx(4 * PS, abs=0.05 * PS)
    assert fall - base_fall == pytest.approx(11 * PS - moved, abs=0.05 * PS)


# mirror errors
def test_mirror_error_at_the_sample_phase_moves_the_acquisition():
    base = skews(make_fit())
    # both holds sample 50 ps after the CKI edge that starts their falling ramps
    fit = with_notes(mirror_error_r=table([(40, -4), (60, -8), (210, -8)]),
                     mirror_error_f=table([(40, -10), (60, -20), (210, -20)]))
    moved = skews(fit)
    assert moved[0] - base[0] == pytest.approx(-6 * PS, abs=0.01 * PS)
    assert moved[1] - base[1] == pytest.approx(-15 * PS, abs=0.01 * PS)

    # in lock the holds sample 130 ps after their CKI edges, and the falling freeze moves with the leg
    rise, fall, _, core = locked_skews(fit)
    base_rise, base_fall, _, base = locked_skews(make_fit())
    assert (core.freeze_edges[0] + crossing.sample_lag(fit, "r") - 100 * PS) % (500 * PS) == pytest.approx(130 * PS)
    moved = core.freeze_edges[1] - base.freeze_edges[1]
    assert rise - base_rise == pytest.approx(-8 * PS, abs=0.05 * PS)
    assert fall - base_fall == pytest.approx(-20 * PS - moved, abs=0.05 * PS)


def test_mirror_error_interpolates_and_holds_its_ends():
    fit = with_notes(mirror_error_r=table([(40, -2), (210, -19)]))
    tri = Triangle(fit, 4)
    for phase, wanted in ((40, -2), (125, -10.5), (210, -19), (20, -2), (240, -19)):
        sample = 100 * PS + phase * PS
        assert crossing.mirror_shift(fit, tri, sample, True, "r") == pytest.approx(wanted * PS, abs=0.01 * PS)
    # a hold taken on its rising ramp keeps the model's own mirror
    assert crossing.mirror_shift(fit, tri, 400 * PS, False, "r") == 0.0


def test_mirror_error_the_triangle_already_has_is_not_added_again():
    phase = np.arange(400) / 400
    # a falling ramp that drops 0.2 of its swing in its first eighth, so the return comes early
    shape = np.interp(phase, [0, 0.0625, 0.5, 1], [0.5, 0.3, -0.5, 0.5])
    tri = Triangle(make_fit(shape=shape), 4)
    sample = 100 * PS + 20 * PS
    own = crossing.crossing(tri, tri.value(sample, "c3"), True, sample, "c1") - (2 * 350 * PS - sample)
    assert own == pytest.approx(-12 * PS, abs=0.01 * PS)
    fit = make_fit(shape=shape, notes={"mirror_error_r": {20 * PS: own, 60 * PS: own}})
    assert crossing.mirror_shift(fit, Triangle(fit, 4), sample, True, "r") == pytest.approx(0.0, abs=0.01 * PS)


def test_garbled_mirror_tables_fail():
    tri = Triangle(make_fit(), 4)
    for garbled in ({}, [1e-12], {40 * PS: float("nan")}):
        with pytest.raises(ValueError):
            crossing.mirror_shift(with_notes(mirror_error_f=garbled), tri, 400 * PS, True, "f")


# per-edge latencies
def test_each_edge_takes_its_own_latencies():
    base = skews(make_fit())
    # the holds sample on falling ramps, so both running inputs cross rising
    fit = with_notes(detector_delay_rise=25 * PS, detector_delay_fall=38 * PS, crossing_latency_fall=127 * PS,
                     sample_lag_r=33 * PS, sample_lag_f=24 * PS)
    moved = skews(fit)
    assert moved[0] - base[0] == pytest.approx((-5 - 3) * PS, abs=0.01 * PS)
    assert moved[1] - base[1] == pytest.approx((-5 + 7 + 6) * PS, abs=0.01 * PS)
    # on rising ramps the falling crossing's delay applies
    later = FREEZE + 250 * PS
    assert skews(fit, later)[0] - skews(make_fit(), later)[0] == pytest.approx((8 - 3) * PS, abs=0.01 * PS)


def test_cki_falling_edge_from_the_notes():
    fit = with_notes(cki_fall_lag=355 * PS)
    assert Triangle(fit, 4).high == pytest.approx(0.51)
    assert Triangle(fit, 4, duty=0.55).high == pytest.approx(0.51)
    with pytest.raises(ValueError):
        Triangle(with_notes(cki_fall_lag=120 * PS), 4)


def test_replica_and_direct_legs_take_their_falling_latencies():
    fit = with_notes(replica_latency_fall=412 * PS, direct_latency_fall=291 * PS)
    tri = Triangle(fit, 4)
    rise, fall = correction.replica_edges(fit, tri, 0.0)
    assert rise == pytest.approx(400 * PS) and fall == pytest.approx(662 * PS, abs=0.01 * PS)
    rise, fall = correction.direct_edges(fit, tri, 0.0)
    assert rise == pytest.approx(300 * PS) and fall == pytest.approx(541 * PS)
    # at another duty the replica leg keeps the mirror's change from 50 %
    narrow = Triangle(fit, 4, duty=0.45)
    rise, fall = correction.replica_edges(fit, narrow, 0.0)
    assert fall - rise == pytest.approx(262 * PS + 0.05 * tri.period, abs=0.01 * PS)


def test_offset_steps_per_clkout_edge():
    fit = with_notes(offset_steps_rise=(41 * PS, 43 * PS, 47 * PS, 49 * PS),
                     offset_steps_fall=(50 * PS, 52 * PS, 44 * PS, 44 * PS))
    rise, fall = crossing.step_delays(fit)
    assert rise[2] == pytest.approx(84 * PS) and fall[2] == pytest.approx(102 * PS) and fall[0] == 0.0
    assert crossing.step_delays(make_fit())[1][4] == pytest.approx(180 * PS)

    # in bypass the CLK_IN leg's edges take their own steps
    moved = []
    for each in (make_fit(), fit):
        core = Core(each, 300 * PS)
        run_steps(core, Pins(band=4, steps=2), 3)
        moved.append([float(np.median(values)) for values in core.skews()])
    assert moved[1][0] - moved[0][0] == pytest.approx(-6 * PS, abs=0.01 * PS)
    assert moved[1][1] - moved[0][1] == pytest.approx(12 * PS, abs=0.01 * PS)

    # in lock each hold samples behind its own steps, so the lock skews stay
    plain = locked_skews(make_fit(), steps=2)[:2]
    assert locked_skews(fit, steps=2)[:2] == pytest.approx(plain, abs=0.05 * PS)
    with pytest.raises(ValueError):
        crossing.step_delays(with_notes(offset_steps_fall=(50 * PS, 52 * PS, 44 * PS)))


def test_garbled_latency_notes_fail():
    for notes in ({"running_hold_lag_1": -2 * PS}, {"sample_lag_f": float("nan")}, {"detector_delay_rise": {}}):
        with pytest.raises(ValueError):
            skews(with_notes(**notes))


# NEAR
def test_near_fb_windows_take_each_edge_receiver_delay():
    fit = with_notes(near_fb_receiver_rise=13 * PS, near_fb_receiver_fall=21 * PS, receiver_delay=5 * PS)
    tri = Triangle(fit, 4)
    # CKI rises at 100 ps and falls at 350 ps, with 50 ps windows
    assert not phasecomp.near_fb(fit, tri, 36 * PS, True) and phasecomp.near_fb(fit, tri, 38 * PS, True)
    assert not phasecomp.near_fb(fit, tri, 278 * PS, False) and phasecomp.near_fb(fit, tri, 280 * PS, False)
    core = Core(fit, 300 * PS)
    assert core.receiver_delay == {True: 13 * PS, False: 21 * PS}


def test_crossing_windows_per_detector():
    fit = with_notes(near_crossing_rise_early=41 * PS, near_crossing_rise_late=62 * PS,
                     near_crossing_fall_early=55 * PS, near_crossing_latency=33 * PS)
    assert phasecomp.crossing_window(fit, "r") == (41 * PS, 62 * PS)
    assert phasecomp.crossing_window(fit, "f") == (55 * PS, 50 * PS)
    tri = Triangle(fit, 4)
    assert phasecomp.near_crossing(fit, tri, 161 * PS, "r") and not phasecomp.near_crossing(fit, tri, 163 * PS, "r")
    assert not phasecomp.near_crossing(fit, tri, 161 * PS)
    assert phasecomp.crossing_instant(fit, 200 * PS, True) == pytest.approx(167 * PS)
    assert phasecomp.crossing_instant(make_fit(), 200 * PS, True) == pytest.approx(170 * PS)
    with pytest.raises(ValueError):
        phasecomp.crossing_window(with_notes(near_crossing_fall_late=-3 * PS), "f")
    with pytest.raises(ValueError):
        phasecomp.crossing_window(fit, "x")


def test_near_in_lock_reads_each_detector_window():
    # find where each detector's crossing lands against its CKI edge in lock
    _, _, flags, core = locked_skews(make_fit())
    assert not flags["near"]
    tri = core.tri
    pulses = crossing.acquisition(core.fit, tri, core.freeze_edges[0], core.freeze_edges[1])
    distances = [tri.nearest_cki_edge(float(pulses[f"pulse_{name}"]) - 30 * PS) for name in ("r", "f")]
    print("crossings " + ", ".join(f"{value / PS:+.1f}" for value in distances) + " ps from CKI", flush=True)
    for detector, distance in zip(("rise", "fall"), distances):
        side = "late" if distance > 0 else "early"
        wide = with_notes(**{f"near_crossing_{detector}_{side}": abs(distance) + 1 * PS})
        assert locked_skews(wide)[2]["near"], detector
        narrow = with_notes(**{f"near_crossing_{detector}_{side}": abs(distance) - 1 * PS})
        assert not locked_skews(narrow)[2]["near"], detector


def test_cancelling_codes_take_the_details():
    fit = with_notes(running_hold_lag_1=9 * PS, running_hold_lag_4=14 * PS, sample_lag_r=26 * PS,
                     mirror_error_r=table([(40, -5), (210, -5)]), mirror_error_f=table([(40, -9), (210, -9)]))
    codes = sweeps.cancelling_codes(fit, 4)
    print(f"cancelling codes {codes}", flush=True)
    rise, fall, _, _ = locked_skews(fit, trim_r=codes[0], trim_f=codes[1])
    assert abs(rise) < 1 * PS and abs(fall) < 1 * PS


@pytest.mark.parametrize("frequency, duty", [(2.0e9, 0.5), (1.6e9, 0.55)])
def test_alignment_sweep_agrees_with_the_step_function_with_every_detail(frequency, duty):
    fit = with_notes(running_hold_lag_1=9 * PS, running_hold_lag_4=14 * PS, sample_lag_r=26 * PS,
                     sample_lag_f=33 * PS, detector_delay_rise=27 * PS, detector_delay_fall=34 * PS,
                     crossing_latency_fall=126 * PS, replica_latency_fall=409 * PS, cki_fall_lag=352 * PS,
                     mirror_error_r=table([(40, -3), (120, -9), (210, -6)]),
                     mirror_error_f=table([(40, -12), (210, -20)]), near_fb_receiver_rise=13 * PS,
                     near_fb_receiver_fall=16 * PS, offset_steps_rise=(41 * PS, 43 * PS, 47 * PS, 49 * PS),
                     offset_steps_fall=(50 * PS, 52 * PS, 44 * PS, 44 * PS))
    period = 1 / frequency
    codes = sweeps.cancelling_codes(fit, 4, frequency, duty)
    trees, skews = np.array([300, 700]) * PS, np.array([0.06, 0.24, 0.4, 0.66, 0.92]) * period
    found = sweeps.alignment_sweep(fit, frequency, duty, trees, skews, codes, band=4)
    checked = 0
    for row in range(len(trees)):
        for column in range(len(skews)):
            delay = found["delays"][row, column]
            if np.isnan(delay) or np.isnan(found["residual_rise"][row, column]):
                continue
            core = Core(fit, delay, frequency, duty)
            pins = Pins(band=4, steps=int(found["steps"][row, column]), trim_r=codes[0], trim_f=codes[1])
            run_steps(core, pins, 4)
            pins.arm = True
            run_steps(core, pins, 6)
            rise, fall = core.skews()
            assert rise[-1] == pytest.approx(found["residual_rise"][row, column], abs=0.05 * PS), (row, column)
            assert fall[-1] == pytest.approx(found["residual_fall"][row, column], abs=0.05 * PS), (row, column)
            checked += 1
    print(f"{checked} points agree, {int(np.nansum(found['steps'] > 0))} with offset steps, at {frequency / 1e9:.1f} GHz and {100 * duty:.0f} % duty, codes {codes}",
          flush=True)
    assert checked >= 6
