"""Temperature error after trim"""

import numpy as np
import pytest

from measure.temperature import LSB_C, convert_error, corrected_error, nominal_code, temp_error, worst

TEMPS = np.array([-20.0, 0.0, 20.0, 27.0, 50.0, 75.0, 100.0])


def test_nominal_code():
    assert nominal_code(-20) == pytest.approx(0)
    assert nominal_code(27) == pytest.approx(50.1333, abs=1e-4)
    assert nominal_code(100) == pytest.approx(128)


def test_convert_error():
    assert convert_error(50) == pytest.approx(0.1333, abs=1e-4)
    assert convert_error(51) == pytest.approx(0.8667, abs=1e-4)
    assert convert_error(nominal_code(60), temp=60) == pytest.approx(0)


def test_ideal_part_reads_true():
    raw = nominal_code(TEMPS) + 37
    assert np.allclose(temp_error(TEMPS, raw, LSB_C), 0, atol=1e-12)


def test_offset_rounding():
    raw = nominal_code(TEMPS) + 37.4
    assert np.allclose(temp_error(TEMPS, raw, LSB_C), 0.4 * LSB_C, atol=1e-12)
    assert np.allclose(temp_error(TEMPS, raw, LSB_C, whole_offset=False), 0, atol=1e-12)


def test_slope_error_of_two():
    # Twice the codes per degree read twice the distance from the trim point
    raw = (TEMPS + 20) / (LSB_C / 2) + 12
    error = temp_error(TEMPS, raw, LSB_C, whole_offset=False)
    assert np.allclose(error, TEMPS - 27, atol=1e-9)
    assert error[-1] == pytest.approx(73) and error[0] == pytest.approx(-47)

    # Half the codes per degree read half the distance
    raw = (TEMPS + 20) / (2 * LSB_C)
    error = temp_error(TEMPS, raw, LSB_C, whole_offset=False)
    assert np.allclose(error, -(TEMPS - 27) / 2, atol=1e-9)


def test_high_code_reads_warm():
    raw = nominal_code(TEMPS)
    raw[-1] += 2
    error = temp_error(TEMPS, raw, LSB_C)
    assert error[-1] == pytest.approx(2 * LSB_C)
    assert np.allclose(error[:-1], 0, atol=1e-12)


def test_batch_slope_is_used():
    raw = nominal_code(TEMPS)
    error = temp_error(TEMPS, raw, 1.0, whole_offset=False)
    assert error[-1] == pytest.approx((128 - nominal_code(27)) * (1.0 - LSB_C))


def test_bad_input():
    with pytest.raises(ValueError, match="exactly once"):
        temp_error([-20, 100], [0, 128], LSB_C)
    with pytest.raises(ValueError, match="exactly once"):
        temp_error([27, 27, 100], [50, 50, 128], LSB_C)
    with pytest.raises(ValueError):
        temp_error(TEMPS, nominal_code(TEMPS)[:-1], LSB_C)
    with pytest.raises(ValueError, match="NaN"):
        temp_error(TEMPS, np.where(TEMPS > 90, np.nan, nominal_code(TEMPS)), LSB_C)
    with pytest.raises(ValueError, match="positive"):
        temp_error(TEMPS, nominal_code(TEMPS), -LSB_C)


def test_worst_both_orders():
    assert worst([0.5, -2.5]) == (-2.5, 1)
    assert worst([-2.5, 0.5]) == (-2.5, 0)
    assert worst([1.0, -3.0, 2.0]) == (-3.0, 1)
    assert worst([2.0, 3.0, -1.0]) == (3.0, 1)
    assert worst([-1.0, 2.0, 3.0]) == (3.0, 2)


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([1.0, np.nan])


# Reading through a correction table
def falling_table(codes_per_c=1.25):
    """Distance to code for a part whose raw code falls by codes_per_c per C."""
    return {d: int(np.clip(np.floor((27 - d / codes_per_c + 20) / LSB_C + 0.5), 0, 127)) for d in range(-255, 256)}


def test_corrected_ideal_part_reads_within_quantisation():
    temps = np.array([27.0, -20.0, 0.0, 60.0, 90.0])
    raw = np.round(150 - 1.25 * (temps - 27))
    errors = corrected_error(temps, raw, falling_table())
    assert np.all(np.abs(errors) <= LSB_C / 2 + 0.4)
    assert errors[0] == pytest.approx(50 * LSB_C - 20 - 27)


def test_corrected_catches_double_slope():
    temps = np.array([27.0, 0.0, 50.0])
    raw = np.round(150 - 2.5 * (temps - 27))
    errors = corrected_error(temps, raw, falling_table())
    assert errors[1] < -15 and errors[2] > 15


def test_corrected_catches_swapped_sign():
    temps = np.array([27.0, 0.0, 50.0])
    raw = np.round(150 + 1.25 * (temps - 27))
    errors = corrected_error(temps, raw, falling_table())
    assert errors[1] > 40 and errors[2] < -40


def test_corrected_uses_the_part_offset():
    temps = np.array([-20.0, 27.0, 100.0])
    shifted = np.round(190 - 1.25 * (temps - 27))
    base = np.round(150 - 1.25 * (temps - 27))
    assert np.allclose(corrected_error(temps, shifted, falling_table()),
                       corrected_error(temps, base, falling_table()))


@pytest.mark.parametrize("temps, raw", [
    ([-20.0, 100.0], [150, 100]),
    ([27.0, 100.0], [150.5, 100]),
    ([27.0, 100.0], [150, float("nan")]),
    ([27.0, 100.0], [150]),
    ([27.0, 100.0], [150, 300]),
])
def test_corrected_refuses(temps, raw):
    with pytest.raises(ValueError):
        corrected_error(temps, raw, falling_table())
