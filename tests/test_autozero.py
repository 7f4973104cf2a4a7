"""Auto-zero bench measurement tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("autozero_bench", Path(__file__).parents[1] / "benches" / "autozero.py")
autozero = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(autozero)

VDD = 0.7
PS = 1e-12
PERIOD = 500 * PS
SET, CLEAR = 0.7, 0.0


def test_walk_down_from_a_clear_flag_stops_where_fired_sets():
    record = [(0, CLEAR), (-1, CLEAR), (-2, CLEAR)]
    assert autozero.next_code(record, VDD) == -3
    record.append((-3, SET))
    assert autozero.found_index(record, VDD) == 3
    assert record[autozero.found_index(record, VDD)][0] == -3
    assert autozero.next_code(record, VDD) is None


def test_found_code_sign_and_size_of_a_long_walk():
    record = [(8, CLEAR)] + [(8 - code, CLEAR) for code in range(1, 20)] + [(-12, SET)]
    assert record[autozero.found_index(record, VDD)][0] == -12
    record = [(8, CLEAR), (7, SET)]
    assert record[autozero.found_index(record, VDD)][0] == 7


def test_garbled_fired_records_fail():
    # a level between the thresholds
    with pytest.raises(autozero.BenchError):
        autozero.found_index([(0, CLEAR), (-1, 0.35)], VDD)
    # a step of two codes
    with pytest.raises(autozero.BenchError):
        autozero.found_index([(0, CLEAR), (-2, SET)], VDD)
    # set on a step up, which cannot fire
    with pytest.raises(autozero.BenchError):
        autozero.found_index([(0, CLEAR), (1, SET)], VDD)
    # the clear did not clear
    with pytest.raises(autozero.BenchError):
        autozero.next_code([(0, SET)], VDD)
    # no reading at all, or a reading that is not a number
    with pytest.raises(autozero.BenchError):
        autozero.next_code([], VDD)
    with pytest.raises(autozero.BenchError):
        autozero.found_index([(0, CLEAR), (-1, float("nan"))], VDD)


def test_walk_fails_past_the_code_range():
    record = [(0, CLEAR)] + [(-code, CLEAR) for code in range(1, 64)]
    with pytest.raises(autozero.BenchError):
        autozero.next_code(record, VDD)


def test_residual_known_answer_and_sign():
    # output 0.2 V at +1 mV and 0.6 V at 0 mV: a 0.3 V threshold sits at +0.75 mV
    left = autozero.trip_residual((1e-3, 0.2), (0.0, 0.6), 0.3)
    assert left == pytest.approx(-0.75e-3)
    left = autozero.trip_residual((1e-3, 0.2), (0.0, 0.6), 0.5)
    assert left == pytest.approx(-0.25e-3)
    # 0.5 mV at 0.5 mV/ps is 1 ps
    assert autozero.residual_ps(0.5e-3, 0.5e9) == pytest.approx(1 * PS)
    assert autozero.residual_ps(-0.5e-3, 0.5e9) == pytest.approx(-1 * PS)


def test_residual_without_levels_fails():
    with pytest.raises(autozero.BenchError):
        autozero.trip_residual((1e-3, 0.4), (0.0, 0.4), 0.3)
    with pytest.raises(autozero.BenchError):
        autozero.trip_residual((float("nan"), 0.2), (0.0, 0.6), 0.3)
    with pytest.raises(autozero.BenchError):
        autozero.residual_ps(1e-3, 0.0)


def triangle(t, swing=0.2, centre=0.35):
    """Falling from its peak at 0 for half a period, then rising: 0.8 mV/ps for 200 mV"""
    phase = (t / PERIOD) % 1.0
    return centre + swing / 2 - swing * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)


def test_slope_at_the_crossing_on_the_other_ramp():
    t = np.arange(0, 4 * PERIOD, 0.5 * PS)
    # frozen on the falling ramp at 3.1 periods: the crossing of that level on the rising ramp
    frozen = 3.1 * PERIOD
    level = float(triangle(np.array([frozen]))[0])
    assert autozero.ramp_slope(t, triangle(t), level, frozen) == pytest.approx(0.8e9, rel=1e-3)
    # a triangle twice as steep on its rising ramp only
    steep = np.where((t / PERIOD) % 1.0 < 0.5, triangle(t), 0.35 + 2 * (triangle(t) - 0.35))
    level = float(np.interp(frozen, t, steep))
    assert autozero.ramp_slope(t, steep, level, frozen) == pytest.approx(1.6e9, rel=1e-3)


def test_slope_without_a_crossing_fails():
    t = np.arange(0, 4 * PERIOD, 0.5 * PS)
    with pytest.raises(autozero.BenchError):
        autozero.ramp_slope(t, triangle(t), 0.9, 3.1 * PERIOD)
    with pytest.raises(autozero.BenchError):
        autozero.ramp_slope(t, triangle(t), 0.35, 0.5 * PERIOD)


def test_lsb_from_the_walk():
    # the held input moves 1.0 and 0.9 mV a code while the difference also drifts
    record = [(2, CLEAR, -3.0e-3, 0.1, 0.300), (1, CLEAR, -2.2e-3, 0.1, 0.299), (0, SET, -1.5e-3, 0.6, 0.2981)]
    assert autozero.code_lsb(record) == pytest.approx(0.95e-3)
    with pytest.raises(autozero.BenchError):
        autozero.code_lsb([(0, CLEAR, 3.0e-3, 0.1, 0.3)])


def test_offset_copy_puts_half_the_offset_on_each_device():
    text = (Path(__file__).parents[1] / "spice" / "detector.sp").read_text()
    copy = autozero.offset_copy(text, "r", 6e-3)
    assert ".subckt detector_r " in copy
    lines = {line.split()[0]: line for line in copy.splitlines() if "delvtrand" in line}
    assert sorted(lines) == ["Npn", "Npp"]
    assert "delvtrand=3.000000e-03" in lines["Npp"] and "delvtrand=-3.000000e-03" in lines["Npn"]
    assert "delvtrand" not in autozero.offset_copy(text, "f", 0.0)


def test_pair_sigma_from_the_fin_count():
    fins = autozero.pair_fins()
    assert autozero.pair_sigma() == pytest.approx(np.sqrt(2) * 10e-3 / np.sqrt(fins))


NESTED = """.subckt outer a b y vdd vss
.subckt inner in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2 $ gate on in
Np out in vdd vdd pmos_lvt l=20n nfin=3
.ends
x1 a y vdd vss inner
Npass y b a vss nmos_lvt l=20n nfin=4
.ends
"""


def test_pin_fins_through_a_nested_cell():
    cells = autozero.subcircuits(NESTED)
    fins = autozero.pin_fins(cells, "outer")
    assert fins["a"] == [6, 3]
    assert fins["b"] == [4, 0]
    assert fins["y"] == [6, 3]
