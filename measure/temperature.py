"""Temperature error after trim"""

from collections.abc import Mapping

import numpy as np

LSB_C = 0.9375
ZERO_CODE_C = -20.0
TRIM_C = 27.0
# The search counts half units of the array in nine bits
RAW_BITS = 9
RAW_MAX = (1 << RAW_BITS) - 1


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
    raw - offset to the output code, as the logic's fixed correction does. The
    table can be clipped to 0 and 127 or run past them.
    """
    temps, raw = _readings(temps, raw)
    if np.any(raw != np.round(raw)) or np.any(raw < 0) or np.any(raw > RAW_MAX):
        raise ValueError(f"raw codes must be whole numbers from 0 to {RAW_MAX}")
    trim = np.flatnonzero(temps == trim_temp)
    if len(trim) != 1:
        raise ValueError(f"the trim temperature {trim_temp} C must appear exactly once, found {len(trim)}")

    # Refuse a list, because a negative distance would index it from the end
    if not isinstance(codes, Mapping):
        raise ValueError(f"the correction must map distances to codes, not {type(codes).__name__}")

    # Read every code through the correction from the part's own offset
    offset = int(raw[trim[0]])
    read = []
    for value in raw:
        distance = int(value) - offset
        try:
            entry = codes[distance]
        except KeyError:
            raise ValueError(f"the correction holds no code for distance {distance}") from None
        try:
            code = float(entry)
        except (TypeError, ValueError):
            raise ValueError(f"the correction's code at distance {distance} is not a number: {entry!r}") from None
        if not (np.isfinite(code) and code == round(code)):
            raise ValueError(f"the correction's code at distance {distance} is {code}, not a whole number")
        read.append(code)
    reading = np.array(read) * LSB_C + ZERO_CODE_C
    return reading - temps
