# The stop-and-go ngspice run of the loop bench, on a resistor and a capacitor
import numpy as np
import pytest

from model import deck

RC = "* rc\nvs s 0 0\nrs s o 1k\nco o 0 10f\nrl o 0 1e12\n.end\n"


def session(tmp_path, text=RC, stop=3e-9):
    corner = deck.Corner("tt", folder=tmp_path)
    return deck.Session(corner, "rc", text, ["v(o)", "v(s)"], stop)


def test_session_stops_takes_new_values_and_goes_on(tmp_path):
    run = session(tmp_path)
    try:
        run.run_until(1e-9)
        assert 1e-9 <= run.time < 1.1e-9
        run.alter("vs", 0.7)
        run.alter("rl", 1e3)
        run.run_until(2e-9)
        data = run.data()
    finally:
        run.close()
    before = np.interp(0.9e-9, data["time"], data["v(o)"])
    # 0.9 ns after the change the node sits at the divider's half
    after = np.interp(1.9e-9, data["time"], data["v(o)"])
    assert before == pytest.approx(0.0, abs=1e-6)
    assert after == pytest.approx(0.35, abs=1e-3)


def test_session_fails_on_an_unknown_device(tmp_path):
    run = session(tmp_path)
    try:
        run.run_until(0.5e-9)
        with pytest.raises(deck.BenchError):
            run.command("nosuchcommand 1")
    finally:
        run.close()


def test_session_refuses_a_time_past_its_end(tmp_path):
    run = session(tmp_path, stop=1e-9)
    try:
        with pytest.raises(deck.BenchError):
            run.run_until(2e-9)
    finally:
        run.close()


def test_session_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(deck.BenchError):
        session(tmp_path, text="* broken\nvs s 0 0\nxq s nosubckt\n.end\n")


# band choice
def test_band_gain_known_answers():
    assert deck.band_gain(0) == 1.0
    assert deck.band_gain(1) == pytest.approx(9 / 7)
    assert deck.band_gain(7) == pytest.approx(9 / 7 * 12 / 7 * 26 / 9)
    with pytest.raises(deck.BenchError):
        deck.band_gain(8)


@pytest.mark.parametrize("swing, band", [(0.200, 4), (0.100, 7), (0.120, 6), (0.400, 2), (0.150, 5)])
def test_pick_band_known_answers(swing, band):
    chosen, predicted = deck.pick_band(swing)
    assert chosen == band
    assert 0.160 <= predicted <= 0.250


def test_pick_band_prefers_the_larger_current():
    # 190 mV at band 4 fits bands 4 and 5 (244 mV), so the higher band wins
    assert deck.pick_band(0.190)[0] == 5


def test_pick_band_fails_without_a_band():
    with pytest.raises(deck.BenchError):
        deck.pick_band(0.010)
    with pytest.raises(deck.BenchError):
        deck.pick_band(20.0)


# corners
def test_corners_come_from_the_locked_limits():
    corners = deck.corners()
    assert corners["ss_cold"] == ("ss", -40.0, 0.665, 1.2, 1.2)
    assert corners["ff"] == ("ff", 125.0, 0.735, 0.8, 0.8)


def test_corner_header_names_the_kit_models(tmp_path):
    corner = deck.Corner("ss_cold", folder=tmp_path)
    text = corner.header.read_text()
    assert "7nm_SS.pm" in text and ".temp -40" in text and "vdd=0.665" in text


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(deck.BenchError):
        deck.Corner("nokit", folder=tmp_path)


# runs made again at longer lengths
class Unsettled(deck.BenchError):
    pass


def test_until_settled_takes_the_lengths_in_order():
    lengths = []

    def attempt(length):
        lengths.append(length)
        if length < 4:
            raise Unsettled("still moving")
        return length

    assert deck.until_settled(attempt, (1, 2, 4), Unsettled) == 4
    assert lengths == [1, 2, 4]


def test_until_settled_fails_after_the_last_length_and_on_other_errors():
    def moving(length):
        raise Unsettled("still moving")

    def broken(length):
        raise deck.BenchError("no operating point")

    with pytest.raises(Unsettled):
        deck.until_settled(moving, (1, 4), Unsettled)
    with pytest.raises(deck.BenchError, match="operating point"):
        deck.until_settled(broken, (1, 4), Unsettled)

