"""Tests of the return-map equilibria"""

import numpy as np
import pytest

from measure.returnmap import ReturnMapError, equilibria


def test_single_equilibrium_and_gain():
    # a line of slope 0.25 through (0.9, 0.9)
    x = np.linspace(1.8, 0.2, 1601)
    y = 0.9 + 0.25 * (x - 0.9)
    found = equilibria(x, y)
    assert len(found) == 1
    point, gain = found[0]
    assert point == pytest.approx(0.9, abs=1e-9)
    assert gain == pytest.approx(0.25, rel=1e-9)


def test_gain_of_two_is_not_halved():
    x = np.linspace(0.0, 1.0, 101)
    found = equilibria(x, 0.5 + 2.0 * (x - 0.5))
    assert found[0][1] == pytest.approx(2.0)


def test_three_equilibria_in_either_sweep_direction():
    x = np.linspace(-1.5, 1.5, 3001)
    y = x + 0.1 * x * (x - 1.0) * (x + 1.0)
    forward = [round(p, 6) for p, _ in equilibria(x, y)]
    backward = [round(p, 6) for p, _ in equilibria(x[::-1], y[::-1])]
    assert forward == pytest.approx([-1.0, 0.0, 1.0], abs=1e-6)
    assert sorted(backward) == pytest.approx(forward, abs=1e-6)


def test_no_equilibrium():
    x = np.linspace(0.0, 1.0, 11)
    assert equilibria(x, x + 0.3) == []


@pytest.mark.parametrize("x, y", [
    ([0.0, 1.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0]),
])
def test_bad_sweeps_are_rejected(x, y):
    with pytest.raises(ReturnMapError):
        equilibria(x, y)
