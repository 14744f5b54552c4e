"""Draw the canary-therm core and its steered mirror array on SKY130 (gdstk).

Usage: python3 layout/core_array.py OUTDIR

Writes OUTDIR/core.gds and OUTDIR/mirror_array.gds, each with one top cell of the block's
name and its ports labelled on metal, and prints each cell's size and area.  The drawing is
this core's and no other's: devices, rows and buses are placed by hand in numbers.  In the
core a riser takes the first free place of a short list, but the 0.5/10 matrix's risers take
planned places over its columns, and the channel's tracks are put in the one order in which
no riser from below passes one from above.
"""

import os
import sys
from collections import namedtuple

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

    def stack(self, lower, cut, upper, size, space, margin, x0, y0, x1, y1):
        """Two metals over one box with as many cuts as fit, margin inside its edges."""
        self.rect(lower, x0, y0, x1, y1)
        self.rect(upper, x0, y0, x1, y1)
        self.cuts(cut, size, space, x0 + margin, y0 + margin, x1 - margin, y1 - margin)

    def via1(self, x0, y0, x1, y1):
        """met1 to met2 over a box at least 0.32 x 0.32 (met1 and met2 0.085 around via1)."""
        self.stack("m1", "via1", "m2", VIA1, 0.17, 0.085, x0, y0, x1, y1)

    def via2(self, x0, y0, x1, y1):
        """met2 to met3 over a box at least 0.37 x 0.37."""
        self.stack("m2", "via2", "m3", VIA2, 0.20, 0.085, x0, y0, x1, y1)

    def via3(self, x0, y0, x1, y1):
        """met3 to met4 over a box at least 0.38 x 0.38."""
        self.stack("m3", "via3", "m4", VIA3, 0.20, 0.09, x0, y0, x1, y1)

    def li_m1(self, x0, y0, x1, y1):
        """li to met1 over a box at least 0.29 x 0.29 (met1 0.06 around mcon)."""
        self.stack("li", "mcon", "m1", MCON, 0.19, 0.06, x0, y0, x1, y1)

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
        dx0, dy0, dx1, dy1 = self.rect("diff", x, y, x1, y + w)
        # the implant is drawn round the diffusion as snapped, so it encloses it by IMPLANT exactly
        imp = "psdm" if kind == "p" else "nsdm"
        self.rect(imp, dx0 - IMPLANT, dy0 - IMPLANT, dx1 + IMPLANT, dy1 + IMPLANT)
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
        tx0, ty0, tx1, ty1 = self.rect("tap", x0, y0, x1, y1)
        imp = "psdm" if kind == "p" else "nsdm"
        self.rect(imp, tx0 - IMPLANT, ty0 - IMPLANT, tx1 + IMPLANT, ty1 + IMPLANT)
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


# ---- core ------------------------------------------------------------------------------------

GAP = 0.3      # diffusion island to island
TAP = 0.5      # tap strip
PITCH = 0.62   # riser and channel track pitch
HALF = 0.16    # half a via1 landing
ROW = 1.68     # tap, gaps and gate bar of a row

Unit = namedtuple("Unit", "name l gate drain source space w", defaults=(GAP, None))


class Routes:
    """Vertical met2 risers from the devices into the channel."""

    def __init__(self):
        self.risers = []   # net, x, y of the via, +1 up or -1 down
        self.shapes = []   # other met2: x0, y0, x1, y1, net
        self.local = set()  # nets whose risers stay in their matrix, off the channel

    def clash(self, net, x, y, sense):
        # risers of one net either coincide or keep met2 spacing like any other pair
        for other, ox, oy, osense in self.risers:
            near = abs(ox - x) < 2 * HALF + 0.14
            if near and ((other != net and osense == sense) or (other == net and ox != x)):
                return True
        for x0, y0, x1, y1, other in self.shapes:
            if other == net or x + HALF + 0.14 <= x0 or x - HALF - 0.14 >= x1:
                continue
            if (sense > 0 and y1 > y - HALF - 0.14) or (sense < 0 and y0 < y + HALF + 0.14):
                return True
        return False

    def add(self, net, x, y, sense):
        x, y = snap(x), snap(y)
        if self.clash(net, x, y, sense):
            raise ValueError(f"riser of {net} at {x}, {y} clashes")
        self.risers.append((net, x, y, sense))
        return x

    def pick(self, net, xs, y, sense):
        """Reuse a riser of the same net where one runs, else take the first free place."""
        xs = [snap(x) for x in xs]
        for x in xs:
            if any(n == net and ox == x and s == sense for n, ox, _, s in self.risers) \
                    and not self.clash(net, x, y, sense):
                return self.add(net, x, y, sense)
        for x in xs:
            if not self.clash(net, x, y, sense):
                return self.add(net, x, y, sense)
        raise ValueError(f"no room for a riser of {net} at {y}")


# ---- device helpers -------------------------------------------------------------------------

def island(b, kind, x, y, w, l):
    d = b.mos(kind, x, y, w, l, 1)
    d["x0"] = snap(x)
    d["mid"] = [(s0 + s1) / 2 for s0, s1 in d["strips"]]
    d["gate_x"] = (d["gates"][0][0] + d["gates"][0][1]) / 2
    d["bar_y"] = (d["bar"][1] - 0.08, d["bar"][3] + 0.08)
    return d


def via(b, x, y):
    b.via1(x - HALF, y - HALF, x + HALF, y + HALF)


def gate_via(b, d, x):
    y0, y1 = d["bar_y"]
    b.li_m1(x - 0.2, y0 - 0.06, x + 0.2, y1 + 0.06)
    via(b, x, (y0 + y1) / 2)
    return (y0 + y1) / 2


def join_bars(b, left, right):
    y0, y1 = left["bar_y"]
    b.rect("poly", left["bar"][2], y0, right["bar"][0], y1)
    b.rect("li", left["bar"][2], left["bar"][1], right["bar"][0], left["bar"][3])


def join_strips(b, left, right):
    """li across the gap from one island's drain to the next one's source."""
    b.rect("li", left["mid"][1], left["y0"] + 0.04, right["mid"][0], left["y1"] - 0.04)


def tie_down(b, d, i, y):
    """li from strip i down into a tap whose top is at y."""
    c = d["mid"][i]
    b.rect("li", c - 0.085, y - 0.1, c + 0.085, d["y0"] + 0.1)


def tie_up(b, d, y):
    """li from the gate bar up into a tap whose bottom is at y."""
    b.rect("li", d["gate_x"] - 0.15, d["bar"][1], d["gate_x"] + 0.15, y + 0.1)


def stub(b, d, i, x):
    """met1 from strip i across the diffusion to a via at x; returns the via's height."""
    c = d["mid"][i]
    b.strip_m1(d, i, d["y0"], d["y1"])
    y = (d["y0"] + d["y1"]) / 2
    b.rect("m1", min(c, x - HALF), y - HALF, max(c, x + HALF), y + HALF)
    via(b, x, y)
    return y


def column_up(b, d, i, y):
    """met1 up strip i past the gate bar to a via at y."""
    b.strip_m1(d, i, d["y0"], y + HALF)
    via(b, d["mid"][i], y)


def column_down(b, d, i, y):
    """met1 down strip i into a tap whose top is at y."""
    b.strip_m1(d, i, y - 0.3, d["y1"])


def tap_across(b, kind, x0, y0, x1, y1, left, right):
    """Tap strip between two upright taps, its li and met1 run into theirs."""
    b.tap(kind, x0, y0, x1, y1)
    for layer in ("li", "m1"):
        b.rect(layer, left + 0.04, y0 + 0.04, right - 0.04, y1 - 0.04)


def ring(b, kind, x0, y0, x1, y1, rows=()):
    """Tap ring with its inner edges at x0..x1, y0..y1, and tap strips across at rows."""
    b.tap(kind, x0 - TAP, y0 - TAP, x0, y1 + TAP)
    b.tap(kind, x1, y0 - TAP, x1 + TAP, y1 + TAP)
    for y in (y0 - TAP, y1, *rows):
        tap_across(b, kind, x0, y, x1, y + TAP, x0 - TAP, x1 + TAP)


def implant_gaps(b, kind, islands):
    """Fill the implant between neighbouring islands, which would leave slivers."""
    layer = "psdm" if kind == "p" else "nsdm"
    for (_, da), (_, db) in zip(islands, islands[1:]):
        top = min(da["y1"], db["y1"])
        b.rect(layer, da["x1"], da["y0"] - 0.125, db["x0"], top + 0.125)


# ---- matrices of single-finger islands ------------------------------------------------------

def matrix(b, routes, kind, x0, y0, rows, body, sense, lanes=False, local=()):
    """Rows of single-finger islands in a tap ring, bottom row first.

    rows holds (w, [Unit, ...]).  Sources and dummies on the body net tie to the tap below,
    other terminals go to met2 risers placed over the gates, towards the channel (sense).
    With lanes, the rows shaped like the first take planned risers (lane_plan), and the
    local nets are joined on met3 inside the ring instead of in the channel.
    Returns the ring's outline and every placed island by name.
    """
    tap_kind = "n" if kind == "p" else "p"
    taps = []
    y = y0 + TAP
    for w, _ in rows:
        taps.append(y - TAP)
        y += w + ROW
    top = y - TAP
    width = max(sum(u.space + 0.58 + u.l for u in units) for _, units in rows)
    inner = (x0 + TAP, y0 + TAP, x0 + TAP + width + GAP, top)
    ring(b, tap_kind, *inner, rows=taps[1:])

    placed = []
    for r, (w, units) in enumerate(rows):
        x = inner[0]
        islands = []
        for u in units:
            x += u.space
            islands.append((u, island(b, kind, x, taps[r] + TAP + 0.3, u.w or w, u.l)))
            x += 0.58 + u.l
        implant_gaps(b, kind, islands)
        placed.append(islands)

    # plan what every island brings out
    uses = {}
    for _, units in rows:
        for u in units:
            for net in (u.gate, u.drain, u.source):
                uses[net] = uses.get(net, 0) + 1
    outs = [strips_out([u for u, _ in islands], body, uses) for islands in placed]
    runs = [[ua.gate == ub.gate != body and da["bar_y"] == db["bar_y"]
             for (ua, da), (ub, db) in zip(islands, islands[1:])] for islands in placed]
    grid = []
    if lanes:
        shape = [u.l for u in rows[0][1]]
        grid = [r for r, (_, units) in enumerate(rows) if [u.l for u in units] == shape]
    plan = lane_plan(placed, outs, runs, grid, body)

    found = {}
    order = range(len(rows)) if sense < 0 else range(len(rows) - 1, -1, -1)
    for r in sorted(order, key=lambda r: r not in grid):
        below = taps[r] + TAP
        above = taps[r + 1] if r + 1 < len(rows) else top
        islands = placed[r]
        for (ua, da), (ub, db), same in zip(islands, islands[1:], runs[r]):
            if same:
                join_bars(b, da, db)
            if ua.drain == ub.source != body:
                join_strips(b, da, db)
        for k, (u, d) in enumerate(islands):
            found.setdefault(u.name, []).append(d)
            g0, g1 = d["gates"][0]
            if u.l >= 3:
                near_drain = [g1 - 0.6 - i * PITCH for i in range(int((u.l - 1.2) / PITCH) + 1)]
                near_source = near_drain[::-1]
                near_gate = near_drain
            else:
                near_drain = [d["x1"] + 0.6 + i * PITCH for i in range(3)]
                near_source = [d["x0"] - 0.6 - i * PITCH for i in range(3)]
                near_gate = [d["gate_x"]]
            y_mid = (d["y0"] + d["y1"]) / 2
            for strip, net in outs[r][k]:
                if r in grid:
                    x = routes.add(net, plan[k, net], y_mid, sense)
                else:
                    x = routes.pick(net, near_source if strip == 0 else near_drain, y_mid, sense)
                stub(b, d, strip, x)
            if u.source == body:
                tie_down(b, d, 0, below)
            if u.drain == body:
                tie_down(b, d, 1, below)
            if u.gate == body:
                tie_up(b, d, above)
            elif not (k and runs[r][k - 1]):
                y_bar = sum(d["bar_y"]) / 2
                if r in grid:
                    x = routes.add(u.gate, plan[k, u.gate], y_bar, sense)
                else:
                    x = routes.pick(u.gate, near_gate, y_bar, sense)
                gate_via(b, d, x)

    # join each local net's risers on met3 along a tap strip near their middle
    taken = []
    for net in local:
        spots = {}
        for n, x, y, _ in routes.risers:
            if n == net:
                spots.setdefault(x, []).append(y)
        if not spots:
            raise ValueError(f"matrix: local net {net} has no riser")
        ys = [y for v in spots.values() for y in v]
        middle = sum(ys) / len(ys)
        y_bus = min((t + TAP / 2 for t in taps[1:] if t + TAP / 2 not in taken),
                    key=lambda t: abs(t - middle))
        taken.append(y_bus)
        for x, v in spots.items():
            b.rect("m2", x - HALF, min(v + [y_bus]) - HALF, x + HALF, max(v + [y_bus]) + HALF)
            if len(spots) > 1:
                b.via2(x - 0.2, y_bus - 0.2, x + 0.2, y_bus + 0.2)
        if len(spots) > 1:
            b.rect("m3", min(spots) - 0.2, y_bus - 0.2, max(spots) + 0.2, y_bus + 0.2)
        b.label("m3" if len(spots) > 1 else "m2", net, min(spots), y_bus)
        routes.local.add(net)
    return {"outer": (inner[0] - TAP, inner[1] - TAP, inner[2] + TAP, inner[3] + TAP), "found": found}


def strips_out(units, body, uses):
    """The strips of each island in a row that go to a riser, as (strip, net).

    Strips joined across a gap need no riser unless their net goes on past the pair; then
    one of the two takes it, the right one only if its other strip is on the body.
    """
    outs = [[] for _ in units]
    for k, u in enumerate(units):
        prev = units[k - 1] if k else None
        nxt = units[k + 1] if k + 1 < len(units) else None
        if u.source != body and not (prev and prev.drain == u.source):
            outs[k].append((0, u.source))
        if u.drain == body:
            continue
        if not (nxt and nxt.source == u.drain):
            outs[k].append((1, u.drain))
        elif uses[u.drain] > 2:
            if nxt.drain == body != u.source:
                outs[k + 1].append((0, u.drain))
            else:
                outs[k].append((1, u.drain))
    return outs


def lane_plan(placed, outs, runs, grid, body):
    """One riser place for each net over each column of the grid rows, by (column, net).

    An island with risers on both strips needs its source's left of its drain's, or their
    met1 stubs would meet over the gate.  Each column's nets are ordered to keep that on
    every row and packed towards the column's right end, which leaves the left end free for
    the rows that pick their own places.
    """
    nets, before, gates = {}, {}, {}
    for r in grid:
        for k, (u, d) in enumerate(placed[r]):
            column = nets.setdefault(k, [])
            if gates.setdefault(k, d["gates"][0]) != d["gates"][0]:
                raise ValueError(f"matrix: column {k} does not line up in row {r}")
            wanted = [net for _, net in outs[r][k]]
            if u.gate != body and not (k and runs[r][k - 1]):
                wanted.append(u.gate)
            column += [net for net in dict.fromkeys(wanted) if net not in column]
            sides = dict(outs[r][k])
            if len(sides) == 2 and sides[0] != sides[1]:
                before.setdefault((k, sides[1]), set()).add(sides[0])
    plan = {}
    for k, column in nets.items():
        order = []
        while len(order) < len(column):
            ready = [n for n in column if n not in order and before.get((k, n), set()) <= set(order)]
            if not ready:
                raise ValueError(f"matrix: no order of the risers over column {k}")
            order.append(ready[0])
        g0, g1 = gates[k]
        if len(order) > int((g1 - g0 - 1.2) / PITCH) + 1:
            raise ValueError(f"matrix: {len(order)} risers do not fit over column {k}")
        for i, net in enumerate(order):
            plan[k, net] = snap(g1 - 0.6 - (len(order) - 1 - i) * PITCH)
    return plan


def supply_risers(b, routes, net, outline, sense, count=2):
    """Risers from the ring's side next to the channel, at both ends."""
    x0, y0, x1, y1 = outline
    y = y1 - TAP / 2 if sense > 0 else y0 + TAP / 2
    spots = [x0 + 1.0 + i * PITCH for i in range(12)]
    for xs in (spots, [x1 - (x - x0) for x in spots])[:count]:
        x = routes.pick(net, xs, y, sense)
        via(b, x, y)


# ---- the 16/1 row of MN5, its copies and MA2 ------------------------------------------------

def stack_row(b, routes, x0, y0):
    dummy = Unit("dummy", 1, "VSS", "VSS", "VSS")
    units = [dummy,
             Unit("MCS", 1, "S1", "VCASC", "VSS"), Unit("MFS", 1, "S1", "PG", "VSS"),
             Unit("MA2", 1, "A1", "A1", "VSS"), Unit("MA2", 1, "A1", "A1", "VSS"),
             Unit("MN5", 1, "S1", "S1", "VSS"),
             Unit("MA2", 1, "A1", "A1", "VSS"), Unit("MA2", 1, "A1", "A1", "VSS"),
             Unit("MFS", 1, "S1", "PG", "VSS"), Unit("MCAS", 1, "S1", "VCASA", "VSS"),
             dummy]
    return device_row(b, routes, "n", x0, y0, 16, units, "VSS")


def device_row(b, routes, kind, x0, y0, w, units, body):
    """One row of islands in a tap ring; drains and gates rise straight up from the row."""
    tap_kind = "n" if kind == "p" else "p"
    x = x0 + TAP
    islands = []
    for u in units:
        x += u.space
        islands.append((u, island(b, kind, x, y0 + TAP + 0.3, w, u.l)))
        x += 0.58 + u.l
    implant_gaps(b, kind, islands)
    bar_top = max(d["bar_y"][1] for _, d in islands)
    y_via = bar_top + 0.1 + HALF
    top = y_via + HALF + 0.3
    inner = (x0 + TAP, y0 + TAP, x + GAP, top)
    ring(b, tap_kind, *inner)
    route_row(b, routes, islands, body, inner[1], y_via, top)
    return {"outer": (inner[0] - TAP, inner[1] - TAP, inner[2] + TAP, inner[3] + TAP),
            "found": found_of(islands)}


def found_of(islands):
    found = {}
    for u, d in islands:
        found.setdefault(u.name, []).append(d)
    return found


def route_row(b, routes, islands, body, below, y_via, above):
    groups = []
    last = None
    for u, d in islands:
        if u.source == body:
            column_down(b, d, 0, below)
        else:
            column_up(b, d, 0, y_via)
            routes.add(u.source, d["mid"][0], y_via, +1)
        if u.drain == body:
            column_down(b, d, 1, below)
        else:
            column_up(b, d, 1, y_via)
            routes.add(u.drain, d["mid"][1], y_via, +1)
        if u.gate == body:
            tie_up(b, d, above)
        elif last and last[0] == u.gate and last[1]["bar_y"] == d["bar_y"]:
            join_bars(b, last[1], d)
            groups[-1][1].append(d)
        else:
            groups.append((u.gate, [d]))
        last = (u.gate, d)
    for net, ds in groups:
        d = ds[len(ds) // 2]
        y = gate_via(b, d, d["gate_x"])
        routes.add(net, d["gate_x"], y, +1)


# ---- isolated p-wells for MA1, MN1, the follower MF and MN2's cascode MNC -------------------

def iso_row(b, routes, x0, y0):
    """One deep n-well split by nwell bars into p-wells A1 | S1 | A1 | PG | D2."""
    wells = [("A1", [Unit("MA1", 1, "VA", "VA", "A1"), Unit("MA1", 1, "VA", "VA", "A1")]),
             ("S1", [Unit("MN1", 1, "STACK", "STACK", "S1")]),
             ("A1", [Unit("MA1", 1, "VA", "VA", "A1"), Unit("MA1", 1, "VA", "VA", "A1")]),
             ("PG", [Unit("MF", 1, "X", "FD", "PG")]),
             ("D2", [Unit("MNC", 1, "STACK", "X", "D2"), Unit("MNC", 1, "STACK", "X", "D2")])]
    widths = {"MF": 8}
    margin, bar = 0.4, 0.84
    dx0, dy0 = x0 + 0.4, y0 + 0.4
    inside = dy0 + 1.03
    y_tap = inside + margin
    y_diff = y_tap + TAP + 0.3
    y_via = y_diff + 16 + 0.58 + 0.1 + HALF
    dy1 = y_via + HALF + 0.3 + 1.03
    x = dx0 + 1.03
    islands_all = []
    edges = []
    for n, (body, units) in enumerate(wells):
        left = x
        tx = left + margin
        xi = tx + TAP
        islands = []
        for u in units:
            xi += 0.3 if not islands else GAP
            islands.append((u, island(b, "n", xi, y_diff, widths.get(u.name, 16), u.l)))
            xi += 0.58 + u.l
        implant_gaps(b, "n", islands)
        right = xi + margin
        # body taps along the well's left side and bottom, joined to the sources below
        b.tap("p", tx, y_tap, tx + TAP, y_via - 0.6)
        tap_across(b, "p", tx + TAP, y_tap, right - margin, y_tap + TAP, tx, right - margin)
        b.rect("m1", tx + 0.04, y_tap + 0.04, tx + TAP - 0.04, y_via + HALF)
        via(b, tx + TAP / 2, y_via)
        routes.add(body, tx + TAP / 2, y_via, +1)
        route_row(b, routes, islands, body, y_tap + TAP, y_via, None)
        islands_all += islands
        edges.append((left, right))
        x = right + (bar if n + 1 < len(wells) else 0)
    dx1 = x + 1.03
    b.iso_pwell(dx0, dy0, dx1, dy1)
    for (_, r), (l, _) in zip(edges, edges[1:]):
        b.rect("nwell", r, dy0, l, dy1)
    # n tap of the ring to VDD on the left side
    xv = dx0 - 0.4 + 0.45
    b.rect("m1", xv - 0.2, dy0 - 0.18, xv + 0.2, y_via + HALF)
    via(b, xv, y_via)
    routes.add("VDD", xv, y_via, +1)
    return {"outer": (dx0 - 0.4, dy0 - 0.4, dx1 + 0.4, dy1 + 0.4), "found": found_of(islands_all)}


# ---- the small pfets ------------------------------------------------------------------------

def pfet_group(b, routes, x0, y0):
    units = [Unit("MFL", 1, "PG", "FD", "VDD"),
             Unit("MCD", 1, "VCASC", "VCASC", "VDD"), Unit("MCAD", 1, "VCASA", "VCASA", "VDD")]
    widths = {"MFL": 8, "MCD": 1.9, "MCAD": 1.5}
    x = x0 + TAP + 0.18
    y = y0 + TAP + 0.18
    islands = []
    for u in units:
        x += u.space
        islands.append((u, island(b, "p", x, y + 0.3, widths[u.name], u.l)))
        x += 0.58 + u.l
    implant_gaps(b, "p", islands)

    # Draw MPAC as seven 0.84/0.15 fingers. Fourteen 0.42 fingers cost 14 devices, and one
    # 5.88 finger lifts AS by 50 mV and moves MPA's current by 0.2 % at ss against the units.
    x += 1.2
    mpac = b.mos("p", x, y + 0.9, 0.84, 0.15, 7)
    y_via = max(d["bar_y"][1] for _, d in islands) + 0.1 + HALF
    top = y_via + HALF + 0.3
    inner = (x0 + TAP + 0.18, y, mpac["x1"] + 1.0, top)
    ring(b, "n", *inner)
    b.rect("nwell", inner[0] - TAP - 0.18, inner[1] - TAP - 0.18, inner[2] + TAP + 0.18, top + TAP + 0.18)
    route_row(b, routes, islands, "VDD", inner[1], y_via, top)

    # sources (AS) comb up over the gate bar, drains (VA) comb down under the diffusion
    mids = [(s0 + s1) / 2 for s0, s1 in mpac["strips"]]
    for i in range(0, 8, 2):
        b.strip_m1(mpac, i, mpac["y0"], y_via + HALF)
    b.rect("m1", mids[0] - 0.115, y_via - HALF, mids[6] + 0.115, y_via + HALF)
    via(b, mids[0], y_via)
    routes.add("AS", mids[0], y_via, +1)
    y_va = mpac["y0"] - 0.45
    for i in range(1, 8, 2):
        b.strip_m1(mpac, i, y_va - HALF, mpac["y1"])
    b.rect("m1", mids[1] - 0.115, y_va - HALF, mids[7] + 0.5 + HALF, y_va + HALF)
    via(b, mids[7] + 0.5, y_va)
    routes.add("VA", mids[7] + 0.5, y_va, +1)

    # the gate leaves its bar sideways, clear of the source comb
    gx = mpac["strips"][0][0] - 0.6
    bx0, by0, _, by1 = mpac["bar"]
    by0, by1 = by0 - 0.08, by1 + 0.08
    b.rect("poly", gx - 0.2, by0, bx0, by1)
    b.rect("npc", gx - 0.25, by0 - 0.05, bx0, by1 + 0.05)
    b.rect("li", gx - 0.2, mpac["bar"][1], bx0, mpac["bar"][3])
    b.li_m1(gx - 0.2, by0 - 0.06, gx + 0.2, by1 + 0.06)
    via(b, gx, (by0 + by1) / 2)
    routes.add("VCASA", gx, (by0 + by1) / 2, +1)
    return {"outer": (inner[0] - TAP, inner[1] - TAP, inner[2] + TAP, top + TAP),
            "nwell": (inner[0] - TAP - 0.18, inner[1] - TAP - 0.18, inner[2] + TAP + 0.18, top + TAP + 0.18)}


# ---- layouts of the two matrices ------------------------------------------------------------

# MP3 (A), MP4 (B) and MPA (C) in common centroid with dummies (D), rows 0 to 7 of 16
MIRROR_HALF = ["ABCB", "BABA", "ABAC", "ACBA", "BACB", "ABAC", "BCBA", "ABDC"]

# MN2's levels (A B C) on a Latin square at the centre, MB's (a b c) in groups around it and
# MD (D) in the outer rows with a dummy (x) in each corner, bottom row first.  A run of levels
# is one series chain with its strips joined; MB's rows are point-symmetric about the centre
DIODES = ["xDDDDDDDx", "DDDDDDDDD",
          "cba abc cba", "abc cba abc", "cba abc cba", "abc cba abc", "cba abc cba",
          "abc cba abc", "cba abc cba",
          "abc C AB cba", "cba BC A abc", "abc ABC cba",
          "abc cba abc", "cba abc cba", "abc cba abc", "cba abc cba", "abc cba abc",
          "cba abc cba", "abc cba abc",
          "DDDDDDDDD", "xDDDDDDDx"]

# Nodes of MB's and MN2's series stacks, top down, and the inner ones kept in the matrix
STACKS = {"MB": ("VB", ["VB", "NBA", "NBB", "VSS"]), "MN2": ("STACK", ["D2", "N2A", "N2B", "VSS"])}
INNER = ["N2A", "N2B", "NBA", "NBB"]


def point_mirror(half):
    return half + [row[::-1] for row in reversed(half)]


def mirror_rows():
    unit = {"A": ("MP3", "PGS", "STACK"), "B": ("MP4", "PG", "X"), "C": ("MPA", "PG", "AS")}
    dummy = Unit("dummy", 20, "VDD", "VDD", "VDD")
    rows = [(0.42, [Unit("MFK1", 20, "VSS", "FK1", "VDD", GAP + 20.88),
                    Unit("MFK2", 20, "VSS", "FK2", "FK1"), Unit("MFK3", 20, "VSS", "FD", "FK2")])]
    rows.append((0.84, [dummy] * 6))
    for line in point_mirror(MIRROR_HALF):
        units = [dummy]
        for ch in line:
            units.append(dummy if ch == "D" else Unit(unit[ch][0], 20, unit[ch][1], unit[ch][2], "VDD"))
        rows.append((0.84, units + [dummy]))
    rows.append((0.84, [dummy] * 6))
    return rows


def diode_rows():
    fixed = {"D": Unit("MD", 10, "DUMP", "DUMP", "VSS"), "x": Unit("dummy", 10, "VSS", "VSS", "VSS")}
    rows = []
    for line in DIODES:
        units = []
        for run in line.split():
            units += [fixed[ch] for ch in run] if run[0] in fixed else chain(run)
        rows.append((0.5, units))
    return rows


def chain(run):
    """Units of a run of series levels, each sharing a strip with the next.

    A run written from the top level down (abc) puts each finger's upper node on its left,
    one written upwards (cba) on its right.  A lone finger puts it on the right like a drain.
    """
    name = "MN2" if run.isupper() else "MB"
    gate, nodes = STACKS[name]
    levels = ["abc".index(ch.lower()) for ch in run]
    steps = {b - a for a, b in zip(levels, levels[1:])}
    if len(steps) > 1 or steps - {1, -1}:
        raise ValueError(f"diode plan: {run} is not one series chain")
    upwards = len(levels) == 1 or steps == {-1}
    units = []
    for level in levels:
        upper, lower = nodes[level], nodes[level + 1]
        left, right = (lower, upper) if upwards else (upper, lower)
        units.append(Unit(name + "ABC"[level], 10, gate, right, left))
    return units


def centroids(found, names):
    every = [d for name in names for d in found[name]]
    cx = sum(d["gate_x"] for d in every) / len(every)
    cy = sum((d["y0"] + d["y1"]) / 2 for d in every) / len(every)
    for name in names:
        ds = found[name]
        gx = sum(d["gate_x"] for d in ds) / len(ds) - cx
        gy = sum((d["y0"] + d["y1"]) / 2 for d in ds) / len(ds) - cy
        print(f"  {name:5s} {len(ds):2d} fingers, centroid {gx:+.3f}, {gy:+.3f} um from the common one")


# ---- caps -----------------------------------------------------------------------------------

def cap_to_riser(b, cap, x, y, side):
    """Top plate (met4) over to a met3 island on a met2 riser at x, y."""
    x0, y0, x1, y1 = cap["top"]
    edge = x1 if side > 0 else x0
    b.rect("m4", min(edge, x - 0.3), y - 0.3, max(edge, x + 0.3), y + 0.3)
    b.via3(x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    b.via2(x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def plate_to_tap(b, routes, cap, x, y0, y1):
    """Bottom plate (met3) down to a VDD tap's met1 along a ring side."""
    for y in (y0 + i * 1.0 for i in range(int((y1 - y0) / 1.0))):
        via(b, x, y)
        b.via2(x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    px0, _, px1, _ = cap["bottom"]
    if x < px0:
        b.rect("m3", x - 0.2, y0 - 0.2, px0 + 0.5, y1)
    else:
        b.rect("m3", px1 - 0.5, y0 - 0.2, x + 0.2, y1)
    routes.shapes.append((x - 0.2, y0 - 0.2, x + 0.2, y1, "VDD"))


# ---- channel --------------------------------------------------------------------------------

def track_order(routes, preferred, pair):
    """Order the tracks so that no riser from below passes one from above.

    A riser from below ends on its own track and one from above on its own, so where the two
    share a place the lower one's track must lie lower.  pair stays side by side.
    """
    node = {net: "+".join(pair) if net in pair else net for net in preferred}
    before = {node[net]: set() for net in preferred}
    risers = [riser for riser in routes.risers if riser[0] not in routes.local]
    for n, x, _, s in risers:
        for m, xd, _, sd in risers:
            if s > 0 > sd and node[n] != node[m] and abs(x - xd) < 2 * HALF + 0.14:
                before[node[m]].add(node[n])
    order = []
    waiting = list(dict.fromkeys(node[net] for net in preferred))
    while waiting:
        ready = [n for n in waiting if before[n] <= set(order)]
        if not ready:
            raise ValueError(f"channel: no track order for {waiting}")
        order.append(ready[0])
        waiting.remove(ready[0])
    return [net for n in order for net in n.split("+")]


def channel(b, routes, y0, order, ports, x_left):
    print("channel, bottom up:", " ".join(order))
    ys = {net: snap(y0 + HALF + i * PITCH) for i, net in enumerate(order)}
    for net, y in ys.items():
        xs = [x for n, x, _, _ in routes.risers if n == net]
        lo = x_left if net in ports else min(xs) - HALF
        hi = max(xs) + HALF
        if net in ("VA", "VB"):
            hi = max(x for n, x, _, _ in routes.risers if n in ("VA", "VB")) + HALF
        b.rect("m1", lo, y - HALF, hi, y + HALF)
        if net in ports:
            b.label("m1", net, lo + 0.3, y, (lo, y - HALF, lo + 0.6, y + HALF))
        else:
            b.label("m1", net, lo + 0.3, y)
    for net, x, y, sense in routes.risers:
        if net in routes.local:
            continue
        t = ys[net]
        b.rect("m2", x - HALF, min(y, t) - HALF, x + HALF, max(y, t) + HALF)
        via(b, x, t)
    return ys


# ---- the core -------------------------------------------------------------------------------

def draw_core():
    b = Block("core")
    routes = Routes()

    # draw the bottom: small pfets, isolated wells, 16/1 row, 0.5/10 matrix
    print("drawing the small pfets, the isolated wells, the 16/1 row and the diode matrix")
    pfets = pfet_group(b, routes, 0, 0)
    iso = iso_row(b, routes, pfets["nwell"][2] + 4.2, 0)
    stack = stack_row(b, routes, iso["outer"][2] + 2.0, 0)
    diodes = matrix(b, routes, "n", stack["outer"][2] + 1.0, 0, diode_rows(), "VSS", +1,
                    lanes=True, local=INNER)
    supply_risers(b, routes, "VSS", stack["outer"], +1)
    supply_risers(b, routes, "VSS", diodes["outer"], +1)
    supply_risers(b, routes, "VDD", pfets["outer"], +1, count=1)
    bottom = max(s["outer"][3] for s in (stack, iso, pfets, diodes))

    # leave room for the channel
    order = ["VSS", "S1", "D2", "VCASC", "DUMP", "FD", "VCASA", "A1",
             "VA", "VB", "AS", "X", "PG", "PGS", "STACK", "VDD"]
    ports = ["VDD", "VSS", "VA", "VB", "DUMP", "PG", "PGS", "VCASC", "STACK", "X", "VCASA"]
    y_channel = bottom + 0.8
    y_mirror = y_channel + len(order) * PITCH + 0.8

    # draw the pfet matrix above it
    print("drawing the pfet matrix and the caps")
    mirror = matrix(b, routes, "p", 0, y_mirror + 0.18, mirror_rows(), "VDD", -1)
    mx0, my0, mx1, my1 = mirror["outer"]
    b.rect("nwell", mx0 - 0.18, my0 - 0.18, mx1 + 0.18, my1 + 0.18)
    supply_risers(b, routes, "VDD", mirror["outer"], -1)

    # lay XCX over the right of the matrix, top plate onto an MP4 drain riser
    cy = (my0 + my1) / 2
    xcx = b.mim(mx1 - 0.7 - 40, cy - 20, 40, 40)
    plate_to_tap(b, routes, xcx, mx1 - TAP / 2, cy - 18, cy + 18)
    x_top = max(x for n, x, y, s in routes.risers if n == "X" and s < 0 and x < xcx["bottom"][0] - 1.6)
    y_top = min(max(y for n, x, y, s in routes.risers if n == "X" and x == x_top) - 0.6, cy + 19)
    cap_to_riser(b, xcx, x_top, y_top, -1)

    # lay XCVA over the left, near the VCASA pfets, on a riser of its own
    xcva = b.mim(mx0 + 0.7, cy - 5, 10, 10)
    plate_to_tap(b, routes, xcva, mx0 + TAP / 2, cy - 4, cy + 4)
    spots = [xcva["bottom"][2] + 1.6 + i * PITCH for i in range(40)]
    x_top = routes.pick("VCASA", spots, cy, -1)
    cap_to_riser(b, xcva, x_top, cy, +1)

    # join every riser on its channel track
    print("routing the channel")
    box = b.cell.bounding_box()
    channel(b, routes, y_channel, track_order(routes, order, ("VA", "VB")), ports, box[0][0])

    # report the centroids
    print("mirror matrix:")
    centroids(mirror["found"], ["MP3", "MP4", "MPA"])
    print("diode matrix:")
    centroids(diodes["found"], ["MN2A", "MN2B", "MN2C", "MBA", "MBB", "MBC", "MD"])
    print("stack row:")
    centroids(stack["found"], ["MA2", "MN5", "MFS"])
    print("isolated wells:")
    centroids(iso["found"], ["MA1", "MN1"])
    return b


# ---- mirror array -------------------------------------------------------------------------

UNIT_W, UNIT_L = 0.84, 20.0
HALF_L = 19.43                    # the half unit's two series fingers, shortened to carry half a unit
HALF_STEER_L = 0.2                # the half unit's steering pair, lengthened for its VSD at half current
ISLAND = 3 * SD + 2 * UNIT_L      # two unit fingers on one shared source strip
ISLAND_PITCH = ISLAND + 1.0
ISLANDS = 7                       # 14 fingers a row: 12 units and a dummy at each end
PAIRS = 13                        # 26 rows: 24 of units and a dummy row top and bottom
PAIR_PITCH = 9.52
ROW_B_SHIFT = 0.645               # keeps the two rows' drain columns apart in the channel
TRACK0, TRACK_PITCH, TRACK_W = 2.9, 0.5, 0.26
NETS = ["S0", "S1", "S2", "S3", "S4", "S5", "S6", "S7", "S8", "FS"]
COUNTS = {"S8": 128, "S7": 64, "S6": 32, "S5": 16, "S4": 8, "S3": 4, "S2": 2, "S1": 1, "S0": 2,
          "FS": 27}


def centroid_plan(rows=24, cols=12):
    """Net of every unit place, point-symmetric about the matrix centre.

    The four places nearest the centre hold one island of bit 0's two series fingers and, in
    the row below, bit 1's unit beside one fixed unit.  The other pairs are dealt out by smooth
    weighted round robin along a serpentine through the lower half, and two spare pairs become
    dummies."""
    plan = {}
    r0, c0 = rows // 2 - 1, cols // 2 - 1
    centre = {(r0, c0): "S1", (r0, c0 + 1): "FS", (r0 + 1, c0): "S0", (r0 + 1, c0 + 1): "S0"}
    plan.update(centre)
    weights = {net: n // 2 for net, n in COUNTS.items() if net not in ("S0", "S1")}
    weights["DUMMY"] = (rows * cols - len(centre)) // 2 - sum(weights.values())
    current = {net: 0 for net in weights}
    total = sum(weights.values())
    places = []
    for r in range(rows // 2):
        order = range(cols) if r % 2 == 0 else range(cols - 1, -1, -1)
        places += [(r, c) for c in order if (r, c) not in centre]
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
                nets = [plan.get((row - 1, 2 * island + finger - 1), "DUMMY") for finger in (0, 1)]
                length = HALF_L if nets == ["S0", "S0"] else UNIT_L
                dev = b.mos("p", x, y, UNIT_W, length, 2, gate_side=side)
                src_y = (base + PAIR_PITCH + 0.1, y) if upper else (base + 0.1, y + UNIT_W)
                if nets == ["S0", "S0"]:
                    # Run bit 0's two fingers in series through the middle strip (N0), which
                    # stays on li, and take VDD on the left outer strip instead.
                    nets = ["VDD", "S0"]
                    n0_x = sum(dev["strips"][1]) / 2
                    b.label("li", "N0", n0_x, y + UNIT_W / 2)
                else:
                    b.strip_m1(dev, 1, *src_y)
                for strip, net in zip((0, 2), nets):
                    if net in ("DUMMY", "VDD"):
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
        b.label("m3", NETS[t], xv + 0.2, bus_y[t])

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
    # bit 0's pair is as wide as bit 1's, the least width that works, and longer for its half current
    for k in range(9):
        units = 2 ** (k - 1) if k else 1
        n = max(1, units // 8)
        w = 0.42 * units / n
        length = HALF_STEER_L if k == 0 else 0.15
        nets = [["VB", "S", "DUMP", "S"][i % 4] for i in range(2 * n + 1)]
        sides = [["top", "bottom", "bottom", "top"][i % 4] for i in range(2 * n)]
        xd_b = x
        xs = x + 3.0
        dev = b.mos("p", xs, steer_y - w / 2, w, length, 2 * n, gate_gap=0.4, sides=sides)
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
    b.rect("m1", -2.3, vcasc_line[0], steer_right, vcasc_line[1])
    b.label("m1", "VCASC", -2.0, sum(vcasc_line) / 2)
    ring_x0, ring_x1 = -3.3, vdd_x1 + 1.4
    ring_y0, ring_y1 = nrow_y - 1.6, top + 1.4
    b.tap("p", ring_x0, ring_y0, ring_x1, ring_y0 + 0.5)
    b.label("m1", "VSS", 0.0, nrow_y - 1.35)
    for t, net in enumerate(NETS):
        b.rect("m3", bus_left[net], bus_y[t] - 0.2, bundle + t * 1.0 + 0.4, bus_y[t] + 0.2)
    # the drivers' VDD taps join the matrix supply column through met2
    b.rect("m1", vdd_x0, prow_y + 0.94, vdd_x1, 0.46)
    b.rect("m1", steer_right - 0.4, prow_y + 0.94, vdd_x0, prow_y + 1.36)

    # one n-well over the matrix, the bus, the steering row and the driver pfets
    b.rect("nwell", -1.6, prow_y - 0.5, vdd_x1 + 0.4, top + 0.4)

    # VCASC reservoir over the matrix, bottom plate on VDD
    b.mim(20.0, 24.0, 40.0, 40.0)
    tap_y = 3 * PAIR_PITCH
    b.rect("m3", 18.0, tap_y - 0.1, 20.0, tap_y + 0.6)
    b.via2(18.2, tap_y + 0.05, 18.6, tap_y + 0.45)
    b.via1(18.24, tap_y + 0.09, 18.56, tap_y + 0.41)
    b.rect("m4", -4.5, 40.0, 20.2, 41.0)
    b.via3(-4.55, 40.25, -4.05, 40.75)
    b.via2(-4.55, 40.25, -4.05, 40.75)
    b.rect("m2", -4.5, -23.7, -4.1, 40.7)
    b.rect("m2", -4.5, -23.7, -1.9, -23.3)
    b.rect("m2", -2.3, vcasc_line[0], -1.9, -23.3)
    b.via1(-2.3, vcasc_line[0], -1.9, vcasc_line[1])

    # p-tap guard ring round the whole block, its bottom side the drivers' substrate tap
    b.tap("p", ring_x0, ring_y0 + 0.5, ring_x0 + 0.5, ring_y1 - 0.5)
    b.tap("p", ring_x1 - 0.5, ring_y0 + 0.5, ring_x1, ring_y1 - 0.5)
    b.tap("p", ring_x0, ring_y1 - 0.5, ring_x1, ring_y1)
    for x0 in (ring_x0, ring_x1 - 0.5):
        for layer in ("li", "m1"):
            b.rect(layer, x0 + 0.04, ring_y0 + 0.04, x0 + 0.46, ring_y1 - 0.04)

    # centroid check
    xs, ys = {}, {}
    for (r, c), net in plan.items():
        if net == "DUMMY":
            continue
        x, drain_x = unit_place(r + 1, c + 1)
        gate_x = x + SD + UNIT_L / 2 + ((c + 1) % 2) * (UNIT_L + SD)
        xs.setdefault(net, []).append(gate_x)
        row_y = PAIR_PITCH - 1.34 if (r + 1) % 2 else 1.0
        ys.setdefault(net, []).append((r + 1) // 2 * PAIR_PITCH + row_y + UNIT_W / 2)
    cx = sum(sum(v) for v in xs.values()) / sum(len(v) for v in xs.values())
    cy = sum(sum(v) for v in ys.values()) / sum(len(v) for v in ys.values())
    b.centroids = {net: (sum(xs[net]) / len(xs[net]) - cx, sum(ys[net]) / len(ys[net]) - cy)
                   for net in NETS}
    b.bus_y = bus_y
    b.bundle = bundle
    b.extent = (right, top)
    return b


def write(block, out):
    """Write a block to OUT/NAME.gds and report its size."""
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    name = block.cell.name
    print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    single = gdstk.Library("canary_therm", unit=1e-6, precision=5e-9)
    single.add(block.cell)
    single.write_gds(os.path.join(out, f"{name}.gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    out = sys.argv[1]
    write(draw_core(), out)
    array = draw_array()
    for net, (dx, dy) in array.centroids.items():
        print(f"mirror array: {net:3s} centroid {dx:+7.3f}, {dy:+7.3f} um from the common one")
    write(array, out)
