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
    def mos(self, kind, x, y, w, l, nf, gate_side="top", gate_gap=0.25, ends=SD):
        """A transistor of nf fingers, each w wide and l long, gates vertical.

        Diffusion from (x, y), w tall. Strips 0..nf alternate source and drain.  Every gate
        joins a poly bar above (or below) the diffusion, under a li bar with licons.
        Returns the strips' x ranges, the li gate bar and the outline.
        """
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
        # contacts in each strip: licon 0.055 from the gates, 0.06 inside the diffusion ends
        for sx0, sx1 in strips:
            cx = (sx0 + sx1) / 2
            if w >= 0.29:
                self.cuts("licon", LICON, 0.17, cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06)
            else:
                self.cuts("licon", LICON, 0.17, cx - 0.085, y + 0.04, cx + 0.085, y + w - 0.04)
            self.rect("li", cx - 0.085, y - 0.02 if w >= 0.29 else y, cx + 0.085,
                      y + w + 0.02 if w >= 0.29 else y + w)
        # gate poly and its bar
        if gate_side == "top":
            by0 = y + w + gate_gap
            by1 = by0 + 0.33
            pe0, pe1 = y - 0.13, by1
        else:
            by1 = y - gate_gap
            by0 = by1 - 0.33
            pe0, pe1 = by0, y + w + 0.13
        for gx0, gx1 in gates:
            self.rect("poly", gx0, pe0, gx1, pe1)
        bx0 = min(gates[0][0], (gates[0][0] + gates[-1][1]) / 2 - 0.2)
        bx1 = max(gates[-1][1], (gates[0][0] + gates[-1][1]) / 2 + 0.2)
        self.rect("poly", bx0, by0, bx1, by1)
        self.rect("npc", bx0 - 0.05, by0 - 0.05, bx1 + 0.05, by1 + 0.05)
        self.cuts("licon", LICON, 0.17, bx0 + 0.08, by0 + 0.08, bx1 - 0.08, by1 - 0.08)
        bar = self.rect("li", bx0, by0 + 0.08, bx1, by1 - 0.08)
        return {"strips": strips, "gates": gates, "bar": bar, "x1": snap(x1),
                "y0": snap(y), "y1": snap(y + w)}

    def strip_m1(self, dev, i, y0, y1, width=0.23):
        """A met1 column over strip i of a device, from y0 to y1, with mcons over the diffusion."""
        sx0, sx1 = dev["strips"][i]
        cx = (sx0 + sx1) / 2
        self.rect("m1", cx - width / 2, y0, cx + width / 2, y1)
        self.cuts("mcon", MCON, 0.19, cx - 0.085, dev["y0"] + 0.03, cx + 0.085, dev["y1"] - 0.03)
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


if __name__ == "__main__":
    out = sys.argv[1]
    lib = gdstk.Library("canary_therm", unit=1e-6, precision=5e-9)
    t = draw_test()
    lib.add(t.cell)
    lib.write_gds(f"{out}/ttest.gds")
