# outbuf bench measurements
import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import outbuf  # noqa: E402
from model.deck import BenchError  # noqa: E402

PS = 1e-12
PERIOD = 500 * PS


def edges_with_delays(delays, times, counts, stop):
    """Reference edges every period and output edges delayed by the setting in force"""
    reference = np.arange(0.0, stop, PERIOD)
    settings = np.searchsorted(np.asarray(times), reference, side="right")
    in_force = np.array([0] + list(counts))[settings]
    output = reference + np.asarray(delays)[in_force]
    return reference, output[output < stop]


# step sizes
def test_step_sizes_known_answer():
    delays = np.array([80, 130, 181, 231, 282]) * PS
    assert outbuf.step_sizes(delays, PERIOD) == pytest.approx(np.array([50, 51, 50, 51]) * PS)


def test_step_sizes_wrap_across_the_period():
    # 480 ps to 30 ps is a step of 50 ps, not one of -450 ps
    assert outbuf.step_sizes(np.array([480, 30]) * PS, PERIOD) == pytest.approx([50 * PS])


# setting delays
def test_setting_delays_known_answer():
    times, counts = [4e-9, 6e-9, 8e-9], [1, 2, 1]
    stop = 10e-9
    reference, output = edges_with_delays(np.array([80, 130, 190]) * PS, times, counts, stop)
    found = outbuf.setting_delays(reference, output, PERIOD, times, counts, stop)
    assert found == pytest.approx(np.array([80, 130, 190]) * PS)


def test_setting_delays_above_a_period_wrap():
    times, counts = [4e-9], [1]
    stop = 8e-9
    reference, output = edges_with_delays(np.array([80, 620]) * PS, times, counts, stop)
    found = outbuf.setting_delays(reference, output, PERIOD, times, counts, stop)
    assert found == pytest.approx(np.array([80, 120]) * PS)


def test_setting_delays_fail_without_a_settled_edge():
    times, counts = [4e-9, 4.6e-9], [1, 0]
    stop = 8e-9
    reference, output = edges_with_delays(np.array([80, 130]) * PS, times, counts, stop)
    with pytest.raises(BenchError):
        outbuf.setting_delays(reference, output, PERIOD, times, counts, stop)


def test_setting_delays_fail_on_missing_edges():
    with pytest.raises(BenchError):
        outbuf.setting_delays(np.arange(0, 8e-9, PERIOD), np.array([]), PERIOD, [4e-9], [1], 8e-9)
    with pytest.raises(BenchError):
        outbuf.setting_delays(np.arange(0, 8e-9, PERIOD), np.arange(0, 8e-9, PERIOD), PERIOD, [4e-9], [1, 2], 8e-9)


# step figures
def test_step_figures_known_answer():
    figures = outbuf.step_figures(np.array([50, 51, 52, 53]) * PS, np.array([44, 45, 46, 47]) * PS)
    assert figures["step1_ps"] == pytest.approx(47 * PS)
    assert figures["step4_ps"] == pytest.approx(50 * PS)
    assert figures["step_min_ps"] == pytest.approx(44 * PS)
    assert figures["step_max_ps"] == pytest.approx(53 * PS)


def test_step_figures_take_either_edge():
    low, high = np.array([40, 48, 48, 48]) * PS, np.array([48, 48, 48, 58]) * PS
    for rise, fall in ((low, high), (high, low)):
        figures = outbuf.step_figures(rise, fall)
        assert figures["step_min_ps"] == pytest.approx(40 * PS)
        assert figures["step_max_ps"] == pytest.approx(58 * PS)
        assert figures["step1_ps"] == pytest.approx(44 * PS)


def test_step_figures_fail_on_garbled_steps():
    with pytest.raises(BenchError):
        outbuf.step_figures([48 * PS] * 3, [48 * PS] * 3)
    with pytest.raises(BenchError):
        outbuf.step_figures([48 * PS, np.nan, 48 * PS, 48 * PS], [48 * PS] * 4)


# escape arithmetic
def test_arcs_match_the_plan():
    # 60 ps windows: the falling edge's window sits 31.25 ps off the rising one's at 1.6 GHz and
    # 20.8 ps off at 2.4 GHz, on either side at 45 and 55 % duty
    blocked, free = outbuf.arcs(1.6e9, 0.45)
    assert blocked.max() == pytest.approx(151.25 * PS, abs=0.5 * PS)
    assert free.min() == pytest.approx(161.25 * PS, abs=0.5 * PS)
    for duty in (0.45, 0.55):
        blocked, free = outbuf.arcs(2.4e9, duty)
        assert free.min() == pytest.approx(67.5 * PS, abs=0.5 * PS)
        assert blocked.max() == pytest.approx(140.8 * PS, abs=0.5 * PS)


def test_arcs_share_the_windows_at_half_duty():
    blocked, free = outbuf.arcs(2e9, 0.5)
    assert blocked.tolist() == pytest.approx([120 * PS], abs=0.5 * PS)
    assert free.tolist() == pytest.approx([130 * PS], abs=0.5 * PS)


def test_free_margin_two_steps_known_answer():
    # At 2 GHz and 50 % duty 120 ps of every 250 ps is blocked. Two steps of 70 ps leave 10 ps at
    # a feedback phase of 180 ps, where the first and the last count sit 10 ps clear. One step of
    # 100 ps cannot clear the 120 ps.
    margin = outbuf.free_margin([70 * PS] * 2, [70 * PS] * 2, frequencies=[2e9], duties=[0.5])
    assert margin == pytest.approx(10 * PS, abs=0.13 * PS)
    assert outbuf.free_margin([100 * PS], [100 * PS], frequencies=[2e9], duties=[0.5]) < 0


def test_free_margin_clears_the_blocked_arc():
    # Four steps of 40 ps reach 160 ps over the 151.25 ps arc, half the excess on each side
    margin = outbuf.free_margin([40 * PS] * 4, [40 * PS] * 4, frequencies=[1.6e9], duties=[0.45])
    assert margin == pytest.approx(4.375 * PS, abs=0.25 * PS)
    assert outbuf.free_margin([37 * PS] * 4, [37 * PS] * 4, frequencies=[1.6e9], duties=[0.45]) < 0


def test_free_margin_no_step_jumps_the_free_arc():
    # At 2.4 GHz four steps of 60 ps leave no gap over 60 ps for the 67.5 ps free arc; steps of
    # 70 ps leave gaps of 68.3 ps, which the arc fits in
    margin = outbuf.free_margin([60 * PS] * 4, [60 * PS] * 4, frequencies=[2.4e9], duties=[0.45])
    assert margin == pytest.approx(3.75 * PS, abs=0.13 * PS)
    assert outbuf.free_margin([70 * PS] * 4, [70 * PS] * 4, frequencies=[2.4e9], duties=[0.45]) < 0


def test_free_margin_uses_each_edge_own_steps():
    good = [45 * PS] * 4
    short = [20 * PS] * 4
    assert outbuf.free_margin(good, good, frequencies=[1.6e9], duties=[0.45]) > 0
    assert outbuf.free_margin(good, short, frequencies=[1.6e9], duties=[0.45]) < 0
    assert outbuf.free_margin(short, good, frequencies=[1.6e9], duties=[0.45]) < 0


def test_free_margin_over_the_range():
    assert outbuf.free_margin([38 * PS] * 4, [38 * PS] * 4) > 0
    assert outbuf.free_margin([60 * PS] * 4, [60 * PS] * 4) > 0
    assert outbuf.free_margin([37 * PS] * 4, [37 * PS] * 4) < 0
    assert outbuf.free_margin([45 * PS] * 4, [45 * PS, 45 * PS, 45 * PS, 10 * PS]) < 0


def test_free_margin_rejects_bad_steps():
    with pytest.raises(ValueError):
        outbuf.free_margin([45 * PS] * 4, [45 * PS] * 3)
    with pytest.raises(ValueError):
        outbuf.free_margin([45 * PS, np.nan, 45 * PS, 45 * PS], [45 * PS] * 4)
    with pytest.raises(ValueError):
        outbuf.free_margin([], [])


def test_widest_window_known_answer():
    # At 2.4 GHz and 45 % duty steps of 45 ps need a free arc of 187.5 ps - 2W over 45 ps
    wide = outbuf.widest_window([45 * PS] * 4, [45 * PS] * 4, frequencies=[2.4e9], duties=[0.45])
    assert wide == pytest.approx(71.25 * PS, abs=0.3 * PS)
    assert outbuf.widest_window([100 * PS], [100 * PS]) == pytest.approx(40 * PS)


# offset pins
def test_schedule_walks_distinct_phases():
    times, counts = outbuf.schedule(PERIOD, 8)
    phases = np.round((np.array(times) % PERIOD) / PERIOD * 8).astype(int) % 8
    assert sorted(phases) == list(range(8))
    with pytest.raises(ValueError):
        outbuf.schedule(PERIOD, 9)


def test_offset_sources_form_a_thermometer_code():
    times, counts = outbuf.schedule()
    assert counts == [1, 2, 3, 4, 3, 2, 1, 0]
    text = outbuf.offset_sources(times, counts)
    for pin in range(4):
        line = next(line for line in text.splitlines() if line.startswith(f"voffs{pin} "))
        values = re.findall(r"(\S+) \{vdd\*(\d)\}", line)
        rising = [float(t) for t, level in values if level == "1"]
        falling = [float(t) for (t, level), (_, before) in zip(values[1:], values[:-1])
                   if level == "0" and before == "1"]
        assert rising[0] == pytest.approx(times[pin] + 20 * PS)
        assert falling[0] == pytest.approx(times[7 - pin] + 20 * PS)
