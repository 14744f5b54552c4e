"""Tests of the trim-step run's own measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.codes import CodeError  # noqa: E402
from scripts import trim_step_off  # noqa: E402

SUPPLY = 1.8


class Vector:
    def __init__(self, values):
        self.real = np.asarray(values, dtype=float)


class Plot:
    def __init__(self, time, vectors):
        self.scale = Vector(time)
        self.vectors = vectors

    def __getitem__(self, name):
        return self.vectors[name]


def plot(raw_codes, change_at, trim, valid_at=10e-6):
    """A run whose raw code steps from the first to the second value at change_at."""
    time = np.linspace(0, 40e-6, 4001)
    vectors = {"v(valid)": Vector(np.where(time >= valid_at, SUPPLY, 0.0))}
    code = np.where(time < change_at, raw_codes[0], raw_codes[1])
    for k in range(9):
        vectors[f"v(raw{k})"] = Vector(SUPPLY * ((code >> k) & 1))
    for k in range(6):
        vectors[f"v(xdut.t{k})"] = Vector(np.full_like(time, SUPPLY * ((trim >> k) & 1)))
    return Plot(time, vectors)


def test_readings_of_a_known_run():
    # codes 332 then 342; the second is read 18.5 us after valid, so after the step at 20 us
    trim, codes = trim_step_off.readings(plot((332, 342), 20e-6, 35), SUPPLY)
    assert trim == 35
    assert codes == [332, 342]


def test_readings_without_valid_fail():
    run = plot((166, 166), 20e-6, 32, valid_at=1.0)
    with pytest.raises(RuntimeError):
        trim_step_off.readings(run, SUPPLY)


def test_readings_of_a_run_too_short_fail():
    run = plot((166, 166), 20e-6, 32, valid_at=30e-6)
    with pytest.raises(CodeError):
        trim_step_off.readings(run, SUPPLY)


def test_step_changes_known_answer_and_sign():
    base = [[166, 166], [165, 166]]
    assert trim_step_off.step_changes(base, [[167, 167], [165, 166]]) == pytest.approx([1.0, 0.0])
    assert trim_step_off.step_changes(base, [[164, 166], [163, 164]]) == pytest.approx([-1.0, -2.0])


def test_step_changes_reject_unequal_or_empty_runs():
    with pytest.raises(ValueError):
        trim_step_off.step_changes([[166, 166]], [[166, 166], [165, 165]])
    with pytest.raises(ValueError):
        trim_step_off.step_changes([[166, 166]], [[166]])
    with pytest.raises(ValueError):
        trim_step_off.step_changes([], [])


def test_largest_mean_in_both_orders():
    means, worst = trim_step_off.largest_mean({1: [0.5, 0.0], -1: [-1.0, -1.0]})
    assert means == {1: pytest.approx(0.25), -1: pytest.approx(-1.0)}
    assert worst == pytest.approx(1.0)
    _, worst = trim_step_off.largest_mean({1: [-1.0, -1.0], -1: [0.5, 0.0]})
    assert worst == pytest.approx(1.0)


def test_largest_mean_rejects_no_changes():
    with pytest.raises(ValueError):
        trim_step_off.largest_mean({})
    with pytest.raises(ValueError):
        trim_step_off.largest_mean({1: []})
