"""Tests of the core's mismatch sensitivity script"""

import math
from pathlib import Path

import pytest

from scripts.correction import Fit, TRANSFER
from scripts.sensitivity import (COPIES, diode_deck, group_figures, group_of, parse_instance, per_millivolt,
                                 rewired, rss, shift_error, shift_volts, shifted_core, spread, transistors)

ROOT = Path(__file__).resolve().parent.parent
MN2 = "XMN2 D2 STACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58"
MP4 = "XMP4 X PG VDD VDD sky130_fd_pr__pfet_01v8 w=20.16 l=20 nf=24 ad=5.85 as=5.85 pd=54.24 ps=54.24"

# A core with MN2 as two series halves, one on a continuation line, and a helper subcircuit
CORE = """* core stand-in

.subckt helper A B
R1 A B 1k
.ends helper

.subckt core VDD VSS VA VB DUMP PG PGS VCASC STACK X VCASA
* MN2 halves
XMN2A D2 STACK M2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2B M2 STACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP4 X PG VDD VDD sky130_fd_pr__pfet_01v8 w=20.16 l=20 nf=24 ad=5.85 as=5.85 pd=54.24 ps=54.24
XMB VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=10 nf=16 ad=2.32 as=2.32 pd=25.28 ps=25.28
XQ7 DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XCX X VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40
CW VA VSS 5f
.ends core
"""


def linear_fit():
    """A transfer of exactly -0.5 C a raw code, 278 at 27 C."""
    return Fit([(temp, 332.0 - 2.0 * temp) for temp in (-20.0, 0.0, 27.0, 60.0, 100.0)])


# Instance lines
def test_instance_fields():
    device = parse_instance(MN2)
    assert (device.name, device.drain, device.gate, device.source, device.body) == ("XMN2", "D2", "STACK", "VSS", "VSS")
    assert device.polarity == "n"
    assert device.probe == "@m.xcore.xmn2.msky130_fd_pr__nfet_01v8[id]"
    assert device.line() == MN2
    assert parse_instance(MP4).polarity == "p"


def test_passive_is_not_a_transistor():
    assert parse_instance("XCX X VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40") is None


@pytest.mark.parametrize("line, message", [
    ("XMN2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10", "drain, gate, source and body"),
    ("XMN2 D2 STACK VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10", "drain, gate, source and body"),
    ("XMN2 D2 STACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l10", "not name=value"),
    ("XMN2 D2 STACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5", "no w and l"),
    ("XMN2 D2 STACK VSS VSS mystery_fet w=0.5 l=10", "not a kit transistor"),
    ("MN2 D2 STACK VSS VSS nshort_model w=0.5 l=10", "not a kit instance"),
    ("XMN2 w=0.5 l=10", "names no model"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(ValueError, match=message):
        parse_instance(line)


def test_core_transistors():
    devices = transistors(CORE)
    assert [device.name for device in devices] == ["XMN2A", "XMN2B", "XMP4", "XMB", "XQ7"]
    assert devices[1].line() == ("XMN2B M2 STACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 "
                                 "ad=0.145 as=0.145 pd=1.58 ps=1.58")


def test_project_core_parses():
    devices = transistors((ROOT / "spice" / "core.sp").read_text())
    assert devices and all(device.polarity in "np" for device in devices)
    assert not any(device.name.upper() in ("XCX", "XCVA") for device in devices)


@pytest.mark.parametrize("old, new, message", [
    (".subckt core VDD VSS VA VB DUMP PG PGS VCASC STACK X VCASA", ".subckt core VDD VSS VA VB", "ports"),
    (".ends core", "", "no .ends"),
    (".subckt core", ".subckt kernel", "0 definitions"),
    ("XQ7 DUMP", "MQ7 DUMP", "bare MOSFET"),
    ("XQ7 DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8", "XQ7 DUMP VSS helper", "not a kit transistor"),
    ("CW VA VSS 5f", "GW VA VSS VB VSS 1", "unknown element"),
    ("XMB VB", "XMN2A VB", "share one name"),
])
def test_broken_core_fails(old, new, message):
    assert old in CORE
    with pytest.raises(ValueError, match=message):
        transistors(CORE.replace(old, new))


# Groups
@pytest.mark.parametrize("name, group", [
    ("XMN2", "MN2"), ("XMN2A", "MN2"), ("XMN2D", "MN2"), ("XMNC", "MNC"), ("XMN5B", "MN5"),
    ("XMF", "MF"), ("XMFL", "MFL"), ("XMFK2", "MFK"), ("XMFS", "MFS"),
    ("XMPA", "MPA"), ("XMPAC", "MPAC"), ("XMB", "MB"), ("XMBA", "MB"), ("XMBS", "MBS"),
    ("XMA1B", "MA1"), ("XQ7", "Q7"),
])
def test_group_of(name, group):
    assert group_of(name) == group


# Gate shift
def test_nfet_shift_is_negative():
    assert shift_volts("n", 2.2e-3) == pytest.approx(-2.2e-3)
    assert shift_volts("p", 0.45e-3) == pytest.approx(0.45e-3)


@pytest.mark.parametrize("polarity, sigma", [("n", 0.0), ("p", -1e-3), ("x", 1e-3), ("n", float("nan"))])
def test_bad_shift_fails(polarity, sigma):
    with pytest.raises(ValueError):
        shift_volts(polarity, sigma)


def test_rewired_nfet():
    device = parse_instance(MN2)
    assert rewired(device, shift_volts("n", 2.2e-3)) == [
        "XMN2 D2 XMN2_G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58",
        "VSHIFT_XMN2 XMN2_G STACK -0.0022",
    ]


def test_rewired_pfet():
    device = parse_instance(MP4)
    assert rewired(device, shift_volts("p", 0.45e-3)) == [
        "XMP4 X XMP4_G VDD VDD sky130_fd_pr__pfet_01v8 w=20.16 l=20 nf=24 ad=5.85 as=5.85 pd=54.24 ps=54.24",
        "VSHIFT_XMP4 XMP4_G PG 0.00045",
    ]


def test_diode_keeps_its_drain():
    text = shifted_core(CORE, "XMB", -0.4e-3)
    assert "XMB VB XMB_G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=10 nf=16" in text
    assert "VSHIFT_XMB XMB_G VB -0.0004" in text


def test_shifted_core_moves_one_gate():
    text = shifted_core(CORE, "XMN2B", -1e-3)
    before = {device.name: device.line() for device in transistors(CORE)}
    after = {device.name: device.line() for device in transistors(text)}
    assert after.pop("XMN2B") == ("XMN2B M2 XMN2B_G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 "
                                  "ad=0.145 as=0.145 pd=1.58 ps=1.58")
    before.pop("XMN2B")
    assert after == before
    assert text.count("VSHIFT_") == 1 and "VSHIFT_XMN2B XMN2B_G STACK -0.001" in text
    assert "XCX X VDD" in text and "R1 A B 1k" in text


def test_shift_of_missing_instance_fails():
    with pytest.raises(ValueError, match="no transistor XMN9"):
        shifted_core(CORE, "XMN9", -1e-3)


def test_shift_onto_existing_net_fails():
    with pytest.raises(ValueError, match="already has a net"):
        shifted_core(CORE.replace("CW VA VSS", "CW XMB_G VSS"), "XMB", -1e-3)


# Spread decks
def test_diode_deck_nfet():
    text = diode_deck(parse_instance(MN2), 1.3e-6)
    lines = text.splitlines()
    assert ".param MC_MM_SWITCH=1" in lines and ".param MC_MM_SWITCH=0" not in lines
    copies = [line for line in lines if line.startswith("XMN2_")]
    assert len(copies) == COPIES == 40
    assert copies[7] == "XMN2_7 d7 d7 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58"
    assert "I7 0 d7 1.3e-06" in lines
    assert not any(" m=" in line or " mult=" in line for line in copies)


def test_diode_deck_pfet_sinks_from_its_source():
    lines = diode_deck(parse_instance(MP4), 1.3e-6).splitlines()
    assert "XMP4_3 d3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=20.16 l=20 nf=24 ad=5.85 as=5.85 pd=54.24 ps=54.24" in lines
    assert "I3 d3 0 1.3e-06" in lines
    assert "VDD vdd 0 1.8" in lines


@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan")])
def test_diode_deck_without_current_fails(current):
    with pytest.raises(ValueError, match="no current"):
        diode_deck(parse_instance(MN2), current)


def test_spread():
    assert spread([1e-3, 2e-3, 3e-3, 4e-3]) == pytest.approx(math.sqrt(5 / 3) * 1e-3)
    assert spread([0.7, 0.7 + 4.4e-3]) == pytest.approx(4.4e-3 / math.sqrt(2))


@pytest.mark.parametrize("values", [[0.7], [], [0.7, float("nan")], [0.7, 0.7, 0.7]])
def test_bad_spread_fails(values):
    with pytest.raises(ValueError):
        spread(values)


# Reading errors
def test_shift_error_from_known_crossings():
    fit = linear_fit()
    nominal = {-20: 372.0, 27: 278.0, 100: 132.0}
    shifted = {-20: 373.0, 27: 278.4, 100: 131.2}
    assert shift_error(fit, nominal, shifted, -20) == pytest.approx(-0.3, abs=1e-9)
    assert shift_error(fit, nominal, shifted, 100) == pytest.approx(0.6, abs=1e-9)
    assert per_millivolt(shift_error(fit, nominal, shifted, -20), 2e-3) == pytest.approx(-0.15, abs=1e-9)
    assert per_millivolt(shift_error(fit, nominal, shifted, 100), 2e-3) == pytest.approx(0.3, abs=1e-9)


def test_trim_takes_a_common_move():
    fit = Fit(TRANSFER)
    nominal = {-20: 397.05, 27: 320.6, 100: 119.77}
    shifted = {temp: code + 0.7 for temp, code in nominal.items()}
    for temp in (-20, 100):
        assert shift_error(fit, nominal, shifted, temp) == pytest.approx(0, abs=1e-9)


def test_higher_code_reads_colder():
    # The raw code falls as temperature rises, about 0.72 C a code near -20 C
    fit = Fit(TRANSFER)
    nominal = {-20: 397.05, 27: 320.6, 100: 119.77}
    error = shift_error(fit, nominal, {**nominal, -20: 398.05}, -20)
    assert -0.9 < error < -0.5


def test_missing_crossing_fails():
    with pytest.raises(ValueError, match="27"):
        shift_error(linear_fit(), {-20: 372.0, 100: 132.0}, {-20: 372.0, 27: 278.0, 100: 132.0}, -20)


# Sums
def test_rss_in_both_orders():
    assert rss([0.3, -0.4]) == pytest.approx(0.5)
    assert rss([-0.4, 0.3]) == pytest.approx(0.5)


def test_rss_of_nothing_fails():
    with pytest.raises(ValueError):
        rss([])


def test_group_figures():
    members = [(2e-3, {-20: -0.3, 100: 0.6}), (1e-3, {-20: 0.4, 100: -0.2})]
    for order in (members, members[::-1]):
        sigma, slopes, errors = group_figures(order)
        assert sigma == pytest.approx(1 / math.sqrt(1 / 4e-6 + 1 / 1e-6))
        assert slopes[-20] == pytest.approx(-0.15 + 0.4)
        assert slopes[100] == pytest.approx(0.3 - 0.2)
        assert errors[-20] == pytest.approx(0.5)
        assert errors[100] == pytest.approx(math.sqrt(0.4))


def test_two_equal_halves_act_as_one_device():
    sigma, slopes, errors = group_figures([(2e-3, {100: 0.2}), (2e-3, {100: 0.2})])
    assert sigma == pytest.approx(2e-3 / math.sqrt(2))
    assert slopes[100] == pytest.approx(0.2)
    assert errors[100] == pytest.approx(0.2 * math.sqrt(2))


def test_empty_group_fails():
    with pytest.raises(ValueError, match="no instances"):
        group_figures([])
