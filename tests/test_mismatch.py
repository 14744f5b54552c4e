"""Tests of the mismatch run's measurements"""

from pathlib import Path

import numpy as np
import pytest

from scripts.mismatch import (NODES, SearchError, Spice, array_dnl, array_inl, deck, expand_multipliers, group_units, largest,
                              near_code, population, read_core_population, search_code, split_fingers, unit_names,
                              unit_sigma, write_core_population)

ROOT = Path(__file__).resolve().parent.parent
# Bit currents in half units, and the fixed bank of 27 units
IDEAL_BITS = [2.0 ** bit for bit in range(9)]
FIXED = 54.0


def line(crossing, scale=1e-3):
    """VA - VB falling through zero at a fractional code."""
    return lambda code: scale * (crossing - code)


# Crossing search
@pytest.mark.parametrize("crossing, code", [(166.6, 166), (83.3, 83), (0.5, 0), (254.9, 254), (128.0001, 128), (510.9, 510)])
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
    assert asked == [256, 128, 192, 160, 176, 168, 164, 166, 167]


def test_search_with_swapped_sign_fails():
    with pytest.raises(SearchError, match="below the range"):
        search_code(lambda code: 1e-3 * (code - 300.6))


def test_search_above_range_fails():
    with pytest.raises(SearchError, match="every code"):
        search_code(line(600.0))


def test_search_below_range_fails():
    with pytest.raises(SearchError, match="below the range"):
        search_code(line(-0.5))


def test_search_with_missing_value_fails():
    with pytest.raises(SearchError, match="nan"):
        search_code(lambda code: float("nan") if code == 160 else line(166.6)(code))


# Array INL
def test_ideal_array_has_no_inl():
    assert np.allclose(array_inl(FIXED, IDEAL_BITS), 0, atol=1e-12)


def test_common_gain_is_not_inl():
    assert np.allclose(array_inl(FIXED * 1.1, [1.1 * bit for bit in IDEAL_BITS]), 0, atol=1e-12)


def test_high_top_bit():
    # Bit 8 carries 5.12 half units too many, so the LSB is 570.12 / 565 of a half unit
    bits = IDEAL_BITS[:8] + [256 * 1.02]
    inl = array_inl(FIXED, bits)
    lsb = 570.12 / 565
    assert inl[255] == pytest.approx(309 / lsb - 309)
    assert inl[256] == pytest.approx(315.12 / lsb - 310)
    assert inl[255] == pytest.approx(-2.7750, abs=1e-4)
    assert inl[256] == pytest.approx(2.2900, abs=1e-4)
    assert inl[511] == pytest.approx(0, abs=1e-12)


def test_eight_bits_of_whole_units():
    # The same arithmetic with a fixed bank of 27 and bits of whole units
    bits = [2.0 ** bit for bit in range(7)] + [128 * 1.02]
    inl = array_inl(27.0, bits, fixed_units=27)
    assert inl[127] == pytest.approx(154 / (284.56 / 282) - 154)
    assert inl[255] == pytest.approx(0, abs=1e-12)


def test_dnl_of_a_high_top_bit():
    # The step into code 256 is 1 + 2.7750 + 2.2900 LSB
    inl = array_inl(FIXED, IDEAL_BITS[:8] + [256 * 1.02])
    dnl = array_dnl(inl)
    assert len(dnl) == 511
    assert dnl[255] == pytest.approx(2.2900 + 2.7750, abs=1e-4)
    assert np.argmax(np.abs(dnl)) == 255


@pytest.mark.parametrize("profile", [[0.5], [0.1, float("nan")], [[0.1, 0.2]]])
def test_dnl_refuses(profile):
    with pytest.raises(ValueError):
        array_dnl(profile)


def test_low_fixed_bank_reads_low_at_code_zero():
    inl = array_inl(FIXED - 5.64, IDEAL_BITS)
    assert inl[0] == pytest.approx(48.36 / (559.36 / 565) - 54)
    assert inl[0] < -5.0


@pytest.mark.parametrize("fixed, bits", [
    (FIXED, IDEAL_BITS[:8] + [float("nan")]),
    (FIXED, IDEAL_BITS[:8] + [-256.0]),
    (FIXED, IDEAL_BITS[:8] + ["many"]),
    (None, IDEAL_BITS),
    (FIXED, []),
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
    assert len(names) == 27 + 255 + 2
    assert len(set(names)) == len(names)
    widths = [float(field[2:]) for line in text.splitlines() if line.startswith("XU8_") for field in line.split()
              if field.startswith("w=")]
    assert len(widths) == 128 and sum(widths) == pytest.approx(107.5)

    # The half unit counts its lower finger once
    currents = {name: 0.5 if name.startswith("XU0") else 1.0 for name in names}
    fixed, bits = group_units(currents)
    assert fixed == 27 and bits == [0.5] + [2.0 ** bit for bit in range(8)]
    assert unit_sigma(currents) == 0


def test_half_unit_without_its_lower_finger_fails():
    names = unit_names(split_fingers(ARRAY.read_text()))
    with pytest.raises(ValueError, match="bit units"):
        group_units({name: 1.0 for name in names if name != "XU0B"})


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
    for bit in range(9):
        values = stub.point(1 << bit, 27, NODES)
        assert values["vb"] == pytest.approx(0.5 + 1e-3 * 2 ** bit, abs=1e-9)


def test_unknown_probe_fails(stub):
    with pytest.raises(RuntimeError, match="no such"):
        stub.point(0, 27, {"missing": "v(nothing)"})


# Multipliers of a merged extraction
def test_multiplier_is_written_out():
    text = ("X1 VDD PG S7 VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.13 as=0.2436 ps=2.26 w=0.84 l=20 M=3\n"
            "C117 N0 VDD 0.03955f\n"
            "X18 VCASC VDD sky130_fd_pr__cap_mim_m3_1 l=40 w=40\n")
    lines = expand_multipliers(text).splitlines()
    assert len(lines) == 5
    assert lines[0] == "X1_0 VDD PG S7 VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.13 as=0.2436 ps=2.26 w=0.84 l=20"
    assert [line.split()[0] for line in lines[:3]] == ["X1_0", "X1_1", "X1_2"]
    assert lines[3:] == text.splitlines()[1:]


def test_single_multiplier_keeps_the_name():
    line = "X5 FS VCASC VB VDD sky130_fd_pr__pfet_01v8 w=2.84 l=0.15 m=1\n"
    assert expand_multipliers(line) == "X5 FS VCASC VB VDD sky130_fd_pr__pfet_01v8 w=2.84 l=0.15\n"


@pytest.mark.parametrize("line", ["X1 D G S B sky130_fd_pr__pfet_01v8 w=1 l=1 M=two\n",
                                  "X1 D G S B sky130_fd_pr__pfet_01v8 w=1 l=1 M=2 M=3\n",
                                  "X1 D G S B sky130_fd_pr__pfet_01v8 w=1 l=1 M=0\n"])
def test_garbled_multiplier_fails(line):
    with pytest.raises(ValueError):
        expand_multipliers(line)


# Search from a guess
@pytest.mark.parametrize("crossing", [166.6, 83.3, 0.5, 254.9, 320.02, 510.9, 397.5])
@pytest.mark.parametrize("guess", [0, 160, 321, 400, 511])
def test_near_code_agrees_with_the_search(crossing, guess):
    assert near_code(line(crossing), guess) == search_code(line(crossing))


def test_near_code_on_a_curved_transfer():
    # VB's step grows along the code, so one jump falls short and the next lands
    def curve(code):
        return 1e-3 * (300.4 - code) * (1 + code / 400)

    assert near_code(curve, 100) == search_code(curve) == 300


def test_near_code_asks_few_points():
    asked = []

    def difference(code):
        asked.append(code)
        return line(397.4)(code)

    assert near_code(difference, 390) == 397
    assert asked == [390, 391, 397, 398]


@pytest.mark.parametrize("crossing, message", [(600.0, "every code"), (-0.5, "below the range")])
def test_near_code_out_of_range_fails(crossing, message):
    with pytest.raises(SearchError, match=message):
        near_code(line(crossing), 300)


def test_near_code_rising_difference_fails():
    with pytest.raises(SearchError, match="does not fall"):
        near_code(lambda code: 1e-3 * (code - 300.6), 100)


def test_near_code_missing_value_fails():
    with pytest.raises(SearchError, match="nan"):
        near_code(lambda code: float("nan"), 100)


# Core population file
def test_core_population_round_trip(tmp_path):
    nominal = [397.0 - 2 * k for k in range(8)]
    cores = [[value + 0.5 for value in nominal], [value - 0.25 * k for k, value in enumerate(nominal)]]
    rows = write_core_population(tmp_path / "core.csv", [3, 7], nominal, cores)
    assert rows[0] == pytest.approx([0.5] * 8)
    assert rows[1] == pytest.approx([-0.25 * k for k in range(8)])
    temps, read = read_core_population(tmp_path / "core.csv")
    assert temps == [-20, 0, 20, 27, 40, 60, 80, 100]
    assert read == pytest.approx(rows, abs=1e-4)


@pytest.mark.parametrize("text", ["", "seed,shift_-20c\n1,0.5\n", "seed,shift_-20c,shift_0c\n1,0.5,0.1\n2,many,0.2\n",
                                  "sample,shift_-20c\n1,0.5\n2,0.3\n", "seed,shift_-20c\n1,nan\n2,0.3\n"])
def test_garbled_core_population_fails(tmp_path, text):
    (tmp_path / "core.csv").write_text(text)
    with pytest.raises(ValueError):
        read_core_population(tmp_path / "core.csv")


def test_missing_core_population_fails(tmp_path):
    with pytest.raises(ValueError, match="make mismatch"):
        read_core_population(tmp_path / "none.csv")


def test_core_population_refuses_a_short_row(tmp_path):
    with pytest.raises(ValueError):
        write_core_population(tmp_path / "core.csv", [1], [0.0] * 8, [[0.0] * 7])
