"""Transfer figures from crossing ratios"""

import math

import numpy as np

LSB_C = 0.9375
TRIM_C = 27.0
SPAN_C = 120.0


class TransferError(ValueError):
    pass


def _check(temps, values, name):
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.ndim != 1 or temps.shape != values.shape or len(temps) < 4:
        raise TransferError(f"need equal 1-D arrays of at least 4 temperatures and {name}, "
                            f"got {temps.shape} and {values.shape}")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise TransferError(f"temperatures or {name} hold NaN or infinity")
    if np.any(np.diff(temps) <= 0):
        raise TransferError("temperatures must rise")
    return temps, values


def code_scale(temps, ratio, corners_ratio=()):
    """Array step and zero-code ratio that map the typical ratio onto 0.9375 C per code.

    The step is the typical ratio's change over -20 to 100 C divided by 128 codes, and
    the zero-code ratio centres the widest spread of every corner's ratios in 0 to 255.
    """
    temps, ratio = _check(temps, ratio, "ratios")
    span = abs(np.interp(temps[0] + SPAN_C, temps, ratio) - ratio[0])
    if span == 0:
        raise TransferError("the ratio does not move with temperature")
    step = span / (SPAN_C / LSB_C)
    everything = np.concatenate([ratio] + [np.asarray(r, dtype=float) for r in corners_ratio])
    zero = (everything.max() + everything.min()) / 2 - 127.5 * step
    return float(step), float(zero)


def codes(ratio, step, zero):
    """Fractional array code of each crossing ratio."""
    if not step > 0:
        raise TransferError(f"the array step must be positive, not {step}")
    return (np.asarray(ratio, dtype=float) - zero) / step


def slope(temps, code):
    """Slope of the best straight line, codes per C."""
    temps, code = _check(temps, code, "codes")
    return float(np.polyfit(temps, code, 1)[0])


def correction_fit(temps, code, degree=3):
    """Polynomial of temperature in code at the typical corner, the fixed correction."""
    temps, code = _check(temps, code, "codes")
    if np.any(np.diff(code) == 0) or not (np.all(np.diff(code) > 0) or np.all(np.diff(code) < 0)):
        raise TransferError("the code is not monotonic in temperature")
    return np.polyfit(code, temps, degree)


def trimmed_error(temps, code, fit, anchor, trim_temp=TRIM_C):
    """Reading error in C after a one-point trim at trim_temp and the fixed correction.

    The part's code at trim_temp is its offset. The reading is the typical fit taken at
    the typical code at trim_temp (anchor) plus the part's distance from its own offset,
    so nothing is refitted per part or corner.
    """
    temps, code = _check(temps, code, "codes")
    at = np.flatnonzero(temps == trim_temp)
    if len(at) != 1:
        raise TransferError(f"the trim temperature {trim_temp} C must appear exactly once")
    reading = np.polyval(fit, anchor + code - code[at[0]]) - np.polyval(fit, anchor) + trim_temp
    return reading - temps


def fractional_crossing(code, below, above):
    """Fractional code at which VA - VB passes zero between code and code + 1.

    below is VA - VB at code, which must be above zero, and above is VA - VB at code + 1,
    which must not be.
    """
    try:
        below, above = float(below), float(above)
    except (TypeError, ValueError):
        raise TransferError(f"VA - VB is not a number: {below!r}, {above!r}") from None
    if not (np.isfinite(below) and np.isfinite(above)):
        raise TransferError(f"VA - VB is not finite: {below!r}, {above!r}")
    if not below > 0 >= above:
        raise TransferError(f"VA - VB does not fall through zero from code {code} ({below:+.4g} V) "
                            f"to code {code + 1} ({above:+.4g} V)")
    return code + below / (below - above)


def output_lsb(move, local_slope):
    """A move of the raw code in the output code's LSB, through the correction's local slope.

    local_slope is the fixed correction's slope in C per raw code where the part reads.
    """
    try:
        move, local_slope = float(move), float(local_slope)
    except (TypeError, ValueError):
        raise TransferError(f"move or slope is not a number: {move!r}, {local_slope!r}") from None
    if not (np.isfinite(move) and np.isfinite(local_slope)) or local_slope == 0:
        raise TransferError(f"need a finite move and a finite, non-zero slope, got {move!r} and {local_slope!r}")
    return abs(move) * abs(local_slope) / LSB_C


def supply_code_change(codes, distance, move, window=2):
    """Largest output-code change that a supply move can cause near one place of the transfer.

    The continuous move of the crossing, in raw codes, is rounded up to whole raw codes, because
    wherever the crossing sits inside a raw code the read code can step that far. codes maps the
    distance from the part's own 27 C reading to the output code, and the change is the largest
    over the distances within window raw codes of where the part reads. Returns the change and
    the whole raw codes.
    """
    try:
        distance, move = float(distance), float(move)
    except (TypeError, ValueError):
        raise TransferError(f"distance or move is not a number: {distance!r}, {move!r}") from None
    if not (np.isfinite(distance) and np.isfinite(move)):
        raise TransferError(f"need a finite distance and move, got {distance!r} and {move!r}")
    steps = math.ceil(abs(move))
    direction = 1 if move >= 0 else -1
    largest = 0
    for start in range(math.floor(distance) - window, math.floor(distance) + window + 1):
        try:
            change = abs(codes[start + direction * steps] - codes[start])
        except KeyError as missing:
            raise TransferError(f"the correction holds no code for distance {missing}") from None
        largest = max(largest, change)
    return largest, steps
