"""Tests of the logic bench's measurement code, the fit files and the RTL's lint"""
import json
import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT / "benches"))

import harness  # noqa: E402
import cases  # noqa: E402
import logic  # noqa: E402
from model import fit_file  # noqa: E402
from test_model_core import PS, make_fit  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))


# lint
def test_rtl_lints_cleanly_with_every_warning():
    print("verilator --lint-only -Wall on rtl/")
    assert shutil.which("verilator"), "verilator is missing"
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "domsaw_ctrl"] + [str(p) for p in RTL],
                         capture_output=True, text=True)
    assert run.returncode == 0 and "%Warning" not in run.stderr, run.stderr


def test_rtl_reads_in_yosys_through_slang():
    print("yosys read_slang and synth on rtl/")
    assert shutil.which("yosys"), "yosys is missing"
    script = f"read_slang {' '.join(str(p) for p in RTL)} --top domsaw_ctrl; synth -top domsaw_ctrl"
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


# register and pin values
def test_sign_magnitude_and_register_bytes():
    assert harness.signed(1, 13) == -13 and harness.signed(0, 13) == 13
    assert harness.from_byte(0xF3) == -13 and harness.from_byte(0x0D) == 13
    assert harness.to_byte(-13) == 0xF3
    assert harness.THERMOMETER[0b0111] == 3 and 0b0101 not in harness.THERMOMETER


# skew readings on records of known skews
class QuietDut:
    """Stands in for the cocotb handle whose log a check writes to"""
    class _log:
        @staticmethod
        def info(text):
            pass


class Records(harness.Bench):
    def __init__(self, records):
        self.records = records
        self.checks = []
        self.dut = QuietDut()


def record(rise, fall, lock=0):
    return {"rise": [value * PS for value in rise], "fall": [value * PS for value in fall], "lock": lock}


def test_skew_means_and_the_worst_edge():
    bench = Records([record([10, 10], [-30, -30]), record([2, 4], [-1, -3])])
    rise, fall = bench.skew(1)
    assert rise == pytest.approx(3 * PS) and fall == pytest.approx(-2 * PS)
    assert bench.worst_skew(1) == pytest.approx(4 * PS)
    assert bench.worst_skew(2) == pytest.approx(30 * PS)
    # the worst is taken from either edge, in both orders
    assert Records([record([-30, -30], [10, 10])]).worst_skew(1) == pytest.approx(30 * PS)


def test_alignment_is_the_first_record_with_every_edge_inside():
    bench = Records([record([40], [40]), record([16], [2]), record([-14], [15]), record([1], [1])])
    assert bench.first_aligned(0) == 2
    assert bench.first_aligned(3) == 3
    assert Records([record([40], [40])]).first_aligned(0) is None


def lock_records(aligned, locked, count=16):
    """Records with every edge at 40 ps until aligned, 1 ps after, and LOCK from locked on"""
    return [record([40 if index < aligned else 1], [40 if index < aligned else 1], int(index >= locked))
            for index in range(count)]


def timed(aligned, locked, count=16):
    bench = Records(lock_records(aligned, locked, count))
    cases.lock_after_alignment(bench, 0)
    return bench.checks[-1]


def test_lock_is_timed_in_input_cycles_from_alignment():
    # alignment at CKL 2: LOCK at CKL 10 is 32 input cycles and passes, at CKL 11 it is 36 and fails
    assert timed(2, 10)["ok"] and "32 input cycles" in timed(2, 10)["detail"]
    assert not timed(2, 11)["ok"] and "36 input cycles" in timed(2, 11)["detail"]
    # a LOCK before alignment is not late
    assert timed(9, 3)["ok"]


def test_no_alignment_or_no_lock_fails_the_timing():
    assert not timed(20, 3)["ok"]
    assert not timed(2, 20)["ok"]


def test_no_edges_give_no_skew():
    bench = Records([record([], [])])
    assert math.isnan(bench.skew(1)[0]) and math.isnan(bench.worst_skew(1))
    assert bench.first_aligned(0) is None


# the bench's totals
def test_failed_checks_are_counted_and_a_missing_case_fails():
    results = [{"case": "a", "checks": [{"name": "x", "ok": True, "detail": ""},
                                        {"name": "y", "ok": False, "detail": "3 ps"}]},
               {"case": "b", "checks": [{"name": "x", "ok": True, "detail": ""}]}]
    failures, ran, listed = logic.summarise(results, ["a", "b", "c"])
    assert (failures, ran) == (2, 2)
    assert ("a", "y", "3 ps") in listed and listed[-1][0] == "c"


def test_a_stopped_case_is_not_a_case_run():
    results = [{"case": "a", "checks": [{"name": "the case runs to its end", "ok": False, "detail": "trace"}]},
               {"case": "b", "checks": []}]
    failures, ran, _ = logic.summarise(results, ["a", "b"])
    assert (failures, ran) == (2, 0)


def test_reset_count_reads_one_count_and_fails_otherwise():
    good = "reset test: 408 looks at every output\nreset_unknowns = 3\n"
    assert logic.reset_count(good, 0) == 3
    for output, code in ((good, 1), ("reset test: 408 looks at every output\n", 0),
                         (good + "reset_unknowns = 0\n", 0), ("reset_unknowns = 0\n", 0),
                         ("reset test: 0 looks at every output\nreset_unknowns = 0\n", 0),
                         ("reset test: 4 looks at every output\nreset_unknowns = x\n", 0)):
        with pytest.raises(RuntimeError):
            logic.reset_count(output, code)


# fit files
def test_a_fit_survives_its_file(tmp_path):
    print("a fit with notes keyed by floats and ints, tuples and arrays, written and read back")
    notes = {"crossing_latency_fall": 121 * PS, "mirror_error_r": {4e-11: -3.6e-12, 1.1e-10: -7.6e-12},
             "band_departure": {0: 0.0, 7: -0.05}, "offset_steps_rise": (47e-12, 46e-12), "source": "test",
             "ok": True, "count": 3}
    fit = make_fit(notes=notes)
    path = tmp_path / "test.json"
    fit_file.save(fit, path, "test fit")
    back = fit_file.load(path)
    assert back.cki_duty_error == fit.cki_duty_error and back.offset_steps == fit.offset_steps
    assert np.array_equal(back.shape, fit.shape) and back.near_windows == fit.near_windows
    assert back.notes == notes
    assert all(type(key) is float for key in back.notes["mirror_error_r"])
    assert type(back.notes["offset_steps_rise"]) is tuple and type(back.notes["count"]) is int
    assert back.slope(4) == fit.slope(4)


def test_an_unknown_value_in_a_fit_is_refused(tmp_path):
    with pytest.raises(ValueError):
        fit_file.save(make_fit(notes={"bad": object()}), tmp_path / "bad.json", "test fit")


def test_a_garbled_or_short_fit_file_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text("{not json")
    with pytest.raises(ValueError):
        fit_file.load(path)
    fit_file.save(make_fit(), path, "test fit")
    data = json.loads(path.read_text())
    del data["fit"]["hold_cap"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        fit_file.load(path)
    with pytest.raises(ValueError):
        fit_file.load(tmp_path / "missing.json")


def test_the_kept_fits_load_at_every_corner():
    for corner in ("tt", "ss", "ss_cold", "ff", "ff_cold"):
        fit = harness.load_fit(corner)
        assert fit.corner == corner and 0.3e9 < fit.slope(4) < 3e9
