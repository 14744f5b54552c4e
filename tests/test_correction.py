"""Tests of the fixed correction generator"""

import math
import subprocess

import pytest

from conftest import case_transfer

from scripts import correction
from scripts.correction import TransferError, code_of, table


def line(raw_at_minus_20, codes_per_c, temperatures=(-20.0, 10.0, 40.0, 70.0, 100.0)):
    return [(t, raw_at_minus_20 + codes_per_c * (t + 20.0)) for t in temperatures]


def curved(raw):
    return 27.0 + 0.45 * (raw - 280.0) + 0.00025 * (raw - 280.0) ** 2


# Raw codes count half units, so a line of 256 codes over the range steps half an output LSB
RISING = line(188.0, 256.0 / 120.0)
FALLING = line(360.0, -256.0 / 120.0)
STEEP = line(200.0, 1.0 / 0.6)
CURVED = [(curved(raw), raw) for raw in (180.0, 240.0, 280.0, 340.0, 400.0, 430.0)]


# Code scale
def test_code_of_ends_and_anchor():
    assert code_of(-20.0) == 0
    assert code_of(27.0) == 50
    assert code_of(-20.0 + 127 * 0.9375) == 127
    assert code_of(-20.0 + 0.5 * 0.9375) == 1
    assert code_of(-40.0) == 0
    assert code_of(150.0) == 127


# Known linear transfers
@pytest.mark.parametrize("distance, code", [(-80, 10), (-20, 40), (0, 50), (20, 60), (120, 110)])
def test_rising_line(distance, code):
    _, codes = table(RISING)
    assert codes[distance] == code


@pytest.mark.parametrize("distance, code", [(-120, 110), (-60, 80), (0, 50), (20, 40), (80, 10)])
def test_falling_line(distance, code):
    _, codes = table(FALLING)
    assert codes[distance] == code


@pytest.mark.parametrize("distance, code", [(-40, 25), (0, 50), (20, 63), (60, 89)])
def test_slope_is_applied(distance, code):
    # 0.6 C per raw code, so code = round(50.13 + 0.64 d)
    _, codes = table(STEEP)
    assert codes[distance] == code


@pytest.mark.parametrize("distance", [-100, -40, 0, 40, 100])
def test_curvature_is_applied(distance):
    _, codes = table(CURVED, degree=2)
    temperature = 27.0 + 0.45 * distance + 0.00025 * distance ** 2
    assert codes[distance] == math.floor((temperature + 20.0) / 0.9375 + 0.5)
    assert codes[100] == 101 and codes[-100] == 5


# Anchor at the part's own 27 C reading
@pytest.mark.parametrize("points", [RISING, FALLING, STEEP, CURVED], ids=["rising", "falling", "steep", "curved"])
def test_anchor_gives_code_50(points):
    _, codes = table(points)
    assert codes[0] == 50


def test_table_depends_on_distance_only():
    shifted = [(t, raw + 40.0) for t, raw in CURVED]
    assert table(shifted)[1] == table(CURVED)[1]


def test_point_order_does_not_matter():
    assert table(list(reversed(CURVED)))[1] == table(CURVED)[1]
    assert table(list(reversed(FALLING)))[1] == table(FALLING)[1]


# Clipping
def test_clipping_rising():
    _, codes = table(RISING)
    assert codes[-511] == 0 and codes[-101] == 0 and codes[-100] == 0 and codes[-99] == 1
    assert codes[152] == 126 and codes[153] == 127 and codes[511] == 127
    assert all(0 <= code <= 127 for code in codes.values())


def test_clipping_falling():
    _, codes = table(FALLING)
    assert codes[-511] == 127 and codes[-153] == 127 and codes[-152] == 126
    assert codes[100] == 0 and codes[511] == 0


def test_table_is_monotonic():
    for points, sign in ((CURVED, 1), (FALLING, -1)):
        _, codes = table(points)
        steps = [codes[d + 1] - codes[d] for d in range(-511, 511)]
        assert all(sign * step >= 0 for step in steps)


# Codes past the ends
def test_code_of_unclipped():
    assert code_of(-40.0, clip=False) == -21
    assert code_of(150.0, clip=False) == 181
    assert code_of(-20.0 - 0.6 * 0.9375, clip=False) == -1
    assert code_of(27.0, clip=False) == 50


def test_unclipped_rising_line():
    _, codes = table(RISING, clip=False)
    assert codes[-101] == 0 and codes[-102] == -1 and codes[-511] == -205
    assert codes[153] == 127 and codes[155] == 128 and codes[511] == 306


def test_unclipped_falling_line():
    _, codes = table(FALLING, clip=False)
    assert codes[101] == 0 and codes[102] == -1 and codes[511] == -205
    assert codes[-153] == 127 and codes[-155] == 128


def test_unclipped_follows_the_end_tangents():
    # The fit spans raw 180 to 430 with the anchor at 280, so distance -200 is on the
    # tangent at raw 180 (-15.5 C, 0.4 C a code) and reads -55.5 C
    _, codes = table(CURVED, degree=2, clip=False)
    assert codes[150] == 128
    assert codes[200] == 156
    assert codes[-200] == -38


@pytest.mark.parametrize("points", [correction.TRANSFER, CURVED, FALLING], ids=["typical", "curved", "falling"])
def test_clipping_the_unclipped_table_gives_the_table(points):
    _, codes = table(points)
    _, unclipped = table(points, clip=False)
    assert {d: min(127, max(0, code)) for d, code in unclipped.items()} == codes
    assert min(unclipped.values()) < 0 and max(unclipped.values()) > 127


def test_unclipped_typical_ends():
    _, unclipped = table(case_transfer(), clip=False)
    steps = [unclipped[d + 1] - unclipped[d] for d in range(-511, 511)]
    assert all(step <= 0 for step in steps)
    assert unclipped[70] == 1 and unclipped[78] == -6 and unclipped[-208] == 131


# Refused transfers
@pytest.mark.parametrize("points, message", [
    ([], "no transfer points"),
    (None, "no transfer points"),
    (RISING[:3], "at least 4"),
    ([(-20.0, 94.0), (10.0, 126.0), (40.0, 120.0), (70.0, 190.0), (100.0, 222.0)], "not monotonic"),
    ([(-20.0, 94.0), (10.0, 126.0), (10.0, 127.0), (100.0, 222.0)], "share one temperature"),
    ([(-20.0, 94.0), (10.0, float("nan")), (40.0, 158.0), (100.0, 222.0)], "not finite"),
    ([(-20.0, 94.0), (10.0,), (40.0, 158.0), (100.0, 222.0)], "not a (temperature, raw code) pair"),
    ([(-20.0, 94.0), (10.0, "high"), (40.0, 158.0), (100.0, 222.0)], "not a (temperature, raw code) pair"),
    (line(100.0, 0.25), "outside"),
    (line(0.0, 7.5), "outside"),
    (line(94.0, 1.0, temperatures=(30.0, 50.0, 70.0, 100.0)), "do not span"),
])
def test_refused(points, message):
    with pytest.raises(TransferError, match=message.replace("(", r"\(").replace(")", r"\)")):
        table(points)


def test_refused_degree():
    with pytest.raises(TransferError, match="degree"):
        table(RISING, degree=4)


def test_unclipped_refuses_the_same_transfers():
    with pytest.raises(TransferError, match="not monotonic"):
        table([(-20.0, 94.0), (10.0, 126.0), (40.0, 120.0), (70.0, 190.0), (100.0, 222.0)], clip=False)


def test_main_fails_on_bad_points(tmp_path, capsys):
    status = correction.main(["--rtl", str(tmp_path / "a.sv"), "--bench", str(tmp_path / "a.inc")],
                             points=RISING[:3])
    assert status == 1
    assert "error: 3 transfer points given" in capsys.readouterr().out
    assert not (tmp_path / "a.sv").exists()


# Generated files
def test_written_files(tmp_path):
    rtl, bench = tmp_path / "table.sv", tmp_path / "table.inc"
    assert correction.main(["--rtl", str(rtl), "--bench", str(bench)], points=RISING) == 0
    text = rtl.read_text()
    assert text.startswith("// Generated by scripts/correction.py. Do not edit")
    assert "-10'sd99: return 7'd1;" in text and "10'sd152: return 7'd126;" in text
    assert "10'sd0: return 7'd50;" in text
    assert bench.read_text().startswith("* Generated by scripts/correction.py. Do not edit")
    assert "0,50," in bench.read_text()


def test_committed_files_are_current():
    assert correction.main(["--check"]) == 0


def test_rtl_matches_table(tmp_path):
    rtl, bench = tmp_path / "table.sv", tmp_path / "table.inc"
    assert correction.main(["--rtl", str(rtl), "--bench", str(bench)], points=CURVED) == 0
    _, codes = table(CURVED)
    (tmp_path / "dump.sv").write_text(
        "module dump;\n"
        "    initial for (int d = -511; d <= 511; d++)\n"
        "        $display(\"%0d %0d\", d, canary_therm_correction::code_of(10'(d)));\n"
        "endmodule\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "dump.vvp"), str(rtl), str(tmp_path / "dump.sv")],
                   check=True)
    lines = subprocess.run(["vvp", "-n", str(tmp_path / "dump.vvp")], check=True, capture_output=True,
                           text=True).stdout.split("\n")
    simulated = {int(d): int(c) for d, c in (line.split() for line in lines if line.strip())}
    assert simulated == codes
