"""Core model tests"""
import math
import pathlib
import tomllib

import numpy as np
import pytest

from model import correction, crossing, phasecomp, sweeps, trim
from model.core import Core, Pins
from model.deck import band_gain
from model.params import Fit
from model.triangle import Triangle

PS = 1e-12
CASE = pathlib.Path(__file__).parent / "cases" / "first_freeze_tt.toml"


def triangle_shape(samples=400):
    """Ideal symmetric triangle over one period, top at the CKI rising edge"""
    phase = np.arange(samples) / samples
    return np.abs(2 * phase - 1) - 0.5


def make_fit(**changes):
    values = dict(corner="test", vdd=0.7, temp=25.0, band_swing=tuple(0.2 * band_gain(b) / band_gain(4)
                                                                       for b in range(8)),
                  shape=triangle_shape(), vcm=0.35, vwin_lo=0.24, vwin_hi=0.46, cki_lag=100 * PS,
                  cki_duty_error={0.45: 0.0, 0.5: 0.0, 0.55: 0.0}, servo_tau=1e-9, servo_overshoot=0.1,
                  integrator_noise=1e-24, integrating_cap=64e-15, hold_cap=51e-15, ktc_v=0.3e-3,
                  leak_current=0.1e-9, lsb_latency=1e-3, lsb_offset=1e-3, detector_noise_v=0.5e-3,
                  detector_offset_sigma=2e-3, detector_delay=30 * PS, freeze_lag=30 * PS,
                  crossing_latency=120 * PS, replica_latency=400 * PS, direct_latency=300 * PS,
                  offset_steps=(45 * PS,) * 4, trip_early=32 * PS, trip_late=32 * PS,
                  near_windows=dict(rise_early=50 * PS, rise_late=50 * PS, fall_early=50 * PS, fall_late=50 * PS,
                                    crossing_early=50 * PS, crossing_late=50 * PS))
    values.update(changes)
    return Fit(**values)


# triangle
def test_crossing_of_a_symmetric_triangle():
    tri = Triangle(make_fit(), 4)
    # 200 mV over 250 ps from the top at CKI's rising edge, 100 ps after CLK_IN's
    assert tri.crossing(0.05, False, 0.0) == pytest.approx(162.5 * PS, abs=0.01 * PS)
    assert tri.crossing(0.05, True, 0.0) == pytest.approx(37.5 * PS, abs=0.01 * PS)
    assert tri.crossing(0.05, True, 40 * PS) == pytest.approx(537.5 * PS, abs=0.01 * PS)
    assert tri.crossing(-0.05, False, 0.0) == pytest.approx(287.5 * PS, abs=0.01 * PS)
    assert tri.value(162.5 * PS) == pytest.approx(0.05, abs=1e-6)
    assert abs(tri.slope(162.5 * PS)) == pytest.approx(0.8e9, rel=1e-3)


def test_opposite_nodes_cross_the_other_way():
    tri = Triangle(make_fit(), 4)
    # C4 rises where C1 falls
    assert tri.crossing(0.05, True, 0.0, "c4") == pytest.approx(287.5 * PS, abs=0.01 * PS)
    assert tri.crossing(0.05, False, 0.0, "c2") == pytest.approx(412.5 * PS, abs=0.01 * PS)
    assert tri.value(162.5 * PS, "c3") == pytest.approx(-tri.value(162.5 * PS, "c4"))


def test_no_crossing_outside_the_swing():
    tri = Triangle(make_fit(), 4)
    assert math.isnan(tri.crossing(0.11, True, 0.0))
    assert math.isnan(tri.crossing(-0.1, False, 0.0))


def test_cki_duty_error_stretches_the_falling_ramp():
    fit = make_fit(cki_duty_error={0.45: 0.05, 0.5: 0.0, 0.55: -0.05})
    tri = Triangle(fit, 4, duty=0.45)
    assert tri.high == pytest.approx(0.55)
    assert tri.crossing(0.05, False, 0.0) == pytest.approx(100 * PS + 0.125 * 2 * 0.55 * 500 * PS, abs=0.01 * PS)
    # the shape is the one taken with a 50 % input, whatever CKI's duty was there
    assert Triangle(fit, 4, duty=0.5).crossing(0.05, False, 0.0) == pytest.approx(162.5 * PS, abs=0.01 * PS)


def test_swing_scales_with_band_and_period():
    fit = make_fit()
    assert Triangle(fit, 4, 1.6e9).swing == pytest.approx(0.25)
    assert Triangle(fit, 5).swing == pytest.approx(0.2 * 9 / 7)


def test_missing_shape_or_duty_table_fails():
    with pytest.raises(ValueError):
        Triangle(make_fit(shape=np.zeros(16)), 4)
    with pytest.raises(ValueError):
        Triangle(make_fit(cki_duty_error={}), 4)
    with pytest.raises(ValueError):
        Triangle(make_fit(), 4, frequency=0.0)


# trims
def edge_shift(fit, codes, freeze_at):
    tri = Triangle(fit, 4)
    base = crossing.acquisition(fit, tri, freeze_at, freeze_at + 250 * PS)
    moved = crossing.acquisition(fit, tri, freeze_at, freeze_at + 250 * PS, codes)
    return moved, moved["clkout_rise"] - base["clkout_rise"], moved["clkout_fall"] - base["clkout_fall"]


@pytest.mark.parametrize("code", [10, -10])
def test_latency_code_moves_the_edge_the_same_way_on_both_ramps(code):
    fit = make_fit()
    # held on C3's falling ramp (CKI high), then on its rising ramp
    falling, rise_shift, _ = edge_shift(fit, (code, 0, 0, 0), 150 * PS)
    rising, rise_shift_other, _ = edge_shift(fit, (code, 0, 0, 0), 400 * PS)
    assert bool(falling["slope_r"]) and not bool(rising["slope_r"])
    assert rise_shift == pytest.approx(code * 1.25 * PS, abs=0.01 * PS)
    assert rise_shift_other == pytest.approx(code * 1.25 * PS, abs=0.01 * PS)


def test_offset_code_moves_rising_and_falling_crossings_apart():
    fit = make_fit()
    falling, later, _ = edge_shift(fit, (0, 0, 8, 0), 150 * PS)
    rising, earlier, _ = edge_shift(fit, (0, 0, 8, 0), 400 * PS)
    # a raised level is crossed later by a rising node and earlier by a falling one
    assert later == pytest.approx(10 * PS, abs=0.01 * PS)
    assert earlier == pytest.approx(-10 * PS, abs=0.01 * PS)


def test_falling_edge_takes_its_own_codes():
    fit = make_fit()
    moved, rise_shift, fall_shift = edge_shift(fit, (0, -6, 0, 0), 150 * PS)
    assert rise_shift == pytest.approx(0.0, abs=0.01 * PS)
    assert fall_shift == pytest.approx(-7.5 * PS, abs=0.01 * PS)


def test_codes_saturate_and_say_so():
    assert trim.clip(200, 127) == (127, True)
    assert trim.clip(-64, 63) == (-63, True)
    assert trim.clip(-20, 63) == (-20, False)
    assert trim.latency_shift(make_fit(), 300, True) == pytest.approx(0.127)
    with pytest.raises(ValueError):
        trim.clip(2.5, 127)


def test_core_says_when_codes_saturate(capsys):
    core = Core(make_fit(), 300 * PS)
    core.step(Pins(trim_r=200))
    core.step(Pins(trim_r=200))
    assert capsys.readouterr().out.count("saturate") == 1
    core.step(Pins(offs_f=-70))
    assert "saturate" not in capsys.readouterr().out


# residual
@pytest.mark.parametrize("frequency, tree, steps", [(2.0e9, 258 * PS, 1), (2.0e9, 0.0, 0), (1.6e9, 900 * PS, 2),
                                                    (2.4e9, 333 * PS, 4)])
def test_residual_identity_of_a_symmetric_triangle(frequency, tree, steps):
    fit = make_fit()
    tri = Triangle(fit, 4, frequency)
    delay = sum(fit.offset_steps[:steps])
    # FB in bypass: CLK_IN leg, offset steps and tree, rising edge of CLK_IN at 0
    rise = fit.replica_latency + delay + tree
    found = crossing.acquisition(fit, tri, rise, rise + tri.period / 2, steps_delay=delay, tree=tree)
    assert found["skew_r"] == pytest.approx(crossing.residual(fit), abs=0.01 * PS)
    assert found["skew_f"] == pytest.approx(crossing.residual(fit), abs=0.01 * PS)
    assert crossing.residual(fit) == pytest.approx(200 * PS + 30 * PS + 120 * PS - 400 * PS - 30 * PS)


def test_detector_offset_acts_on_the_held_level():
    fit = make_fit()
    tri = Triangle(fit, 4)
    clean = crossing.acquisition(fit, tri, 150 * PS, 400 * PS)
    offset = crossing.acquisition(fit, tri, 150 * PS, 400 * PS, offsets=(2e-3, -2e-3))
    # Both held on falling ramps, so both cross rising: R's lowered level comes earlier, F's raised one later
    assert bool(clean["slope_r"]) and bool(clean["slope_f"])
    assert offset["crossing_r"] - clean["crossing_r"] == pytest.approx(-2.5 * PS, abs=0.01 * PS)
    assert offset["crossing_f"] - clean["crossing_f"] == pytest.approx(2.5 * PS, abs=0.01 * PS)


# correction stage
@pytest.mark.parametrize("flags, wanted", [
    (dict(byp=1), correction.DIRECT),
    (dict(d1=1), correction.OUT),
    (dict(d1=1, trip2=1, tripen=1), correction.CLK_IN_LEG),
    (dict(d1=1, trip2=1), correction.OUT),
    (dict(d1=1, stop=1), correction.CLK_IN_LEG),
    (dict(d1=1, done=1), correction.CLK_IN_LEG),
    (dict(d1=1, d2=1, done=1), correction.OUT),
    (dict(d1=1, d3=1, done=1), correction.INVERSE_LEG),
    (dict(d3=1, done=1), correction.INVERSE_LEG),
    (dict(d3=1), correction.CLK_IN_LEG),
])
def test_mux_target(flags, wanted):
    pins = dict(byp=0, trip2=0, tripen=0, d1=0, d2=0, d3=0, stop=0, done=0)
    pins.update(flags)
    assert correction.target(**{name: bool(value) for name, value in pins.items()}) == wanted


def test_handover_skips_the_out_pulse_that_comes_with_d1():
    period = 500 * PS
    # leg high at D1: its pulse ends at 350 ps, OUT falls at 300 ps and next rises at 700 ps
    passed, leg_fall, low = correction.handover(200 * PS, 300 * PS, 100 * PS, 250 * PS, period)
    assert passed == pytest.approx(700 * PS) and leg_fall == pytest.approx(350 * PS)
    assert low == pytest.approx(0.7)
    # leg low at D1: its next pulse at 400 ps is suppressed
    passed, leg_fall, low = correction.handover(250 * PS, 500 * PS, 0.0, 200 * PS, period)
    assert passed == pytest.approx(750 * PS) and leg_fall == pytest.approx(200 * PS)
    assert low >= 0.4


def test_replica_leg_high_time_follows_the_mirror():
    fit = make_fit()
    for duty in (0.45, 0.5, 0.55):
        tri = Triangle(fit, 4, duty=duty)
        rise, fall = correction.replica_edges(fit, tri, 0.0)
        assert rise == pytest.approx(400 * PS)
        assert (fall - rise) / tri.period == pytest.approx(1 - duty, abs=1e-6)


# phase comparator
def test_trips_and_signs():
    fit = make_fit()
    early, late = phasecomp.trips(fit, np.array([-40, -20, 20, 40]) * PS)
    assert list(early) == [True, False, False, False] and list(late) == [False, False, False, True]
    comparator = phasecomp.PhaseComparator()
    comparator.clear(False)
    comparator.late_sample(True)
    assert comparator.late and not comparator.trip2
    comparator.late_sample(True)
    assert comparator.trip2
    comparator.sign_rise_sample(False)
    comparator.sign_fall_sample(True)
    assert comparator.sign_r and comparator.sign_f


def test_trip2_needs_two_trips_of_one_kind_in_a_row():
    comparator = phasecomp.PhaseComparator()
    comparator.clear(False)
    for late, early in ((True, False), (False, True), (True, False)):
        comparator.late_sample(late)
        comparator.early_sample(early)
    assert comparator.late and comparator.early and not comparator.trip2


def test_samples_during_the_clear_never_count():
    comparator = phasecomp.PhaseComparator()
    comparator.near_sample(True)
    comparator.late_sample(True)
    assert not comparator.near and not comparator.late
    comparator.clear(False)
    comparator.late_sample(True)
    assert comparator.trip2
    comparator.clear(True)
    assert not (comparator.late or comparator.trip2)


def test_near_windows_about_both_cki_edges():
    fit = make_fit(near_windows=dict(rise_early=40 * PS, rise_late=60 * PS, fall_early=45 * PS, fall_late=55 * PS,
                                     crossing_early=50 * PS, crossing_late=50 * PS))
    tri = Triangle(fit, 4)
    # CKI rises at 100 ps and falls at 350 ps
    edges = np.array([61, 59, 159, 161, 306, 304, 404, 406]) * PS
    rising = np.array([True, True, True, True, False, False, False, False])
    assert list(phasecomp.near_fb(fit, tri, edges, rising)) == [True, False, True, False, True, False, True, False]


def test_near_windows_are_read_at_the_receiver():
    fit = make_fit(notes={"receiver_delay": 13 * PS})
    tri = Triangle(fit, 4)
    # CKI rises at 100 ps, so an FB edge at 37 ps reaches the comparator 50 ps ahead of it
    assert not phasecomp.near_fb(fit, tri, 36 * PS, True) and phasecomp.near_fb(fit, tri, 38 * PS, True)
    with pytest.raises(ValueError):
        phasecomp.near_fb(make_fit(notes={"receiver_delay": -1 * PS}), tri, 38 * PS, True)


def test_missing_near_window_fails():
    sides = dict(rise_early=50 * PS, rise_late=50 * PS, fall_early=50 * PS, fall_late=50 * PS, crossing_early=50 * PS)
    with pytest.raises(ValueError):
        phasecomp.windows(make_fit(near_windows=sides))
    with pytest.raises(ValueError):
        phasecomp.windows(make_fit(near_windows={**sides, "crossing_late": -1.0}))


# step function
def run_steps(core, pins, count):
    flags = None
    for _ in range(count):
        flags = core.step(pins)
    return flags


def test_pins_are_checked():
    core = Core(make_fit(), 200 * PS)
    with pytest.raises(ValueError):
        core.step({"lead": 1})
    with pytest.raises(ValueError):
        core.step({"steps": 5})
    with pytest.raises(ValueError):
        core.step({"trim_r": 1.5})
    with pytest.raises(ValueError):
        Core(make_fit(), -1 * PS)


def test_acquisition_aligns_to_the_residual():
    fit = make_fit()
    core = Core(fit, 300 * PS)
    pins = Pins(band=4, clrflags=True)
    run_steps(core, pins, 4)
    pins.arm = True
    flags = run_steps(core, pins, 4)
    rise, fall = core.skews()
    assert np.allclose(rise, crossing.residual(fit), atol=0.05 * PS)
    assert np.allclose(fall, crossing.residual(fit), atol=0.05 * PS)
    assert flags["d1"] and flags["d2"] and not flags["active"] and not flags["stop"]
    assert core.target == correction.OUT


def test_latency_codes_cancel_the_residual_on_either_ramp():
    fit = make_fit()
    # residual -80 ps, so the codes are +64 at 1.25 ps a code
    slopes = []
    for tree in (300 * PS, 550 * PS):
        core = Core(fit, tree)
        pins = Pins(band=4, trim_r=64, trim_f=64)
        run_steps(core, pins, 4)
        pins.arm = True
        run_steps(core, pins, 4)
        rise, fall = core.skews()
        assert np.allclose(rise, 0.0, atol=0.1 * PS) and np.allclose(fall, 0.0, atol=0.1 * PS)
        slopes.append((core.slope_r, core.slope_f))
    # an FB clock of even duty freezes both holds on ramps of one direction
    assert slopes == [(True, True), (False, False)]


def test_auto_zero_flips_fired_with_the_offset_code():
    fit = make_fit()
    core = Core(fit, 300 * PS, offsets=(5.5e-3, -2.5e-3))
    pins = Pins(band=4, offs_r=28, offs_f=28)
    run_steps(core, pins, 2)
    pins.az = True
    run_steps(core, pins, 2)
    assert core.slope_r and core.slope_f and not core.active
    pins.clrflags = False
    found = {}
    for code in range(28, -20, -1):
        pins.offs_r = found.get("r", code)
        pins.offs_f = found.get("f", code)
        flags = core.step(pins)
        for detector in ("r", "f"):
            if flags[f"fired_{detector}"] and detector not in found:
                found[detector] = code
    assert found == {"r": 5, "f": -3}


def test_tree_step_trips_to_the_clk_in_leg():
    fit = make_fit()
    core = Core(fit, 300 * PS)
    pins = Pins(band=4, trim_r=64, trim_f=64)
    run_steps(core, pins, 2)
    pins.arm = True
    run_steps(core, pins, 3)
    pins.clrflags, pins.tripen = False, True
    flags = run_steps(core, pins, 2)
    assert not (flags["late"] or flags["early"] or flags["trip2"])
    core.set_tree(400 * PS)
    flags = core.step(pins)
    assert flags["late"] and flags["trip2"]
    assert core.target == correction.CLK_IN_LEG
    core.step(pins)
    rise, _ = core.skews()
    bypass = (fit.replica_latency + 400 * PS + 250 * PS) % (500 * PS) - 250 * PS
    assert np.allclose(rise, bypass, atol=0.05 * PS)


def test_stopped_out_returns_to_the_clk_in_leg():
    fit = make_fit()
    core = Core(fit, 300 * PS)
    pins = Pins(band=4)
    run_steps(core, pins, 2)
    pins.arm = True
    run_steps(core, pins, 3)
    # a level held above the triangle's top leaves detector R silent
    pins.trim_r = 127
    flags = run_steps(core, pins, 2)
    assert flags["stop"] and core.target == correction.CLK_IN_LEG
    rise, _ = core.skews()
    assert np.allclose(rise, (fit.replica_latency + 300 * PS) % (500 * PS), atol=0.05 * PS)


def test_rstint_and_swing_monitors():
    fit = make_fit(vwin_hi=0.48, vwin_lo=0.24)
    core = Core(fit, 300 * PS)
    found = {}
    for band in (7, 6, 5, 4, 3):
        pins = Pins(band=band, rstint=True)
        run_steps(core, pins, 16)
        pins.rstint = False
        run_steps(core, pins, 10)
        pins.clrflags = False
        flags = run_steps(core, pins, 2)
        found[band] = (flags["fired_hi"], flags["fired_lo"])
    # swings 413, 321, 257, 200 and 156 mV about 350 mV
    assert found == {7: (True, True), 6: (True, True), 5: (False, True), 4: (False, False), 3: (False, False)}


def test_fired_hi_right_after_reset_before_the_servo_settles():
    core = Core(make_fit(), 300 * PS)
    pins = Pins(band=5, rstint=True)
    run_steps(core, pins, 16)
    pins.rstint, pins.clrflags = False, False
    flags = core.step(pins)
    assert flags["fired_hi"] or flags["fired_lo"]


def test_clock_lost_after_2_ns():
    core = Core(make_fit(), 300 * PS)
    run_steps(core, Pins(band=4), 2)
    core.set_frequency(0.0)
    assert core.step(Pins(band=4))["clk_lost"]
    core.set_frequency(2.0e9)
    assert not core.step(Pins(band=4))["clk_lost"]
    assert len(core.clk_in_rise) == 4


def test_noise_off_by_default_and_seeded():
    fit = make_fit(detector_noise_v=2e-3)
    spreads = []
    for seed in (None, 1, 1):
        core = Core(fit, 300 * PS, seed=seed)
        pins = Pins(band=4, arm=False)
        run_steps(core, pins, 2)
        pins.arm = True
        run_steps(core, pins, 8)
        spreads.append(np.std(core.skews()[0]))
    assert spreads[0] < 1e-18 and spreads[1] > 0.5 * PS and spreads[1] == spreads[2]


# against the transistor loop's first freeze
def load_case(path=CASE):
    table = tomllib.loads(pathlib.Path(path).read_text())
    needed = {"setup": ["band", "swing_mv", "offset_steps", "offset_step_ps", "tree_ps", "cki_lag_ps", "cki_duty", "shape",
                        "bypass_latency_ps", "offset_codes", "detector_offsets_mv", "lsb_latency_mv",
                        "lsb_offset_mv", "trip_ps"],
              "latency": ["freeze_lag_ps", "detector_delay_ps", "crossing_to_clkout_ps"],
              "first_freeze": ["freezing_rise_after_arm", "slope_r", "slope_f", "untrimmed_skew_rise_ps",
                               "untrimmed_skew_fall_ps", "new_position_rise_cycles", "new_position_fall_cycles"],
              "relock": ["trim_codes", "align_cycles"]}
    for section, keys in needed.items():
        missing = [key for key in keys if key not in table.get(section, {})]
        if missing:
            raise KeyError(f"{path}: [{section}] lacks {', '.join(missing)}")
    return table


def case_fit(case):
    setup, latency = case["setup"], case["latency"]
    swing = setup["swing_mv"] * 1e-3
    detector = latency["detector_delay_ps"] * PS
    # the run's offset codes cancel the detectors' offsets, so the offsets are those codes' shifts
    return make_fit(band_swing=tuple(swing * band_gain(b) / band_gain(setup["band"]) for b in range(8)),
                    shape=np.array(setup["shape"]), cki_lag=setup["cki_lag_ps"] * PS, cki_duty_error={0.5: setup["cki_duty"] - 0.5},
                    lsb_latency=setup["lsb_latency_mv"] * 1e-3, lsb_offset=setup["lsb_offset_mv"] * 1e-3,
                    detector_delay=detector, freeze_lag=latency["freeze_lag_ps"] * PS,
                    crossing_latency=latency["crossing_to_clkout_ps"] * PS - detector,
                    replica_latency=setup["bypass_latency_ps"] * PS,
                    offset_steps=(setup["offset_step_ps"] * PS,) * 4, trip_early=setup["trip_ps"] * PS,
                    trip_late=setup["trip_ps"] * PS)


def run_case(case, codes):
    setup = case["setup"]
    fit = case_fit(case)
    offsets = tuple(value * 1e-3 for value in setup["detector_offsets_mv"])
    core = Core(fit, setup["tree_ps"] * PS, offsets=offsets)
    pins = Pins(band=setup["band"], steps=setup["offset_steps"], offs_r=setup["offset_codes"][0],
                offs_f=setup["offset_codes"][1], trim_r=codes[0], trim_f=codes[1])
    run_steps(core, pins, 6)
    pins.arm = True
    arm = core.time
    rises, falls = [], []
    for _ in range(5):
        core.step(pins)
        rise, fall = core.skews()
        rises += list(zip(core.fb_rise, rise))
        falls += list(zip(core.fb_fall, fall))
    return core, arm, rises, falls


def cycles_to(edges, start, period, window):
    """Whole cycles from start to the first edge after which every edge stays within window"""
    later = [(t, skew) for t, skew in edges if t > start]
    bad = [index for index, (_, skew) in enumerate(later) if abs(skew) > window]
    first = later[bad[-1] + 1 if bad else 0][0]
    return math.ceil((first - start) / period - 1e-9)


def test_case_file_missing_a_figure_fails(tmp_path):
    text = CASE.read_text().replace("slope_f = 1\n", "")
    broken = tmp_path / "broken.toml"
    broken.write_text(text)
    with pytest.raises(KeyError):
        load_case(broken)
    broken.write_text(text.replace("[relock]", "[relock"))
    with pytest.raises(tomllib.TOMLDecodeError):
        load_case(broken)


def test_first_freeze_against_the_transistor_loop_at_tt():
    case = load_case()
    first = case["first_freeze"]
    core, arm, rises, falls = run_case(case, (0, 0))
    period = 1 / case["setup"]["frequency_hz"]

    # the freezing edge and the slope bits
    after_arm = [t for t, _ in rises if t > arm]
    assert core.freeze_edges[0] == pytest.approx(after_arm[first["freezing_rise_after_arm"] - 1])
    assert (int(core.slope_r), int(core.slope_f)) == (first["slope_r"], first["slope_f"])

    # cycles to the new position, counted with a window that only the bypass edges miss
    freeze = core.freeze_edges[0]
    assert cycles_to(rises, freeze, period, 100 * PS) == first["new_position_rise_cycles"]
    assert cycles_to(falls, freeze, period, 100 * PS) == first["new_position_fall_cycles"]

    # The run held H3 0.8 mV above C3's level at the opening beyond the offset code's shift, which
    # the model leaves out (under 1 ps)
    rise_skew, fall_skew = rises[-1][1], falls[-1][1]
    print(f"model untrimmed skew {rise_skew / PS:.1f} / {fall_skew / PS:.1f} ps against "
          f"{first['untrimmed_skew_rise_ps']} / {first['untrimmed_skew_fall_ps']} ps")
    assert rise_skew == pytest.approx(first["untrimmed_skew_rise_ps"] * PS, abs=3 * PS)
    assert fall_skew == pytest.approx(first["untrimmed_skew_fall_ps"] * PS, abs=3 * PS)


def test_trimmed_relock_against_the_transistor_loop_at_tt():
    case = load_case()
    core, arm, rises, falls = run_case(case, case["relock"]["trim_codes"])
    period = 1 / case["setup"]["frequency_hz"]
    freeze = core.freeze_edges[0]
    count = max(cycles_to(rises, freeze, period, 15 * PS), cycles_to(falls, freeze, period, 15 * PS))
    assert count == case["relock"]["align_cycles"]


# sweeps
def test_worst_point_in_both_orders():
    axis = np.array([1.0, 2.0, 3.0])
    assert sweeps.worst_point([5.0, 1.0, 3.0], axis)[:2] == (5.0, (1.0,))
    assert sweeps.worst_point([1.0, 3.0, 5.0], axis)[:2] == (5.0, (3.0,))
    assert sweeps.worst_point([1.0, np.inf, np.nan], axis)[:2] == (np.inf, (2.0,))
    with pytest.raises(ValueError):
        sweeps.worst_point([np.nan, np.nan], axis)


def test_alignment_count_of_a_known_point():
    fit = make_fit()
    # freeze at 200 ps after CLK_IN, crossings at 1,050 and 1,300 ps, OUT passed from 1,700 ps
    found = sweeps.alignment_sweep(fit, trees=[300 * PS], skews=[200 * PS], codes=(64, 64), band=4)
    assert found["delays"][0, 0] == pytest.approx(300 * PS)
    assert found["steps"][0, 0] == 0
    assert found["counts"][0, 0] == 4
    assert abs(found["residual_rise"][0, 0]) < 0.01 * PS and abs(found["residual_fall"][0, 0]) < 0.01 * PS


@pytest.mark.parametrize("frequency, duty", [(2.0e9, 0.5), (2.4e9, 0.45), (1.6e9, 0.55)])
def test_alignment_sweep_agrees_with_the_step_function(frequency, duty):
    fit = make_fit()
    period = 1 / frequency
    codes = sweeps.cancelling_codes(fit, 4, frequency, duty)
    trees, skews = np.array([300, 700, 1000]) * PS, np.array([0.06, 0.24, 0.4, 0.66, 0.92]) * period
    found = sweeps.alignment_sweep(fit, frequency, duty, trees, skews, codes, band=4)
    checked = 0
    for row in range(len(trees)):
        for column in range(len(skews)):
            delay = found["delays"][row, column]
            if np.isnan(delay) or np.isinf(found["counts"][row, column]):
                continue
            core = Core(fit, delay, frequency, duty)
            pins = Pins(band=4, steps=int(found["steps"][row, column]), trim_r=codes[0], trim_f=codes[1])
            run_steps(core, pins, 4)
            pins.arm = True
            rises, falls = [], []
            for _ in range(6):
                core.step(pins)
                rise, fall = core.skews()
                rises += list(zip(core.fb_rise, rise))
                falls += list(zip(core.fb_fall, fall))
            freeze = core.freeze_edges[0]
            count = max(cycles_to(rises, freeze, period, 15 * PS), cycles_to(falls, freeze, period, 15 * PS))
            assert count == found["counts"][row, column], (row, column)
            checked += 1
    assert checked >= 10


def test_escape_check_adds_steps_until_both_edges_are_free():
    fit = make_fit()
    tri = Triangle(fit, 4)
    # FB rising 20 ps before CKI's rising edge, then 25 ps after it, then 70 ps after it
    assert sweeps.escape_steps(fit, tri, np.array([80 * PS, 200 * PS]), 250 * PS).tolist() == [2, 0]
    blocked = make_fit(offset_steps=(2 * PS,) * 4)
    assert np.isnan(sweeps.escape_steps(blocked, Triangle(blocked, 4), 90 * PS, 250 * PS))
    assert sweeps.escape_order(2) == [2, 3, 4, 1, 0]


def test_duty_follows_the_input_and_a_falling_code_moves_it():
    fit = make_fit()
    duties = np.array([0.45, 0.5, 0.55])
    found = sweeps.duty_sweep(fit, duties, codes=(64, 64), band=4)
    assert found["worst"] < 0.01
    # eight codes more on the falling edge is 10 ps later, 2 % of the period
    late = sweeps.duty_sweep(fit, duties, codes=(64, 72), band=4)
    assert late["worst_signed"] == pytest.approx(2.0, abs=0.01)


def test_duty_worst_picked_in_both_orders():
    fit = make_fit(cki_duty_error={0.45: -0.01, 0.5: 0.0, 0.55: 0.01})
    skews = np.array([150, 200]) * PS
    forward = sweeps.duty_sweep(fit, [0.45, 0.5], skews, codes=(64, 64), band=4)
    backward = sweeps.duty_sweep(fit, [0.5, 0.45], skews, codes=(64, 64), band=4)
    assert forward["worst"] > 0.1
    assert forward["worst"] == pytest.approx(backward["worst"])
    assert forward["worst_duty"] == backward["worst_duty"] == 0.45


def test_cancelling_codes_and_band_search():
    fit = make_fit()
    assert sweeps.cancelling_codes(fit, 4) == (64, 64)
    assert sweeps.search_band(make_fit(vwin_hi=0.48, vwin_lo=0.24)) == 5
    with pytest.raises(ValueError):
        sweeps.search_band(make_fit(vwin_hi=0.36, vwin_lo=0.34))


def test_start_up_sequence_through_the_step_function():
    fit = make_fit(vwin_hi=0.48, vwin_lo=0.24)
    core = Core(fit, 640 * PS, offsets=(5.5e-3, -2.5e-3))
    pins = Pins(rstint=True)
    run_steps(core, pins, 64)
    pins.rstint = False
    run_steps(core, pins, 16)

    # Band search: the highest band below VWIN_HI that reaches VWIN_LO
    for band in range(7, -1, -1):
        pins.band, pins.clrflags = band, True
        run_steps(core, pins, 4)
        pins.clrflags = False
        flags = run_steps(core, pins, 2)
        if flags["fired_lo"] and not flags["fired_hi"]:
            break
    assert band == 5

    # Auto-zero from +28 down
    pins.offs_r = pins.offs_f = 28
    pins.az, pins.clrflags = True, True
    run_steps(core, pins, 3)
    pins.clrflags = False
    found = {}
    for code in range(28, -28, -1):
        pins.offs_r, pins.offs_f = found.get("r", code), found.get("f", code)
        flags = core.step(pins)
        found.update({name: code for name in ("r", "f") if flags[f"fired_{name}"] and name not in found})
    assert (pins.offs_r, pins.offs_f) == (5, -3)
    pins.az, pins.clrflags = False, True
    run_steps(core, pins, 4)

    # Escape check, one step at a time
    for steps in sweeps.escape_order(0):
        pins.steps, pins.clrflags = steps, True
        run_steps(core, pins, 2)
        pins.clrflags = False
        if not run_steps(core, pins, 1)["near"]:
            break
    pins.clrflags = True

    # Acquisition, then the latency walk on SIGN one LSB a step
    pins.arm = True
    run_steps(core, pins, 4)
    for _ in range(120):
        flags = core.step(pins)
        pins.trim_r += -1 if flags["sign_r"] else 1
        pins.trim_f += -1 if flags["sign_f"] else 1
    rise, fall = core.skews()
    assert np.max(np.abs(rise)) <= 1.25 * PS and np.max(np.abs(fall)) <= 1.25 * PS
    assert not flags["stop"] and core.target == correction.OUT


def test_relock_across_half_a_period_keeps_its_skew():
    fit = make_fit()
    offsets = (5.5e-3, -2.5e-3)
    results = {}
    for offset_codes in ((5, -3), (0, 0)):
        core = Core(fit, 300 * PS, offsets=offsets)
        pins = Pins(band=4, offs_r=offset_codes[0], offs_f=offset_codes[1])
        run_steps(core, pins, 2)
        pins.arm = True
        run_steps(core, pins, 3)
        for _ in range(80):
            flags = core.step(pins)
            pins.trim_r += -1 if flags["sign_r"] else 1
            pins.trim_f += -1 if flags["sign_f"] else 1
        first = (core.slope_r, np.mean(core.skews()[0]))

        # Relock with the codes in hand after the tree grows by half a period
        pins.arm = False
        core.set_tree(550 * PS)
        run_steps(core, pins, 5)
        pins.arm = True
        run_steps(core, pins, 3)
        results[offset_codes] = (first, (core.slope_r, np.mean(core.skews()[0])))
    (slope, skew), (other_slope, other_skew) = results[(5, -3)]
    assert slope != other_slope
    assert abs(other_skew - skew) < 1.3 * PS
    # without the offset codes the detector's 5.5 mV moves the crossing 6.9 ps the other way
    (_, skew), (_, other_skew) = results[(0, 0)]
    assert abs(other_skew - skew) == pytest.approx(13.75 * PS, abs=1.3 * PS)


def test_missed_crossing_takes_the_leg_that_d3_picks():
    fit = make_fit()
    core = Core(fit, 300 * PS)
    # a falling level held past the top leaves detector F silent through ACTIVE
    pins = Pins(band=4, trim_f=127)
    run_steps(core, pins, 2)
    pins.arm = True
    flags = run_steps(core, pins, 3)
    assert flags["d1"] and not flags["d2"] and flags["d3"] and not flags["active"]
    assert core.target == correction.INVERSE_LEG
    rise, _ = core.skews()
    # bypass FB rising 200 ps after CLK_IN's, the inverse leg a 250 ps high time later
    assert np.allclose(rise, -50 * PS, atol=0.05 * PS)
