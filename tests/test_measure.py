"""Loop measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import (align_cycles, average_power, crossings, duty, edge_times,
                           min_pulse_fraction, read_wrdata, skew_per_edge, worst_abs)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
PERIOD = 500 * PS
VDD = 0.7
RAMP = 20 * PS
TOLERANCE = 0.001 * PS


def wave(rises, falls, stop):
    """Sample a clock with linear ramps centred on the given edge times."""
    knots = [(r - RAMP / 2, 0.0) for r in rises] + [(r + RAMP / 2, VDD) for r in rises]
    knots += [(f - RAMP / 2, VDD) for f in falls] + [(f + RAMP / 2, 0.0) for f in falls]
    knots.sort()
    t = np.arange(round(stop / PS) + 1) * PS
    return t, np.interp(t, [k[0] for k in knots], [k[1] for k in knots])


def clock(duty_cycle, delay, cycles=20):
    """Sample a 2 GHz clock whose first rising edge is at delay."""
    rises = delay + np.arange(cycles) * PERIOD
    return wave(rises, rises + duty_cycle * PERIOD, cycles * PERIOD)


def inverted(duty_cycle, delay, cycles=20):
    """Sample the complement of clock(), so its duty is 1 - duty_cycle."""
    t, v = clock(duty_cycle, delay, cycles)
    return t, VDD - v


# Read wrdata files

def test_read_pairs():
    t, vectors = read_wrdata(CASES / "wrdata_pairs.txt", ["v(ref)", "v(fb)"], single_scale=False)
    assert np.allclose(t, [0, PS, 2 * PS, 3 * PS], rtol=0, atol=1e-18)
    assert list(vectors["v(ref)"]) == [0, 0.35, 0.7, 0.7]
    assert list(vectors["v(fb)"]) == [0.7, 0.65, 0.35, 0]


def test_read_single_scale():
    t, vectors = read_wrdata(CASES / "wrdata_single.txt", ["v(ref)", "v(fb)"], single_scale=True)
    assert t.size == 4
    assert list(vectors["v(ref)"]) == [0, 0.35, 0.7, 0.7]
    assert list(vectors["v(fb)"]) == [0.7, 0.65, 0.35, 0]


def test_read_wrong_scale_flag():
    with pytest.raises(ValueError, match="expected 3 columns, found 4"):
        read_wrdata(CASES / "wrdata_pairs.txt", ["v(ref)", "v(fb)"], single_scale=True)


def test_read_pairs_with_mismatched_scale(tmp_path):
    path = tmp_path / "scale.txt"
    path.write_text(" 0 0 0 1\n 1e-12 1 2e-12 0\n")
    with pytest.raises(ValueError, match="time column"):
        read_wrdata(path, ["a", "b"], single_scale=False)


def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["a"], single_scale=True)


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    ("\n  \n", "no data rows"),
    (" 0 0 0 1\n 1e-12 1 1e-12\n", ":2: expected 4 columns, found 3"),
    (" 0 0 0 1\n 1e-12 1 1e-12 high\n", ":2: 'high' is not a number"),
    (" 0 0 0 1\n 1e-12 nan 1e-12 0\n", ":2: NaN"),
    (" 1e-12 0 1e-12 1\n 0 1 0 0\n", "not strictly increasing"),
])
def test_read_garbled(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path, ["a", "b"], single_scale=False)


# Find edges

def test_crossings_rising_and_falling():
    t, v = clock(0.30, 87 * PS)
    rising = crossings(t, v, VDD / 2, 1)
    falling = crossings(t, v, VDD / 2, -1)
    assert rising.size == 20 and falling.size == 20
    assert np.allclose(rising, 87 * PS + np.arange(20) * PERIOD, rtol=0, atol=TOLERANCE)
    assert np.allclose(falling, 237 * PS + np.arange(20) * PERIOD, rtol=0, atol=TOLERANCE)


def test_crossings_follow_level():
    t, v = clock(0.30, 87 * PS)

    # Quarter supply is reached a quarter ramp early
    rising = crossings(t, v, VDD / 4, 1)
    assert rising[0] == pytest.approx(82 * PS, abs=TOLERANCE)


def test_crossings_bad_direction():
    t, v = clock(0.30, 87 * PS)
    with pytest.raises(ValueError, match="direction"):
        crossings(t, v, VDD / 2, 0)


def test_edge_times_at_half_supply():
    t, v = clock(0.30, 87 * PS)
    assert edge_times(t, v, VDD, 1)[0] == pytest.approx(87 * PS, abs=TOLERANCE)
    assert edge_times(t, v, VDD, -1)[0] == pytest.approx(237 * PS, abs=TOLERANCE)


# Measure skew

@pytest.mark.parametrize("delay, expected", [(37, 37), (-37, -37), (480, -20), (-480, 20)])
def test_skew_per_edge(delay, expected):
    t, reference = clock(0.30, 500 * PS)
    t, feedback = clock(0.30, (500 + delay) * PS)
    for direction in (1, -1):
        skew = skew_per_edge(edge_times(t, reference, VDD, direction),
                             edge_times(t, feedback, VDD, direction), PERIOD)
        assert np.allclose(skew, expected * PS, rtol=0, atol=TOLERANCE)


def test_skew_wraps_past_last_reference_edge():
    skew = skew_per_edge([0.0, PERIOD], [2 * PERIOD + 37 * PS], PERIOD)
    assert skew[0] == pytest.approx(37 * PS, abs=TOLERANCE)


# Count alignment cycles

def settling(skews_ps):
    """Return reference and feedback edges for the given skew per cycle."""
    reference = np.arange(len(skews_ps)) * PERIOD
    return reference, reference + np.array(skews_ps) * PS


def test_align_cycles():
    reference, feedback = settling([150, 150, 60, 12, 30, -18, 10, 5, 2, 1, 0, 0])

    # Freeze at P + 150 ps, settle at 6P + 10 ps
    cycles = align_cycles(reference, feedback, PERIOD, feedback[1], 15 * PS)
    assert cycles == 5


def test_align_cycles_whole_periods():
    reference, feedback = settling([150, 150, 150, 150])
    assert align_cycles(reference, feedback, PERIOD, feedback[0], 200 * PS) == 1


def test_align_cycles_never_settles():
    reference, feedback = settling([150, 150, 10, 10, 20])
    with pytest.raises(ValueError, match="still outside"):
        align_cycles(reference, feedback, PERIOD, feedback[1], 15 * PS)


def test_align_cycles_no_edges_after_freeze():
    reference, feedback = settling([150, 10, 10])
    with pytest.raises(ValueError, match="no feedback edge"):
        align_cycles(reference, feedback, PERIOD, feedback[-1], 15 * PS)


# Measure duty and pulses

def test_duty():
    t, v = clock(0.30, 87 * PS)
    assert duty(t, v, VDD, 300 * PS, 9.9e-9) == pytest.approx(0.30, abs=1e-6)
    t, v = inverted(0.30, 87 * PS)
    assert duty(t, v, VDD, 300 * PS, 9.9e-9) == pytest.approx(0.70, abs=1e-6)


def test_duty_needs_two_rising_edges():
    t, v = clock(0.30, 87 * PS)
    with pytest.raises(ValueError, match="two rising edges"):
        duty(t, v, VDD, 100 * PS, 550 * PS)


def test_min_pulse_plain_clock():
    t, v = clock(0.30, 87 * PS)
    assert min_pulse_fraction(t, v, VDD, PERIOD, 0, t[-1]) == pytest.approx(0.30, abs=1e-6)
    t, v = inverted(0.30, 87 * PS)
    assert min_pulse_fraction(t, v, VDD, PERIOD, 0, t[-1]) == pytest.approx(0.30, abs=1e-6)


@pytest.mark.parametrize("high_5, high_10", [(0.25, 0.65), (0.35, 0.75)])
def test_min_pulse_runts(high_5, high_10):
    rises = 50 * PS + np.arange(20) * PERIOD
    widths = np.full(20, 0.5)
    widths[5], widths[10] = high_5, high_10
    t, v = wave(rises, rises + widths * PERIOD, 20 * PERIOD)

    # Narrowest is a 0.25 high pulse in one order and a 0.25 low pulse in the other
    assert min_pulse_fraction(t, v, VDD, PERIOD, 0, t[-1]) == pytest.approx(0.25, abs=1e-6)

    # Skip runts outside the interval
    assert min_pulse_fraction(t, v, VDD, PERIOD, 11 * PERIOD, t[-1]) == pytest.approx(0.5, abs=1e-6)


# Measure power

def test_average_power():
    t = np.arange(10001) * PS
    sample = np.arange(t.size)

    # Draw 2 mA for half of each period inside the interval and 5 mA outside it
    current = np.where(sample % 500 < 250, -2e-3, 0.0)
    current[(sample < 2000) | (sample > 7000)] = -5e-3
    assert average_power(t, current, VDD, 2000 * PS, 7000 * PS) == pytest.approx(0.7e-3, rel=1e-9)


def test_average_power_absorbing_supply():
    t = np.arange(1001) * PS
    with pytest.raises(ValueError, match="absorbs"):
        average_power(t, np.full(t.size, 1e-3), VDD, 0, t[-1])


# Pick the worst

def test_worst_abs_both_orders():
    assert worst_abs([3 * PS, -7 * PS]) == (pytest.approx(7 * PS), 1)
    assert worst_abs([-7 * PS, 3 * PS]) == (pytest.approx(7 * PS), 0)


# Reject bad arrays

T = np.arange(5) * PS
V = np.array([0.0, 0.7, 0.0, 0.7, 0.0])
BAD_WAVEFORMS = {
    "empty": (np.array([]), np.array([])),
    "nan": (T, np.array([0.0, np.nan, 0.0, 0.7, 0.0])),
    "lengths": (T, V[:4]),
    "not increasing": (T[[0, 2, 1, 3, 4]], V),
}
WAVEFORM_CALLS = {
    "crossings": lambda t, v: crossings(t, v, VDD / 2, 1),
    "edge_times": lambda t, v: edge_times(t, v, VDD, -1),
    "duty": lambda t, v: duty(t, v, VDD, 0, 4 * PS),
    "min_pulse_fraction": lambda t, v: min_pulse_fraction(t, v, VDD, 2 * PS, 0, 4 * PS),
    "average_power": lambda t, v: average_power(t, -v, VDD, 0, 4 * PS),
}


@pytest.mark.parametrize("bad", BAD_WAVEFORMS)
@pytest.mark.parametrize("call", WAVEFORM_CALLS)
def test_bad_waveform(call, bad):
    with pytest.raises(ValueError):
        WAVEFORM_CALLS[call](*BAD_WAVEFORMS[bad])


@pytest.mark.parametrize("edges", [[], [0.0, np.nan], [2 * PS, 1 * PS]])
def test_bad_edges(edges):
    with pytest.raises(ValueError):
        skew_per_edge(edges, [1 * PS], PERIOD)
    with pytest.raises(ValueError):
        skew_per_edge([1 * PS], edges, PERIOD)
    with pytest.raises(ValueError):
        align_cycles([1 * PS], edges, PERIOD, 0, 15 * PS)


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_bad_worst_abs(values):
    with pytest.raises(ValueError):
        worst_abs(values)


def test_too_few_edges():
    t = np.arange(1001) * PS
    flat = np.zeros(t.size)
    with pytest.raises(ValueError):
        duty(t, flat, VDD, 0, t[-1])
    with pytest.raises(ValueError):
        min_pulse_fraction(t, flat, VDD, PERIOD, 0, t[-1])


# settling rule
def _record(skews, period=500e-12, start=1e-9):
    reference = start + period * np.arange(len(skews) + 2)
    feedback = reference[1:-1] + np.asarray(skews)
    return reference, feedback


def test_settled_record():
    skews = [9e-12] * 8 + [3e-12, -2e-12, 1e-12, 0, 2e-12, -1e-12, 0, 1e-12]
    worst, drift, span = measure.settled_skew(*_record(skews), 500e-12)
    assert worst == pytest.approx(3e-12, abs=1e-16)
    assert drift == pytest.approx(np.mean(skews[8:]) - 9e-12, abs=1e-16)
    assert span == pytest.approx(5e-12, abs=1e-16)


def test_drifting_record():
    # 0.2 ps a cycle moves the mean by 1.6 ps from one window of 8 cycles to the next
    skews = [4e-12 + 0.2e-12 * k for k in range(16)]
    worst, drift, span = measure.settled_skew(*_record(skews), 500e-12)
    assert worst == pytest.approx(skews[-1], abs=1e-16)
    assert drift == pytest.approx(1.6e-12, abs=1e-16)
    assert abs(drift) > 1e-12
    assert span == pytest.approx(1.4e-12, abs=1e-16)


def test_ringing_record():
    # a ring of 6.4 ps over 8 cycles: the two windows' means agree, the span does not
    skews = [6.4e-12 * np.sin(2 * np.pi * k / 8) for k in range(16)]
    worst, drift, span = measure.settled_skew(*_record(skews), 500e-12)
    assert abs(drift) < 1e-12
    assert span > 12e-12


def test_settled_skew_sign_and_worst_in_both_orders():
    late_last = [0] * 8 + [-2e-12] * 7 + [5e-12]
    early_last = [0] * 8 + [5e-12] * 7 + [-6e-12]
    assert measure.settled_skew(*_record(late_last), 500e-12)[0] == pytest.approx(5e-12, abs=1e-16)
    assert measure.settled_skew(*_record(early_last), 500e-12)[0] == pytest.approx(-6e-12, abs=1e-16)
    falling = [2e-12 - 0.3e-12 * k for k in range(16)]
    assert measure.settled_skew(*_record(falling), 500e-12)[1] == pytest.approx(-2.4e-12, abs=1e-16)


def test_settled_skew_needs_two_windows():
    with pytest.raises(ValueError):
        measure.settled_skew(*_record([0] * 15), 500e-12)
    with pytest.raises(ValueError):
        measure.settled_skew(*_record([0] * 16), 500e-12, cycles=0)


def test_cycle_means_of_a_triangle():
    period = 500e-12
    t = np.linspace(0, 4 * period, 4001)
    phase = (t / period) % 1
    triangle = 0.3 + 0.1 * np.where(phase < 0.5, 4 * phase - 1, 3 - 4 * phase)
    ramp = triangle + 1e-3 * t / period
    means = measure.cycle_means(t, ramp, period, 0, 3)
    assert means == pytest.approx([0.3005, 0.3015, 0.3025], abs=2e-5)
    assert np.diff(means) == pytest.approx([1e-3, 1e-3], abs=2e-6)


def test_cycle_means_outside_the_run():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        measure.cycle_means(t, np.zeros_like(t), 500e-12, 0.2e-9, 2)
    with pytest.raises(ValueError):
        measure.cycle_means(t, np.zeros_like(t), 500e-12, 0, 0)
