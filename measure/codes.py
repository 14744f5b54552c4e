"""Digital codes from node voltages"""

import numpy as np

LOW = 0.3
HIGH = 0.7


class CodeError(ValueError):
    pass


def levels(time, voltage, at, supply):
    """Return the logic level of one node at each sampling time."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if time.shape != voltage.shape or len(time) < 2:
        raise CodeError("time and voltage must be equal arrays of at least two points")
    if supply <= 0:
        raise CodeError(f"supply must be positive, not {supply}")
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise CodeError(f"sampling time outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    sampled = np.interp(at, time, voltage)
    undecided = (sampled > LOW * supply) & (sampled < HIGH * supply)
    if np.any(undecided):
        first = int(np.flatnonzero(undecided)[0])
        raise CodeError(f"undecided level {sampled[first]:.3f} V at {at[first]:.6g} s")
    return (sampled > 0.5 * supply).astype(int)


def read_bus(time, signals, bits, at, supply):
    """Return the bus value at each sampling time, with bits named LSB first."""
    if not bits:
        raise CodeError("no bits given")
    value = 0
    for weight, name in enumerate(bits):
        value = value + (levels(time, signals[name], at, supply) << weight)
    return np.asarray(value)


def edges(time, voltage, supply, rising=None):
    """Return the times at which a node crosses half the supply."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    above = voltage > 0.5 * supply
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        if rising is None or bool(above[index + 1]) == rising:
            lower, upper = voltage[index] - 0.5 * supply, voltage[index + 1] - 0.5 * supply
            found.append(time[index] + (time[index + 1] - time[index]) * lower / (lower - upper))
    return np.array(found)


def codes_after_valid(time, valid, signals, bits, supply, delay=None, sample_times=None):
    """Return the sampling times and codes of every finished conversion.

    Without sample_times, each rise of valid and each later change of the bus
    while valid is high is sampled delay seconds after it.
    """
    time = np.asarray(time, dtype=float)
    valid = np.asarray(valid, dtype=float)
    if sample_times is None:
        if delay is None or delay <= 0:
            raise CodeError("give a positive delay or the sample times")
        rises = edges(time, valid, supply, rising=True)
        if len(rises) == 0:
            raise CodeError("valid never rises")

        # Keep bus changes while valid is high, and merge those closer than the delay
        events = list(rises)
        for name in bits:
            for at in edges(time, signals[name], supply):
                if at > rises[0] and np.interp(at, time, valid) > 0.5 * supply:
                    events.append(at)
        merged = []
        for at in sorted(events):
            if not merged or at > merged[-1] + delay:
                merged.append(at)
        sample_times = np.array(merged) + delay
        if sample_times[-1] > time[-1]:
            sample_times = sample_times[:-1]
            if len(sample_times) == 0:
                raise CodeError("the run ends before the first code can be sampled")

    sample_times = np.atleast_1d(np.asarray(sample_times, dtype=float))
    if np.any(levels(time, valid, sample_times, supply) == 0):
        raise CodeError("valid is low at a sampling time")
    return sample_times, read_bus(time, signals, bits, sample_times, supply)
