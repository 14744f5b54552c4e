"""Equilibria of a break-loop return map"""

import numpy as np


class ReturnMapError(Exception):
    pass


def equilibria(inputs, outputs):
    """Return (input, slope) at every point where the map crosses the identity line.

    The slope of the returned value against the driven one is the loop gain there.
    """
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(outputs, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise ReturnMapError("input and output must be equal 1-D sweeps of 3 or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ReturnMapError("sweep holds a value that is not finite")
    step = np.diff(x)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise ReturnMapError("driven value must sweep in one direction")
    difference = y - x
    found = []
    for i in range(len(x) - 1):
        a, b = difference[i], difference[i + 1]
        if a == 0 or a * b < 0:
            fraction = 0.0 if a == 0 else a / (a - b)
            point = x[i] + fraction * (x[i + 1] - x[i])
            slope = (y[i + 1] - y[i]) / (x[i + 1] - x[i])
            found.append((float(point), float(slope)))
    if difference[-1] == 0:
        found.append((float(x[-1]), float((y[-1] - y[-2]) / (x[-1] - x[-2]))))
    return found
