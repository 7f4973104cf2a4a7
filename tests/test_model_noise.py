"""Noise and drift model tests"""
import math

import pytest

from model import hold

PS = 1e-12


# held level
def test_drift_of_a_known_current():
    # 0.4 nA on 51 fF at 0.64 mV/ps and 2.0 GHz: 6.13 ps per 1,000 cycles
    assert hold.drift_rate(0.4e-9, 51e-15) == pytest.approx(7843.1, rel=1e-4)
    per_cycle = hold.drift_per_cycle(0.4e-9, 51e-15, 2.0e9, 0.64e9)
    assert per_cycle * 1000 == pytest.approx(6.127 * PS, rel=1e-3)
    assert hold.drift_per_cycle(-0.4e-9, 51e-15, 2.0e9, 0.64e9) == per_cycle
    assert hold.drift_per_cycle(0.4e-9, 51e-15, 1.0e9, 0.64e9) == pytest.approx(2 * per_cycle)


def test_ktc_known_answer():
    # 64 fF at 125 C is 0.293 mV, 0.46 ps at 0.64 mV/ps
    assert hold.ktc(64e-15, 125.0) == pytest.approx(0.2931e-3, rel=1e-3)
    assert hold.ktc(16e-15, 125.0) == pytest.approx(2 * hold.ktc(64e-15, 125.0))


@pytest.mark.parametrize("call", [lambda: hold.drift_rate(1e-9, 0.0), lambda: hold.drift_rate(math.nan, 1e-15),
                                  lambda: hold.drift_per_cycle(1e-9, 1e-15, 2e9, -1.0),
                                  lambda: hold.ktc(-1e-15, 25.0), lambda: hold.ktc(1e-15, -300.0)])
def test_hold_rejects_garbled_arguments(call):
    with pytest.raises(ValueError):
        call()
