"""Headroom and settling measurements"""

import math

import numpy as np


class CheckError(ValueError):
    pass


class NotSettled(CheckError):
    pass


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CheckError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise CheckError(f"{name} is not finite: {value!r}")
    return number


def saturation_margin(kind, drain, source, vdsat):
    """Return VDS - VDsat of an nfet or VSD - |VDsat| of a pfet, from its terminal voltages."""
    drain = _finite("drain voltage", drain)
    source = _finite("source voltage", source)
    vdsat = _finite("VDsat", vdsat)
    if kind == "n":
        # A negative VDsat on an nfet means the model's polarity was mixed up
        if vdsat < 0:
            raise CheckError(f"nfet with negative VDsat {vdsat:g} V")
        return (drain - source) - vdsat
    if kind == "p":
        return (source - drain) - abs(vdsat)
    raise CheckError(f"device kind must be 'n' or 'p', not {kind!r}")


def half_lsb(level, neighbour):
    """Half the change between the levels of two adjacent codes."""
    step = abs(_finite("level", level) - _finite("neighbouring level", neighbour))
    if step == 0:
        raise CheckError("the two levels are equal, so the code step is zero")
    return step / 2


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise CheckError(f"need two equal 1-D arrays of at least two points, got {time.shape} and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise CheckError("time or values hold NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise CheckError("time does not rise")
    return time, values


def settling_time(time, values, final, band, start):
    """Time from start until the values last enter final +- band and stay there to the end."""
    time, values = _waveform(time, values)
    final = _finite("final value", final)
    band = _finite("band", band)
    start = _finite("start", start)
    if band <= 0:
        raise CheckError(f"band must be positive, not {band:g}")
    if not time[0] <= start < time[-1]:
        raise CheckError(f"start {start:g} lies outside the waveform ({time[0]:g} to {time[-1]:g})")

    # Add the start as a sample
    after = time > start
    error = np.concatenate(([np.interp(start, time, values)], values[after])) - final
    time = np.concatenate(([start], time[after]))
    outside = np.flatnonzero(np.abs(error) > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(error) - 1:
        raise NotSettled(f"still {error[-1]:+.4g} from the final value at the end, band {band:.4g}")

    # Interpolate to the band edge on the side it left from
    edge = math.copysign(band, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def peak_deviation(time, values, reference, start):
    """Largest |value - reference| from start to the end."""
    time, values = _waveform(time, values)
    reference = _finite("reference", reference)
    start = _finite("start", start)
    if not time[0] <= start < time[-1]:
        raise CheckError(f"start {start:g} lies outside the waveform ({time[0]:g} to {time[-1]:g})")
    window = values[time >= start]
    return float(np.max(np.abs(window - reference)))


def worst(results, lowest):
    """Return the (name, value) pair with the lowest value, or the highest when lowest is False."""
    results = list(results)
    if not results:
        raise CheckError("no results to choose from")
    for name, value in results:
        _finite(f"value of {name}", value)
    pick = min if lowest else max
    return pick(results, key=lambda pair: float(pair[1]))
