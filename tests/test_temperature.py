"""Temperature error after trim"""

import numpy as np
import pytest

from measure.temperature import LSB_C, convert_error, nominal_code, temp_error, worst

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
