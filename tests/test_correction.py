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


class FakeCorner:
    """Folder and supply of a corner, without the kit"""

    def __init__(self, folder):
        self.folder = folder
        self.vdd = VDD

    def preamble(self, title):
        return f"* {title}\n"


def fake_simulate(rows, columns):
    """ngspice stand-in that keeps each deck and writes a table of the given shape"""
    decks = {}

    def simulate(corner, name, text):
        decks[name] = text
        times = np.arange(rows) * PS
        table = np.column_stack([times] + [np.full(rows, 0.1 * k) for k in range(1, columns)])
        np.savetxt(corner.folder / f"{name}.txt", table)
        return ""
    return decks, simulate


def tran_line(text):
    return next(line for line in text.splitlines() if line.startswith("tran "))


def test_settle_starts_at_power_up_and_cases_from_presets(tmp_path, monkeypatch):
    vectors = ["v(out)", "v(clkmux)"]
    decks, simulate = fake_simulate(200, 1 + len(vectors))
    monkeypatch.setattr(correction.deck, "simulate", simulate)
    monkeypatch.setattr(correction.deck, "osdi_path", lambda: "bsimcmg.osdi")
    corner = FakeCorner(tmp_path)
    data = correction.run(corner, "settle", 2e-9, correction.blank(), vectors)
    assert data["v(clkmux)"] == pytest.approx(np.full(200, 0.2))
    correction.run(corner, "window240", 2e-9, correction.blank(), vectors, presets=".ic v(out)=0\n")
    # both on 3 ps steps, 5 ps past the stop
    assert tran_line(decks["settle"]).split() == ["tran", "1p", "2.005e-09", "0", "3p", "uic"]
    assert tran_line(decks["window240"]).split() == ["tran", "1p", "2.005e-09", "0", "3p"]
    assert ".ic v(out)=0" in decks["window240"] and ".ic" not in decks["settle"]


def test_run_fails_on_a_table_of_the_wrong_shape(tmp_path, monkeypatch):
    vectors = ["v(out)", "v(clkmux)"]
    corner = FakeCorner(tmp_path)
    monkeypatch.setattr(correction.deck, "osdi_path", lambda: "bsimcmg.osdi")
    # one vector short
    monkeypatch.setattr(correction.deck, "simulate", fake_simulate(200, len(vectors))[1])
    with pytest.raises(BenchError):
        correction.run(corner, "lead40", 2e-9, correction.blank(), vectors, presets=".ic v(out)=0\n")
    # a run that stopped after a few points
    monkeypatch.setattr(correction.deck, "simulate", fake_simulate(20, 1 + len(vectors))[1])
    with pytest.raises(BenchError):
        correction.run(corner, "lead40", 2e-9, correction.blank(), vectors, presets=".ic v(out)=0\n")


def test_run_keeps_the_later_copy_of_a_repeated_time(tmp_path, monkeypatch):
    vectors = ["v(out)"]
    corner = FakeCorner(tmp_path)

    def simulate(corner, name, text):
        times = np.arange(200) * PS
        table = np.column_stack([times, np.full(200, 0.5)])
        first = np.array([[0.0, 0.1]])
        np.savetxt(corner.folder / f"{name}.txt", np.vstack([first, table]))
        return ""
    monkeypatch.setattr(correction.deck, "simulate", simulate)
    monkeypatch.setattr(correction.deck, "osdi_path", lambda: "bsimcmg.osdi")
    data = correction.run(corner, "lead460", 2e-9, correction.blank(), vectors, presets=".ic v(out)=0\n")
    assert data["time"].size == 200
    assert data["v(out)"][0] == pytest.approx(0.5)
