# Duty bench helpers
import re

import numpy as np
import pytest

from benches import duty
from model import deck
from model.deck import BenchError

PS = 1e-12
PERIOD = duty.PERIOD


def triangle(drift=0.0):
    t = np.arange(0, 3 * PERIOD + 1 * PS, 5 * PS)
    phase = (t / PERIOD) % 1
    v = 0.35 + 0.1 * np.where(phase < 0.5, 1 - 4 * phase, 4 * phase - 3) + drift * t / PERIOD
    return t, v


def pwl_points(line):
    numbers = [float(x) for x in re.search(r"pwl\((.*) r=0\)", line).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


# replayed triangles
def test_pwl_keeps_the_corners_and_drops_the_ramps():
    t, v = triangle()
    times, values = pwl_points(duty.periodic_pwl("vc1", "c1", t, v, PERIOD))
    assert times[0] == 0 and times[-1] == pytest.approx(PERIOD)
    assert len(times) <= 6
    assert np.interp(PERIOD / 2, times, values) == pytest.approx(0.25, abs=0.5e-3)
    assert np.interp(PERIOD / 4, times, values) == pytest.approx(0.35, abs=0.5e-3)
    assert np.interp(0.6 * PERIOD, times, values) == pytest.approx(0.29, abs=0.5e-3)


def test_pwl_closes_a_drifting_cycle():
    t, v = triangle(drift=2e-3)
    times, values = pwl_points(duty.periodic_pwl("vc1", "c1", t, v, PERIOD))
    assert values[-1] == pytest.approx(values[0], abs=1e-6)
    assert values[0] == pytest.approx(0.45 + 2e-3, abs=1e-4)


def test_pwl_fails_without_a_whole_cycle():
    t, v = triangle()
    with pytest.raises(BenchError):
        duty.periodic_pwl("vc1", "c1", t, v, 2.9 * PERIOD)


def test_closed_cycle_takes_out_the_drift():
    t, v = triangle(drift=4e-3)
    levels = duty.closed_cycle(t, v, PERIOD, [0.0, PERIOD / 4, PERIOD / 2, PERIOD])
    # the recorded level less the drift accrued since the start of the cycle
    assert levels == pytest.approx([0.454, 0.354, 0.254, 0.454], abs=1e-6)
    with pytest.raises(BenchError):
        duty.closed_cycle(t, v, 2.5 * PERIOD, [0.0])


def test_held_levels_come_from_the_closed_cycle():
    t, rising = triangle(drift=-10e-3)
    _, falling = triangle()
    data = {"time": t, "v(c3)": rising, "v(c2)": 0.6 - falling}
    levels = duty.held_levels(data, PERIOD)
    at_r = duty.supply.FREEZE_R % PERIOD
    at_f = (duty.supply.FREEZE_R + PERIOD / 2) % PERIOD
    expected_r = np.interp(PERIOD + at_r, t, rising) + 10e-3 * at_r / PERIOD
    expected_f = 0.6 - np.interp(PERIOD + at_f, t, falling)
    assert levels["h3"] == pytest.approx(expected_r, abs=1e-6)
    assert levels["h2"] == pytest.approx(expected_f, abs=1e-6)
    # 275 ps into the cycle for the rising hold and 25 ps for the falling one
    assert levels["h3"] == pytest.approx(0.27 - 10e-3 * 1.55 + 10e-3 * 0.55, abs=1e-6)
    assert levels["h2"] == pytest.approx(0.6 - 0.43, abs=1e-6)
    with pytest.raises(KeyError):
        duty.held_levels({"time": t, "v(c3)": rising}, PERIOD)


def test_simplify_keeps_a_kink():
    times = np.linspace(0, 1, 101)
    values = np.where(times < 0.3, times, 0.6 - times)
    kept = duty.simplify(times, values, 1e-3)
    assert list(times[kept]) == pytest.approx([0.0, 0.3, 1.0])


# worst seed
def test_worst_error_in_both_orders():
    assert duty.worst_error({1: 0.5, 2: -2.5, 3: 1.0}) == (2.5, 2)
    assert duty.worst_error({1: -0.5, 2: 2.5, 3: -1.0}) == (2.5, 2)
    assert duty.worst_error({1: 2.5, 2: -0.5}) == (2.5, 1)


def test_worst_error_fails_without_seeds():
    with pytest.raises(BenchError):
        duty.worst_error({})


# design target
def test_design_target_known_answer():
    mean, spread, target = duty.design_target({1: 1.0, 2: 2.0, 3: 3.0, 4: 4.0})
    assert mean == pytest.approx(2.5)
    assert spread == pytest.approx(1.2909944, rel=1e-6)
    assert target == pytest.approx(2.5 + 3 * 1.2909944, rel=1e-6)


def test_design_target_holds_on_either_side():
    assert duty.design_target([-1.0, -2.0, -3.0, -4.0]) == pytest.approx((-2.5, 1.2909944, 6.3729833), rel=1e-6)
    assert duty.design_target([0.5, -0.5])[2] == pytest.approx(3 * 0.7071068, rel=1e-6)


def test_design_target_fails_without_a_spread():
    with pytest.raises(BenchError):
        duty.design_target({1: 1.0})
    with pytest.raises(BenchError):
        duty.design_target([1.0, float("nan")])


# mismatch on the netlist of the bench
def cells():
    return "".join((deck.ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("detector", "pulsegen", "srflop"))


def devices(cell):
    text = (deck.ROOT / "spice" / f"{cell}.sp").read_text()
    return len(re.findall(r"(?m)^N", text))


def test_seed_netlist_touches_each_device_of_the_five_cells_once():
    text = duty.seed_netlist(cells(), 4)
    expected = 2 * (devices("detector") + devices("pulsegen")) + devices("srflop")
    assert len(re.findall(r"delvtrand=", text)) == expected
    assert ".subckt detector_r" in text and ".subckt pulsegen_f" in text


def test_seed_netlist_repeats_per_seed():
    assert duty.seed_netlist(cells(), 4) == duty.seed_netlist(cells(), 4)
    assert duty.seed_netlist(cells(), 4) != duty.seed_netlist(cells(), 5)
    assert "delvtrand" not in duty.seed_netlist(cells(), None)


def test_seed_netlist_draws_the_same_in_another_cell_order():
    def offsets(text):
        found = {}
        cell = None
        for line in text.splitlines():
            if line.lower().startswith(".subckt"):
                cell = line.split()[1]
            match = re.match(r"(N\S+) .* delvtrand=(\S+)", line)
            if match:
                found[(cell, match.group(1))] = float(match.group(2))
        return found
    first = offsets(duty.seed_netlist(cells(), 4))
    reordered = "".join((deck.ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("srflop", "pulsegen", "detector"))
    assert len(first) > 40
    assert offsets(duty.seed_netlist(reordered, 4)) == first
