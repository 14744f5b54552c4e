"""Tests of the comparator bench's own measurements."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import comp_trim  # noqa: E402


def test_trip_point_of_a_known_staircase():
    # levels at -1.0 .. +1.0 mV in 0.25 mV steps; low up to -0.25 mV, high from 0 mV
    decisions = [False, False, False, False, True, True, True, True, True]
    assert comp_trim.trip_point_mv(-1.0, 0.25, decisions) == pytest.approx(-0.125)


def test_trip_point_moves_with_the_step():
    decisions = [False, False, True, True]
    assert comp_trim.trip_point_mv(-1.0, 0.5, decisions) == pytest.approx(-0.25)
    assert comp_trim.trip_point_mv(-1.0, 0.25, decisions) == pytest.approx(-0.625)


def test_all_high_or_all_low_is_out_of_range():
    with pytest.raises(comp_trim.OutOfRange):
        comp_trim.trip_point_mv(-1.0, 0.25, [True] * 9)
    with pytest.raises(comp_trim.OutOfRange):
        comp_trim.trip_point_mv(-1.0, 0.25, [False] * 9)


def test_no_decisions_is_rejected():
    with pytest.raises(ValueError):
        comp_trim.trip_point_mv(-1.0, 0.25, [])


def test_trim_code_bit_order():
    assert comp_trim.trim_code([1.8, 0, 0, 0, 0, 0], 1.8) == 1
    assert comp_trim.trim_code([0, 0, 0, 0, 0, 1.8], 1.8) == 32


def test_trim_code_rejects_a_middle_level_and_a_short_list():
    with pytest.raises(ValueError):
        comp_trim.trim_code([0.9, 0, 0, 0, 0, 0], 1.8)
    with pytest.raises(ValueError):
        comp_trim.trim_code([0, 0, 0], 1.8)


def test_missing_figure_is_rejected(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("level_bit0 = 1.8\nlevel_bit1 = garbled\n")
    assert comp_trim.read_figures(log, ["level_bit0"]) == {"level_bit0": 1.8}
    with pytest.raises(ValueError):
        comp_trim.read_figures(log, ["level_bit1"])
    with pytest.raises(ValueError):
        comp_trim.read_figures(log, ["short_peak"])
