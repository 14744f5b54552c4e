"""Headroom and settling measurements"""

import numpy as np
import pytest

from measure.checks import CheckError, NotSettled, half_lsb, peak_deviation, saturation_margin, settling_time, worst

TAU = 100e-9
TIME = np.linspace(0, 2e-6, 20001)
START = 0.5e-6


def exponential(step, final=1.0):
    # Step at START, settling to final with TAU
    return np.where(TIME < START, final - step, final - step * np.exp(-(TIME - START) / TAU))


def test_nfet_margin():
    assert saturation_margin("n", 0.63, 0.0, 0.49) == pytest.approx(0.14, abs=1e-12)
    assert saturation_margin("n", 1.2, 0.6, 0.7) == pytest.approx(-0.1, abs=1e-12)


def test_pfet_margin():
    # Source at 1.595 V, drain at 0.984 V, VDsat reported either way round
    assert saturation_margin("p", 0.984, 1.595, 0.197) == pytest.approx(0.414, abs=1e-12)
    assert saturation_margin("p", 0.984, 1.595, -0.197) == pytest.approx(0.414, abs=1e-12)


def test_swapped_kind_gives_another_answer():
    assert saturation_margin("n", 0.984, 1.595, 0.197) == pytest.approx(-0.808, abs=1e-12)
    assert saturation_margin("p", 0.63, 0.0, 0.49) == pytest.approx(-1.12, abs=1e-12)


@pytest.mark.parametrize("arguments", [
    ("x", 1.0, 0.0, 0.2),
    ("n", float("nan"), 0.0, 0.2),
    ("n", 1.0, None, 0.2),
    ("p", 1.0, 1.5, "garbled"),
    ("n", 1.0, 0.0, -0.2),
])
def test_bad_margin_input(arguments):
    with pytest.raises(CheckError):
        saturation_margin(*arguments)


def test_half_lsb():
    assert half_lsb(0.9640, 0.9630) == pytest.approx(0.5e-3, abs=1e-12)
    assert half_lsb(0.9630, 0.9640) == pytest.approx(0.5e-3, abs=1e-12)
    with pytest.raises(CheckError, match="zero"):
        half_lsb(0.9630, 0.9630)
    with pytest.raises(CheckError):
        half_lsb("", 0.9630)
    with pytest.raises(CheckError):
        half_lsb(0.9630, float("inf"))


@pytest.mark.parametrize("step", [1e-3, -1e-3])
def test_exponential_settles_at_known_time(step):
    # Within 0.1 mV of a 1 mV step after ln(10) time constants
    measured = settling_time(TIME, exponential(step), 1.0, 1e-4, START)
    assert measured == pytest.approx(TAU * np.log(10), rel=1e-3)


def test_settling_counts_from_start():
    measured = settling_time(TIME, exponential(1e-3), 1.0, 1e-4, START - 0.2e-6)
    assert measured == pytest.approx(0.2e-6 + TAU * np.log(10), rel=1e-3)


def test_last_entry_into_band():
    # In the band from 0.2 us, out again between 0.6 and 0.7 us, in for good after
    time = np.array([0.0, 0.1, 0.2, 0.3, 0.6, 0.65, 0.7, 0.9, 1.0]) * 1e-6
    values = np.array([2.0, 1.5, 1.0, 1.0, 1.0, 1.4, 1.0, 1.0, 1.0])
    measured = settling_time(time, values, 1.0, 0.2, 0.0)
    assert measured == pytest.approx(0.65e-6 + 0.05e-6 * 0.2 / 0.4, rel=1e-9)
    below = 2.0 - values
    assert settling_time(time, below, 1.0, 0.2, 0.0) == pytest.approx(measured, rel=1e-9)


def test_always_in_band():
    assert settling_time(TIME, np.full_like(TIME, 1.00005), 1.0, 1e-4, START) == 0.0


def test_never_settles():
    with pytest.raises(NotSettled):
        settling_time(TIME, 1.0 + 1e-3 * np.exp(-TIME / 10e-6), 1.0, 1e-4, START)
    with pytest.raises(NotSettled):
        settling_time(TIME, np.full_like(TIME, 2.0), 1.0, 1e-4, START)


@pytest.mark.parametrize("arguments", [
    (TIME, exponential(1e-3)[:-1], 1.0, 1e-4, START),
    (TIME[::-1], exponential(1e-3), 1.0, 1e-4, START),
    (TIME, np.where(TIME > 1e-6, np.nan, 1.0), 1.0, 1e-4, START),
    (TIME, exponential(1e-3), 1.0, 0.0, START),
    (TIME, exponential(1e-3), 1.0, 1e-4, 3e-6),
    (TIME, exponential(1e-3), "final", 1e-4, START),
    ([], [], 1.0, 1e-4, START),
])
def test_bad_waveform(arguments):
    with pytest.raises(CheckError):
        settling_time(*arguments)


def test_peak_deviation():
    values = exponential(2e-3) + np.where(np.abs(TIME - 1.5e-6) < 1e-9, -3e-3, 0)
    assert peak_deviation(TIME, values, 1.0, START) == pytest.approx(3e-3, abs=1e-6)
    assert peak_deviation(TIME, values, 1.0, 1.6e-6) < 1e-6
    with pytest.raises(CheckError):
        peak_deviation(TIME, values, 1.0, -1.0)


def test_worst_in_both_orders():
    margins = [("core.XMP4", 0.41), ("array.XU7", 0.12)]
    assert worst(margins, lowest=True) == ("array.XU7", 0.12)
    assert worst(margins[::-1], lowest=True) == ("array.XU7", 0.12)
    assert worst(margins, lowest=False) == ("core.XMP4", 0.41)
    assert worst(margins[::-1], lowest=False) == ("core.XMP4", 0.41)
    assert worst([("a", -0.2), ("b", 0.05)], lowest=True) == ("a", -0.2)


def test_worst_refuses_bad_input():
    with pytest.raises(CheckError):
        worst([], lowest=True)
    with pytest.raises(CheckError):
        worst([("a", 0.1), ("b", float("nan"))], lowest=True)
    with pytest.raises(CheckError):
        worst([("a", 0.1), ("b", None)], lowest=False)
