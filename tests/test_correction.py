"""Correction bench measurement tests"""

import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import correction  # noqa: E402
from model.deck import BenchError  # noqa: E402

PS = 1e-12
VDD = 0.7


def pwl_points(text):
    """Time and level pairs of the first PWL source in a deck fragment"""
    body = re.search(r"pwl\(([^)]*)\)", text).group(1).split()
    values = np.array([float(item) for item in body])
    return values[0::2], values[1::2]


def test_latency_known_answer():
    crossings = np.array([100, 600, 1100]) * PS
    pulses = np.array([134, 636, 1135]) * PS
    assert correction.latency(crossings, pulses) == pytest.approx(35 * PS, abs=0.01 * PS)


def test_latency_takes_the_pulse_after_each_crossing():
    # a pulse just before a crossing belongs to the crossing before it
    crossings = np.array([100, 600]) * PS
    pulses = np.array([90, 140, 590, 640]) * PS
    assert correction.latency(crossings, pulses) == pytest.approx(40 * PS, abs=0.01 * PS)


def test_latency_without_pulses_fails():
    with pytest.raises(BenchError):
        correction.latency(np.array([100, 600]) * PS, np.array([50, 400]) * PS)
    with pytest.raises(BenchError):
        correction.latency(np.array([100]) * PS, np.array([]) * PS)


def test_after_picks_the_first_later_edge():
    edges = np.array([1.0, 2.0, 3.0]) * 1e-9
    assert correction.after(edges, 1.5e-9) == pytest.approx(2.0e-9)
    assert correction.after(edges, 0.5e-9) == pytest.approx(1.0e-9)
    with pytest.raises(BenchError):
        correction.after(edges, 3.5e-9)


def test_logic_drive_is_inverted_at_the_source():
    text = correction.logic_drive("arm", [1.0e-9], [2.0e-9], 3.0e-9, VDD)
    times, levels = pwl_points(text)
    assert np.all(np.diff(times) > 0)
    # the bench inverter turns a low source into a high node
    assert np.interp(0.5e-9, times, levels) == pytest.approx(VDD)
    assert np.interp(1.5e-9, times, levels) == pytest.approx(0.0)
    assert np.interp(2.5e-9, times, levels) == pytest.approx(VDD)
    assert np.interp(1.0e-9, times, levels) == pytest.approx(VDD / 2)


def test_logic_drive_drops_edges_past_the_stop():
    text = correction.logic_drive("pr", [1.0e-9, 2.99e-9], [1.04e-9, 3.03e-9], 3.0e-9, VDD)
    times, levels = pwl_points(text)
    assert np.all(np.diff(times) > 0)
    assert times[-1] == pytest.approx(3.0e-9)
    assert levels[-1] == pytest.approx(VDD)


def test_triangle_peaks_where_asked():
    peak = 245 * PS
    text = correction.triangle("h1", peak, 1.0e9, 2e-9, VDD)
    times, levels = pwl_points(text)
    top = VDD / 2 + 1.0e9 * correction.PERIOD / 4
    assert np.interp(peak + correction.PERIOD, times, levels) == pytest.approx(top)
    assert np.interp(peak + 1.5 * correction.PERIOD, times, levels) == pytest.approx(VDD - top)
    # slope of 1 mV/ps on the falling side
    assert np.interp(peak + 100 * PS, times, levels) == pytest.approx(top - 0.1, abs=1e-6)
    inverted = correction.triangle("h4", peak, 1.0e9, 2e-9, VDD, invert=True)
    times, levels = pwl_points(inverted)
    assert np.interp(peak + correction.PERIOD, times, levels) == pytest.approx(VDD - top)


def test_window_skews_known_answer():
    # the CKI lag puts a freeze 480 ps after CKI 110 ps after CKP
    straight, inverse = correction.window_skews(480 * PS)
    assert straight == pytest.approx((480 + correction.CKI_LAG / PS - 500) * PS, abs=0.01 * PS)
    assert inverse == pytest.approx(straight - 250 * PS, abs=0.01 * PS)
    straight, inverse = correction.window_skews(240 * PS)
    assert abs(inverse) < abs(straight)


def test_on_phase_keeps_edges_near_the_phase_only():
    period = correction.PERIOD
    rises = np.array([100, 612, 1105, 1350, 1600]) * PS
    found = correction.on_phase(rises, 100 * PS, 50 * PS, 2000 * PS)
    assert found == pytest.approx(np.array([100, 612, 1105, 1600]) * PS)
    assert correction.on_phase(rises, 100 * PS + period / 2, 0.0, 2000 * PS) == pytest.approx([1350 * PS])
    assert correction.on_phase(np.array([]), 0.0, 0.0, 1e-9) == []
