"""Hold bench measurement tests"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("hold_bench", Path(__file__).parents[1] / "benches" / "hold.py")
hold = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(hold)

PS = 1e-12
PERIOD = 500 * PS


def triangle(t, swing=0.2, delay=0.0, centre=0.35):
    """Symmetric triangle of the bench period, rising from its minimum at delay"""
    phase = ((t - delay) / PERIOD) % 1.0
    return centre - swing / 2 + swing * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)


def grid(stop=8 * PERIOD):
    return np.arange(0, stop, 0.5 * PS)


def test_twin_shift_known_answer():
    t = grid()
    event = 3.1 * PERIOD
    reference = triangle(t)
    delay = np.where(t < event, 2 * PS, 5 * PS)
    shift, delays = hold.twin_shift(t, reference, triangle(t - delay), event)
    assert shift == pytest.approx(3 * PS, abs=0.05 * PS)
    assert delays[0] == pytest.approx(2 * PS, abs=0.05 * PS)


def test_twin_shift_takes_the_worst_move_either_way():
    t = grid()
    event = 3.1 * PERIOD
    for after in ((1 * PS, -4 * PS), (-4 * PS, 1 * PS)):
        delay = np.where(t < event, 0.0, np.where(t < 5.1 * PERIOD, after[0], after[1]))
        shift, _ = hold.twin_shift(t, triangle(t), triangle(t - delay), event)
        assert shift == pytest.approx(4 * PS, abs=0.05 * PS)


def test_twin_shift_rejects_missing_crossings():
    t = grid()
    with pytest.raises(ValueError):
        hold.twin_shift(t, triangle(t), np.full_like(t, 0.1), 3.1 * PERIOD)
    with pytest.raises(ValueError):
        hold.twin_shift(t, np.full_like(t, 0.35), triangle(t), 3.1 * PERIOD)
    with pytest.raises(ValueError):
        hold.twin_shift(t, triangle(t), triangle(t), 0.2 * PERIOD)


def test_drift_known_answer_and_sign():
    # 1 uV/ns over 1,000 cycles of 500 ps is 0.5 mV, 1 ps at 0.5 mV/ps
    assert hold.drift_ps(1e3, 0.5e9) == pytest.approx(1 * PS)
    assert hold.drift_ps(-1e3, 0.5e9) == pytest.approx(1 * PS)
    assert hold.drift_ps(1e3, 1.0e9) == pytest.approx(0.5 * PS)
    for bad in ((1e3, 0.0), (math.nan, 0.5e9), (1e3, -0.5e9)):
        with pytest.raises(ValueError):
            hold.drift_ps(*bad)


def test_settled_reference_passes_and_a_recovering_one_fails():
    t = grid(12 * PERIOD)
    first, last = 4 * PERIOD, 10 * PERIOD
    # 1 uV of ripple and 4 uV of net change pass a 20 uV tolerance
    flat = 0.39 + 1e-6 * np.sin(2 * np.pi * t / PERIOD) + 4e-6 * t / t[-1]
    assert hold.settled(t, flat, first, last, 20e-6) == pytest.approx(4e-6 * 6 / 12, rel=0.05)
    # recovering by 1 mV with a 1.5 ns time constant moves about 0.2 mV over the window
    recovering = 0.39 - 1e-3 * np.exp(-t / 1.5e-9)
    with pytest.raises(hold.BenchError):
        hold.settled(t, recovering, first, last, 10e-6)
    with pytest.raises(hold.BenchError):
        hold.settled(t, 0.78 - recovering, first, last, 10e-6)
    broken = flat.copy()
    broken[t > 9 * PERIOD] = np.nan
    with pytest.raises(hold.BenchError):
        hold.settled(t, broken, first, last, 20e-6)


def test_period_mean_cancels_the_coupled_triangle():
    t = grid()
    held = 0.45 + 0.3e-3 * (triangle(t) - 0.35) / 0.1 + 2e3 * t
    start = 2 * PERIOD
    expected = 0.45 + 2e3 * (start + PERIOD / 2)
    assert hold.period_mean(t, held, start) == pytest.approx(expected, abs=2e-6)
    with pytest.raises(ValueError):
        hold.period_mean(t, held, t[-1] + PERIOD)


def test_ramp_factor_of_a_triangle_and_a_rounded_one():
    t = grid()
    factor, swing = hold.ramp_factor(t, triangle(t, swing=0.16), PERIOD, 5 * PERIOD)
    assert swing == pytest.approx(0.16, rel=1e-3)
    assert factor == pytest.approx(1.0, abs=0.01)
    # a sine of the same swing has pi/2 times the mid-level slope of a triangle
    sine = 0.35 + 0.08 * np.sin(2 * np.pi * t / PERIOD)
    factor, _ = hold.ramp_factor(t, sine, PERIOD, 5 * PERIOD)
    assert factor == pytest.approx(np.pi / 2, rel=0.01)
    with pytest.raises(ValueError):
        hold.ramp_factor(t, np.full_like(t, 0.35), PERIOD, 5 * PERIOD)


def test_code_bits_sign_and_magnitude():
    assert hold.code_bits(16, 7) == [0, 0, 0, 0, 0, 1, 0, 0]
    assert hold.code_bits(-1, 7) == [1, 1, 0, 0, 0, 0, 0, 0]
    assert hold.code_bits(-63, 6) == [1, 1, 1, 1, 1, 1, 1]
    for bad in (128, -128, 64.5):
        with pytest.raises(ValueError):
            hold.code_bits(bad, 7)


def test_write_checks_see_a_wrong_direction():
    lsb = 1e-3
    codes = [(16, 0), (0, 0), (-16, 0), (-127, 0), (0, 16)]
    fall = [(code, 0.4 + (code[0] + code[1]) * lsb) for code in codes]
    rise = [(code, 0.3 + (code[1] - code[0]) * lsb) for code in codes]
    assert hold.write_checks(fall, 1, lsb) == pytest.approx([1.0] * 4)
    assert hold.write_checks(rise, 0, lsb) == pytest.approx([1.0] * 4)
    # a latency code that moves the level the same way on both ramps fails
    assert hold.write_checks(fall, 0, lsb)[:3] == pytest.approx([-1.0] * 3)
    # a step of twice the size is seen
    doubled = [(code, 0.4 + 2 * (code[0] + code[1]) * lsb) for code in codes]
    assert hold.write_checks(doubled, 1, lsb) == pytest.approx([2.0] * 4)
    with pytest.raises(ValueError):
        hold.write_checks([((0, 0), 0.4), ((0, 0), 0.4)], 1, lsb)


def test_level_at_needs_samples():
    t = grid(2 * PERIOD)
    assert hold.level_at(t, np.full_like(t, 0.3), PERIOD) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        hold.level_at(t, np.full_like(t, 0.3), -PERIOD)
