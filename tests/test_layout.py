"""Layout script: centroid plan and the merged extraction's port handling."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import core_array  # noqa: E402
import extract  # noqa: E402
import offset_trim  # noqa: E402


def test_plan_counts_every_unit_once():
    plan = core_array.centroid_plan()
    counts = {}
    for net in plan.values():
        counts[net] = counts.get(net, 0) + 1
    assert len(plan) == 24 * 12
    for net, n in core_array.COUNTS.items():
        assert counts[net] == n, net
    assert counts["DUMMY"] == 24 * 12 - sum(core_array.COUNTS.values())


def test_plan_is_point_symmetric_but_for_the_centre_places():
    plan = core_array.centroid_plan()
    odd = [(r, c) for (r, c), net in plan.items() if plan[(23 - r, 11 - c)] != net]
    assert sorted(odd) == [(11, 5), (11, 6), (12, 5), (12, 6)]
    assert (plan[(11, 5)], plan[(11, 6)]) == ("S1", "FS")


def test_plan_keeps_the_half_unit_on_one_island():
    plan = core_array.centroid_plan()
    half = sorted(place for place, net in plan.items() if net == "S0")
    assert half == [(12, 5), (12, 6)]
    # plan column c is finger c + 1, and fingers 2i and 2i + 1 share island i
    assert len({(c + 1) // 2 for _, c in half}) == 1


def test_plan_spreads_the_large_bits_over_every_row():
    plan = core_array.centroid_plan()
    for net in ("S8", "S7"):
        rows = {r for (r, c), n in plan.items() if n == net}
        assert rows == set(range(24)), net


def test_schematic_dummies_match_the_drawing():
    plan = core_array.centroid_plan()
    spare = sum(1 for net in plan.values() if net == "DUMMY")
    places = 2 * core_array.PAIRS * 2 * core_array.ISLANDS
    path = os.path.join(ROOT, "spice", "mirror_array.sp")
    words = next(line.split() for line in open(path) if line.startswith("XDUM "))
    nf = int(next(word for word in words if word.startswith("nf="))[3:])
    assert nf == places - len(plan) + spare


NETLIST = """* extracted
.subckt blk B VDD A
X0 A B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
"""


def test_reorder_ports_puts_the_schematic_order():
    text = extract.reorder_ports(NETLIST, "blk", ["VDD", "A", "B"])
    assert ".subckt blk VDD A B" in text
    assert "X0 A B VDD VDD" in text


def test_reorder_ports_drops_inner_labels_from_the_header():
    text = extract.reorder_ports(NETLIST, "blk", ["A", "VDD"])
    assert ".subckt blk A VDD\n" in text


def test_reorder_ports_fails_on_a_missing_port():
    with pytest.raises(ValueError):
        extract.reorder_ports(NETLIST, "blk", ["VDD", "A", "B", "VSS"])


def test_reorder_ports_fails_without_the_subcircuit():
    with pytest.raises(ValueError):
        extract.reorder_ports(NETLIST.replace("blk", "other"), "blk", ["VDD"])


def test_schematic_ports_reads_continuations(tmp_path):
    spice = tmp_path / "blk.sp"
    spice.write_text("* blk\n.subckt blk VDD VSS\n+ A B w=1\nX0 A B VSS VSS n\n.ends\n")
    assert extract.schematic_ports(str(spice), "blk") == ["VDD", "VSS", "A", "B"]


def test_schematic_ports_of_the_array():
    ports = extract.schematic_ports(os.path.join(ROOT, "spice", "mirror_array.sp"), "mirror_array")
    assert ports[:6] == ["VDD", "VSS", "PG", "VCASC", "VB", "DUMP"]
    assert ports[6:] == [f"A{k}" for k in range(9)] + [f"A{k}B" for k in range(9)]


def test_schematic_ports_fails_on_a_garbled_file(tmp_path):
    spice = tmp_path / "blk.sp"
    spice.write_text("garbage\n")
    with pytest.raises(ValueError):
        extract.schematic_ports(str(spice), "blk")


def test_merged_extraction_keeps_the_half_unit_in_series(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    print("drawing and extracting the mirror array")
    core_array.write(core_array.draw_array(), str(tmp_path))
    extract.extract(str(tmp_path), str(tmp_path / "merged"), "mirror_array")
    text = (tmp_path / "merged" / "mirror_array.spice").read_text()
    devices = [line.split() for line in extract.joined(text) if line[:1] in "Xx"]
    half = [words for words in devices if "N0" in words[1:4]]
    ends = sorted(tuple(sorted((words[1], words[3]))) for words in half)
    assert ends == [("N0", "S0"), ("N0", "VDD")]
    for words in half:
        assert words[2] == "PG"
        assert "w=0.84" in words and "l=19.43" in words
        assert not any(word.lower().startswith("m=") for word in words)


# Offset trim

def test_trim_plan_counts_every_unit_once():
    plan = offset_trim.unit_plan()
    counts = {}
    for net in plan.values():
        counts[net] = counts.get(net, 0) + 1
    assert counts == {"BIT0": 1, "BIT1": 2, "BIT2": 4, "BIT3": 8, "BIT4": 16, "BIT5": 32, "TRIMP": 1}


def test_trim_plan_is_point_symmetric_but_for_the_centre_places():
    plan = offset_trim.unit_plan()
    rows, columns = offset_trim.UNIT_ROWS, offset_trim.UNIT_COLUMNS
    odd = [(r, c) for (r, c), net in plan.items() if plan[(rows - 1 - r, columns - 1 - c)] != net]
    assert sorted(odd) == [(rows // 2 - 1, columns // 2 - 1), (rows // 2, columns // 2)]


def test_trim_dummies_match_the_drawing():
    places = offset_trim.ROWS * 2 * offset_trim.ISLANDS
    nets = [offset_trim.finger_net(offset_trim.unit_plan(), row, finger)
            for row in range(offset_trim.ROWS) for finger in range(2 * offset_trim.ISLANDS)]
    path = os.path.join(ROOT, "spice", "offset_trim.sp")
    words = next(line.split() for line in open(path) if line.startswith("XDUM "))
    nf = int(next(word for word in words if word.startswith("nf="))[3:])
    assert nets.count("DUMMY") == nf == places - 64
