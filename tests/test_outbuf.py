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


# escape arithmetic
def test_free_margin_one_step_known_answer():
    # At 50 % duty both windows sit on the CKI edges, -55 to 40 ps (or -40 to 55 ps) with the
    # residual. One step of 100 ps leaves 2.5 ps at a feedback phase of 192.5 ps, and one of
    # 50 ps cannot jump the 95 ps window.
    margin = outbuf.free_margin([100 * PS], [100 * PS], frequencies=[2e9], duties=[0.5])
    assert margin == pytest.approx(2.5 * PS, abs=0.01 * PS)
    assert outbuf.free_margin([50 * PS], [50 * PS], frequencies=[2e9], duties=[0.5]) < 0


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_free_margin_widens_the_trim_side(duty):
    # At 45 % duty the falling window is -105 to 40 ps, which is -80 to 65 ps in rising phase.
    # Two steps of 75 ps leave 2.5 ps. Widening the other side would leave no free position.
    margin = outbuf.free_margin([75 * PS] * 2, [75 * PS] * 2, frequencies=[2e9], duties=[duty])
    assert margin == pytest.approx(2.5 * PS, abs=0.01 * PS)


def test_free_margin_uses_each_edge_own_steps():
    good = [75 * PS] * 2
    short = [10 * PS] * 2
    assert outbuf.free_margin(good, good, frequencies=[2e9], duties=[0.45]) > 0
    assert outbuf.free_margin(good, short, frequencies=[2e9], duties=[0.45]) < 0
    assert outbuf.free_margin(short, good, frequencies=[2e9], duties=[0.45]) < 0


def test_free_margin_over_the_range():
    # The falling edge's four steps must reach 157.5 ps at 1.6 GHz and 45 % duty
    assert outbuf.free_margin([45 * PS] * 4, [45 * PS] * 4) > 0
    assert outbuf.free_margin([38 * PS] * 4, [38 * PS] * 4) < 0
    assert outbuf.free_margin([45 * PS] * 4, [45 * PS, 45 * PS, 45 * PS, 20 * PS]) < 0


def test_free_margin_rejects_bad_steps():
    with pytest.raises(ValueError):
        outbuf.free_margin([45 * PS] * 4, [45 * PS] * 3)
    with pytest.raises(ValueError):
        outbuf.free_margin([45 * PS, np.nan, 45 * PS, 45 * PS], [45 * PS] * 4)
    with pytest.raises(ValueError):
        outbuf.free_margin([], [])


def test_widest_window_grows_with_slack():
    assert outbuf.widest_window([100 * PS], [100 * PS]) == pytest.approx(40 * PS)
    wide = outbuf.widest_window([45 * PS] * 4, [45 * PS] * 4)
    assert 50 * PS < wide < 52 * PS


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
