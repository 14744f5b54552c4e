"""Tests of the mismatch run's measurements"""

from pathlib import Path

import numpy as np
import pytest

from scripts.mismatch import (NODES, SearchError, Spice, array_inl, deck, group_units, largest, population,
                              search_code, split_fingers, unit_names)

ROOT = Path(__file__).resolve().parent.parent
IDEAL_BITS = [2.0 ** bit for bit in range(8)]


def line(crossing, scale=1e-3):
    """VA - VB falling through zero at a fractional code."""
    return lambda code: scale * (crossing - code)


# Crossing search
@pytest.mark.parametrize("crossing, code", [(166.6, 166), (83.3, 83), (0.5, 0), (254.9, 254), (128.0001, 128)])
def test_search_finds_last_code_below_crossing(crossing, code):
    assert search_code(line(crossing)) == code


def test_search_drops_a_tie():
    assert search_code(line(166.0)) == 165


def test_search_asks_only_what_it_needs():
    asked = []

    def difference(code):
        asked.append(code)
        return line(166.6)(code)

    assert search_code(difference) == 166
    assert asked == [128, 192, 160, 176, 168, 164, 166, 167]


def test_search_with_swapped_sign_fails():
    with pytest.raises(SearchError, match="below the range"):
        search_code(lambda code: 1e-3 * (code - 166.6))


def test_search_above_range_fails():
    with pytest.raises(SearchError, match="every code"):
        search_code(line(300.0))


def test_search_below_range_fails():
    with pytest.raises(SearchError, match="below the range"):
        search_code(line(-0.5))


def test_search_with_missing_value_fails():
    with pytest.raises(SearchError, match="nan"):
        search_code(lambda code: float("nan") if code == 160 else line(166.6)(code))


# Array INL
def test_ideal_array_has_no_inl():
    assert np.allclose(array_inl(27.0, IDEAL_BITS), 0, atol=1e-12)


def test_common_gain_is_not_inl():
    assert np.allclose(array_inl(27.0 * 1.1, [1.1 * bit for bit in IDEAL_BITS]), 0, atol=1e-12)


def test_high_top_bit():
    # Bit 7 carries 2.56 units too many, so the LSB is 284.56 / 282 of a unit
    bits = IDEAL_BITS[:7] + [128 * 1.02]
    inl = array_inl(27.0, bits)
    lsb = 284.56 / 282
    assert inl[127] == pytest.approx(154 / lsb - 154)
    assert inl[128] == pytest.approx(157.56 / lsb - 155)
    assert inl[127] == pytest.approx(-1.3854, abs=1e-4)
    assert inl[128] == pytest.approx(1.1425, abs=1e-4)
    assert inl[255] == pytest.approx(0, abs=1e-12)


def test_low_fixed_bank_reads_low_at_code_zero():
    inl = array_inl(27.0 - 2.82, IDEAL_BITS)
    assert inl[0] == pytest.approx(24.18 / (279.18 / 282) - 27)
    assert inl[0] < -2.5


@pytest.mark.parametrize("fixed, bits", [
    (27.0, IDEAL_BITS[:7] + [float("nan")]),
    (27.0, IDEAL_BITS[:7] + [-128.0]),
    (27.0, IDEAL_BITS[:7] + ["many"]),
    (None, IDEAL_BITS),
    (27.0, []),
])
def test_bad_currents_fail(fixed, bits):
    with pytest.raises(ValueError):
        array_inl(fixed, bits)


# Largest of several figures
@pytest.mark.parametrize("values, value, index", [
    ([0.5, -1.2], 1.2, 1),
    ([-1.2, 0.5], 1.2, 0),
    ([0.3, 0.2, 0.9], 0.9, 2),
])
def test_largest_in_both_orders(values, value, index):
    assert largest(values) == (pytest.approx(value), index)


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        largest([])


# Spread over the samples
def test_population_known_spread():
    # Columns of sample sigma (n - 1) 0, sqrt(4 / 3) and sqrt(0.171875 / 3)
    errors = [[0.5, 1.0, 0.25],
              [0.5, -1.0, -0.25],
              [0.5, 1.0, 0.25],
              [0.5, -1.0, 0.0]]
    spread = population(errors)
    assert spread.mean == pytest.approx([0.5, 0.0, 0.0625])
    assert spread.sigma == pytest.approx([0.0, np.sqrt(4 / 3), np.sqrt(0.171875 / 3)])
    assert spread.three_sigma == pytest.approx(3 * spread.sigma)
    assert spread.widest == 1
    assert spread.three_sigma[1] == pytest.approx(3.4641, abs=1e-4)
    assert not spread.met


def test_population_meets_the_goal():
    # Sample sigma 0.6 gives 1.8 C, and twice the spread fails
    errors = np.array([[0.6 * value] for value in (1.0, -1.0, 1.0, -1.0, 0.0)])
    assert population(errors).three_sigma[0] == pytest.approx(1.8)
    assert population(errors).met
    assert not population(2 * errors).met


@pytest.mark.parametrize("errors, widest, largest, sample, temp", [
    ([[0.1, -2.0], [0.3, 1.0]], 1, -2.0, 0, 1),
    ([[-2.0, 0.1], [1.0, 0.3]], 0, -2.0, 0, 0),
    ([[0.3, 1.0], [0.1, -2.0]], 1, -2.0, 1, 1),
    ([[0.0, 0.0], [2.5, -0.5]], 0, 2.5, 1, 0),
])
def test_population_worst_in_both_orders(errors, widest, largest, sample, temp):
    spread = population(errors)
    assert spread.widest == widest
    assert (spread.largest, spread.sample, spread.temp) == (largest, sample, temp)


@pytest.mark.parametrize("errors, message", [
    ([[0.5, -0.3]], "at least two samples"),
    ([], "one row of errors a sample"),
    ([0.5, -0.3], "one row of errors a sample"),
    ([[0.5, float("nan")], [0.2, 0.1]], "NaN"),
    ([[0.5, 0.1], [float("inf"), 0.1]], "NaN"),
    ([[0.5, "high"], [0.2, 0.1]], "not numbers"),
    ([[0.5, 0.1], [0.2]], "not numbers"),
])
def test_population_refuses(errors, message):
    with pytest.raises(ValueError, match=message):
        population(errors)


# Finger split and unit grouping
ARRAY = ROOT / "spice" / "mirror_array.sp"


def test_split_keeps_width_and_nets():
    text = ("XU3 S3 PG VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=8 ad=1.949 as=1.949 pd=18.08 ps=18.08\n"
            "XSB3 VB GB3 S3 VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=8 ad=0.9744 as=0.9744 pd=11.36 ps=11.36\n")
    lines = split_fingers(text).splitlines()
    assert len(lines) == 9
    assert lines[0].split()[:6] == ["XU3_0", "S3", "PG", "VDD", "VDD", "sky130_fd_pr__pfet_01v8"]
    assert "w=0.84 l=20 nf=1 ad=0.243625" in lines[0]
    assert lines[-1] == text.splitlines()[1]


def test_split_of_the_array():
    text = split_fingers(ARRAY.read_text())
    names = unit_names(text)
    assert len(names) == 27 + 255
    assert len(set(names)) == len(names)
    widths = [float(field[2:]) for line in text.splitlines() if line.startswith("XU7_") for field in line.split()
              if field.startswith("w=")]
    assert len(widths) == 128 and sum(widths) == pytest.approx(107.5)
    fixed, bits = group_units({name: 1.0 for name in names})
    assert fixed == 27 and bits == IDEAL_BITS


@pytest.mark.parametrize("text", [
    "XU3 S3 PG VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=8 as=1.949 pd=18.08 ps=18.08\n",
    "XU3 S3 PG VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=eight ad=1.949 as=1.949 pd=18.08 ps=18.08\n",
    "XU3 S3 PG VDD sky130_fd_pr__pfet_01v8 w=6.72 l=20 nf=8 ad=1.949 as=1.949 pd=18.08 ps=18.08\n",
])
def test_garbled_instance_fails(text):
    with pytest.raises(ValueError):
        split_fingers(text)


def test_missing_unit_fails():
    names = unit_names(split_fingers(ARRAY.read_text()))
    currents = {name: 1.0 for name in names if name != "XU5_7"}
    with pytest.raises(ValueError, match="bit units"):
        group_units(currents)


def test_foreign_device_fails():
    names = unit_names(split_fingers(ARRAY.read_text()))
    with pytest.raises(ValueError, match="not an array unit"):
        group_units({**{name: 1.0 for name in names}, "XSB3": 1.0})


def test_deck_switches_mismatch(tmp_path):
    on = deck(tmp_path, True).splitlines()
    off = deck(tmp_path, False).splitlines()
    assert ".param MC_MM_SWITCH=1" in on and ".param MC_MM_SWITCH=0" not in on
    assert ".param MC_MM_SWITCH=0" in off and ".param MC_MM_SWITCH=1" not in off


# Search through ngspice on a stand-in
@pytest.fixture
def stub(tmp_path):
    spice = Spice(tmp_path, (ROOT / "tests" / "cases" / "mismatch_stub.sp").read_text(), 1)
    yield spice
    spice.close()


@pytest.mark.parametrize("temp, code", [(27, 166), (100, 93), (-20, 213)])
def test_search_through_ngspice(stub, temp, code):
    assert search_code(lambda trial: stub.difference(trial, temp)) == code


def test_gate_sources_steer_each_bit(stub):
    for bit in range(8):
        values = stub.point(1 << bit, 27, NODES)
        assert values["vb"] == pytest.approx(0.5 + 1e-3 * 2 ** bit, abs=1e-9)


def test_unknown_probe_fails(stub):
    with pytest.raises(RuntimeError, match="no such"):
        stub.point(0, 27, {"missing": "v(nothing)"})
