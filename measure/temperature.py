"""Temperature error after trim"""

import numpy as np

LSB_C = 0.9375
ZERO_CODE_C = -20.0
TRIM_C = 27.0


def nominal_code(temp):
    return (np.asarray(temp, dtype=float) - ZERO_CODE_C) / LSB_C


def convert_error(code, temp=TRIM_C):
    """Return |code - nominal code| in LSB (50.13 at 27 C)."""
    return np.abs(np.asarray(code, dtype=float) - nominal_code(temp))


def _readings(temps, raw):
    """Temperatures and codes as equal, finite 1-D arrays."""
    temps = np.asarray(temps, dtype=float)
    raw = np.asarray(raw, dtype=float)
    if temps.ndim != 1 or temps.shape != raw.shape or len(temps) == 0:
        raise ValueError(f"need equal 1-D arrays of temperatures and codes, got {temps.shape} and {raw.shape}")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(raw))):
        raise ValueError("temperatures or codes hold NaN")
    return temps, raw


def temp_error(temps, raw, slope, trim_temp=TRIM_C, whole_offset=True):
    """Return the reading error in C at each temperature after a one-point trim.

    The batch slope (C per LSB) is a design constant and is never fitted here.
    With whole_offset the trim offset is rounded to an integer, as the offset
    input holds, so its quantisation is part of the error.
    """
    temps, raw = _readings(temps, raw)
    if not slope > 0:
        raise ValueError(f"batch slope must be positive, not {slope}")
    trim = np.flatnonzero(temps == trim_temp)
    if len(trim) != 1:
        raise ValueError(f"the trim temperature {trim_temp} C must appear exactly once, found {len(trim)}")

    # Trim at one point and read with the batch slope
    target = nominal_code(trim_temp)
    offset = raw[trim[0]] - target
    if whole_offset:
        offset = np.round(offset)
    reading = trim_temp + (raw - offset - target) * slope
    return reading - temps


def worst(values):
    """Return the value of largest magnitude and its index."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError("worst needs a non-empty 1-D array")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinity")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def corrected_error(temps, raw, codes, trim_temp=TRIM_C):
    """Return the reading error in C of the output code at each temperature.

    The part's raw code at trim_temp is its offset, and codes maps the distance
    raw - offset to the output code, as the logic's fixed correction does.
    """
    temps, raw = _readings(temps, raw)
    if np.any(raw != np.round(raw)) or np.any(raw < 0) or np.any(raw > 255):
        raise ValueError("raw codes must be whole numbers from 0 to 255")
    trim = np.flatnonzero(temps == trim_temp)
    if len(trim) != 1:
        raise ValueError(f"the trim temperature {trim_temp} C must appear exactly once, found {len(trim)}")

    # Read every code through the correction from the part's own offset
    offset = int(raw[trim[0]])
    reading = np.array([codes[int(r) - offset] * LSB_C + ZERO_CODE_C for r in raw])
    return reading - temps
