"""Canary-therm start-up layout (gdstk)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import core_array  # noqa: E402
from core_array import (GAP, HALF, PITCH, TAP, Block, Routes, Unit, channel, column_up, implant_gaps,  # noqa: E402
                        island, join_strips, ring, route_row, snap, supply_risers, track_order, via)

core_array.LAYER["lvtn"] = (125, 44)

# Sensor, inverter, kick and the two pull-downs (body VSS)
NFETS = [Unit("MSN", 1, "VA", "SENSE", "VSS", GAP, 4.0),
         Unit("MIN", 1, "SENSE", "SENSEB", "VSS"),
         Unit("MKICK", 4, "SENSE", "X", "VSS"),
         Unit("MSD", 0.15, "PD", "SENSE", "VSS"),
         Unit("XOST", 1, "PD", "STACK", "VSS"),
         Unit("XOVS", 1, "PD", "VA", "VSS")]

# Pull-up path, inverter, injector and the four pull-ups (body VDD)
# MPS comes first with room on its left, where its short gate leaves the bar sideways.
PFETS = [Unit("MPS", 0.15, "PD", "PUS", "PG", 1.2),
         Unit("MPU", 4, "STACK", "SENSE", "PUS"),
         Unit("MIP", 1, "SENSE", "SENSEB", "VDD"),
         Unit("MINJ", 4, "SENSEB", "STACK", "VDD"),
         Unit("XOPG", 1, "PDB", "PG", "VDD"),
         Unit("XOX", 1, "PDB", "X", "VDD"),
         Unit("XOVC", 1, "PDB", "VCASC", "VDD"),
         Unit("XOVA", 1, "PDB", "VCASA", "VDD")]

PORTS = ["VDD", "VSS", "VA", "STACK", "PG", "X", "VCASC", "VCASA", "PD", "PDB"]
TRACKS = ["VSS", "VA", "PD", "SENSE", "X", "SENSEB", "STACK", "PUS", "PG", "PDB",
          "VCASC", "VCASA", "VDD"]
LVT = {"MPU"}


def side_gate(b, routes, d, net):
    """Take a short gate out of its bar to the left, clear of the strips' columns."""
    gx = d["x0"] - 0.6
    bx0, by0, _, by1 = d["bar"]
    py0, py1 = by0 - 0.08, by1 + 0.08
    b.rect("poly", gx - 0.2, py0, bx0, py1)
    b.rect("npc", gx - 0.25, py0 - 0.05, bx0, py1 + 0.05)
    b.rect("li", gx - 0.2, by0, bx0, by1)
    b.li_m1(gx - 0.2, py0 - 0.06, gx + 0.2, py1 + 0.06)
    via(b, gx, (py0 + py1) / 2)
    routes.add(net, gx, (py0 + py1) / 2, +1)


def lvt_mark(b, d):
    """lvtn over the gate, grown 0.18 as the kit's generators draw it."""
    g0, g1 = d["gates"][0]
    b.rect("lvtn", g0 - 0.18, d["y0"] - 0.18, g1 + 0.18, d["y1"] + 0.18)


def lone_short(islands, k):
    """A short gate that shares no bar with a neighbour has no room for a via over it."""
    u = islands[k][0]
    near = islands[max(k - 1, 0):k] + islands[k + 1:k + 2]
    return u.l < 0.5 and all(v.gate != u.gate for v, _ in near)


def short_island(b, routes, islands, k, body, y_via):
    u, d = islands[k]
    if u.source != body:
        column_up(b, d, 0, y_via)
        routes.add(u.source, d["mid"][0], y_via, +1)
    after = islands[k + 1] if k + 1 < len(islands) else (None, None)
    if after[0] and after[0].source == u.drain:
        join_strips(b, d, after[1])
    elif u.drain != body:
        column_up(b, d, 1, y_via)
        routes.add(u.drain, d["mid"][1], y_via, +1)
    side_gate(b, routes, d, u.gate)


def sized_row(b, routes, kind, x0, y0, units, body):
    """One row of islands of their own widths in a tap ring, bottoms lined up."""
    x = x0 + TAP
    islands = []
    for u in units:
        x += u.space
        islands.append((u, island(b, kind, x, y0 + TAP + 0.3, u.w or 0.42, u.l)))
        x += 0.58 + u.l
    implant_gaps(b, kind, islands)

    # place the vias above the highest gate bar
    bar_top = max(d["bar_y"][1] for _, d in islands)
    y_via = bar_top + 0.1 + HALF
    top = y_via + HALF + 0.3
    inner = (x0 + TAP, y0 + TAP, x + GAP, top)
    ring(b, "n" if kind == "p" else "p", *inner)

    # route runs of islands together, lone short gates apart
    run = []
    for k, (u, d) in enumerate(islands):
        if not lone_short(islands, k):
            run.append((u, d))
            continue
        if run:
            route_row(b, routes, run, body, inner[1], y_via, top)
            run = []
        short_island(b, routes, islands, k, body, y_via)
    if run:
        route_row(b, routes, run, body, inner[1], y_via, top)

    # mark the low-threshold gates
    for u, d in islands:
        if u.name in LVT:
            lvt_mark(b, d)
    return (inner[0] - TAP, inner[1] - TAP, inner[2] + TAP, inner[3] + TAP)


def draw_startup():
    b = Block("startup")
    routes = Routes()

    # draw the nfet row under the channel
    print("drawing the nfet row")
    nfets = sized_row(b, routes, "n", 0, 0, NFETS, "VSS")
    supply_risers(b, routes, "VSS", nfets, +1)
    y_channel = nfets[3] + 0.8

    # draw the pfet row above it in its n-well
    # The row is drawn with its risers going up, and they are then turned round to come down
    # into the channel, so they cross the row on met2 over the devices.
    print("drawing the pfet row")
    upper = Routes()
    y_row = y_channel + len(TRACKS) * PITCH + 0.8 + 0.18
    # shift the row by 0.4 so that no riser lands next to one of the nfet row's
    pfets = sized_row(b, upper, "p", 0.4, y_row, PFETS, "VDD")
    px0, py0, px1, py1 = pfets
    b.rect("nwell", px0 - 0.18, py0 - 0.18, px1 + 0.18, py1 + 0.18)
    for net, x, y, _ in upper.risers:
        routes.add(net, x, y, -1)
    supply_risers(b, routes, "VDD", pfets, -1)

    # route the channel between the rows
    print("routing the channel")
    box = b.cell.bounding_box()
    channel(b, routes, snap(y_channel), track_order(routes, TRACKS, ()), PORTS, box[0][0])
    return b


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/startup.py OUTDIR")
    core_array.write(draw_startup(), sys.argv[1])
