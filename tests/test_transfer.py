"""Tests of the crossing and output-move figures of the transfer"""

import math

import pytest

from measure.transfer import TransferError, fractional_crossing, output_lsb, supply_code_change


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


# Supply move through the correction
def steps_of(slope_lsb):
    """A falling correction of slope_lsb output codes a raw code, from -60 to 60."""
    return {distance: math.floor(-distance * slope_lsb + 0.5) for distance in range(-60, 61)}


def test_one_code_a_raw_code():
    assert supply_code_change(steps_of(1.0), 10.3, -0.4) == (1, 1)
    assert supply_code_change(steps_of(1.0), 10.3, -1.2) == (2, 2)


def test_fine_raw_code_steps_once():
    # Two raw codes a output code: a move under one raw code changes the code by at most one
    assert supply_code_change(steps_of(0.5), 10.3, 0.8) == (1, 1)
    assert supply_code_change(steps_of(0.5), 10.3, 2.0) == (1, 2)


def test_coarse_raw_code_steps_twice():
    # 1.5 codes a raw code: one raw code moves the output by one or two codes
    assert supply_code_change(steps_of(1.5), -20.6, 0.3) == (2, 1)


def test_no_move_is_no_change():
    assert supply_code_change(steps_of(1.5), 0.0, 0.0) == (0, 0)


def test_the_largest_place_is_found_in_both_directions():
    codes = {distance: 0 for distance in range(-10, 11)}
    codes.update({distance: 5 for distance in range(4, 11)})
    assert supply_code_change(codes, 2.5, 0.5) == (5, 1)
    assert supply_code_change(codes, 5.5, -0.5) == (5, 1)
    assert supply_code_change(codes, -5.5, 0.5) == (0, 1)


@pytest.mark.parametrize("distance, move", [(58.0, 4.0), (float("nan"), 0.5), ("far", 0.5), (1.0, float("inf"))])
def test_supply_change_refuses(distance, move):
    with pytest.raises(TransferError):
        supply_code_change(steps_of(1.0), distance, move)
