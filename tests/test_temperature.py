"""Temperature error after trim"""

from pathlib import Path

import numpy as np
import pytest

from conftest import case_transfer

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
    ([27.0, 100.0], [150, 600]),
])
def test_corrected_refuses(temps, raw):
    with pytest.raises(ValueError):
        corrected_error(temps, raw, falling_table())


# Unclipped tables
def unclipped_falling_table(codes_per_c=1.25):
    return {d: int(np.floor((27 - d / codes_per_c + 20) / LSB_C + 0.5)) for d in range(-255, 256)}


def test_unclipped_reads_past_both_ends():
    # -33 C is code -14 and 107 C code 135, where the clipped codes read 13 C high and 7.94 C low
    temps = np.array([27.0, -33.0, 107.0])
    raw = 150 - 1.25 * (temps - 27)
    errors = corrected_error(temps, raw, unclipped_falling_table())
    clipped = corrected_error(temps, raw, falling_table())
    assert errors[1] == pytest.approx(-0.125) and errors[2] == pytest.approx(-0.4375)
    assert clipped[1] == pytest.approx(13.0) and clipped[2] == pytest.approx(-7.9375)


def test_unclipped_shows_a_high_reading_at_the_top():
    # Five codes low at 99 C reads 103 C, code 131, where the clipped code 127 reads 99.06 C
    temps = np.array([27.0, 99.0])
    raw = np.array([150, 150 - 1.25 * 72 - 5])
    errors = corrected_error(temps, raw, unclipped_falling_table())
    clipped = corrected_error(temps, raw, falling_table())
    assert errors[1] == pytest.approx(3.8125) and clipped[1] == pytest.approx(0.0625)


@pytest.mark.parametrize("temps, raw", [
    ([-20.0, 100.0], [150, 100]),
    ([27.0, 100.0], [150.5, 100]),
    ([27.0, 100.0], [150, float("nan")]),
    ([27.0, 100.0], [150, -3]),
])
def test_unclipped_refuses(temps, raw):
    with pytest.raises(ValueError):
        corrected_error(temps, raw, unclipped_falling_table())


@pytest.mark.parametrize("codes, message", [
    ({d: 50 for d in range(-10, 11)}, "no code for distance -40"),
    ({**unclipped_falling_table(), -40: "high"}, "not a number"),
    ({**unclipped_falling_table(), -40: 12.5}, "not a whole number"),
    ({**unclipped_falling_table(), -40: float("nan")}, "not a whole number"),
    ([50] * 511, "must map distances"),
    (None, "must map distances"),
])
def test_garbled_table_fails(codes, message):
    with pytest.raises(ValueError, match=message):
        corrected_error([27.0, 100.0], [150, 110], codes)


# The sweep's figures
SWEEP_TEMPS = [27, -20, 0, 20, 40, 60, 80, 100]
TYPICAL_RAWS = [333, 404, 377, 345, 308, 263, 206, 136]


def sweep_figures(raws):
    import sweep

    lines = sweep.reading_lines(SWEEP_TEMPS, raws, case_transfer())
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    progress = [line for line in lines if line.startswith("sweep: ")]
    return {name: float(value) for name, value in figures.items()}, progress


@pytest.fixture(autouse=True)
def benches_on_path(monkeypatch):
    monkeypatch.syspath_prepend(str(Path(__file__).resolve().parent.parent / "benches"))


def test_sweep_typical_part():
    # Raw 136 at 100 C is code 128 without the clip, and the worst unclipped reading is code 21 at 0 C
    figures, progress = sweep_figures(TYPICAL_RAWS)
    assert set(figures) == {"temp_error_c", "temp_error_clipped_c"}
    assert figures["temp_error_c"] == pytest.approx(0.3125, abs=1e-3)
    assert figures["temp_error_clipped_c"] == pytest.approx(0.9375, abs=1e-3)
    assert "sweep: -20 C reads +0.00 C off" in progress[1] and "(+0.00 C with the code clipped)" in progress[1]
    assert "sweep: 100 C reads +0.00 C off" in progress[7] and "(-0.94 C with the code clipped)" in progress[7]
    assert progress[-1] == "sweep: worst error -0.31 C at 0 C, -0.94 C at 100 C with the code clipped"


def test_sweep_cold_part_hidden_by_the_clip():
    # Raw 410 is 6.2 codes past the typical -20 C, about 0.78 C a code there, so it reads near -24.8 C
    raws = TYPICAL_RAWS[:1] + [410] + TYPICAL_RAWS[2:]
    figures, progress = sweep_figures(raws)
    assert figures["temp_error_c"] == pytest.approx(5 * LSB_C, abs=1e-3)
    assert figures["temp_error_clipped_c"] == pytest.approx(0.9375, abs=1e-3)
    assert "sweep: -20 C reads -4.69 C off" in progress[1] and "(+0.00 C with the code clipped)" in progress[1]


def test_sweep_hot_part_hidden_by_the_clip():
    # Raw 126 is 10.1 codes past the typical 100 C, about 0.27 C a code there, so it reads near 102.7 C
    raws = TYPICAL_RAWS[:7] + [126]
    figures, progress = sweep_figures(raws)
    assert figures["temp_error_c"] == pytest.approx(3 * LSB_C, abs=1e-3)
    assert figures["temp_error_clipped_c"] == pytest.approx(0.9375, abs=1e-3)
    assert progress[-1] == "sweep: worst error +2.81 C at 100 C, -0.94 C at 100 C with the code clipped"


def test_sweep_worst_in_both_orders():
    cold = TYPICAL_RAWS[:1] + [410] + TYPICAL_RAWS[2:7] + [130]
    hot = TYPICAL_RAWS[:1] + [406] + TYPICAL_RAWS[2:7] + [120]
    assert sweep_figures(cold)[1][-1].startswith("sweep: worst error -4.69 C at -20 C")
    assert sweep_figures(hot)[1][-1].startswith("sweep: worst error +4.69 C at 100 C")


@pytest.mark.parametrize("raws", [
    TYPICAL_RAWS[:7],
    TYPICAL_RAWS[:7] + [float("nan")],
    TYPICAL_RAWS[:7] + [600],
    [340] + TYPICAL_RAWS[1:7] + [135.5],
])
def test_sweep_refuses_garbled_codes(raws):
    with pytest.raises(ValueError):
        sweep_figures(raws)
