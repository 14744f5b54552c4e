"""Canary-therm offset trim layout"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core_array  # noqa: E402
from core_array import SD, TAP, Block, ring, snap  # noqa: E402

UNIT_W, UNIT_L = 0.42, 13.0
ISLAND = 3 * SD + 2 * UNIT_L      # two unit fingers on one shared source strip
ISLAND_PITCH = ISLAND + 1.0
ISLANDS = 5                       # ten fingers a row: eight units and a dummy at each end
ROWS = 10                         # eight rows of units and a dummy row below and above
UNIT_ROWS, UNIT_COLUMNS = ROWS - 2, 2 * ISLANDS - 2
PAIR_PITCH = 7.2
LOWER_Y, UPPER_Y = 0.8, PAIR_PITCH - 0.3 - UNIT_W
UPPER_SHIFT = 0.645               # keeps the two rows' drain columns apart in the channel
GATE_CONTACT = 6.8                # over the left finger's gate in both rows of a pair
TRACK0, TRACK_PITCH, TRACK_W = 2.0, 0.5, 0.26
TRACKS = ["TRIMP", "BIT0", "BIT1", "BIT2", "BIT3", "BIT4", "BIT5", "BIAS"]
COUNTS = {"BIT2": 4, "BIT3": 8, "BIT4": 16, "BIT5": 32}
ARRAY_Y = 7.0

# switch and inverter row under the array
CELL_PITCH = 4.0
CELL_WIDTH = 2.9                  # from the switch's left edge to the Tk drop's right edge
INVERTER_N_Y, INVERTER_P_Y = 0.3, 1.78
VDD_TAP = (3.08, 3.58)
NWELL = (1.6, 3.8)
TRIMN_LINE = (3.75, 4.05)
SWITCH_Y = 5.0
TRIMP_LINE = (6.45, 6.75)
BUS_Y = [5.8 - 0.8 * k for k in range(6)]
BIAS_EXIT_Y = 1.0


def unit_plan():
    """Net of every unit place (row, column), point-symmetric about the array's centre.

    Bit 0 and the centre unit take two opposite places of the four round the centre and bit 1
    the other two.  Bits 2 to 5 are dealt out in pairs by smooth weighted round robin along a
    serpentine through the lower half, each place with its mirror image in the upper half.
    """
    r0, c0 = UNIT_ROWS // 2 - 1, UNIT_COLUMNS // 2 - 1
    plan = {(r0, c0): "BIT0", (r0 + 1, c0 + 1): "TRIMP", (r0, c0 + 1): "BIT1", (r0 + 1, c0): "BIT1"}
    weights = {net: n // 2 for net, n in COUNTS.items()}
    total = sum(weights.values())
    current = dict.fromkeys(weights, 0)
    for r in range(UNIT_ROWS // 2):
        order = range(UNIT_COLUMNS) if r % 2 == 0 else range(UNIT_COLUMNS - 1, -1, -1)
        for c in order:
            if (r, c) in plan:
                continue
            for net in weights:
                current[net] += weights[net]
            net = max(weights, key=current.get)
            current[net] -= total
            plan[(r, c)] = net
            plan[(UNIT_ROWS - 1 - r, UNIT_COLUMNS - 1 - c)] = net
    return plan


def finger_net(plan, row, finger):
    if row in (0, ROWS - 1) or finger in (0, 2 * ISLANDS - 1):
        return "DUMMY"
    return plan[(row - 1, finger - 1)]


def tie_gate(b, dev, strip):
    """li from a dummy's gate bar to its outer strip, which is on VSS."""
    cx = sum(dev["strips"][strip]) / 2
    bx0, by0, bx1, by1 = dev["bar"]
    x0, x1 = (cx - 0.085, bx0 + 0.2) if strip == 0 else (bx1 - 0.2, cx + 0.085)
    if by0 > dev["y1"]:
        b.rect("li", x0, dev["y1"], x1, by1)
    else:
        b.rect("li", x0, by0, x1, dev["y0"])


def draw_units(b, plan):
    """Rows of unit islands; returns the drain places by (pair, track) and the units by net."""
    drains = {}
    found = {}
    gate_rows = {}
    for row in range(ROWS):
        pair, upper = divmod(row, 2)
        base = ARRAY_Y + pair * PAIR_PITCH
        y = base + (UPPER_Y if upper else LOWER_Y)
        shift = UPPER_SHIFT if upper else 0.0
        to_tap = (y, base + PAIR_PITCH + 0.2) if upper else (base + 0.3, y + UNIT_W)
        side = "bottom" if upper else "top"
        bars = []
        for island in range(ISLANDS):
            x = island * ISLAND_PITCH + shift
            pieces = []
            for half in (0, 1):
                finger = 2 * island + half
                net = finger_net(plan, row, finger)
                dev = b.mos("n", x + half * (SD + UNIT_L), y, UNIT_W, UNIT_L, 1, gate_side=side)
                dev["gate_x"] = sum(dev["gates"][0]) / 2
                pieces.append(dev)
                outer, shared = (0, 1) if half == 0 else (1, 0)
                if half == 0:
                    b.strip_m1(dev, shared, *to_tap)
                if net == "DUMMY":
                    b.strip_m1(dev, outer, *to_tap)
                    tie_gate(b, dev, outer)
                    continue
                found.setdefault(net, []).append(dev)
                bars.append(dev["bar"])

                # take the drain to its own track
                t = TRACKS.index(net)
                ty = base + TRACK0 + t * TRACK_PITCH + TRACK_W / 2
                if upper:
                    b.strip_m1(dev, outer, ty, y + UNIT_W)
                else:
                    b.strip_m1(dev, outer, y, ty)
                cx = sum(dev["strips"][outer]) / 2
                b.via1(cx - 0.16, ty - 0.16, cx + 0.16, ty + 0.16)
                drains.setdefault((pair, t), []).append(cx)

            # Fill the npc across the 0.29 gap between an island's two bars, which is under
            # the npc spacing rule.
            left, right = pieces[0]["bar"], pieces[1]["bar"]
            b.rect("npc", left[0] - 0.05, left[1] - 0.13, right[2] + 0.05, right[3] + 0.13)

        # join the unit bars of the row on li
        if bars:
            b.rect("li", bars[0][0], bars[0][1], bars[-1][2], bars[0][3])
            gate_rows.setdefault(pair, []).append((bars[0][1] - 0.08, bars[0][3] + 0.08))
    return drains, found, gate_rows


def draw_gate_contacts(b, gate_rows, drains):
    """Gate lines of each pair down or up to the pair's BIAS track."""
    t = TRACKS.index("BIAS")
    for pair, spans in gate_rows.items():
        base = ARRAY_Y + pair * PAIR_PITCH
        ty = base + TRACK0 + t * TRACK_PITCH + TRACK_W / 2
        for island in range(1, ISLANDS):
            x = island * ISLAND_PITCH + GATE_CONTACT
            ys = [ty - 0.16, ty + 0.16]
            for y0, y1 in spans:
                b.li_m1(x - 0.2, y0 - 0.06, x + 0.2, y1 + 0.06)
                ys += [y0 - 0.06, y1 + 0.06]
            b.rect("m1", x - 0.16, min(ys), x + 0.16, max(ys))
            b.via1(x - 0.16, ty - 0.16, x + 0.16, ty + 0.16)
            drains.setdefault((pair, t), []).append(x)


def draw_channels(b, drains, bundle):
    """Each pair's tracks out to the bundle; returns the top of every net's column."""
    column_top = {}
    for (pair, t), xs in sorted(drains.items()):
        base = ARRAY_Y + pair * PAIR_PITCH
        ty = base + TRACK0 + t * TRACK_PITCH
        xv = bundle + t * 1.0
        b.rect("m2", min(xs) - 0.16, ty, xv + 0.4, ty + TRACK_W)
        b.via2(xv, ty + TRACK_W / 2 - 0.2, xv + 0.4, ty + TRACK_W / 2 + 0.2)
        column_top[t] = max(column_top.get(t, 0.0), ty + TRACK_W / 2 + 0.2)
    return column_top


def draw_bit_cell(b, k, xs, edge_y):
    # draw the steering pair: strips TRIMP, BITk and TRIMN, gates TkB above and Tk below
    sw = b.mos("n", xs, SWITCH_Y, 0.5, 0.15, 2, gate_gap=0.4, sides=["top", "bottom"])
    b.strip_m1(sw, 0, sw["y0"], TRIMP_LINE[1])
    b.strip_m1(sw, 1, sw["y0"], sw["y1"])
    b.strip_m1(sw, 2, TRIMN_LINE[0], sw["y1"])

    # take BITk up or down to its bus
    bit_x = sum(sw["strips"][1]) / 2
    mid = (sw["y0"] + sw["y1"]) / 2
    b.via1(bit_x - 0.16, mid - 0.16, bit_x + 0.16, mid + 0.16)
    b.rect("m2", bit_x - 0.16, mid, bit_x + 0.16, BUS_Y[k])
    b.via2(bit_x - 0.2, BUS_Y[k] - 0.2, bit_x + 0.2, BUS_Y[k] + 0.2)

    # bring both gate bars out to the right, each onto a met2 drop
    exits = {}
    for side, x0 in (("top", sw["x1"] + 0.5), ("bottom", sw["x1"] + 1.3)):
        bar = sw["bars"][side]
        b.rect("li", bar[0], bar[1], x0 + 0.4, bar[3])
        ym = (bar[1] + bar[3]) / 2
        b.li_m1(x0, ym - 0.2, x0 + 0.4, ym + 0.2)
        b.via1(x0, ym - 0.2, x0 + 0.4, ym + 0.2)
        exits[side] = (x0, ym)

    # place the inverter with its output strip under the TkB drop
    top_x, top_y = exits["top"]
    xi = top_x + 0.2 - (1.5 * SD + 0.15)
    nd = b.mos("n", xi, INVERTER_N_Y, 0.65, 0.15, 1, gate_side="top")
    pd = b.mos("p", xi, INVERTER_P_Y, 1.0, 0.15, 1, gate_side="bottom")
    b.strip_m1(nd, 0, -0.3, nd["y1"])
    b.strip_m1(pd, 0, pd["y0"], sum(VDD_TAP) / 2)
    b.strip_m1(nd, 1, nd["y0"], pd["y1"])
    b.strip_m1(pd, 1, pd["y0"], pd["y1"])
    out_x = sum(pd["strips"][1]) / 2
    out_y = (pd["y0"] + pd["y1"]) / 2
    b.via1(out_x - 0.16, out_y - 0.16, out_x + 0.16, out_y + 0.16)
    b.rect("m2", top_x, out_y - 0.16, top_x + 0.4, top_y + 0.2)

    # run the input from the bottom edge to the inverter gate and on to the switch
    gx, gy = exits["bottom"]
    bar = nd["bar"]
    b.rect("li", bar[0], bar[1], gx + 0.4, bar[3])
    ym = (bar[1] + bar[3]) / 2
    b.li_m1(gx, ym - 0.2, gx + 0.4, ym + 0.2)
    b.via1(gx, ym - 0.2, gx + 0.4, ym + 0.2)
    b.rect("m2", gx, edge_y, gx + 0.4, gy + 0.2)
    pin_box = (snap(gx), snap(edge_y), snap(gx + 0.4), snap(edge_y + 0.6))
    b.label("m2", f"T{k}", gx + 0.2, edge_y + 0.3, pin_box)
    return bit_x


def port_out(b, name, line, x_from, x_via, x_edge):
    """A met1 line from the cells to a via, then met2 over the ring to the block's edge."""
    y0, y1 = line
    ym = (y0 + y1) / 2
    b.rect("m1", x_from, y0, x_via + 0.4, y1)
    b.via1(x_via, ym - 0.2, x_via + 0.4, ym + 0.2)
    b.rect("m2", x_via, ym - 0.2, x_edge, ym + 0.2)
    edge_pin(b, name, x_edge, ym)


def edge_pin(b, name, x_edge, y):
    b.label("m2", name, x_edge - 0.3, y, (snap(x_edge - 0.6), snap(y - 0.2), snap(x_edge), snap(y + 0.2)))


def draw_trim():
    b = Block("offset_trim")
    plan = unit_plan()
    right = (ISLANDS - 1) * ISLAND_PITCH + ISLAND + UPPER_SHIFT
    bundle = right + 1.5
    ring_x0, ring_x1 = -0.5, bundle + (len(TRACKS) - 1) * 1.0 + 1.0
    top = ARRAY_Y + (ROWS // 2) * PAIR_PITCH
    edge_x, edge_y = ring_x1 + TAP, -TAP

    # draw the unit array, its gate contacts and channels
    print(f"drawing the unit array: {len(plan)} units and {2 * ISLANDS * ROWS - len(plan)} dummies")
    drains, found, gate_rows = draw_units(b, plan)
    draw_gate_contacts(b, gate_rows, drains)
    column_top = draw_channels(b, drains, bundle)

    # draw the steering switches and inverters under the array
    print("drawing the switch row")
    x_cells = bundle - 1.2 - 5 * CELL_PITCH - CELL_WIDTH
    risers = []
    for k in range(6):
        risers.append(draw_bit_cell(b, k, x_cells + k * CELL_PITCH, edge_y))
    x_last = x_cells + 5 * CELL_PITCH
    b.rect("nwell", x_cells + 0.6, NWELL[0], x_last + 2.6, NWELL[1])
    b.tap("n", x_cells + 0.9, VDD_TAP[0], x_last + 2.3, VDD_TAP[1])

    # join the columns to the buses, the TRIMP line and the BIAS exit
    print("routing the bundle and the ports")
    x_port = ring_x1 - 0.7
    for t, net in enumerate(TRACKS):
        xv = bundle + t * 1.0
        if net == "TRIMP":
            y = sum(TRIMP_LINE) / 2
            b.via1(xv, y - 0.2, xv + 0.4, y + 0.2)
        elif net == "BIAS":
            y = BIAS_EXIT_Y
            b.rect("m2", xv, y - 0.2, edge_x, y + 0.2)
            edge_pin(b, "BIAS", edge_x, y)
        else:
            k = int(net[3:])
            y = BUS_Y[k]
            b.rect("m3", risers[k] - 0.2, y - 0.2, xv + 0.4, y + 0.2)
            b.label("m3", net, risers[k], y)
        b.via2(xv, y - 0.2, xv + 0.4, y + 0.2)
        b.rect("m3", xv, y - 0.2, xv + 0.4, column_top[t])
    port_out(b, "TRIMP", TRIMP_LINE, x_cells, x_port, edge_x)
    port_out(b, "TRIMN", TRIMN_LINE, x_cells, x_port, edge_x)
    port_out(b, "VDD", (VDD_TAP[0] + 0.04, VDD_TAP[1] - 0.04), x_last + 2.2, x_port, edge_x)

    # surround the block with a p-tap ring, a strip under every pair
    ring(b, "p", ring_x0, 0.0, ring_x1, top,
         rows=[ARRAY_Y + pair * PAIR_PITCH for pair in range(ROWS // 2)])
    b.label("m1", "VSS", 0.5, -TAP / 2, (0.2, snap(-TAP + 0.04), 0.8, -0.04))

    # report the centroids
    print("unit array:")
    core_array.centroids(found, TRACKS[:-1])
    return b


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/offset_trim.py OUTDIR")
    core_array.write(draw_trim(), sys.argv[1])
