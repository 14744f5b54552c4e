"""Tests of the model records' error reading"""

import numpy as np
import pytest

from conftest import case_transfer

from measure.temperature import LSB_C
from scripts.correction import table
from scripts.model_records import read_errors

TEMPS = [-20, 27, 100]
UNCLIPPED = table(case_transfer(), clip=False)[1]


def runs(raws, codes):
    return [{"raw": raw, "code": code, "trim": 32} for raw, code in zip(raws, codes)]


def test_typical_part():
    # Raw 202 and 67 are codes -1 and 128 without the clip, so the clip hides the error at -20 C
    errors, clipped = read_errors(TEMPS, runs([202, 166, 67], [0, 50, 127]), 166, UNCLIPPED)
    assert errors == pytest.approx([-LSB_C, -0.125, 0.0])
    assert clipped == pytest.approx([0.0, -0.125, -LSB_C])


def test_parts_past_both_ends():
    # Raw 205 reads -25.6 C and raw 62 reads 102.8 C through the unclipped table
    errors, clipped = read_errors(TEMPS, runs([205, 166, 62], [0, 50, 127]), 166, UNCLIPPED)
    assert errors == pytest.approx([-6 * LSB_C, -0.125, 3 * LSB_C])
    assert clipped == pytest.approx([0.0, -0.125, -LSB_C])


def test_reference_is_the_offset():
    base = read_errors(TEMPS, runs([205, 166, 62], [0, 50, 127]), 166, UNCLIPPED)[0]
    shifted = read_errors(TEMPS, runs([215, 176, 72], [0, 50, 127]), 176, UNCLIPPED)[0]
    off_by_four = read_errors(TEMPS, runs([205, 166, 62], [0, 50, 127]), 170, UNCLIPPED)[0]
    assert np.allclose(base, shifted)
    # Four codes more at 27 C moves -20 C from distance 39 to 35, code 1
    assert off_by_four[0] == pytest.approx(LSB_C)


@pytest.mark.parametrize("temps, parts, reference, message", [
    ([-20, 27], runs([205, 166, 62], [0, 50, 127]), 166, "one run a temperature"),
    ([], [], 166, "one run a temperature"),
    (TEMPS, [{"raw": 205}, {"raw": 166, "code": 50}, {"raw": 62, "code": 127}], 166, "no raw and output code"),
    (TEMPS, [None] * 3, 166, "no raw and output code"),
    (TEMPS, runs([205, 166, 300], [0, 50, 127]), 166, "raw code at 100 C"),
    (TEMPS, runs([205.0, 166, 62], [0, 50, 127]), 166, "raw code at -20 C"),
    (TEMPS, runs([205, 166, 62], [0, 50, 128]), 166, "output code at 100 C"),
    (TEMPS, runs([205, 166, 62], [0, 50, 127]), -1, "reference code"),
])
def test_garbled_runs_fail(temps, parts, reference, message):
    with pytest.raises(ValueError, match=message):
        read_errors(temps, parts, reference, UNCLIPPED)


def test_short_table_fails():
    with pytest.raises(ValueError, match="no code for distance 39"):
        read_errors(TEMPS, runs([205, 166, 62], [0, 50, 127]), 166, {d: 50 for d in range(-20, 21)})
