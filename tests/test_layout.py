"""Layout script: centroid plan and the merged extraction's port handling."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import core_array  # noqa: E402
import extract  # noqa: E402


def test_plan_counts_every_unit_once():
    plan = core_array.centroid_plan()
    counts = {}
    for net in plan.values():
        counts[net] = counts.get(net, 0) + 1
    assert len(plan) == 24 * 12
    for net, n in core_array.COUNTS.items():
        assert counts[net] == n, net
    assert counts["DUMMY"] == 24 * 12 - sum(core_array.COUNTS.values())


def test_plan_is_point_symmetric_but_for_the_centre_pair():
    plan = core_array.centroid_plan()
    odd = [(r, c) for (r, c), net in plan.items() if plan[(23 - r, 11 - c)] != net]
    assert sorted(odd) == [(11, 5), (12, 6)]
    assert {plan[(11, 5)], plan[(12, 6)]} == {"S0", "FS"}


def test_plan_spreads_the_large_bits_over_every_row():
    plan = core_array.centroid_plan()
    for net in ("S7", "S6"):
        rows = {r for (r, c), n in plan.items() if n == net}
        assert rows == set(range(24)), net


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
    assert len(ports) == 22


def test_schematic_ports_fails_on_a_garbled_file(tmp_path):
    spice = tmp_path / "blk.sp"
    spice.write_text("garbage\n")
    with pytest.raises(ValueError):
        extract.schematic_ports(str(spice), "blk")
