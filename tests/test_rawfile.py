"""Raw file reader"""

from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import RawFileError, read_raw

from conftest import CASES


def single(name):
    plots = read_raw(CASES / name)
    assert len(plots) == 1
    return plots[0]


@pytest.mark.parametrize("name", ["dc_binary.raw", "dc_ascii.raw"])
def test_divider_sweep(name):
    plot = single(name)
    assert not plot.complex
    assert plot.variables == ["v(v-sweep)", "v(in)", "v(out)", "i(vin)"]
    vin = plot.scale
    assert len(vin) == 13
    assert vin[-1] == pytest.approx(1.2)
    assert np.allclose(plot["V(OUT)"], vin / 2, rtol=1e-9, atol=1e-12)
    assert np.allclose(plot["i(vin)"], -vin / 2000, rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("name", ["ac_binary.raw", "ac_ascii.raw"])
def test_rc_response(name):
    plot = single(name)
    assert plot.complex
    frequency = plot.scale.real
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e6)
    expected = 0.5 / (1 + 2j * np.pi * frequency * 500 * 1e-9)
    assert np.allclose(plot["v(out)"], expected, rtol=1e-9)


def test_binary_and_ascii_agree():
    for binary, ascii in (("dc_binary.raw", "dc_ascii.raw"), ("two_plots.raw", "two_plots_ascii.raw")):
        for first, second in zip(read_raw(CASES / binary), read_raw(CASES / ascii)):
            assert first.variables == second.variables
            for name in first.variables:
                assert np.allclose(first[name], second[name], rtol=1e-14, atol=0)


@pytest.mark.parametrize("name", ["two_plots.raw", "two_plots_ascii.raw"])
def test_two_plots(name):
    dc, ac = read_raw(CASES / name)
    assert dc.name == "DC transfer characteristic" and not dc.complex
    assert ac.name == "AC Analysis" and ac.complex
    assert len(dc.scale) == 13 and len(ac.scale) == 7
    assert dc["v(out)"][4] == pytest.approx(0.2)
    assert abs(ac["v(out)"][0]) == pytest.approx(0.5, rel=1e-4)


def test_missing_vector():
    with pytest.raises(RawFileError, match="no vector"):
        single("dc_binary.raw")["v(nowhere)"]


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def edited(tmp_path, name, old, new):
    content = (CASES / name).read_bytes()
    assert old in content
    path = tmp_path / name
    path.write_bytes(content.replace(old, new, 1))
    return path


@pytest.mark.parametrize("name", ["dc_binary.raw", "dc_ascii.raw"])
@pytest.mark.parametrize("old, new, message", [
    (b"No. Variables: 4", b"No. Variables: four", "count"),
    (b"No. Variables: 4", b"No. Variables: 5", "5 variables, 4 are listed"),
    (b"No. Variables: 4", b"No. Variables: 3", "3 variables, 4 are listed"),
    (b"Flags: real", b"Flags: quaternion", "unknown flags"),
    (b"Plotname: DC", b"Plotname DC", "garbled header"),
    (b"\t1\tv(in)", b"\t2\tv(in)", "index"),
    (b"Title:", b"Titel:", "lacks"),
])
def test_garbled_header(tmp_path, name, old, new, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(edited(tmp_path, name, old, new))


def test_unknown_format(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(edited(tmp_path, "dc_binary.raw", b"Binary:", b"Packed:"))


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "deck.raw"
    path.write_bytes((CASES / "rawfiles.sp").read_bytes())
    with pytest.raises(RawFileError):
        read_raw(path)


def test_zero_points(tmp_path):
    with pytest.raises(RawFileError, match="no data"):
        read_raw(edited(tmp_path, "dc_ascii.raw", b"No. Points: 13", b"No. Points: 0"))


def test_garbled_number(tmp_path):
    with pytest.raises(RawFileError, match="unreadable number"):
        read_raw(edited(tmp_path, "dc_ascii.raw", b"5.000000000000000e-01", b"5.0000000000x0000e-01"))


@pytest.mark.parametrize("name, cut", [
    ("dc_binary.raw", 8),
    ("dc_binary.raw", 200),
    ("ac_binary.raw", 1),
    ("two_plots.raw", 16),
    ("dc_ascii.raw", 60),
    ("two_plots_ascii.raw", 300),
])
def test_truncated(tmp_path, name, cut):
    content = (CASES / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(content[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)
