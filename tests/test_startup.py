# Start-up bench measurements
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import startup  # noqa: E402
from model.deck import BenchError  # noqa: E402


def test_settle_time_known_answer():
    starts = np.arange(6) * 0.5e-9
    errors = [20e-3, 9e-3, -6e-3, 3e-3, -1e-3, 0.5e-3]
    assert startup.settle_time(starts, errors) == pytest.approx(1.5e-9)


def test_settle_time_sign_does_not_matter():
    starts = np.arange(4) * 0.5e-9
    assert startup.settle_time(starts, [-20e-3, 6e-3, 1e-3, 0.0]) == pytest.approx(1.0e-9)
    assert startup.settle_time(starts, [20e-3, -6e-3, 1e-3, 0.0]) == pytest.approx(1.0e-9)


def test_settle_time_of_a_run_that_never_settles():
    starts = np.arange(3) * 0.5e-9
    assert startup.settle_time(starts, [1e-3, 2e-3, 8e-3]) is None


def test_settle_time_rejects_garbage():
    with pytest.raises(BenchError):
        startup.settle_time([], [])
    with pytest.raises(BenchError):
        startup.settle_time([0.0, 1.0], [np.nan, 0.0])
