"""Tests of the logic's sequences on the model's core"""
import pytest

from model import sequence, sweeps
from model.core import Core
from model.sequence import Waits
from test_model_core import PS, make_fit

WINDOWS = dict(vwin_lo=0.27, vwin_hi=0.475)


# votes on SIGN
def test_three_samples_that_agree_step_at_once():
    waits = Waits()
    assert sequence.vote([1, 1, 1], waits) == sequence.LATE_STEP
    assert sequence.vote([0, 0, 0], waits) == -sequence.LATE_STEP
    assert sequence.vote([1, 1], waits) == 0


def test_split_samples_wait_for_a_majority_of_eight():
    waits = Waits()
    assert sequence.vote([1, 0, 1, 0, 1, 0, 1], waits) == 0
    assert sequence.vote([1, 0, 1, 0, 1, 1, 0, 1], waits) == sequence.LATE_STEP
    assert sequence.vote([0, 1, 0, 1, 0, 0, 1, 0], waits) == -sequence.LATE_STEP
    assert sequence.vote([1, 0, 1, 0, 0, 1, 0, 1], waits) == 0


def test_escape_order_wraps_past_four():
    assert sequence.escape_order(0) == [0, 1, 2, 3, 4]
    assert sequence.escape_order(2) == [2, 3, 4, 1, 0]
    with pytest.raises(ValueError):
        sequence.escape_order(5)


# whole start-up
def test_calibration_finds_the_offsets_and_cancels_the_residual():
    print("calibrating the test fit with detector offsets of +5.5 and -2.5 mV")
    fit = make_fit(**WINDOWS)
    core = Core(fit, 640 * PS, offsets=(5.5e-3, -2.5e-3))
    found = sequence.calibrate(core)
    assert not found["failed"]
    assert found["band"] == sweeps.search_band(fit)
    assert found["offsets"] == (5, -3)
    cancelling = sweeps.cancelling_codes(fit, found["band"])
    assert abs(found["codes"][0] - cancelling[0]) <= 2
    assert abs(found["codes"][1] - cancelling[1]) <= 2
    assert found["lock_cycles"] is not None
    rise, fall = core.skews()
    assert abs(rise).max() < 3 * PS and abs(fall).max() < 3 * PS


def test_walk_steps_the_other_way_for_the_other_sign():
    print("calibrating with the replica legs 100 ps faster, so the residual changes sign")
    fit = make_fit(replica_latency=300 * PS, **WINDOWS)
    found = sequence.calibrate(Core(fit, 640 * PS))
    cancelling = sweeps.cancelling_codes(fit, found["band"])
    assert cancelling[0] < 0
    assert abs(found["codes"][0] - cancelling[0]) <= 2


def test_band_search_fails_cleanly_below_range():
    print("calibrating at 0.4 GHz, where even band 0 swings past VWIN_HI")
    fit = make_fit(**WINDOWS)
    core = Core(fit, 300 * PS, frequency=0.4e9)
    found = sequence.calibrate(core)
    assert found["failed"] and found["band"] is None
    assert core.pins.byp and not core.pins.arm


def test_a_core_that_never_fires_stops_the_walk():
    class Silent:
        def step(self, pins):
            return dict.fromkeys(("early", "late", "sign_r", "sign_f", "trip2", "near", "fired_r", "fired_f",
                                  "fired_hi", "fired_lo", "d1", "d2", "d3", "active", "stop", "clk_lost"), False)

    driver = sequence.Driver(Silent())
    driver.step(3)
    with pytest.raises(sequence.SequenceError):
        sequence.latency_walk(driver, Waits())


def test_tree_step_trips_and_relocks_with_the_codes():
    print("calibrating, then stepping the tree by 100 ps in lock")
    fit = make_fit(**WINDOWS)
    core = Core(fit, 640 * PS)
    found = sequence.calibrate(core)
    driver = sequence.Driver(core)
    driver.pins.update(core.pins.__dict__)
    waits = Waits()
    outcome, _ = sequence.track(driver, waits, 40)
    assert outcome == "held"
    core.set_tree(740 * PS)
    outcome, _ = sequence.track(driver, waits, 40)
    assert outcome == "trip2"
    relocked = sequence.relock(driver, waits)
    assert relocked["lock_cycles"] is not None
    # the refinement in lock may have moved each code by an LSB since the calibration
    assert abs(driver.pins["trim_r"] - found["codes"][0]) <= 1
    assert abs(driver.pins["trim_f"] - found["codes"][1]) <= 1
    rise, fall = core.skews()
    assert abs(rise).max() < 5 * PS and abs(fall).max() < 5 * PS

    # the refinement then walks the relock's few LSB out and stays
    outcome, _ = sequence.track(driver, waits, 400)
    assert outcome == "held"
    rise, fall = core.skews()
    assert abs(rise).max() < 1.5 * PS and abs(fall).max() < 1.5 * PS


def test_tracking_parks_at_the_bracket_and_only_probes():
    print("tracking a sign that flips between codes -6 and -5, then a drift of the flip point")

    class Bracket:
        def __init__(self):
            self.flip = -5.5
            self.pins = {}

        def step(self, pins):
            flags = dict.fromkeys(("early", "late", "trip2", "near", "stop", "clk_lost"), False)
            flags.update(sign_r=pins["trim_r"] > self.flip, sign_f=pins["trim_f"] > self.flip, fired_r=True,
                         fired_f=True)
            return flags

    core = Bracket()
    driver = sequence.Driver(core)
    waits = Waits()
    codes = []
    state = None
    for _ in range(3000):
        _, state = sequence.track(driver, waits, 1, state)
        codes.append(driver.pins["trim_r"])
    settled = codes[1000:]
    assert set(settled) <= {-6, -5}
    held = max(settled.count(-6), settled.count(-5))
    assert held >= 0.85 * len(settled)

    # a drift of the flip point past the parked code's bracket is followed
    core.flip = -9.5
    for _ in range(1500):
        _, state = sequence.track(driver, waits, 1, state)
    assert driver.pins["trim_r"] in (-10, -9)
    core.flip = -2.5
    for _ in range(2000):
        _, state = sequence.track(driver, waits, 1, state)
    assert driver.pins["trim_r"] in (-3, -2)
