"""Draw the canary-therm core and its steered mirror array on SKY130 (gdstk).

Usage: python3 layout/core_array.py OUTDIR [--png DOC.png]

Writes OUTDIR/core.gds and OUTDIR/mirror_array.gds, each with one top cell of the block's
name and its ports labelled on metal, and prints each cell's size and area.  The drawing is
this core's and no other's: every device, row and wire below is placed by hand in numbers.
"""

import math
import sys

import gdstk

GRID = 0.005

# SKY130 GDS layers (drawing, label, pin)
LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# Rules used below (SKY130 design rules, um)
SD = 0.29        # source/drain strip between gates: 0.055 licon-to-gate + 0.17 licon + margin
LICON = 0.17
MCON = 0.17
VIA1 = 0.15
VIA2 = 0.20
VIA3 = 0.20
IMPLANT = 0.125  # nsdm/psdm around diffusion
NW_PDIFF = 0.18  # nwell around p diffusion and n tap


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Block:
    """One top cell and the shapes drawn into it."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} rectangle at {x0},{y0}")
        ly, dt = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y, pin_box=None):
        ly, tt = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=ly, texttype=tt))
        if pin_box is not None:
            ly, dt = PIN[layer]
            x0, y0, x1, y1 = pin_box
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))

    # ---- cuts ----------------------------------------------------------------------------
    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """As many cuts of one size as fit in the box, centred; returns how many."""
        nx = max(0, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
        ny = max(0, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
        if x1 - x0 < size - 1e-9 or y1 - y0 < size - 1e-9:
            raise ValueError(f"no room for a {layer} cut at {x0},{y0}")
        wx = nx * size + (nx - 1) * space
        wy = ny * size + (ny - 1) * space
        sx = snap(x0 + (x1 - x0 - wx) / 2)
        sy = snap(y0 + (y1 - y0 - wy) / 2)
        for i in range(nx):
            for j in range(ny):
                cx = sx + i * (size + space)
                cy = sy + j * (size + space)
                self.rect(layer, cx, cy, cx + size, cy + size)
        return nx * ny

    def via1(self, x0, y0, x1, y1):
        """met1 to met2 over a box at least 0.32 x 0.32 (met1 and met2 0.085 around via1)."""
        self.rect("m1", x0, y0, x1, y1)
        self.rect("m2", x0, y0, x1, y1)
        self.cuts("via1", VIA1, 0.17, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)

    def via2(self, x0, y0, x1, y1):
        """met2 to met3 over a box at least 0.37 x 0.37."""
        self.rect("m2", x0, y0, x1, y1)
        self.rect("m3", x0, y0, x1, y1)
        self.cuts("via2", VIA2, 0.20, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085)

    def via3(self, x0, y0, x1, y1):
        """met3 to met4 over a box at least 0.38 x 0.38."""
        self.rect("m3", x0, y0, x1, y1)
        self.rect("m4", x0, y0, x1, y1)
        self.cuts("via3", VIA3, 0.20, x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09)

    def li_m1(self, x0, y0, x1, y1):
        """li to met1 over a box at least 0.29 x 0.29 (met1 0.06 around mcon)."""
        self.rect("li", x0, y0, x1, y1)
        self.rect("m1", x0, y0, x1, y1)
        self.cuts("mcon", MCON, 0.19, x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06)

    # ---- devices -------------------------------------------------------------------------
    def mos(self, kind, x, y, w, l, nf, gate_side="top", gate_gap=0.25, ends=SD, sides=None):
        """A transistor of nf fingers, each w wide and l long, gates vertical.

        Diffusion from (x, y), w tall. Strips 0..nf alternate source and drain.  Each gate
        joins a poly bar above or below the diffusion (sides, one per gate, default all on
        gate_side), under a li bar with licons.  Returns the strips' x ranges, the gates, the
        li bars and the outline.
        """
        sides = sides or [gate_side] * nf
        length = 2 * ends + nf * l + (nf - 1) * SD
        x1 = x + length
        self.rect("diff", x, y, x1, y + w)
        imp = "psdm" if kind == "p" else "nsdm"
        self.rect(imp, x - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + w + IMPLANT)
        strips = []
        gates = []
        gx = x + ends
        for i in range(nf + 1):
            if i == 0:
                sx0, sx1 = x, x + ends
            elif i == nf:
                sx0, sx1 = gx, x1
            else:
                sx0, sx1 = gx, gx + SD
            strips.append((snap(sx0), snap(sx1)))
            if i < nf:
                gx0 = sx1
                gates.append((snap(gx0), snap(gx0 + l)))
                gx = gx0 + l

        # contacts in each strip, licon 0.06 from the gates and the diffusion ends
        for sx0, sx1 in strips:
            cx = (sx0 + sx1) / 2
            if w >= 0.29:
                self.cuts("licon", LICON, 0.17, cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06)
            else:
                self.cuts("licon", LICON, 0.17, cx - 0.085, y + 0.04, cx + 0.085, y + w - 0.04)
            self.rect("li", cx - 0.085, y - 0.02 if w >= 0.29 else y, cx + 0.085,
                      y + w + 0.02 if w >= 0.29 else y + w)

        # gate poly and the bars
        bars = {}
        for side in ("top", "bottom"):
            mine = [g for g, sd in zip(gates, sides) if sd == side]
            if not mine:
                continue
            if side == "top":
                by0 = y + w + gate_gap
                by1 = by0 + 0.33
            else:
                by1 = y - gate_gap
                by0 = by1 - 0.33
            for gx0, gx1 in mine:
                if side == "top":
                    self.rect("poly", gx0, y - 0.13, gx1, by1)
                else:
                    self.rect("poly", gx0, by0, gx1, y + w + 0.13)
            mid = (mine[0][0] + mine[-1][1]) / 2
            bx0 = min(mine[0][0], mid - 0.2)
            bx1 = max(mine[-1][1], mid + 0.2)
            self.rect("poly", bx0, by0, bx1, by1)
            self.rect("npc", bx0 - 0.05, by0 - 0.05, bx1 + 0.05, by1 + 0.05)
            self.cuts("licon", LICON, 0.17, bx0 + 0.08, by0 + 0.08, bx1 - 0.08, by1 - 0.08)
            bars[side] = self.rect("li", bx0, by0 + 0.08, bx1, by1 - 0.08)
        return {"strips": strips, "gates": gates, "bars": bars, "bar": bars.get(gate_side),
                "x1": snap(x1), "y0": snap(y), "y1": snap(y + w)}

    def strip_m1(self, dev, i, y0, y1, width=0.23):
        """A met1 column over strip i of a device, from y0 to y1, with mcons over the diffusion."""
        sx0, sx1 = dev["strips"][i]
        cx = (sx0 + sx1) / 2
        self.rect("m1", cx - width / 2, y0, cx + width / 2, y1)
        self.cuts("mcon", MCON, 0.19, cx - 0.085, dev["y0"] + 0.06, cx + 0.085, dev["y1"] - 0.06)
        return (snap(cx - width / 2), snap(cx + width / 2))

    def tap(self, kind, x0, y0, x1, y1):
        """A substrate (kind p) or well (kind n) tap with li and met1 over it."""
        self.rect("tap", x0, y0, x1, y1)
        imp = "psdm" if kind == "p" else "nsdm"
        self.rect(imp, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        self.cuts("licon", LICON, 0.17, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
        self.rect("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
        self.rect("m1", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
        self.cuts("mcon", MCON, 0.19, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)

    def iso_pwell(self, x0, y0, x1, y1):
        """Deep n-well x0..x1, y0..y1 with its nwell ring (0.4 out, 1.03 in) and an n tap
        along the ring's bottom; the p-well inside is isolated from the substrate."""
        o, i = 0.4, 1.03
        self.rect("dnwell", x0, y0, x1, y1)
        self.rect("nwell", x0 - o, y0 - o, x1 + o, y0 + i)
        self.rect("nwell", x0 - o, y1 - i, x1 + o, y1 + o)
        self.rect("nwell", x0 - o, y0 - o, x0 + i, y1 + o)
        self.rect("nwell", x1 - i, y0 - o, x1 + o, y1 + o)
        self.tap("n", x0 - o + 0.18, y0 - o + 0.18, x1 + o - 0.18, y0 + i - 0.18)

    def mim(self, x, y, w, l):
        """MIM capacitor w x l: met3 bottom plate 0.14 around capm, met4 top plate by via3."""
        self.rect("m3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
        self.rect("capm", x, y, x + w, y + l)
        self.rect("m4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
        self.cuts("via3", VIA3, 0.4, x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3)
        return {"bottom": (snap(x - 0.14), snap(y - 0.14), snap(x + w + 0.14), snap(y + l + 0.14)),
                "top": (snap(x + 0.1), snap(y + 0.1), snap(x + w - 0.1), snap(y + l - 0.1))}


def draw_test():
    """A small cell that tries every primitive once."""
    b = Block("ttest")
    # nfet 16/1 nf=2 and a substrate tap
    n = b.mos("n", 0, 0, 8, 1, 2)
    b.tap("p", -1.0, 0, -0.5, 8)
    # source strips 0 and 2 to the tap's met1 by met1 below, drain 1 up
    for i in (0, 2):
        b.strip_m1(n, i, -1.0, 8)
    b.rect("m1", -1.0, -1.0, n["x1"], -0.6)
    b.rect("m1", -0.96, -1.0, -0.54, 0.2)
    b.strip_m1(n, 1, 0, 10)
    b.label("m1", "A1", (n["strips"][1][0] + n["strips"][1][1]) / 2, 9.5)
    # gate
    bx0, by0, bx1, by1 = n["bar"]
    b.li_m1(bx1 - 0.4, by0 - 0.06, bx1, by1 + 0.06)
    b.label("m1", "VSS", -0.75, 4)
    b.label("m1", "GN", bx1 - 0.2, by0 + 0.1)
    # pfet 0.84/20 nf=2 in an nwell with its tap, source to VDD
    p = b.mos("p", 0, 14, 0.84, 20, 2)
    b.rect("nwell", -1.5, 12.5, p["x1"] + 0.5, 16.5)
    b.tap("n", -1.2, 14, -0.7, 14.84)
    for i in (0, 2):
        b.strip_m1(p, i, 13.2, 14.84)
    b.rect("m1", -1.16, 13.2, p["x1"], 13.6)
    b.rect("m1", -1.16, 13.2, -0.74, 14.8)
    b.label("m1", "VDD2", -0.95, 14.4)
    b.label("m1", "A2", (p["strips"][1][0] + p["strips"][1][1]) / 2, 16.5)
    b.strip_m1(p, 1, 14, 17)
    bx0, by0, bx1, by1 = p["bar"]
    b.li_m1(bx1 - 0.4, by0 - 0.06, bx1, by1 + 0.06)
    b.label("m1", "GP", bx1 - 0.2, by0 + 0.1)
    # MIM 10 x 10 from A (bottom, met3) to VDD (top, met4)
    c = b.mim(30, 0, 10, 10)
    b.label("m3", "A3", 29.95, 5)
    b.label("m4", "VDD", 35, 5)
    # nfet 4/1 in deep n-well, body on its source B
    b.iso_pwell(50, 0, 62, 10)
    b.label("m1", "VDD3", 55, 0.1)
    q = b.mos("n", 53, 3, 4, 1, 1)
    b.tap("p", 51.8, 3, 52.3, 7)
    b.strip_m1(q, 0, 2.5, 7)
    b.rect("m1", 51.84, 2.5, q["strips"][0][1], 2.9)
    b.rect("m1", 51.84, 2.5, 52.26, 7)
    b.strip_m1(q, 1, 3, 7)
    b.label("m1", "B", 52.05, 5)
    b.label("m1", "A4", (q["strips"][1][0] + q["strips"][1][1]) / 2, 6.5)
    bx0, by0, bx1, by1 = q["bar"]
    b.li_m1(bx0 - 0.2, by0 - 0.06, bx0 + 0.4, by1 + 0.06)
    b.label("m1", "GN2", bx0, by0 + 0.1)
    return b



# ---- mirror array -------------------------------------------------------------------------

UNIT_W, UNIT_L = 0.84, 20.0
ISLAND = 3 * SD + 2 * UNIT_L      # two unit fingers on one shared source strip
ISLAND_PITCH = ISLAND + 1.0
ISLANDS = 7                       # 14 fingers a row: 12 units and a dummy at each end
PAIRS = 13                        # 26 rows: 24 of units and a dummy row top and bottom
PAIR_PITCH = 9.52
ROW_B_SHIFT = 0.645               # keeps the two rows' drain columns apart in the channel
TRACK0, TRACK_PITCH, TRACK_W = 2.9, 0.5, 0.26
NETS = ["S0", "S1", "S2", "S3", "S4", "S5", "S6", "S7", "FS"]
COUNTS = {"S7": 128, "S6": 64, "S5": 32, "S4": 16, "S3": 8, "S2": 4, "S1": 2, "S0": 1, "FS": 27}


def centroid_plan(rows=24, cols=12):
    """Net of every unit place, point-symmetric about the matrix centre.

    Bit 0 and one fixed unit share the pair of places nearest the centre; the other pairs
    are dealt out by smooth weighted round robin along a serpentine through the lower half,
    and three spare pairs become dummies."""
    plan = {}
    r0, c0 = rows // 2 - 1, cols // 2 - 1
    plan[(r0, c0)] = "S0"
    plan[(rows - 1 - r0, cols - 1 - c0)] = "FS"
    weights = {net: n // 2 for net, n in COUNTS.items() if n > 1}
    weights["DUMMY"] = rows * cols // 2 - 1 - sum(weights.values())
    current = {net: 0 for net in weights}
    total = sum(weights.values())
    places = []
    for r in range(rows // 2):
        order = range(cols) if r % 2 == 0 else range(cols - 1, -1, -1)
        places += [(r, c) for c in order if (r, c) != (r0, c0)]
    for r, c in places:
        for net in weights:
            current[net] += weights[net]
        net = max(weights, key=lambda k: current[k])
        current[net] -= total
        plan[(r, c)] = net
        plan[(rows - 1 - r, cols - 1 - c)] = net
    return plan


def unit_place(row, finger):
    """Lower-left corner of a unit finger's island and the x of its drain strip."""
    island, side = divmod(finger, 2)
    pair, upper = divmod(row, 2)
    x = island * ISLAND_PITCH + (ROW_B_SHIFT if upper else 0.0)
    drain_x = x + SD / 2 + (0 if side == 0 else 2 * UNIT_L + 2 * SD)
    return x, drain_x


def draw_array():
    b = Block("mirror_array")
    plan = centroid_plan()
    right = (ISLANDS - 1) * ISLAND_PITCH + ISLAND + ROW_B_SHIFT
    vdd_x0, vdd_x1 = right + 0.6, right + 1.6
    bundle = vdd_x1 + 1.5
    top = PAIRS * PAIR_PITCH + 0.5
    bus_y = [-1.5 - t * 1.0 for t in range(len(NETS))]
    pg_x0, pg_x1 = -2.0, -1.6
    track_top = {}

    # unit rows
    for pair in range(PAIRS):
        base = pair * PAIR_PITCH
        b.tap("n", -1.2, base, vdd_x1, base + 0.5)
        for upper in (0, 1):
            row = 2 * pair + upper
            y = base + (PAIR_PITCH - 1.34 if upper else 1.0)
            side = "bottom" if upper else "top"
            for island in range(ISLANDS):
                x = island * ISLAND_PITCH + (ROW_B_SHIFT if upper else 0.0)
                dev = b.mos("p", x, y, UNIT_W, UNIT_L, 2, gate_side=side)
                src_y = (base + PAIR_PITCH + 0.1, y) if upper else (base + 0.1, y + UNIT_W)
                b.strip_m1(dev, 1, *src_y)
                for finger_side, strip in ((0, 0), (1, 2)):
                    finger = 2 * island + finger_side
                    active = 1 <= row <= 2 * PAIRS - 2 and 1 <= finger <= 2 * ISLANDS - 2
                    net = plan[(row - 1, finger - 1)] if active else "DUMMY"
                    if net == "DUMMY":
                        b.strip_m1(dev, strip, *src_y)
                        continue
                    t = NETS.index(net)
                    ty = base + TRACK0 + t * TRACK_PITCH + TRACK_W / 2
                    if upper:
                        b.strip_m1(dev, strip, ty, y + UNIT_W)
                    else:
                        b.strip_m1(dev, strip, y, ty)
                    cx = sum(dev["strips"][strip]) / 2
                    b.via1(cx - 0.16, ty - 0.16, cx + 0.16, ty + 0.16)
            # one li gate line along the row, out to the PG column
            ly0, ly1 = dev["bar"][1], dev["bar"][3]
            b.rect("li", pg_x0, ly0, right, ly1)
            ym = (ly0 + ly1) / 2
            b.li_m1(pg_x0, ym - 0.2, pg_x1, ym + 0.2)
            b.via1(pg_x0, ym - 0.2, pg_x1, ym + 0.2)
        # drain channel
        for t in range(len(NETS)):
            ty = base + TRACK0 + t * TRACK_PITCH
            xv = bundle + t * 1.0
            b.rect("m2", -0.3, ty, xv + 0.4, ty + TRACK_W)
            b.via2(xv, ty + TRACK_W / 2 - 0.2, xv + 0.4, ty + TRACK_W / 2 + 0.2)
            track_top[t] = ty + TRACK_W / 2 + 0.2
    b.tap("n", -1.2, PAIRS * PAIR_PITCH, vdd_x1, top)

    # supply, gate column and well
    b.rect("m1", vdd_x0, 0.04, vdd_x1, top - 0.04)
    b.label("m1", "VDD", (vdd_x0 + vdd_x1) / 2, top / 2)
    b.rect("m2", pg_x0, 0.0, pg_x1, top)
    b.label("m2", "PG", (pg_x0 + pg_x1) / 2, top / 2)

    # bundle: one met3 column a net, down to its bus line under the matrix
    for t in range(len(NETS)):
        xv = bundle + t * 1.0
        b.rect("m3", xv, bus_y[t] - 0.2, xv + 0.4, track_top[t])

    # steering pairs, fixed cascode and gate drivers under the matrix
    steer_y = -15.0
    vb_line = (-12.2, -11.8)
    dump_line = (-18.2, -17.8)
    jog_d, jog_b = -19.0, -19.8
    nrow_y = -24.35
    prow_y = nrow_y + 2.6
    vcasc_line = (nrow_y - 0.7, nrow_y - 0.3)
    x = 0.0
    steer_right = 0.0
    pins = []

    # fixed bank cascode: four 2.835 fingers, gate on VCASC
    w = 2.835
    dev = b.mos("p", x, steer_y - w / 2, w, 0.15, 4, gate_gap=0.4)
    for i, net in enumerate(["VB", "FS", "VB", "FS", "VB"]):
        if net == "VB":
            b.strip_m1(dev, i, dev["y0"], vb_line[1])
        else:
            b.strip_m1(dev, i, dev["y0"], dev["y1"])
            cx = sum(dev["strips"][i]) / 2
            b.via1(cx - 0.16, steer_y - 0.16, cx + 0.16, steer_y + 0.16)
    fs0 = sum(dev["strips"][1]) / 2
    fs1 = sum(dev["strips"][3]) / 2
    b.rect("m2", fs0 - 0.16, steer_y - 0.16, fs1 + 0.16, steer_y + 0.16)
    bus = bus_y[NETS.index("FS")]
    b.rect("m2", fs0 - 0.16, steer_y, fs0 + 0.16, bus)
    b.via2(fs0 - 0.2, bus - 0.2, fs0 + 0.2, bus + 0.2)
    bus_left = {"FS": fs0 - 0.2}
    bar = dev["bar"]
    xe = dev["x1"]
    b.rect("li", bar[0], bar[1], xe + 0.9, bar[3])
    ym = (bar[1] + bar[3]) / 2
    b.li_m1(xe + 0.5, ym - 0.2, xe + 0.9, ym + 0.2)
    b.via1(xe + 0.5, ym - 0.2, xe + 0.9, ym + 0.2)
    b.rect("m2", xe + 0.5, vcasc_line[0], xe + 0.9, ym + 0.2)
    b.via1(xe + 0.5, vcasc_line[0], xe + 0.9, vcasc_line[1])
    x = xe + 3.0

    # one pair a bit: strips VB, S, DUMP, S, VB, ... with gates to VB on top, to DUMP below
    for k in range(8):
        n = max(1, 2 ** k // 8)
        w = 0.42 * 2 ** k / n
        nets = [["VB", "S", "DUMP", "S"][i % 4] for i in range(2 * n + 1)]
        sides = [["top", "bottom", "bottom", "top"][i % 4] for i in range(2 * n)]
        xd_b = x
        xs = x + 3.0
        dev = b.mos("p", xs, steer_y - w / 2, w, 0.15, 2 * n, gate_gap=0.4, sides=sides)
        s_x = []
        for i, net in enumerate(nets):
            if net == "VB":
                b.strip_m1(dev, i, dev["y0"], vb_line[1])
            elif net == "DUMP":
                b.strip_m1(dev, i, dump_line[0], dev["y1"])
            else:
                b.strip_m1(dev, i, dev["y0"], dev["y1"])
                cx = sum(dev["strips"][i]) / 2
                b.via1(cx - 0.16, steer_y - 0.16, cx + 0.16, steer_y + 0.16)
                s_x.append(cx)
        b.rect("m2", s_x[0] - 0.16, steer_y - 0.16, s_x[-1] + 0.16, steer_y + 0.16)
        bus = bus_y[k]
        b.rect("m2", s_x[0] - 0.16, steer_y, s_x[0] + 0.16, bus)
        b.via2(s_x[0] - 0.2, bus - 0.2, s_x[0] + 0.2, bus + 0.2)
        bus_left[f"S{k}"] = s_x[0] - 0.2
        xe = dev["x1"]

        # gate exits: GB from the top bar, GD from the bottom bar, both in met2 going down
        exits = {}
        for side, x0 in (("top", xe + 0.5), ("bottom", xe + 1.3)):
            bar = dev["bars"][side]
            b.rect("li", bar[0], bar[1], x0 + 0.4, bar[3])
            ym = (bar[1] + bar[3]) / 2
            b.li_m1(x0, ym - 0.2, x0 + 0.4, ym + 0.2)
            b.via1(x0, ym - 0.2, x0 + 0.4, ym + 0.2)
            exits[side] = (x0, ym)

        # drivers: B column left of the exits, D column right of them
        xd_d = xe
        for col, (xd, side, jog, pin) in enumerate(((xd_b, "top", jog_b, f"A{k}"),
                                                    (xd_d, "bottom", jog_d, f"A{k}B"))):
            pdev = b.mos("p", xd, prow_y, 0.42, 2.0, 1, gate_side="bottom")
            ndev = b.mos("n", xd + 2.0, nrow_y, 0.42, 0.15, 1, gate_side="top")
            b.strip_m1(pdev, 0, prow_y, prow_y + 0.95)
            b.strip_m1(ndev, 0, vcasc_line[0], nrow_y + 0.42)
            # gate link and input pin
            nbar = ndev["bar"]
            b.rect("li", xd + 0.5, nbar[1], nbar[2], nbar[3])
            b.rect("li", xd + 0.5, nbar[1], xd + 0.9, pdev["bar"][3])
            b.li_m1(xd + 0.5, nrow_y + 1.3, xd + 0.9, nrow_y + 1.7)
            b.via1(xd + 0.5, nrow_y + 1.3, xd + 0.9, nrow_y + 1.7)
            b.rect("m2", xd + 0.5, nrow_y - 3.0, xd + 0.9, nrow_y + 1.7)
            b.label("m2", pin, xd + 0.7, nrow_y - 2.8)
            pins.append(pin)
            # drain joint and the gate line from the steering pair
            b.strip_m1(ndev, 1, nrow_y, nrow_y + 1.4)
            b.strip_m1(pdev, 1, nrow_y + 1.4, prow_y + 0.42)
            jx0 = xd + 2.32
            b.via1(jx0, nrow_y + 1.2, jx0 + 0.4, nrow_y + 1.62)
            ex, ey = exits[side]
            b.rect("m2", ex, jog - 0.15, ex + 0.4, ey)
            b.rect("m2", min(ex, jx0), jog - 0.15, max(ex, jx0) + 0.4, jog + 0.15)
            b.rect("m2", jx0, nrow_y + 1.2, jx0 + 0.4, jog + 0.15)
        x = xd_d + 2.73 + 1.5
    steer_right = x

    # lines along the steering row and the drivers
    b.rect("m1", -0.3, vb_line[0], steer_right, vb_line[1])
    b.label("m1", "VB", 0.0, sum(vb_line) / 2)
    b.rect("m1", -0.3, dump_line[0], steer_right, dump_line[1])
    b.label("m1", "DUMP", 0.0, sum(dump_line) / 2)
    b.tap("n", -1.2, prow_y + 0.9, steer_right, prow_y + 1.4)
    b.rect("m1", -4.5, vcasc_line[0], steer_right, vcasc_line[1])
    b.label("m1", "VCASC", -3.0, sum(vcasc_line) / 2)
    b.tap("p", -1.2, nrow_y - 1.6, steer_right, nrow_y - 1.1)
    b.label("m1", "VSS", 0.0, nrow_y - 1.35)
    for t, net in enumerate(NETS):
        b.rect("m3", bus_left[net], bus_y[t] - 0.2, bundle + t * 1.0 + 0.4, bus_y[t] + 0.2)
    # the drivers' VDD taps join the matrix supply column through met2
    b.rect("m1", vdd_x0, prow_y + 0.94, vdd_x1, 0.46)
    b.rect("m1", steer_right - 0.4, prow_y + 0.94, vdd_x0, prow_y + 1.36)

    # one n-well over the matrix, the bus, the steering row and the driver pfets
    b.rect("nwell", -1.6, prow_y - 0.5, vdd_x1 + 0.4, top + 0.4)

    # VCASC reservoir over the matrix, bottom plate on VDD
    cap = b.mim(20.0, 24.0, 40.0, 40.0)
    tap_y = 3 * PAIR_PITCH
    b.rect("m3", 18.0, tap_y - 0.1, 20.0, tap_y + 0.6)
    b.via2(18.2, tap_y + 0.05, 18.6, tap_y + 0.45)
    b.via1(18.24, tap_y + 0.09, 18.56, tap_y + 0.41)
    b.rect("m4", -4.5, 40.0, 20.2, 41.0)
    b.via3(-4.55, 40.25, -4.05, 40.75)
    b.via2(-4.55, 40.25, -4.05, 40.75)
    b.rect("m2", -4.5, vcasc_line[0], -4.1, 40.7)
    b.via1(-4.5, vcasc_line[0], -4.1, vcasc_line[1])

    # centroid check
    xs, ys = {}, {}
    for (r, c), net in plan.items():
        if net == "DUMMY":
            continue
        x, dx = unit_place(r + 1, c + 1)
        xs.setdefault(net, []).append(dx)
        ys.setdefault(net, []).append((r + 1) // 2 * PAIR_PITCH + ((r + 1) % 2) * 7.0)
    cx = sum(sum(v) for v in xs.values()) / sum(len(v) for v in xs.values())
    cy = sum(sum(v) for v in ys.values()) / sum(len(v) for v in ys.values())
    b.centroids = {net: (sum(xs[net]) / len(xs[net]) - cx, sum(ys[net]) / len(ys[net]) - cy)
                   for net in NETS}
    b.bus_y = bus_y
    b.bundle = bundle
    b.extent = (right, top)
    return b


if __name__ == "__main__":
    out = sys.argv[1]
    lib = gdstk.Library("canary_therm", unit=1e-6, precision=5e-9)
    if "--test" in sys.argv:
        t = draw_test()
        lib.add(t.cell)
        lib.write_gds(f"{out}/ttest.gds")
        sys.exit(0)
    a = draw_array()
    for net, (dx, dy) in a.centroids.items():
        print(f"mirror_array {net:3s} centroid offset {dx:+7.3f} {dy:+7.3f} um")
    lib.add(a.cell)
    lib.write_gds(f"{out}/mirror_array.gds")
