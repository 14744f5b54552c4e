"""Zero crossings"""

import numpy as np


class CrossingError(ValueError):
    pass


def crossing(x, y, slope):
    """Return the x at which y crosses zero once, rising for slope +1, falling for -1."""
    if slope not in (1, -1):
        raise ValueError(f"slope must be +1 or -1, not {slope}")
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise CrossingError(f"need two equal 1-D arrays of at least two points, got {x.shape} and {y.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CrossingError("x or y holds NaN or infinity")
    step = np.diff(x)
    if np.all(step >= 0) and np.any(step > 0):
        direction = 1
    elif np.all(step <= 0) and np.any(step < 0):
        direction = -1
    else:
        raise CrossingError("x is not monotonic")

    # Find sign changes between nonzero samples
    nonzero = np.flatnonzero(y != 0)
    if len(nonzero) < 2:
        raise CrossingError("y is zero almost everywhere")
    signs = np.sign(y[nonzero])
    changes = np.flatnonzero(signs[1:] != signs[:-1])
    if len(changes) == 0:
        raise CrossingError(f"y never crosses zero (from {y.min():.4g} to {y.max():.4g})")

    found = []
    for change in changes:
        before, after = nonzero[change], nonzero[change + 1]
        if after > before + 1:
            # Samples that are exactly zero mark the crossing themselves
            at = x[before + 1:after].mean()
        else:
            at = x[before] - y[before] * (x[after] - x[before]) / (y[after] - y[before])
        found.append((at, int(signs[change + 1]) * direction))
    if len(found) > 1:
        places = ", ".join(f"{at:.6g}" for at, _ in found)
        raise CrossingError(f"y crosses zero {len(found)} times (at x = {places})")

    at, sense = found[0]
    if sense != slope:
        expected = "rising" if slope > 0 else "falling"
        raise CrossingError(f"y crosses zero at x = {at:.6g} but not {expected}")
    return float(at)


def code_crossing(codes, difference, slope):
    """Return the fractional array code at which VA - VB crosses zero."""
    codes = np.asarray(codes, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if codes.shape != difference.shape:
        raise CrossingError(f"{codes.size} codes against {difference.size} differences")
    order = np.argsort(codes, kind="stable")
    codes, difference = codes[order], difference[order]
    if np.any(np.diff(codes) == 0):
        raise CrossingError("a code appears twice")
    return crossing(codes, difference, slope)
