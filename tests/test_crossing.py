"""Zero crossings"""

from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from measure.crossing import CrossingError, code_crossing, crossing
from measure.rawfile import read_raw

GRID = np.linspace(0, 1, 11)


def test_line_through_known_point():
    assert crossing(GRID, 3 * (GRID - 0.37), 1) == pytest.approx(0.37, abs=1e-12)
    assert crossing(GRID, 0.37 - GRID, -1) == pytest.approx(0.37, abs=1e-12)


def test_interpolates_between_samples():
    # y = x^2 - 0.5 is interpolated between 0.7 and 0.8, short of the true root 0.7071
    assert crossing(GRID, GRID**2 - 0.5, 1) == pytest.approx(0.7 + 0.1 * 0.01 / 0.15, abs=1e-12)


def test_exact_zero_sample():
    assert crossing(GRID, GRID - 0.4, 1) == pytest.approx(0.4, abs=1e-12)


def test_falling_sweep_axis():
    x = GRID[::-1]
    assert crossing(x, x - 0.62, 1) == pytest.approx(0.62, abs=1e-12)
    with pytest.raises(CrossingError, match="not rising"):
        crossing(x, 0.62 - x, 1)


@pytest.mark.parametrize("slope", [1, -1])
def test_swapped_slope_fails(slope):
    with pytest.raises(CrossingError, match="crosses zero at x = 0.37"):
        crossing(GRID, -slope * (GRID - 0.37), slope)


def test_no_crossing():
    with pytest.raises(CrossingError, match="never crosses"):
        crossing(GRID, GRID + 0.1, 1)
    with pytest.raises(CrossingError, match="never crosses"):
        crossing(GRID, (GRID - 0.4) ** 2, 1)


def test_two_crossings():
    with pytest.raises(CrossingError, match="2 times"):
        crossing(GRID, (GRID - 0.25) * (GRID - 0.75), -1)


def test_bad_input():
    with pytest.raises(ValueError):
        crossing(GRID, GRID - 0.5, 0)
    with pytest.raises(CrossingError):
        crossing(GRID, GRID[:-1] - 0.5, 1)
    with pytest.raises(CrossingError, match="NaN"):
        crossing(GRID, np.where(GRID > 0.8, np.nan, GRID - 0.5), 1)
    with pytest.raises(CrossingError, match="monotonic"):
        crossing([0, 1, 0.5, 2], [-1, -0.5, 0.5, 1], 1)


def test_divider_from_raw_file():
    plot = read_raw(CASES / "dc_binary.raw")[0]
    assert crossing(plot.scale, plot["v(out)"] - 0.3, 1) == pytest.approx(0.6, abs=1e-9)
    assert crossing(plot.scale, plot["i(vin)"] + 0.25e-3, -1) == pytest.approx(0.5, abs=1e-9)


def test_code_crossing():
    codes = np.array([255, 0, 128, 64])
    difference = 2e-4 * (codes - 100.5)
    assert code_crossing(codes, difference, 1) == pytest.approx(100.5, abs=1e-9)
    assert code_crossing(codes, -difference, -1) == pytest.approx(100.5, abs=1e-9)
    with pytest.raises(CrossingError):
        code_crossing(codes, difference, -1)
    with pytest.raises(CrossingError, match="twice"):
        code_crossing([0, 128, 128], [-1, 1, 2], 1)
    with pytest.raises(CrossingError):
        code_crossing([0, 128], [-1, 1, 2], 1)
