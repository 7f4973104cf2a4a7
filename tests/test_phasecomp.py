"""Phase comparator bench measurement tests"""

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("phasecomp_bench", ROOT / "benches" / "phasecomp.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PS = 1e-12
VDD = 0.7


# Bisection

def test_search_halves_towards_a_known_boundary():
    search = bench.Search("late", 22.0, 42.0, 5)
    for _ in range(5):
        value = search.next_value()
        search.update(value, value < 31.3)
    assert search.near_end() < 31.3 <= search.far_end()
    assert search.far_end() - search.near_end() == pytest.approx(20.0 / 32)
    assert search.beyond() is None and not search.notes


def test_search_with_inside_above_outside():
    # a window search has its inside end at the small magnitude, whichever number is larger
    search = bench.Search("window", 60.0, 36.0, 4)
    for _ in range(4):
        value = search.next_value()
        search.update(value, value > 44.0)
    assert search.far_end() <= 44.0 < search.near_end()


def test_search_gives_the_bracket_end_when_the_boundary_lies_beyond():
    search = bench.Search("late", 22.0, 42.0, 3)
    for _ in range(3):
        search.update(search.next_value(), False)
    assert search.beyond() == "inside"
    assert search.near_end() == 22.0
    search = bench.Search("late", 22.0, 42.0, 3)
    for _ in range(3):
        search.update(search.next_value(), True)
    assert search.beyond() == "outside"
    assert search.far_end() == 42.0
    assert search.near_end() == 42.0


def test_search_notes_a_result_against_an_earlier_one_and_takes_the_worse():
    search = bench.Search("late", 22.0, 42.0, 3)
    search.update(30.0, False)
    search.update(35.0, True)
    assert len(search.notes) == 1
    assert search.near_end() == 30.0
    assert search.far_end() == 35.0
    search = bench.Search("late", 22.0, 42.0, 3)
    search.update(35.0, True)
    search.update(30.0, False)
    assert len(search.notes) == 1
    assert (search.near_end(), search.far_end()) == (30.0, 35.0)


def test_last_test_goes_to_the_unseen_end():
    search = bench.Search("late", 22.0, 42.0, 3)
    search.update(32.0, True)
    assert search.next_value() == pytest.approx(37.0)
    search.update(37.0, True)
    assert search.next_value() == 42.0
    search.update(42.0, False)
    assert (search.near_end(), search.far_end()) == (37.0, 42.0)
    with pytest.raises(bench.BenchError):
        search.next_value()


def test_two_test_search_halves_without_the_far_end_check():
    search = bench.Search("late", 22.0, 46.0, 2)
    assert search.next_value() == 34.0
    search.update(34.0, True)
    assert search.next_value() == 40.0
    search.update(40.0, True)
    assert search.beyond() == "outside"
    assert search.far_end() == 46.0


def test_search_rejects_an_empty_interval_or_count():
    with pytest.raises(ValueError):
        bench.Search("late", 30.0, 30.0, 3)
    with pytest.raises(ValueError):
        bench.Search("late", 20.0, 30.0, 0)


def test_search_rejects_a_garbled_measurement():
    search = bench.Search("late", 22.0, 42.0, 3)
    with pytest.raises(bench.BenchError):
        search.update(float("nan"), True)


# Edges and levels

def test_nearest_picks_the_closer_edge_in_both_orders():
    assert bench.nearest([100 * PS, 400 * PS], 180 * PS, 150 * PS) == 100 * PS
    assert bench.nearest([400 * PS, 100 * PS], 320 * PS, 150 * PS) == 400 * PS


def test_nearest_fails_beyond_the_limit_or_without_edges():
    with pytest.raises(bench.BenchError):
        bench.nearest([100 * PS], 300 * PS, 50 * PS)
    with pytest.raises(bench.BenchError):
        bench.nearest([], 300 * PS, 50 * PS)


def test_first_after():
    assert bench.first_after([100 * PS, 300 * PS], 150 * PS) == 300 * PS
    with pytest.raises(bench.BenchError):
        bench.first_after([100 * PS], 150 * PS)


def test_state_at_reads_high_and_low():
    t = np.arange(0, 101) * PS
    v = np.where(t < 50 * PS, 0.0, VDD)
    assert bench.state_at(t, v, 80 * PS, VDD) is True
    assert bench.state_at(t, v, 20 * PS, VDD) is False
    with pytest.raises(bench.BenchError):
        bench.state_at(t, v, 200 * PS, VDD)


def test_state_at_rejects_garbled_samples():
    t = np.arange(0, 11) * PS
    with pytest.raises(ValueError):
        bench.state_at(t, np.full(11, np.nan), 5 * PS, VDD)


# Sources

def test_pwl_places_edge_centres():
    text = bench.pwl("vfb", "fb", [100 * PS], [400 * PS])
    assert "pwl(0 0 8.75e-11 0 1.125e-10 {vdd} 3.875e-10 {vdd} 4.125e-10 0)" in text
    assert "rvfb fb_src fb 50" in text


def test_pwl_rejects_edges_that_do_not_alternate():
    with pytest.raises(bench.BenchError):
        bench.pwl("vfb", "fb", [100 * PS, 300 * PS], [500 * PS])
    with pytest.raises(bench.BenchError):
        bench.pwl("vfb", "fb", [100 * PS], [120 * PS])


# Test evaluation

def clock(rises, falls, stop):
    t = np.arange(0, round(stop / PS) + 1) * PS
    v = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        v[(t >= rise) & (t < fall)] = VDD
    return t, v


def test_evaluate_threshold_sign_and_magnitude():
    t, clk = clock([100 * PS], [350 * PS], 1000 * PS)
    _, fb = clock([130 * PS], [380 * PS], 1000 * PS)
    data = {"time": t, "v(clk_in)": clk, "v(fb)": fb, "v(fbp)": fb, "v(cki)": clk, "v(pr)": np.zeros_like(t),
            "v(pf)": np.zeros_like(t), "v(xpc.l1)": np.full_like(t, VDD), "v(xpc.e1)": np.zeros_like(t)}
    found = bench.evaluate(data, VDD, [("late_2g0", "l1", ("fb", 1), 130 * PS, 100 * PS, 400 * PS),
                                       ("early_2g0", "e1", ("fb", 1), 130 * PS, 100 * PS, 400 * PS)])
    late, late_inside = found["late_2g0"]
    early, early_inside = found["early_2g0"]
    assert late == pytest.approx(30.0, abs=1.0) and late_inside
    assert early == pytest.approx(30.0, abs=1.0) and not early_inside
    assert bench.magnitude("late_2g0", late) == pytest.approx(30.0, abs=1.0)
    assert bench.magnitude("early_2g0", early) == pytest.approx(-30.0, abs=1.0)


def window_data(t, cki, fbp, **nodes):
    data = {"time": t, "v(clk_in)": cki, "v(fb)": fbp, "v(fbp)": fbp, "v(cki)": cki,
            "v(pr)": np.zeros_like(t), "v(pf)": np.zeros_like(t)}
    data.update({f"v(xpc.{name})": np.full_like(t, VDD if level else 0.0) for name, level in nodes.items()})
    return data


def test_evaluate_window_is_inside_while_its_hit_node_is_low():
    t, cki = clock([200 * PS], [450 * PS], 1000 * PS)
    _, fbp = clock([150 * PS], [500 * PS], 1000 * PS)
    data = window_data(t, cki, fbp, whr=False, whf=True)
    found = bench.evaluate(data, VDD, [("rise_early", "whr", ("fbp", 1), 150 * PS, 200 * PS, 400 * PS),
                                       ("fall_late", "whf", ("fbp", -1), 500 * PS, 450 * PS, 800 * PS)])
    assert found["rise_early"][0] == pytest.approx(-50.0, abs=1.0) and found["rise_early"][1]
    assert found["fall_late"][0] == pytest.approx(50.0, abs=1.0) and not found["fall_late"][1]
    assert bench.magnitude("rise_early", found["rise_early"][0]) == pytest.approx(50.0, abs=1.0)
    assert bench.magnitude("fall_late", found["fall_late"][0]) == pytest.approx(50.0, abs=1.0)


@pytest.mark.parametrize("toggle", [True, False])
def test_evaluate_crossing_reads_the_pair_its_toggle_clocked(toggle):
    # PR rises 90 ps before the CKI edge at 300 ps, so the crossing lies 90 ps + the latency early
    t, cki = clock([300 * PS], [550 * PS], 1000 * PS)
    _, pr = clock([210 * PS], [250 * PS], 1000 * PS)
    data = window_data(t, cki, np.zeros_like(t), pt=toggle, whp=toggle, whq=not toggle)
    data["v(pr)"] = pr
    found = bench.evaluate(data, VDD, [("pr_early", "toggle", ("pr", 1), 195 * PS, 300 * PS, (300 * PS, 500 * PS))])
    offset, inside = found["pr_early"]
    assert offset == pytest.approx(-90.0 - bench.DETECTOR_LATENCY / PS, abs=1.0)
    assert not inside
    data["v(xpc.whp)"], data["v(xpc.whq)"] = data["v(xpc.whq)"], data["v(xpc.whp)"]
    assert bench.evaluate(data, VDD, [("pr_early", "toggle", ("pr", 1), 195 * PS, 300 * PS, (300 * PS, 500 * PS))])[
        "pr_early"][1]


def test_evaluate_fails_on_a_missing_probe():
    t, clk = clock([100 * PS], [350 * PS], 1000 * PS)
    data = {"time": t, "v(clk_in)": clk, "v(fb)": clk, "v(fbp)": clk, "v(cki)": clk, "v(pr)": clk, "v(pf)": clk}
    with pytest.raises(KeyError):
        bench.evaluate(data, VDD, [("late_2g0", "l1", ("fb", 1), 100 * PS, 100 * PS, 400 * PS)])
    with pytest.raises(KeyError):
        bench.evaluate(data, VDD, [("pr_late", "toggle", ("pr", 1), 100 * PS, 100 * PS, (200 * PS, 400 * PS))])


def test_figure_names_put_the_band_after_the_unit():
    assert bench.figure_name("rise_early") == "near_rise_early_ps"
    assert bench.figure_name("fall_late_1g6") == "near_fall_late_ps_1g6"
    assert bench.figure_name("rise_late_2g4") == "near_rise_late_ps_2g4"
    assert bench.figure_name("pf_early") == "near_pf_early_ps"


# Flag run

def test_high_within_sees_a_short_pulse_and_rejects_a_span_without_samples():
    t, v = clock([400 * PS], [420 * PS], 1000 * PS)
    assert bench.high_within(t, v, VDD, 300 * PS, 500 * PS)
    assert not bench.high_within(t, v, VDD, 500 * PS, 900 * PS)
    with pytest.raises(bench.BenchError):
        bench.high_within(t, v, VDD, 900 * PS, 1200 * PS)


def test_walk_distance_takes_the_last_pulse_before_near_set():
    t = np.arange(0, 3001) * PS
    cki = np.array([500, 1000, 1500, 2000, 2500]) * PS
    # crossings 56, 54 and 52 ps ahead of CKI edges at 1000, 1500 and 2000 ps; NEAR sets after the third
    rises = [at - distance * PS + bench.DETECTOR_LATENCY for at, distance in zip(cki[1:4], (56, 54, 52))]
    _, pr = clock(rises, [at + 40 * PS for at in rises], 3000 * PS)
    _, near = clock([2100 * PS], [3000 * PS], 3000 * PS)
    assert bench.walk_distance(t, near, pr, VDD, 700 * PS, 2900 * PS, cki) == pytest.approx(52.0, abs=1.0)
    assert bench.walk_distance(t, np.zeros_like(t), pr, VDD, 700 * PS, 2900 * PS, cki) is None
    _, early = clock([800 * PS], [3000 * PS], 3000 * PS)
    with pytest.raises(bench.BenchError):
        bench.walk_distance(t, early, pr, VDD, 700 * PS, 2900 * PS, cki)


def test_flag_plan_clears_then_walks_two_ps_a_cycle_from_each_side():
    delays = {"ckp_rise": 13 * PS, "ckp_fall": 14 * PS, "cki_rise": 127 * PS, "cki_fall": 377 * PS,
              "pulse": 12 * PS}
    clk_rise, clk_fall, fb_rise, fb_fall, pr_rise, stop, controls, times = bench.flag_plan(
        delays, {"early": 48.0, "late": 44.0})
    cki = times["cki"]
    crossings = np.array(pr_rise) - bench.DETECTOR_LATENCY + delays["pulse"]
    offsets = [(at - cki[np.argmin(np.abs(cki - at))]) / PS for at in crossings]
    walk = bench.WALK_CYCLES
    assert offsets[:walk] == pytest.approx([-(48.0 + bench.WALK_START - 2 * step) for step in range(walk)])
    assert offsets[walk:] == pytest.approx([44.0 + bench.WALK_START - 2 * step for step in range(walk)])
    # the clear covers the second in-window FB edge, and later FB edges sit a quarter period off
    high, low = controls["clr"][1][0], controls["clr"][3][0]
    assert high < fb_rise[1] < low
    assert all(abs((at + delays["ckp_rise"] - cki[index]) / PS - 125.0) < 1 for index, at in
               enumerate(fb_rise) if index >= 2)
    assert controls["arm"][-1][1] == "{vdd}" and controls["arm"][-1][0] < times["walks"]["early"][0]
    assert times["stale"][0] < times["stale"][1] < times["after"] < times["walks"]["early"][0]
    assert stop > max(pr_rise) + 0.5 * bench.PERIOD
    bench.pwl("vfb", "fb", fb_rise, fb_fall)
    bench.pwl("vclk", "clk_in", clk_rise, clk_fall)


# Sticky outputs

def test_two_trips_in_a_row_need_the_same_sign_in_adjacent_cycles():
    apart = {"late_2g0": (40.0, False), "early_2g0": (-30.0, True), "rise_late_skew": (160.0, False)}
    together = {"late_2g0": (40.0, False), "rise_late_skew": (160.0, False), "early_2g0": (-30.0, True)}
    mixed = {"check_early": (-150.0, False), "late_2g0": (40.0, False)}
    assert not bench.twice_in_a_row(apart)
    assert bench.twice_in_a_row(together)
    assert not bench.twice_in_a_row(mixed)


# Run plan

DELAYS = [{"ckp_rise": 13 * PS, "ckp_fall": 14 * PS, "cki_rise": 127 * PS, "cki_fall": 377 * PS, "pulse": 12 * PS},
          {"ckp_rise": 11 * PS, "ckp_fall": 12 * PS, "cki_rise": 97 * PS, "cki_fall": 347 * PS, "pulse": 9 * PS},
          {"ckp_rise": 16 * PS, "ckp_fall": 17 * PS, "cki_rise": 150 * PS, "cki_fall": 400 * PS, "pulse": 16 * PS}]


@pytest.mark.parametrize("delays", DELAYS)
@pytest.mark.parametrize("end", [0, 1])
def test_plan_keeps_fb_pulses_wide_at_the_interval_ends(delays, end):
    values = {name: bench.magnitude(name, 1.0) * bench.WINDOWS[name][1][end] * PS for name in bench.WINDOWS}
    values.update({name: bench.magnitude(name, 1.0) * bench.THRESHOLD_RANGE[end] * PS
                   for name in bench.THRESHOLDS})
    for cycles in bench.RUNS:
        clk_rise, clk_fall, fb_rise, fb_fall, pr_rise, pf_rise, tests, stop = bench.plan(cycles, values, delays)
        assert len(fb_rise) == len(fb_fall) == len(cycles)
        assert stop > max(np.max(test[5]) for test in tests)
        edges = sorted(fb_rise + fb_fall)
        assert min(b - a for a, b in zip(edges, edges[1:])) > 80 * PS
        bench.pwl("vfb", "fb", fb_rise, fb_fall)
        # one crossing pulse a cycle, its pair picked before the next pulse toggles
        pulses = sorted(pr_rise + pf_rise)
        assert min(b - a for a, b in zip(pulses, pulses[1:])) > 0.6 * bench.PERIOD
        for test in tests:
            if test[1] == "toggle":
                assert test[3] < test[5][0] < min([at for at in pulses if at > test[3]] + [stop])
        bench.pulse_source("vpr", "pr_in", pr_rise)


@pytest.mark.parametrize("name, sign", [("pr_early", -1), ("pr_late", 1), ("pf_early", -1), ("pf_late", 1)])
def test_plan_places_the_crossing_by_the_latency_and_the_pulse_generator(name, sign):
    delays = DELAYS[0]
    values = {key: bench.magnitude(key, 1.0) * 50.0 * PS for key in list(bench.WINDOWS) + bench.THRESHOLDS}
    tests = bench.plan(bench.NOMINAL, values, delays)[6]
    test = next(test for test in tests if test[0] == name)
    assert test[1] == "toggle" and test[2] == (name[:2], 1)
    crossing = test[3] + delays["pulse"] - bench.DETECTOR_LATENCY
    assert (crossing - test[4]) / PS == pytest.approx(sign * 50.0)
    reference = delays["cki_rise"] if name.startswith("pr") else delays["cki_fall"]
    assert (test[4] - bench.PHASE) % bench.PERIOD == pytest.approx(reference % bench.PERIOD)


def test_every_search_gets_its_count_of_tests():
    counts = {}
    for cycles in bench.RUNS:
        for cycle in cycles:
            for name in cycle[1:]:
                if name is not None:
                    counts[name] = counts.get(name, 0) + 1
    banded = [name for name in list(bench.WINDOWS) + bench.THRESHOLDS if name.endswith(("1g6", "2g4"))]
    assert all(counts[name] == 3 for name in banded)
    assert all(counts[name] == 4 for name in list(bench.WINDOWS) + bench.THRESHOLDS if name not in banded)
    assert len(bench.WINDOWS) == 16 and len(bench.FB_WINDOWS) == 12


def test_plan_takes_cki_from_the_timing_run_and_rejects_a_short_one():
    delays = DELAYS[0]
    values = {key: bench.magnitude(key, 1.0) * 50.0 * PS for key in list(bench.WINDOWS) + bench.THRESHOLDS}
    cycles = bench.RUNS[0]
    timing = [(130 * PS, 380 * PS)] * len(cycles)
    timing[4] = (125 * PS, 470 * PS)
    tests = bench.plan(cycles, values, delays, timing)[6]
    starts = bench.PHASE + np.cumsum([0.0] + [bench.PERIODS[cycle[0]] for cycle in cycles])
    fall = next(test for test in tests if test[0] == "fall_late_1g6")
    assert (fall[4] - starts[4]) / PS == pytest.approx(470.0)
    rise = next(test for test in tests if test[0] == "rise_early_1g6")
    assert (rise[4] - starts[5]) / PS == pytest.approx(130.0)
    with pytest.raises(bench.BenchError):
        bench.plan(cycles, values, delays, timing[:-1])


# SIGN reversal

def test_bracket_known_answer_in_either_order():
    rows = [(-20.0, False), (-10.0, False), (-4.0, True), (5.0, True)]
    assert bench.bracket(rows) == (-10.0, -4.0, 1)
    assert bench.bracket(rows[::-1]) == (-10.0, -4.0, 1)


def test_bracket_of_the_other_sense():
    # SIGN_R of the old flop read low at late skews, so the reversal is found either way up
    assert bench.bracket([(-3.0, True), (2.0, False), (9.0, False)]) == (-3.0, 2.0, 1)


def test_bracket_takes_the_widest_pair_where_sign_changes_twice():
    rows = [(-12.0, False), (-6.0, True), (-1.0, False), (4.0, True)]
    assert bench.bracket(rows) == (-12.0, 4.0, 3)


def test_bracket_none_where_sign_never_changes_and_fails_when_empty():
    assert bench.bracket([(-5.0, True), (5.0, True)]) is None
    with pytest.raises(bench.BenchError):
        bench.bracket([])


def test_sign_plan_places_the_tree_source_a_tree_delay_ahead():
    delays = (60 * PS, 70 * PS)
    clk_rise, clk_fall, rises, falls, stop = bench.sign_plan(delays, [-10.0, 5.0], [3.0, -7.0])
    lead = bench.SIGN_LEAD
    # a tested cycle's edge reaches the pin at its CLK_IN edge plus the skew
    assert rises[lead] + delays[0] - clk_rise[lead + 1] == pytest.approx(-10 * PS)
    assert falls[lead + 1] + delays[1] - clk_fall[lead + 2] == pytest.approx(-7 * PS)
    assert rises[0] + delays[0] - clk_rise[1] == pytest.approx(bench.SIGN_LEAD_SKEW * PS)
    assert stop > max(falls)
    with pytest.raises(bench.BenchError):
        bench.sign_plan(delays, [1.0], [1.0, 2.0])


def pulses(t, highs, edge=10 * PS):
    """Waveform high over each (start, end) span, with linear edges centred on the span's ends"""
    times, levels = [0.0], [0.0]
    for start, end in highs:
        times += [start - edge / 2, start + edge / 2, end - edge / 2, end + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(t, times + [t[-1]], levels + [0.0])


def sign_record(skews_r, skews_f, reversal_r, reversal_f):
    """Waveforms of a SIGN run whose flags reverse at the given skews, SIGN high while FB is late"""
    clk_rise, clk_fall, _, _, stop = bench.sign_plan((0.0, 0.0), skews_r, skews_f)
    t = np.arange(0.0, stop, 1 * PS)
    tests = [(-100.0, -100.0)] * bench.SIGN_LEAD + list(zip(skews_r, skews_f))
    cycles = [(clk_rise[index + 1], clk_fall[index + 1], rise, fall) for index, (rise, fall) in enumerate(tests)]
    data = {"time": t,
            "v(clk_in)": pulses(t, [(start, end) for start, end, _, _ in cycles]),
            "v(fb)": pulses(t, [(start + rise * PS, end + fall * PS) for start, end, rise, fall in cycles]),
            "v(sign_r)": pulses(t, [(start + 50 * PS, start + 450 * PS) for start, _, rise, _ in cycles
                                    if rise > reversal_r]),
            "v(sign_f)": pulses(t, [(end + 50 * PS, end + 450 * PS) for _, end, _, fall in cycles
                                    if fall > reversal_f])}
    return data, clk_rise, clk_fall


def test_sign_results_read_skew_and_level_of_each_edge():
    data, clk_rise, clk_fall = sign_record([-12.0, 6.0], [-3.0, 8.0], -2.0, 4.0)
    found = bench.sign_results(data, VDD, clk_rise, clk_fall, 2)
    assert [round(skew, 1) for skew, _ in found["r"]] == [-12.0, 6.0]
    assert [level for _, level in found["r"]] == [False, True]
    assert [round(skew, 1) for skew, _ in found["f"]] == [-3.0, 8.0]
    assert [level for _, level in found["f"]] == [False, True]


def test_sign_results_fail_without_a_feedback_edge():
    data, clk_rise, clk_fall = sign_record([-12.0, 6.0], [-3.0, 8.0], -2.0, 4.0)
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(bench.BenchError):
        bench.sign_results(data, VDD, clk_rise, clk_fall, 2)


def test_transition_times_rise_and_fall_apart():
    t = np.arange(0.0, 3e-9, 0.25 * PS)
    spans = [(100 * PS + k * bench.PERIOD, 350 * PS + k * bench.PERIOD) for k in range(5)]
    times, levels = [0.0], [0.0]
    for start, end in spans:
        times += [start - 10 * PS, start + 10 * PS, end - 25 * PS, end + 25 * PS]
        levels += [0.0, VDD, VDD, 0.0]
    v = np.interp(t, times, levels)
    # 20 ps and 50 ps edges, 0 to 100 %, give 16 and 40 ps from 10 to 90 %
    assert bench.transition(t, v, VDD, 1) == pytest.approx(16 * PS, abs=0.2 * PS)
    assert bench.transition(t, v, VDD, -1) == pytest.approx(40 * PS, abs=0.2 * PS)
    with pytest.raises(bench.BenchError):
        bench.transition(t[:1200], v[:1200], VDD, 1)
