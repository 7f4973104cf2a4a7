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
