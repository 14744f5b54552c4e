"""Tests of the crossing and output-move figures of the transfer"""

import pytest

from measure.transfer import TransferError, fractional_crossing, output_lsb


# Crossing between two codes
def test_known_crossing():
    assert fractional_crossing(200, 0.3e-3, -0.7e-3) == pytest.approx(200.3)


def test_crossing_near_each_code():
    assert fractional_crossing(200, 0.9e-3, -0.1e-3) == pytest.approx(200.9)
    assert fractional_crossing(17, 0.1e-3, -0.9e-3) == pytest.approx(17.1)


def test_crossing_on_the_upper_code():
    assert fractional_crossing(200, 0.5e-3, 0.0) == pytest.approx(201.0)


@pytest.mark.parametrize("below, above", [
    (-0.3e-3, 0.7e-3),
    (0.0, -0.7e-3),
    (0.3e-3, 0.7e-3),
    (-0.3e-3, -0.7e-3),
])
def test_crossing_without_a_fall_through_zero_fails(below, above):
    with pytest.raises(TransferError, match="does not fall through zero"):
        fractional_crossing(200, below, above)


@pytest.mark.parametrize("below, above", [
    (float("nan"), -0.7e-3),
    (0.3e-3, float("nan")),
    (0.3e-3, float("-inf")),
])
def test_crossing_not_finite_fails(below, above):
    with pytest.raises(TransferError, match="not finite"):
        fractional_crossing(200, below, above)


@pytest.mark.parametrize("below, above", [("high", -0.7e-3), (0.3e-3, None), ([0.3e-3], -0.7e-3)])
def test_crossing_not_a_number_fails(below, above):
    with pytest.raises(TransferError, match="not a number"):
        fractional_crossing(200, below, above)


# Move in output LSB
def test_known_move():
    assert output_lsb(0.72, 1.5) == pytest.approx(1.152)


def test_move_scales_with_move_and_slope():
    assert output_lsb(1.44, 1.5) == pytest.approx(2.304)
    assert output_lsb(0.72, 0.75) == pytest.approx(0.576)


@pytest.mark.parametrize("move, slope", [(-0.72, 1.5), (0.72, -1.5), (-0.72, -1.5)])
def test_move_sign_gives_the_same_size(move, slope):
    assert output_lsb(move, slope) == pytest.approx(1.152)


@pytest.mark.parametrize("move, slope, message", [
    (0.72, 0.0, "non-zero slope"),
    (float("nan"), 1.5, "finite"),
    (0.72, float("inf"), "finite"),
    ("far", 1.5, "not a number"),
    (0.72, None, "not a number"),
])
def test_move_refuses(move, slope, message):
    with pytest.raises(TransferError, match=message):
        output_lsb(move, slope)
