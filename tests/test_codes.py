"""Codes from node voltages"""

from pathlib import Path

import numpy as np
import pytest

from measure.codes import CodeError, codes_after_valid, edges, levels, read_bus
from conftest import CASES
from measure.rawfile import RawFileError, read_raw

SUPPLY = 1.8
BITS = ["v(b0)", "v(b1)", "v(b2)"]


@pytest.fixture(scope="module")
def bus():
    return read_raw(CASES / "bus_tran.raw")[0]


def test_levels():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 0.53, 1.27, 1.8, 0.9])
    assert list(levels(time, voltage, [0, 1, 2, 3], SUPPLY)) == [0, 0, 1, 1]
    assert list(levels(time, voltage, [0.5], SUPPLY)) == [0]


@pytest.mark.parametrize("volts", [0.55, 0.9, 1.25])
def test_undecided_level(volts):
    with pytest.raises(CodeError, match="undecided"):
        levels([0, 1], [volts, volts], [0.5], SUPPLY)


def test_sampling_outside_run():
    with pytest.raises(CodeError, match="outside"):
        levels([0, 1], [0, 0], [1.5], SUPPLY)


def test_bit_order(bus):
    time = bus.scale
    assert read_bus(time, bus, BITS, [2e-6], SUPPLY) == [5]
    assert read_bus(time, bus, BITS, [4e-6], SUPPLY) == [6]
    assert read_bus(time, bus, BITS[::-1], [4e-6], SUPPLY) == [3]
    assert read_bus(time, bus, ["v(b0)", "v(b1)"], [4e-6], SUPPLY) == [2]


def test_edges(bus):
    rising = edges(bus.scale, bus["v(valid)"], SUPPLY, rising=True)
    assert rising == pytest.approx([1.05e-6], rel=1e-6)
    assert len(edges(bus.scale, bus["v(valid)"], SUPPLY, rising=False)) == 0
    assert edges(bus.scale, bus["v(b0)"], SUPPLY) == pytest.approx([0.55e-6, 3.05e-6], rel=1e-6)


def test_codes_after_valid(bus):
    times, codes = codes_after_valid(bus.scale, bus["v(valid)"], bus, BITS, SUPPLY, delay=100e-9)
    assert list(codes) == [5, 6]
    assert times == pytest.approx([1.15e-6, 3.15e-6], rel=1e-6)


def test_codes_at_sample_times(bus):
    times, codes = codes_after_valid(bus.scale, bus["v(valid)"], bus, BITS, SUPPLY, sample_times=[2e-6, 4.5e-6])
    assert list(codes) == [5, 6]


def test_rejects_bad_sampling(bus):
    valid = bus["v(valid)"]
    with pytest.raises(CodeError, match="undecided"):
        codes_after_valid(bus.scale, valid, bus, BITS, SUPPLY, sample_times=[3.05e-6])
    with pytest.raises(CodeError, match="valid is low"):
        codes_after_valid(bus.scale, valid, bus, BITS, SUPPLY, sample_times=[0.7e-6])
    with pytest.raises(CodeError, match="never rises"):
        codes_after_valid(bus.scale, np.zeros_like(valid), bus, BITS, SUPPLY, delay=100e-9)
    with pytest.raises(CodeError, match="delay"):
        codes_after_valid(bus.scale, valid, bus, BITS, SUPPLY)
    with pytest.raises(RawFileError, match="no vector"):
        codes_after_valid(bus.scale, valid, bus, ["v(b0)", "v(b9)"], SUPPLY, delay=100e-9)


def test_last_change_too_late(bus):
    # A bus change within the delay of the end gives no code
    end = np.searchsorted(bus.scale, 3.5e-6)
    short = {name: bus[name][:end] for name in BITS}
    times, codes = codes_after_valid(bus.scale[:end], bus["v(valid)"][:end], short, BITS, SUPPLY, delay=1e-6)
    assert list(codes) == [5]

    # Changes within the delay of an earlier one are sampled with it
    times, codes = codes_after_valid(bus.scale, bus["v(valid)"], bus, BITS, SUPPLY, delay=2.5e-6)
    assert list(codes) == [6]
    with pytest.raises(CodeError, match="ends before"):
        codes_after_valid(bus.scale, bus["v(valid)"], bus, BITS, SUPPLY, delay=4.5e-6)
