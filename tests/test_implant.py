"""The implant check (layout/implant_check.py) and the drawing helpers' implant enclosure."""

import os
import shutil
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import core_array  # noqa: E402
import implant_cases  # noqa: E402
import implant_check  # noqa: E402

WORK = os.path.join(ROOT, "build", "test_cases", "implant")


@pytest.fixture(scope="module")
def cases_gds():
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    path = os.path.join(WORK, "cases.gds")
    implant_cases.write(path)
    return path


def test_known_cases(cases_gds):
    found = implant_check.check(cases_gds, "cases")
    assert found == implant_cases.EXPECTED


def test_missing_layout_fails():
    with pytest.raises(implant_check.CheckError):
        implant_check.check(os.path.join(WORK, "absent.gds"), "cases")


def test_garbled_layout_fails(cases_gds):
    path = os.path.join(WORK, "garbled.gds")
    with open(path, "wb") as f:
        f.write(b"not a stream file\n")
    with pytest.raises(implant_check.CheckError):
        implant_check.check(path, "cases")


def test_wrong_cell_fails(cases_gds):
    with pytest.raises(implant_check.CheckError):
        implant_check.check(cases_gds, "nocell")


def test_layout_without_diffusion_fails():
    os.makedirs(WORK, exist_ok=True)
    path = os.path.join(WORK, "metal_only.gds")
    lib = gdstk.Library()
    lib.new_cell("metal").add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    lib.write_gds(path)
    with pytest.raises(implant_check.CheckError):
        implant_check.check(path, "metal")


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database><top-cell>blk</top-cell>
<categories>{categories}</categories>
<items>{items}</items></report-database>
"""
CATEGORY = "<category><name>{}</name></category>"
ITEM = "<item><category>'{}'</category><values><value>{}</value></values></item>"


def write_report(name, rules, items):
    os.makedirs(WORK, exist_ok=True)
    path = os.path.join(WORK, name)
    categories = "".join(CATEGORY.format(rule) for rule in rules)
    body = "".join(ITEM.format(rule, value) for rule, value in items)
    with open(path, "w") as f:
        f.write(REPORT.format(categories=categories, items=body))
    return path


def test_report_gives_each_marker_centre():
    path = write_report("two.lyrdb", ["psd.5a", "nsd.5a"], [
        ("nsd.5a", "edge-pair: (0,1.125;2,1.125)/(0,1;2,1)"),
        ("psd.5a", "edge-pair: (4,-0.2;4,-3)|(4.1,-0.2;4.1,-3)"),
    ])
    assert implant_check.read_report(path, "blk") == {"psd.5a": [(4.05, -1.6)], "nsd.5a": [(1.0, 1.0625)]}


def test_report_without_a_rule_fails():
    path = write_report("one_rule.lyrdb", ["psd.5a"], [])
    with pytest.raises(implant_check.CheckError):
        implant_check.read_report(path, "blk")


def test_report_of_another_cell_fails():
    path = write_report("other.lyrdb", ["psd.5a", "nsd.5a"], [])
    with pytest.raises(implant_check.CheckError):
        implant_check.read_report(path, "core")


def test_garbled_marker_fails():
    path = write_report("garbled.lyrdb", ["psd.5a", "nsd.5a"], [("psd.5a", "polygon: (0,0;1,0;1,1)")])
    with pytest.raises(implant_check.CheckError):
        implant_check.read_report(path, "blk")


def test_truncated_report_fails():
    path = os.path.join(WORK, "truncated.lyrdb")
    with open(path, "w") as f:
        f.write("<report-database><top-cell>blk</top-cell><categories>")
    with pytest.raises(implant_check.CheckError):
        implant_check.read_report(path, "blk")


def boxes(block, layer):
    ly, dt = core_array.LAYER[layer]
    return [p.bounding_box() for p in block.cell.polygons if (p.layer, p.datatype) == (ly, dt)]


def enclosure(block, inner, outer):
    """Least distance from the one inner box's edges out to the one outer box's."""
    (a0, a1), = boxes(block, inner)
    (b0, b1), = boxes(block, outer)
    return min(a0[0] - b0[0], a0[1] - b0[1], b1[0] - a1[0], b1[1] - a1[1])


@pytest.mark.parametrize("kind, implant", [("p", "psdm"), ("n", "nsdm")])
def test_mos_implant_encloses_an_off_grid_origin(kind, implant):
    # the fixed bank's cascode sits at steer_y - w / 2 = -16.4175 um, off the 5 nm grid
    block = core_array.Block("t")
    block.mos(kind, 0.0, -16.4175, 2.835, 0.15, 4)
    assert enclosure(block, "diff", implant) == pytest.approx(core_array.IMPLANT, abs=1e-6)


def test_tap_implant_encloses_an_off_grid_box():
    block = core_array.Block("t")
    block.tap("p", 0.0025, -1.0025, 0.9975, -0.0025)
    assert enclosure(block, "tap", "psdm") == pytest.approx(core_array.IMPLANT, abs=1e-6)
