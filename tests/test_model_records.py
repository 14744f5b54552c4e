"""Tests of the model records' error reading"""

import numpy as np
import pytest

from conftest import case_transfer

from measure.temperature import LSB_C, RAW_MAX
from scripts.correction import table
from scripts import model_records
from scripts.model_records import bit_sigma, read_errors, UNIT_SIGMA

TEMPS = [-20, 27, 100]
UNCLIPPED = table(case_transfer(), clip=False)[1]


def runs(raws, codes):
    return [{"raw": raw, "code": code, "trim": 32} for raw, code in zip(raws, codes)]


def test_typical_part():
    # Raw 404 and 135 are codes -1 and 128 without the clip, so the clip hides the error at -20 C
    errors, clipped = read_errors(TEMPS, runs([404, 332, 135], [0, 50, 127]), 332, UNCLIPPED)
    assert errors == pytest.approx([-LSB_C, -0.125, 0.0])
    assert clipped == pytest.approx([0.0, -0.125, -LSB_C])


def test_parts_past_both_ends():
    # Raw 410 reads -25.6 C and raw 124 reads 102.8 C through the unclipped table
    errors, clipped = read_errors(TEMPS, runs([410, 332, 124], [0, 50, 127]), 332, UNCLIPPED)
    assert errors == pytest.approx([-6 * LSB_C, -0.125, 3 * LSB_C])
    assert clipped == pytest.approx([0.0, -0.125, -LSB_C])


def test_reference_is_the_offset():
    base = read_errors(TEMPS, runs([410, 332, 124], [0, 50, 127]), 332, UNCLIPPED)[0]
    shifted = read_errors(TEMPS, runs([420, 342, 134], [0, 50, 127]), 342, UNCLIPPED)[0]
    off_by_eight = read_errors(TEMPS, runs([410, 332, 124], [0, 50, 127]), 340, UNCLIPPED)[0]
    assert np.allclose(base, shifted)
    # Eight codes more at 27 C moves -20 C from distance 78 to 70, code 1
    assert off_by_eight[0] == pytest.approx(LSB_C)


def test_top_code_is_accepted():
    errors, _ = read_errors([27], runs([RAW_MAX], [50]), RAW_MAX, UNCLIPPED)
    assert errors == pytest.approx([-0.125])


@pytest.mark.parametrize("temps, parts, reference, message", [
    ([-20, 27], runs([410, 332, 124], [0, 50, 127]), 332, "one run a temperature"),
    ([], [], 332, "one run a temperature"),
    (TEMPS, [{"raw": 410}, {"raw": 332, "code": 50}, {"raw": 124, "code": 127}], 332, "no raw and output code"),
    (TEMPS, [None] * 3, 332, "no raw and output code"),
    (TEMPS, runs([410, 332, RAW_MAX + 1], [0, 50, 127]), 332, "raw code at 100 C"),
    (TEMPS, runs([410.0, 332, 124], [0, 50, 127]), 332, "raw code at -20 C"),
    (TEMPS, runs([410, 332, 124], [0, 50, 128]), 332, "output code at 100 C"),
    (TEMPS, runs([410, 332, 124], [0, 50, 127]), -1, "reference code"),
    (TEMPS, runs([410, 332, 124], [0, 50, 127]), RAW_MAX + 1, "reference code"),
])
def test_garbled_runs_fail(temps, parts, reference, message):
    with pytest.raises(ValueError, match=message):
        read_errors(temps, parts, reference, UNCLIPPED)


def test_short_table_fails():
    with pytest.raises(ValueError, match="no code for distance 78"):
        read_errors(TEMPS, runs([410, 332, 124], [0, 50, 127]), 332, {d: 50 for d in range(-20, 21)})


def test_bit_sigma_follows_the_units_of_each_bit():
    # Bit 0 is two unit fingers in series, bit 1 one unit and bit 8 128 units
    assert bit_sigma(1) == pytest.approx(UNIT_SIGMA)
    assert bit_sigma(0) == pytest.approx(UNIT_SIGMA / np.sqrt(2))
    assert bit_sigma(2) == pytest.approx(UNIT_SIGMA / np.sqrt(2))
    assert bit_sigma(8) == pytest.approx(UNIT_SIGMA / np.sqrt(128))


# The core's population in the model
def straight_params(temps=(-20, 0, 20, 27, 40, 60, 80, 100)):
    """VB rising 0.5 mV a code from 0.6 V at every slot, VA at code 300."""
    params = {"points": len(temps)}
    for slot, temp in enumerate(temps):
        params.update({f"t{slot}": float(temp), f"va{slot}": 0.6 + (27 + 150) * 1e-3 + 0.25e-3,
                       f"vt{slot}": 0.6, f"a{slot}": 0.0, f"k{slot}": 1.0, f"r{slot}": 1e-3})
    return params


def test_vb_step_of_a_straight_vb():
    assert model_records.vb_step(straight_params(), 3) == pytest.approx(0.5e-3)


def test_vb_step_refuses_a_falling_vb():
    params = straight_params()
    params["r3"] = -1e-3
    with pytest.raises(ValueError, match="does not rise"):
        model_records.vb_step(params, 3)


def write_population(path, shifts):
    temps = [-20, 0, 20, 27, 40, 60, 80, 100]
    lines = ["seed," + ",".join(f"shift_{temp}c" for temp in temps)]
    lines += [f"{seed}," + ",".join(f"{value:.4f}" for value in row) for seed, row in enumerate(shifts, 1)]
    path.write_text("\n".join(lines) + "\n")


def test_core_draws_follow_the_population(tmp_path):
    # Two raw codes high at -20 C and one low at 100 C, spread 0.5 code: VA moves 1 mV and -0.5 mV
    rng = np.random.default_rng(3)
    base = np.array([2.0, 1.0, 0.5, 0.0, 0.0, -0.3, -0.6, -1.0])
    write_population(tmp_path / "core.csv", base + 0.5 * rng.standard_normal((400, 8)))
    params = straight_params()
    draws, shifts = model_records.core_draws(params, np.random.default_rng(4), 2000, tmp_path / "core.csv")
    va = np.array([[draw[f"va{slot}"] - params[f"va{slot}"] for slot in range(8)] for draw in draws])
    assert shifts.shape == (400, 8)
    assert va.mean(axis=0)[0] == pytest.approx(1e-3, abs=0.05e-3)
    assert va.mean(axis=0)[7] == pytest.approx(-0.5e-3, abs=0.05e-3)
    assert va.std(axis=0)[0] == pytest.approx(0.25e-3, rel=0.1)


def test_core_draws_refuse_other_temperatures(tmp_path):
    write_population(tmp_path / "core.csv", [[0.1] * 8, [0.2] * 8])
    with pytest.raises(ValueError, match="temperatures"):
        model_records.core_draws(straight_params(temps=(-20, 0, 20, 27, 40, 60, 80, 90)), np.random.default_rng(1),
                                 5, tmp_path / "core.csv")


def test_core_draws_without_a_population_fail(tmp_path):
    with pytest.raises(ValueError, match="make mismatch"):
        model_records.core_draws(straight_params(), np.random.default_rng(1), 5, tmp_path / "none.csv")
