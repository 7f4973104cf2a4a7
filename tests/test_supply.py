# Supply ripple bench measurements
import numpy as np
import pytest

from benches import supply
from model.deck import BenchError

PS = 1e-12
PERIOD = supply.PERIOD


def edges(count, deviation=None, start=100 * PS):
    grid = start + np.arange(count) * PERIOD
    return grid if deviation is None else grid + np.asarray(deviation)


# matching rippled edges to clean ones
def test_deviation_known_answer():
    shift = 3 * PS * np.sin(np.arange(30) * 0.2)
    found = supply.matched_deviation(edges(30), edges(30, shift), 0, 30 * PERIOD)
    assert found == pytest.approx(shift, abs=1e-16)


def test_deviation_sign_follows_the_rippled_run():
    late = supply.matched_deviation(edges(30), edges(30, np.full(30, 2 * PS)), 0, 30 * PERIOD)
    early = supply.matched_deviation(edges(30, np.full(30, 2 * PS)), edges(30), 0, 30 * PERIOD)
    assert np.all(late == pytest.approx(2 * PS)) and np.all(early == pytest.approx(-2 * PS))


def test_deviation_keeps_only_the_window():
    shift = np.where(np.arange(30) < 10, 50 * PS, 1 * PS)
    found = supply.matched_deviation(edges(30), edges(30, shift), 10 * PERIOD, 30 * PERIOD)
    assert found.size == 20 and np.max(found) == pytest.approx(1 * PS)


@pytest.mark.parametrize("rippled", [
    edges(10),                                   # too few edges in the window
    edges(30, np.full(30, PERIOD / 3)),          # no clean edge nearby
    np.sort(np.concatenate([edges(30), edges(1, start=140 * PS)])),  # extra edge
])
def test_deviation_fails_on_bad_edges(rippled):
    with pytest.raises(BenchError):
        supply.matched_deviation(edges(30), rippled, 0, 30 * PERIOD)


def test_deviation_fails_without_a_clean_run():
    with pytest.raises(BenchError):
        supply.matched_deviation(np.array([]), edges(30), 0, 30 * PERIOD)


# peak-to-peak over the whole ripple period
def test_jitter_pp_of_a_whole_period():
    whole = 4 * PS * np.sin(np.linspace(0, 2 * np.pi, 40, endpoint=False))
    assert supply.jitter_pp(whole) == pytest.approx(8 * PS)


def test_jitter_pp_reads_both_sides_in_both_orders():
    # an uneven response: its peak-to-peak is not twice its larger side
    assert supply.jitter_pp([1 * PS, -3 * PS]) == pytest.approx(4 * PS)
    assert supply.jitter_pp([-3 * PS, 1 * PS]) == pytest.approx(4 * PS)
    assert supply.jitter_pp([5 * PS, 6 * PS]) == pytest.approx(1 * PS)


def test_window_is_the_second_ripple_period():
    assert supply.WINDOW == pytest.approx((supply.RIPPLE_PERIOD, 2 * supply.RIPPLE_PERIOD))


@pytest.mark.parametrize("bad", [[], [1 * PS], [1 * PS, np.nan]])
def test_jitter_pp_fails_without_data(bad):
    with pytest.raises(BenchError):
        supply.jitter_pp(bad)


def test_worst_edge_in_both_orders():
    assert supply.worst_edge({"out_rise": 7 * PS, "out_fall": 3 * PS}) == pytest.approx(7 * PS)
    assert supply.worst_edge({"out_rise": 3 * PS, "out_fall": 7 * PS}) == pytest.approx(7 * PS)
    with pytest.raises(KeyError):
        supply.worst_edge({"out_rise": 3 * PS})


# stages before OUT
def test_crossing_of_running_and_held_levels():
    t = np.arange(0, 2 * PERIOD, 1 * PS)
    triangle = 0.35 + 0.1 * (2 * np.abs(((t / PERIOD) % 1) - 0.5) * 2 - 1)
    data = {"time": t, "v(cki)": np.where((t % PERIOD) < PERIOD / 2, 0.7, 0.0),
            "v(c1)": triangle, "v(out)": np.zeros_like(t), "v(pr)": np.zeros_like(t), "v(pf)": np.zeros_like(t),
            "v(h1)": triangle, "v(h3)": np.full_like(t, 0.40), "v(h4)": triangle, "v(h2)": np.full_like(t, 0.30)}
    found = supply.edge_sets(data, 0.7)
    # rising through 0.40 is three quarters up the rising half, 0.30 one quarter up
    assert found["cross_r"][0] == pytest.approx(0.5 * PERIOD + 0.375 * PERIOD, abs=1.5 * PS)
    assert found["cross_f"][0] == pytest.approx(0.5 * PERIOD + 0.125 * PERIOD, abs=1.5 * PS)
    assert found["cki_fall"][0] == pytest.approx(PERIOD / 2, abs=1.5 * PS)


