"""Phase comparator fit tests"""

import numpy as np
import pytest

from benches import phasecomp as phasecomp_bench
from model import deck, fit_phasecomp as fit

PS = 1e-12


def bisect(search, boundary, error=0.0):
    """Run a search against a known boundary, inside on the side of its inside end"""
    inside_below = search.direction > 0
    while not search.done():
        value = search.next_value() + error
        search.update(value, value < boundary if inside_below else value > boundary)
    return search


# Bisection

def test_bisection_finds_a_known_threshold_to_the_resolution():
    print("bisection, inside below outside")
    search = bisect(fit.Bisection("late", 20.0, 50.0), 31.3)
    low, high = search.span()
    assert low < 31.3 <= high
    assert high - low <= fit.RESOLUTION
    assert search.tests == 4
    assert search.boundary() == pytest.approx(31.3, abs=fit.RESOLUTION / 2)
    assert not search.notes


def test_bisection_with_inside_above_outside():
    print("bisection, inside above outside")
    search = bisect(fit.Bisection("window", 68.0, 32.0), 44.0)
    low, high = search.span()
    assert low <= 44.0 < high
    assert high - low <= fit.RESOLUTION
    assert search.tests == 4


def test_bisection_follows_a_boundary_past_either_end():
    print("bisection past the outside end, then past the inside end")
    search = bisect(fit.Bisection("late", 20.0, 50.0, limit=8), 57.0)
    assert search.span()[0] < 57.0 <= search.span()[1]
    assert np.ptp(search.span()) <= fit.RESOLUTION
    search = bisect(fit.Bisection("late", 20.0, 50.0, limit=8), 14.0)
    assert search.span()[0] < 14.0 <= search.span()[1]
    search = bisect(fit.Bisection("window", 68.0, 32.0, limit=8), 25.0)
    assert search.span()[0] <= 25.0 < search.span()[1]


def test_bisection_keeps_to_the_resolution_with_placement_error():
    print("bisection with every edge 0.4 ps off its target")
    search = bisect(fit.Bisection("late", 20.0, 50.0), 36.1, error=0.4)
    assert search.span()[0] < 36.1 <= search.span()[1]
    assert np.ptp(search.span()) <= fit.RESOLUTION


def test_bisection_takes_the_middle_of_disagreeing_results():
    print("bisection, an inside result past an outside one")
    search = fit.Bisection("late", 20.0, 50.0)
    search.update(30.0, False)
    search.update(34.0, True)
    assert search.crossed() and search.done()
    assert search.span() == (30.0, 34.0)
    assert search.boundary() == pytest.approx(32.0)
    assert len(search.notes) == 1
    search = fit.Bisection("late", 20.0, 50.0)
    search.update(34.0, True)
    search.update(30.0, False)
    assert search.span() == (30.0, 34.0) and len(search.notes) == 1


def test_bisection_fails_on_garbled_input():
    print("bisection, garbled input")
    with pytest.raises(ValueError):
        fit.Bisection("late", 30.0, 30.0)
    with pytest.raises(ValueError):
        fit.Bisection("late", float("nan"), 30.0)
    with pytest.raises(ValueError):
        fit.Bisection("late", 20.0, 50.0, resolution=0.0)
    search = fit.Bisection("late", 20.0, 50.0)
    with pytest.raises(deck.BenchError):
        search.update(float("nan"), True)


def test_bisection_fails_without_both_sides_or_past_its_limit():
    print("bisection, one side only and past the limit")
    search = fit.Bisection("late", 20.0, 50.0, limit=2)
    search.update(35.0, True)
    with pytest.raises(deck.BenchError):
        search.span()
    search.update(42.5, True)
    assert not search.done()
    with pytest.raises(deck.BenchError):
        search.next_value()


# Window sides

def test_wider_takes_the_larger_side_in_either_order():
    print("wider window side, both orders")
    assert fit.wider(46e-12, 53e-12) == 53e-12
    assert fit.wider(53e-12, 46e-12) == 53e-12


def test_wider_fails_on_a_missing_side():
    print("wider window side, missing or negative")
    with pytest.raises(deck.BenchError):
        fit.wider(float("nan"), 50e-12)
    with pytest.raises(deck.BenchError):
        fit.wider(-5e-12, 50e-12)


# Searches over fake runs

BOUNDARIES = {"late_2g0": 31.3, "early_2g0": 28.9, "rise_early": 52.7, "rise_late": 55.5, "fall_early": 44.6,
              "fall_late": 50.9, "pr_early": 53.1, "pr_late": 49.2, "pf_early": 50.9, "pf_late": 42.3}


def fake_run(placement_error, scale=1.0):
    """A comparator whose boundaries are known, its edges off their programmed times by a fixed error"""
    def run(corner, index, values, delays, presets):
        found = {}
        for name, value in values.items():
            offset = value / PS + placement_error
            found[name] = (offset, phasecomp_bench.magnitude(name, offset) < BOUNDARIES[name] * scale)
        found["rise_early_skew"] = (33.0 * scale, False)
        found["rise_late_skew"] = (90.0, False)
        return found
    return run


@pytest.mark.parametrize("placement_error", [0.0, 0.5, -0.5])
def test_search_runs_find_every_boundary(monkeypatch, placement_error):
    print(f"searches over fake runs, edges {placement_error} ps off")
    runs = []
    run = fake_run(placement_error)

    def counted(*args):
        runs.append(args[1])
        return run(*args)

    monkeypatch.setattr(fit, "comparator_run", counted)
    found = fit.search_runs(None, {}, "")
    for name, boundary in BOUNDARIES.items():
        low, high = found[name].span()
        assert low <= boundary <= high, name
        assert high - low <= fit.RESOLUTION, name
    assert len(runs) <= 5


@pytest.mark.parametrize("scale", [0.75, 1.35])
def test_search_runs_follow_boundaries_to_the_corners(monkeypatch, scale):
    print(f"searches over fake runs, every boundary scaled by {scale}")
    monkeypatch.setattr(fit, "comparator_run", fake_run(0.3, scale))
    found = fit.search_runs(None, {}, "")
    for name, boundary in BOUNDARIES.items():
        low, high = found[name].span()
        assert low <= boundary * scale <= high, name
        assert high - low <= fit.RESOLUTION, name


def test_search_runs_fail_on_a_boundary_out_of_reach(monkeypatch):
    print("searches over fake runs, a window that never closes")
    run = fake_run(0.0)

    def open_window(corner, index, values, delays, presets):
        found = run(corner, index, values, delays, presets)
        found["fall_late"] = (found["fall_late"][0], True)
        return found

    monkeypatch.setattr(fit, "comparator_run", open_window)
    with pytest.raises(deck.BenchError):
        fit.search_runs(None, {}, "")


# Cycle plan

def plan_edges(side):
    """FB edges of the fit's cycles with every window side at side ps and the thresholds at 35 ps"""
    delays = {"ckp_rise": 15e-12, "ckp_fall": 16e-12, "cki_rise": 168e-12, "cki_fall": 418e-12, "pulse": 9e-12}
    values = {name: phasecomp_bench.magnitude(name, 1.0) * (35.0 if name in fit.THRESHOLDS else side) * PS
              for name in fit.THRESHOLDS + fit.FB_WINDOWS + fit.CROSSING_WINDOWS}
    return phasecomp_bench.plan(fit.CYCLES, values, delays)


@pytest.mark.parametrize("side", [35.0, 70.0])
def test_cycles_leave_fb_low_before_every_threshold_test(side):
    print(f"cycle plan, window sides {side} ps")
    fb_rise, fb_fall = plan_edges(side)[2:4]
    fit.check_low_before_thresholds(fb_rise, fb_fall)
    assert min(np.diff(np.sort(np.r_[fb_rise, fb_fall]))) > 100 * PS


def test_bench_order_fails_the_low_pulse_check_at_ss_cold():
    print("cycle plan, the bench's nominal order at ss_cold")
    delays = {"ckp_rise": 15e-12, "ckp_fall": 16e-12, "cki_rise": 168e-12, "cki_fall": 418e-12, "pulse": 9e-12}
    values = {name: phasecomp_bench.magnitude(name, 1.0) * (35.0 if name in fit.THRESHOLDS else 57.0) * PS
              for name in fit.THRESHOLDS + fit.FB_WINDOWS + fit.CROSSING_WINDOWS}
    fb_rise, fb_fall = phasecomp_bench.plan(phasecomp_bench.NOMINAL, values, delays)[2:4]
    with pytest.raises(deck.BenchError):
        fit.check_low_before_thresholds(fb_rise, fb_fall, phasecomp_bench.NOMINAL)


# Assembled fields

def fake_fit(monkeypatch, pr_side, pf_side):
    delays = {"ckp_rise": 13e-12, "ckp_fall": 14e-12, "cki_rise": 127e-12, "cki_fall": 377e-12, "pulse": 8e-12}
    monkeypatch.setattr(fit.phasecomp_bench, "settle", lambda corner: (delays, ""))
    monkeypatch.setattr(fit.phasecomp_bench, "rest", lambda corner, presets: "")

    def searches(corner, delays, presets):
        found = {}
        for name in fit.THRESHOLDS + fit.FB_WINDOWS + fit.CROSSING_WINDOWS:
            middle = pr_side if name.startswith("pr") else pf_side if name.startswith("pf") else 40.0
            search = fit.Bisection(name, 20.0, 60.0)
            search.update(middle - 1.0, True)
            search.update(middle + 1.0, False)
            found[name] = search
        return found

    monkeypatch.setattr(fit, "search_runs", searches)
    rise, fall = np.array([47.0, 46.0, 45.0, 44.0]) * PS, np.array([49.0, 48.0, 47.0, 46.0]) * PS
    monkeypatch.setattr(fit, "offset_steps", lambda corner: (rise, fall))


class FakeCorner:
    name = "fake"

    def __init__(self, folder):
        self.folder = folder


@pytest.mark.parametrize("pr_side, pf_side", [(53.0, 46.0), (46.0, 53.0)])
def test_fit_fields_take_the_wider_crossing_side(monkeypatch, tmp_path, pr_side, pf_side):
    print(f"fit fields, PR side {pr_side} ps and PF side {pf_side} ps")
    fake_fit(monkeypatch, pr_side, pf_side)
    fitted = fit.fit_phasecomp(FakeCorner(tmp_path))
    assert fitted["near_windows"]["crossing_early"] == pytest.approx(53.0 * PS)
    assert fitted["near_windows"]["crossing_late"] == pytest.approx(53.0 * PS)
    assert fitted["near_windows"]["rise_early"] == pytest.approx(40.0 * PS)
    assert fitted["trip_late"] == pytest.approx(40.0 * PS)
    assert fitted["offset_steps"] == pytest.approx(tuple(np.array([48.0, 47.0, 46.0, 45.0]) * PS))
    assert fitted["notes"]["near_cki_rise"] == pytest.approx(127e-12)
    assert fitted["notes"]["near_crossing_rise_early"] == pytest.approx(pr_side * PS)
    assert set(fitted["near_windows"]) == {"rise_early", "rise_late", "fall_early", "fall_late",
                                           "crossing_early", "crossing_late"}
