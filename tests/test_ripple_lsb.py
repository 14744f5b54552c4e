"""Tests of the ripple shift in output LSB"""

import pytest

from benches.ripple_lsb import shifts
from measure.transfer import TransferError

# A straight transfer of 0.5 C a raw code, falling
LINE = [(float(temp), 300.0 - 2.0 * temp) for temp in range(-20, 101, 10)] + [(27.0, 246.0)]
LOG = "quiet_mean = 321\nripple_mean = 321.5\nmean_shift_raw = 0.5\nlargest_phase_shift_raw = 2\n"


def test_known_shift():
    local, figures = shifts(LOG, 27.0, LINE)
    assert local == pytest.approx(0.5)
    assert figures["mean_shift_lsb"] == pytest.approx(0.5 * 0.5 / 0.9375)
    assert figures["largest_phase_shift_lsb"] == pytest.approx(2 * 0.5 / 0.9375)


def test_slope_is_read_where_the_part_reads():
    # Half as many C a raw code below 27 C reads a cold shift at about half the size
    bent = [(float(temp), 300.0 - 2.0 * temp if temp >= 27 else 246.0 + 4.0 * (27 - temp)) for temp in range(-20, 101, 5)]
    bent.append((27.0, 246.0))
    cold, _ = shifts(LOG, -10.0, bent)
    hot, _ = shifts(LOG, 80.0, bent)
    assert hot > 1.5 * cold


@pytest.mark.parametrize("log", ["", "mean_shift_raw = 0.5\n", "mean_shift_raw = many\nlargest_phase_shift_raw = 2\n",
                                 "mean_shift_raw = nan\nlargest_phase_shift_raw = 2\n"])
def test_missing_or_garbled_shift_fails(log):
    with pytest.raises(TransferError):
        shifts(log, 27.0, LINE)


def test_temperature_outside_the_transfer_fails():
    with pytest.raises(TransferError):
        shifts(LOG, 140.0, LINE)


# Ripple at other frequencies
def test_sources_step_an_eighth_of_a_period():
    from scripts.ripple_frequency import sources

    lines = sources(3).splitlines()
    assert len(lines) == 9
    assert lines[0].startswith("vcentre ripple0 0 pulse(0 -0.025 155.3u")
    assert "{155.3u + 0*41.6667n}" in lines[1] and "333.3333n 54)" in lines[1]
    assert "{281.3u + 7*41.6667n}" in lines[8]
    assert "5n 5n 161.6667n" in lines[8]


def test_sources_refuse_a_period_off_the_clock():
    from scripts.ripple_frequency import sources

    with pytest.raises(ValueError):
        sources(2.5)
