"""Comparator layout (SKY130, gdstk)."""

import os
import sys
from collections import namedtuple

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core_array  # noqa: E402
from core_array import SD, TAP, Block, ring, snap, write  # noqa: E402

# lvt marker and the poly resistor's layers, which the core does not use
core_array.LAYER.update({"lvtn": (125, 44), "rpm": (86, 20), "poly_rs": (66, 13)})

TRACK = 0.28         # met2 track width
TRACK_PITCH = 0.46
PIN_SPACE = 0.39     # least distance between met1 pins of different nets
PAD_OFFSET = 0.25    # side gate contact from the diffusion's end
BAND = 0.63          # gate bar and its npc beyond the diffusion edge
TAP_GAP = 0.4        # diffusion to tap strip
TRUNK_SPACE = 0.8    # met3 trunk pitch

# A single-finger island: left strip, gate and right strip nets.  pad is where the gate is
# contacted: "centre" over the gate (L of 0.5 and up), "left", "right" or "both" beside the
# diffusion, or "trunk", a via stack up to met3 over the gate.
Fet = namedtuple("Fet", "name left gate right w l pad space lvt",
                 defaults=("auto", 0.5, False))

# Resistor bars: each 168 um segment of the schematic is drawn as four 42 um bars in series
BAR_L = 42.0
BAR_W = 0.35
BAR_PITCH = 0.83
BARS = 32
HEAD = 2.08          # poly beyond the body at each end: 2.0 um slotted contact and 0.08


class Row:
    """Islands in a line, diffusions aligned on the channel side, rail taps on the other."""

    def __init__(self, name, kind, facing, rail, segments):
        self.name, self.kind, self.facing, self.rail = name, kind, facing, rail
        self.fets, self.places = [], []
        for x, fets in segments:
            for f in fets:
                x += f.space
                self.fets.append(f)
                self.places.append(snap(x))
                x += 2 * SD + f.l
        self.x0 = self.places[0]
        self.x1 = max(x + 2 * SD + f.l for x, f in zip(self.places, self.fets))
        self.height = max(f.w for f in self.fets)
        self.joins = set()
        self.shields = {}   # (island, strip): name of a shield track fed from that rail strip

    def pad_side(self, f):
        if self.gate_tie(f) is not None:
            return None
        if f.pad != "auto":
            return f.pad
        return "centre" if f.l >= 0.5 else "right"

    def gate_tie(self, f):
        """Strip the gate is tied to by li (rail dummies and diodes), else None."""
        if f.gate == self.rail or f.gate == f.left:
            return 0 if f.left == f.gate else 1
        if f.gate == f.right:
            return 1
        return None

    def pad_xs(self, f, x):
        side = self.pad_side(f)
        if side in ("centre", "trunk"):
            return [snap(x + SD + f.l / 2)]
        xs = []
        if side in ("left", "both"):
            xs.append(snap(x - PAD_OFFSET))
        if side in ("right", "both"):
            xs.append(snap(x + 2 * SD + f.l + PAD_OFFSET))
        return xs

    def plan_joins(self, uses):
        """Join facing strips of neighbours on li where the net goes nowhere else."""
        for k in range(len(self.fets) - 1):
            a, b = self.fets[k], self.fets[k + 1]
            if a.right == b.left != self.rail and uses[a.right] == 2 and a.w == b.w:
                self.joins.add(k)

    def pins(self):
        found = []
        for k, (f, x) in enumerate(zip(self.fets, self.places)):
            for i, net in ((0, f.left), (1, f.right)):
                joined = (i == 1 and k in self.joins) or (i == 0 and k - 1 in self.joins)
                if net != self.rail and not joined:
                    found.append((net, snap(x + SD / 2 + i * (SD + f.l)), "strip"))
                elif (k, i) in self.shields:
                    found.append((self.shields[k, i], snap(x + SD / 2 + i * (SD + f.l)), "strip"))
            if self.pad_side(f) not in (None, "trunk"):
                found += [(f.gate, px, "gate") for px in self.pad_xs(f, x)]
        found.sort(key=lambda p: p[1])
        for (na, xa, _), (nb, xb, _) in zip(found, found[1:]):
            if na != nb and xb - xa < PIN_SPACE:
                raise ValueError(f"row {self.name}: pins {na} and {nb} at {xa} and {xb} are too close")
        return found

    def draw(self, b, edge):
        """Draw the row with its diffusions' channel side at edge; returns the pins with heights."""
        self.edge = edge
        side = "top" if self.facing > 0 else "bottom"
        far = edge - self.facing * self.height
        tap = far - self.facing * TAP_GAP
        self.tap_edge = tap
        pins = []
        self.devices = []
        self.risers = {}
        for k, (f, x) in enumerate(zip(self.fets, self.places)):
            y = edge - f.w if self.facing > 0 else edge
            d = b.mos(self.kind, x, y, f.w, f.l, 1, gate_side=side)
            d["gate_x"] = (d["gates"][0][0] + d["gates"][0][1]) / 2
            d["name"] = f.name
            self.devices.append(d)
            bar = d["bars"][side]
            band = (bar[1] - 0.08, bar[3] + 0.08)
            yc = (bar[1] + bar[3]) / 2

            # take the strips to the tap or the channel
            for i, net in ((0, f.left), (1, f.right)):
                joined = (i == 1 and k in self.joins) or (i == 0 and k - 1 in self.joins)
                if joined:
                    continue
                if net == self.rail:
                    b.strip_m1(d, i, *sorted((tap - self.facing * 0.2, edge)))
                    if (k, i) in self.shields:
                        cx = (d["strips"][i][0] + d["strips"][i][1]) / 2
                        pins.append((self.shields[k, i], snap(cx), edge, "strip"))
                else:
                    sx = b.strip_m1(d, i, d["y0"], d["y1"])
                    pins.append((net, snap((sx[0] + sx[1]) / 2), edge, "strip"))

            # tie the gate to a strip, or contact it
            tie = self.gate_tie(f)
            if tie is not None:
                c = (d["strips"][tie][0] + d["strips"][tie][1]) / 2
                b.rect("li", c - 0.085, min(edge, bar[1]), c + 0.085, max(edge, bar[3]))
                b.rect("li", min(c - 0.085, bar[0]), bar[1], max(c + 0.085, bar[2]), bar[3])
                continue
            for px in self.pad_xs(f, x):
                if self.pad_side(f) in ("left", "right", "both"):
                    lo, hi = (bar[2], px + 0.135) if px > bar[2] else (px - 0.135, bar[0])
                    b.rect("poly", lo, band[0], hi, band[1])
                    b.rect("licon", px - 0.085, band[0] + 0.08, px + 0.085, band[1] - 0.08)
                    lo, hi = (bar[2], px + 0.165) if px > bar[2] else (px - 0.165, bar[0])
                    b.rect("li", lo, bar[1], hi, bar[3])
                b.rect("li", px - 0.115, yc - 0.145, px + 0.115, yc + 0.145)
                b.rect("m1", px - 0.115, yc - 0.145, px + 0.115, yc + 0.145)
                b.rect("mcon", px - 0.085, yc - 0.085, px + 0.085, yc + 0.085)
                if self.pad_side(f) == "trunk":
                    b.rect("m1", px - 0.13, yc - 0.16, px + 0.13, yc + 0.16)
                    b.rect("via1", px - 0.075, yc - 0.075, px + 0.075, yc + 0.075)
                    b.rect("m2", px - 0.2, yc - 0.2, px + 0.2, yc + 0.2)
                    b.rect("via2", px - 0.1, yc - 0.1, px + 0.1, yc + 0.1)
                    self.risers[f.gate] = (px, yc)
                    continue
                pins.append((f.gate, px, yc, "gate"))

        # join the series strips
        for k in sorted(self.joins):
            left, right = self.devices[k], self.devices[k + 1]
            c0 = (left["strips"][1][0] + left["strips"][1][1]) / 2
            c1 = (right["strips"][0][0] + right["strips"][0][1]) / 2
            y0 = max(left["y0"], right["y0"]) + 0.04
            y1 = min(left["y1"], right["y1"]) - 0.04
            b.rect("li", c0 - 0.085, y0, c1 + 0.085, y1)

        # cover the row with implant and npc
        imp = "psdm" if self.kind == "p" else "nsdm"
        ends = (self.x0 - 0.125, self.x1 + 0.125)
        b.rect(imp, ends[0], edge + self.facing * 0.125, ends[1], far - self.facing * 0.125)
        b.rect("npc", ends[0] - 0.4, edge + self.facing * 0.2, ends[1] + 0.4, edge + self.facing * BAND)

        # mark each run of lvt islands
        runs = []
        for k, (f, d) in enumerate(zip(self.fets, self.devices)):
            if f.lvt and k and self.fets[k - 1].lvt:
                runs[-1].append(d)
            elif f.lvt:
                runs.append([d])
        for run in runs:
            lo = min(d["y0"] for d in run) - 0.18
            hi = max(d["y1"] for d in run) + 0.18
            b.rect("lvtn", run[0]["gates"][0][0] - 0.18, lo, run[-1]["gates"][0][1] + 0.18, hi)
        return pins

    def near(self):
        """Outer edge of the gate bars, towards the channel."""
        return self.edge + self.facing * BAND


class Channel:
    """Met2 tracks between a row below and a row above, met1 pins from both.

    A split channel gives the pins from below and those from above tracks of their own, and
    joins a net's two tracks with a met3 jog, so no pin has to clear another."""

    def __init__(self, name, below, above, split=False):
        self.name, self.below, self.above, self.split = name, below, above, split
        self.pins = [(n, x, -1) for n, x, _ in below.pins()] + [(n, x, +1) for n, x, _ in above.pins()]
        self.stops = {}     # net: x of trunk vias
        self.edge = {}      # net: x the track runs out to (a port)
        self.drops = []     # (net, x, y): met2 from the track down to y
        self.jogs = {}      # net: x of each met3 between its two tracks

    def nets(self):
        return sorted({n for n, _, _ in self.pins} | set(self.stops) | set(self.edge))

    def key(self, net, side=None):
        """Track of a net; the lower one unless a pin from above asks for its own."""
        if not self.split:
            return (net, 0)
        sides = {s for n, _, s in self.pins if n == net}
        if side is not None and side in sides:
            return (net, side)
        return (net, -1) if -1 in sides or not sides else (net, +1)

    def keys(self):
        found = {self.key(n) for n in self.nets()}
        found |= {self.key(n, s) for n, _, s in self.pins}
        return sorted(found)

    def both(self):
        return sorted({n for n in self.nets() if self.key(n, -1) != self.key(n, +1)})

    def span(self, key):
        net = key[0]
        xs = [x for n, x, s in self.pins if n == net and self.key(n, s) == key]
        if key == self.key(net):
            xs += self.stops.get(net, [])
        xs += self.jogs.get(net, [])
        lo, hi = min(xs) - 0.2, max(xs) + 0.2
        if net in self.edge and key == self.key(net):
            lo, hi = min(lo, self.edge[net]), max(hi, self.edge[net])
        return lo, hi

    def place_jogs(self, taken, mirrors=(), axis=None, ends=(), twins=()):
        """Jogs near the middle of where a net's two tracks overlap; those in ends go at the
        pins' right-hand end, out of the way, and those in twins get a second one mirrored."""
        partner = {b: a for a, b in mirrors}
        order = [n for pair in mirrors for n in pair] + self.both()
        dropped = {net: x for net, x, _ in self.drops}
        taken += [x for net, x in dropped.items() if net in self.both()]
        for net in [n for n in dict.fromkeys(order) if n in self.both()]:
            if net in dropped:
                self.jogs[net] = [dropped[net]]
                continue
            if net in self.stops:
                self.jogs[net] = [self.stops[net][0]]
                continue
            if net in partner and partner[net] in self.jogs:
                x = snap(2 * axis - self.jogs[partner[net]][0])
                if x != free_x(x, taken):
                    raise ValueError(f"channel {self.name}: no mirrored jog for {net} at {x}")
                taken.append(x)
                self.jogs[net] = [x]
                continue
            lower = [x for n, x, s in self.pins if n == net and s < 0]
            upper = [x for n, x, s in self.pins if n == net and s > 0]
            lo, hi = max(min(lower), min(upper)), min(max(lower), max(upper))
            centre = (lo + hi) / 2 if net not in ends else max(lower + upper)
            x = free_x(centre, taken)
            taken.append(x)
            self.jogs[net] = [x]
            if net in twins:
                twin = snap(2 * axis - x)
                if twin != free_x(twin, taken):
                    raise ValueError(f"channel {self.name}: no mirrored jog for {net} at {twin}")
                taken.append(twin)
                self.jogs[net].append(twin)

    def plan(self, first=(), lines=((), ())):
        """Tracks by the left-edge rule, a net only above those whose pins or drops it must clear.

        In a split channel the lower group is planned first, and lines gives each group's first
        tracks by hand, bottom up; other nets may share those tracks beside them."""
        keys = self.keys()
        spans = {k: self.span(k) for k in keys}
        below = {k: set() for k in keys}
        for na, xa, sa in self.pins:
            for nb, xb, sb in self.pins:
                if sa > 0 > sb and na != nb and abs(xa - xb) < PIN_SPACE:
                    below[self.key(na, sa)].add(self.key(nb, sb))
        for net, x, _ in self.drops:
            for other in keys:
                lo, hi = spans[other]
                if other[0] != net and lo < x + 0.29 and hi > x - 0.29:
                    below[other].add(self.key(net))
        if self.split:
            groups = [([k for k in keys if k[1] < 0], -1), ([k for k in keys if k[1] > 0], +1)]
        else:
            groups = [(keys, 0)]
        self.track = {}
        t = 0
        for g, (group, side) in enumerate(groups):
            hand = [[(net, side) for net in line] for line in (lines[g] if self.split else ())]
            remaining = sorted((k for k in group if not any(k in line for line in hand)),
                               key=lambda k: (k[0] not in first, spans[k][0]))
            i = 0
            while remaining or i < len(hand):
                used = []
                for k in (hand[i] if i < len(hand) else []):
                    if k not in spans:
                        raise ValueError(f"channel {self.name}: no track {k} to place by hand")
                    self.track[k] = t
                    used.append(spans[k])
                for k in list(remaining):
                    lo, hi = spans[k]
                    if any(lo < h + 0.14 and hi > l - 0.14 for l, h in used):
                        continue
                    if any(self.track.get(p, t) >= t for p in below[k]):
                        continue
                    self.track[k] = t
                    used.append((lo, hi))
                    remaining.remove(k)
                if not used:
                    raise ValueError(f"channel {self.name}: no track order for {remaining}")
                t += 1
                i += 1
        self.count = t
        self.spans = spans
        return t

    def height(self):
        return 0.92 + (self.count - 1) * TRACK_PITCH

    def y_of(self, net, side=None):
        return snap(self.y0 + 0.46 + self.track[self.key(net, side)] * TRACK_PITCH)

    def draw(self, b, pins_below, pins_above):
        for key, (lo, hi) in self.spans.items():
            y = self.y0 + 0.46 + self.track[key] * TRACK_PITCH
            b.rect("m2", lo, y - TRACK / 2, hi, y + TRACK / 2)
        pads = {}
        for (net, x, y_from, _), side in [(p, -1) for p in pins_below] + [(p, +1) for p in pins_above]:
            y = self.y_of(net, side)
            b.rect("m1", x - 0.115, min(y_from, y), x + 0.115, max(y_from, y))
            b.rect("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            pads.setdefault((net, y), []).append(x)

        # merge crowded pads of a net
        for (net, y), xs in pads.items():
            xs.sort()
            last = None
            for x in xs:
                if last is None or x - last >= 0.32:
                    b.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                    last = x
            for xa, xb in zip(xs, xs[1:]):
                if 0 < xb - xa < 0.55:
                    b.rect("m1", xa, y - 0.16, xb, y + 0.16)
        for net, x, y_to in self.drops:
            y = self.y_of(net)
            b.rect("m2", x - TRACK / 2, min(y, y_to), x + TRACK / 2, max(y, y_to))
        for net, xs in self.jogs.items():
            ys = (self.y_of(net, -1), self.y_of(net, +1))
            for x in xs:
                b.rect("m3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
                for y in ys:
                    b.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def free_x(centre, taken):
    """The nearest place to centre at least a trunk pitch from every taken one."""
    for i in range(4000):
        for sign in (1, -1):
            x = snap(centre + sign * i * 0.05)
            if all(abs(x - t) >= TRUNK_SPACE for t in taken):
                return x
    raise ValueError(f"no room for a trunk near {centre}")


def pair_row():
    """Transmission gates, the first stage's pair and the second stage's pair (nfets)."""
    tgs = [Fet("XTA1", "GATEA", "CROSSEDB", "INA", 1.5, 0.4, "right", 0.0, True),
           Fet("XTD1", "INA", "STRAIGHTB", "GATEB", 1.5, 0.4, "right", 1.0, True),
           Fet("XTC1", "GATEB", "STRAIGHT", "INB", 1.5, 0.4, "left", 1.3, True),
           Fet("XTB1", "INB", "CROSSED", "GATEA", 1.5, 0.4, "left", 1.0, True)]
    dummy = Fet("dummy", "VSS", "VSS", "VSS", 5, 1, space=0.3)
    a_in = Fet("XPA", "TRIMP", "GATEA", "TAIL1", 5, 1, space=0.3)
    a_out = Fet("XPA", "TAIL1", "GATEA", "TRIMP", 5, 1, space=0.3)
    b_in = Fet("XPB", "TAIL1", "GATEB", "TRIMN", 5, 1, space=0.3)
    b_out = Fet("XPB", "TRIMN", "GATEB", "TAIL1", 5, 1, space=0.3)
    first = [dummy, a_in, b_in, b_out, a_out] + [a_in, b_in, b_out, a_out, dummy]
    second_dummy = Fet("dummy", "VSS", "VSS", "VSS", 5, 0.5, space=0.3)
    second = [second_dummy,
              Fet("XNA", "TAIL2", "TRIMP", "AMPA", 5, 0.5, space=0.3),
              Fet("XNB", "AMPB", "TRIMN", "TAIL2", 5, 0.5, space=0.3),
              Fet("XNB", "TAIL2", "TRIMN", "AMPB", 5, 0.5, space=0.3),
              Fet("XNA", "AMPA", "TRIMP", "TAIL2", 5, 0.5, space=0.3),
              second_dummy]
    return Row("pairs", "n", +1, "VSS", [(1.0, tgs), (9.0, first), (29.4, second)])


def load_row():
    """Transmission gates and the two stages' lvt loads (pfets)."""
    tgs = [Fet("XTA2", "GATEA", "CROSSED", "INA", 1.5, 0.4, "left", 0.0, True),
           Fet("XTD2", "INA", "STRAIGHT", "GATEB", 1.5, 0.4, "left", 1.0, True),
           Fet("XTC2", "GATEB", "STRAIGHTB", "INB", 1.5, 0.4, "right", 1.3, True),
           Fet("XTB2", "INB", "CROSSEDB", "GATEA", 1.5, 0.4, "right", 1.0, True)]

    def fet(name, left, gate, right, w):
        return Fet(name, left, gate, right, w, 1, space=0.3, lvt=True)

    dummy = fet("dummy", "VDD", "VDD", "VDD", 2)
    first = [dummy,
             fet("XLDA", "VDD", "TRIMP", "TRIMP", 2), fet("XLCB", "VDD", "TRIMP", "TRIMN", 1.3),
             fet("XLDB", "VDD", "TRIMN", "TRIMN", 2), fet("XLCA", "VDD", "TRIMN", "TRIMP", 1.3),
             fet("XLCA", "TRIMP", "TRIMN", "VDD", 1.3), fet("XLDB", "TRIMN", "TRIMN", "VDD", 2),
             fet("XLCB", "TRIMN", "TRIMP", "VDD", 1.3), fet("XLDA", "TRIMP", "TRIMP", "VDD", 2),
             dummy]
    second = [dummy,
              fet("XMDA", "VDD", "AMPA", "AMPA", 2), fet("XMCB", "VDD", "AMPA", "AMPB", 1.3),
              fet("XMCA", "AMPA", "AMPB", "VDD", 1.3), fet("XMDB", "AMPB", "AMPB", "VDD", 2),
              dummy]
    return Row("loads", "p", -1, "VDD", [(1.0, tgs), (9.0, first), (27.9, second)])


def clock_row():
    """Power-down pfet and the clock buffers' pfets."""
    fets = [Fet("XPDR", "VDD", "PD", "RB0", 1, 0.15, space=0.0),
            Fet("XCK2", "VDD", "CLK", "CLKB", 1, 0.15),
            Fet("XCK4", "VDD", "CLKB", "CLKD", 0.42, 1)]
    return Row("clock", "p", +1, "VDD", [(1.0, fets)])


def tail_row():
    """Clock buffers' nfets, then the bias diode and the tails' copies."""
    def tail(name, left, right):
        return Fet(name, left, "BIAS", right, 8, 2, space=0.3)

    clock = [Fet("XCK1", "VSS", "CLK", "CLKB", 0.65, 0.15, space=0.0),
             Fet("XCK3", "VSS", "CLKB", "CLKD", 0.42, 1),
             Fet("XPDB", "BIAS", "PD", "VSS", 0.42, 1, space=0.3)]
    dummy = Fet("dummy", "VSS", "VSS", "VSS", 8, 0.5, space=0.3)
    tails = [dummy,
             tail("XT1A", "VSS", "TAIL1"), tail("XT2A", "VSS", "TAIL2"), tail("XT1B", "VSS", "TAIL1"),
             tail("XMB", "VSS", "BIAS"),
             tail("XT1C", "TAIL1", "VSS"), tail("XT2B", "TAIL2", "VSS"), tail("XT1D", "TAIL1", "VSS"),
             dummy]
    return Row("tails", "n", -1, "VSS", [(1.0, clock), (5.7, tails)])


def logic_nrow(latch_x):
    """Input switch control, output latch and driver, then the StrongARM latch (nfets)."""
    def gate(name, left, g, right, w=0.65, **keys):
        return Fet(name, left, g, right, w, 0.15, **keys)

    logic = [gate("XSI1", "VSS", "SWAP", "SWAPB", space=0.0),
             gate("XSB1", "VSS", "SHORT", "STRAIGHT"), gate("XSB2", "STRAIGHT", "SWAP", "VSS"),
             gate("XSC1", "VSS", "SHORT", "CROSSED"), gate("XSC2", "CROSSED", "SWAPB", "VSS"),
             gate("XSD1", "VSS", "STRAIGHT", "STRAIGHTB"), gate("XSE1", "VSS", "CROSSED", "CROSSEDB"),
             gate("XQPD", "VSS", "PD", "HOLD", 0.42),
             gate("XQA1", "VSS", "RESET", "HOLD"), gate("XQA2", "HOLD", "HOLDB", "VSS"),
             gate("XQB1", "VSS", "SET", "HOLDB"), gate("XQB2", "HOLDB", "HOLD", "VSS"),
             gate("XQO1", "VSS", "HOLDB", "OUT", 1)]
    latch = [gate("XDA1", "VSS", "DECIDEA", "SET", 1, space=0.0),
             Fet("XLC", "DECIDEA", "DECIDEB", "LNODEA", 0.5, 1),
             Fet("XLA", "LNODEA", "AMPA", "LTAIL", 2, 0.5, pad="trunk"),
             Fet("XLT", "LTAIL", "CLKD", "VSS", 0.42, 2),
             Fet("XLB", "LTAIL", "AMPB", "LNODEB", 2, 0.5, pad="trunk"),
             Fet("XLD", "LNODEB", "DECIDEA", "DECIDEB", 0.5, 1),
             gate("XDB1", "RESET", "DECIDEB", "VSS", 1, pad="left", space=0.5)]
    return Row("logic_n", "n", +1, "VSS", [(1.0, logic), (latch_x, latch)])


def logic_prow(latch_x):
    """The same groups' pfets, the latch's mirrored about the same axis."""
    def gate(name, left, g, right, w=2, **keys):
        return Fet(name, left, g, right, w, 0.15, **keys)

    logic = [gate("XSI2", "VDD", "SWAP", "SWAPB", 1, space=0.0),
             gate("XSB4", "VDD", "SHORT", "STACKB"), gate("XSB3", "STACKB", "SWAP", "STRAIGHT"),
             gate("XSC4", "VDD", "SHORT", "STACKC"), gate("XSC3", "STACKC", "SWAPB", "CROSSED"),
             gate("XSD2", "VDD", "STRAIGHT", "STRAIGHTB", 1), gate("XSE2", "VDD", "CROSSED", "CROSSEDB", 1),
             gate("XQA4", "VDD", "RESET", "STACKQ"), gate("XQA3", "STACKQ", "HOLDB", "HOLD"),
             gate("XQB4", "VDD", "SET", "STACKQB"), gate("XQB3", "STACKQB", "HOLD", "HOLDB"),
             gate("XQO2", "VDD", "HOLDB", "OUT")]
    latch = [Fet("XDA2", "VDD", "DECIDEA", "SET", 0.42, 0.5, space=0.0),
             gate("XLR3", "VDD", "CLKD", "LNODEA", 0.5),
             gate("XLR1", "VDD", "CLKD", "DECIDEA", 0.5),
             Fet("XLE", "VDD", "DECIDEB", "DECIDEA", 0.5, 1),
             gate("XLR5", "VDD", "CLKD", "LTAIL", 0.5, pad="both"),
             Fet("XLF", "DECIDEB", "DECIDEA", "VDD", 0.5, 1),
             gate("XLR2", "DECIDEB", "CLKD", "VDD", 0.5, pad="left"),
             gate("XLR4", "LNODEB", "CLKD", "VDD", 0.5, pad="left"),
             Fet("XDB2", "RESET", "DECIDEB", "VDD", 0.42, 0.5)]
    return Row("logic_p", "p", -1, "VDD", [(1.0, logic), (latch_x, latch)])


def axis(row, *names):
    """Middle of the named islands' gates."""
    xs = [x + SD + f.l / 2 for f, x in zip(row.fets, row.places) if f.name in names]
    return (min(xs) + max(xs)) / 2


def draw_comparator():
    b = Block("comparator")

    # place the rows, the latch on the second stage's axis
    rows = {"pairs": pair_row(), "loads": load_row(), "clock": clock_row(), "tails": tail_row()}
    centre_line = axis(rows["pairs"], "XNA", "XNB")
    rows["logic_n"] = logic_nrow(snap(centre_line - axis(logic_nrow(0.0), "XLT")))
    rows["logic_p"] = logic_prow(snap(centre_line - axis(logic_prow(0.0), "XLR5")))

    # feed the shields beside DECIDEA and DECIDEB from rail strips at the latch's ends
    for name, first, last in (("logic_n", "XDA1", "XDB1"), ("logic_p", "XDA2", "XDB2")):
        row = rows[name]
        names = [f.name for f in row.fets]
        i, j = names.index(first), names.index(last)
        rail = row.rail
        row.shields[i, [row.fets[i].left, row.fets[i].right].index(rail)] = rail + "_SHIELD1"
        row.shields[j, [row.fets[j].left, row.fets[j].right].index(rail)] = rail + "_SHIELD2"

    # join series strips that go nowhere else
    uses = {}
    for row in rows.values():
        for f in row.fets:
            for net in (f.left, f.gate, f.right):
                uses[net] = uses.get(net, 0) + 1
    for row in rows.values():
        row.plan_joins(uses)

    # collect the pins into channels
    channels = [Channel("A", rows["pairs"], rows["loads"], split=True),
                Channel("B", rows["clock"], rows["tails"]),
                Channel("C", rows["logic_n"], rows["logic_p"], split=True)]
    left = 0.0
    right = max(row.x1 for row in rows.values()) + 1.0
    edge = left - TAP

    # reserve the VDD trunks
    vdd_trunks = [left + 1.2, right - 1.2]
    trunk_x = {}
    taken = list(vdd_trunks)

    # Run the latch inputs on met3 from channel A straight up to XLA's and XLB's gates, a pair
    # mirrored about the latch's axis, and CLKD's trunk on the axis between them.  Routed
    # through channel C, AMPB ran beside CLKD, and the clock edge flipped 7 mV decisions.
    latch = rows["logic_n"]
    for f, x in zip(latch.fets, latch.places):
        if latch.pad_side(f) == "trunk":
            trunk_x[f.gate] = (latch.pad_xs(f, x)[0], [channels[0]])
            channels[0].stops.setdefault(f.gate, []).append(latch.pad_xs(f, x)[0])
            taken.append(trunk_x[f.gate][0])
    trunk_x["CLKD"] = (snap(centre_line), [c for c in channels if "CLKD" in c.nets()])
    for c in trunk_x["CLKD"][1]:
        c.stops.setdefault("CLKD", []).append(snap(centre_line))
    taken.append(snap(centre_line))

    # bring the inputs up from the bottom edge between the gates, each jogging up on its riser
    pairs = rows["pairs"]
    input_axis = (pairs.places[1] + 2 * SD + 0.4 + pairs.places[2]) / 2
    inputs = {"INA": snap(input_axis - TRUNK_SPACE / 2), "INB": snap(input_axis + TRUNK_SPACE / 2)}
    a = channels[0]
    for net, x in inputs.items():
        a.stops.setdefault(net, []).append(x)
        a.drops.append((net, x, edge))
        taken.append(x)

    # place the other trunks near their pins
    for net in sorted({n for c in channels for n in c.nets()}):
        found = [c for c in channels if net in c.nets()]
        if len(found) < 2 or net in trunk_x:
            continue
        spans = [(min(x for n, x, _ in c.pins if n == net), max(x for n, x, _ in c.pins if n == net))
                 for c in found]
        lo, hi = max(s[0] for s in spans), min(s[1] for s in spans)
        centre = (lo + hi) / 2 if lo <= hi else (min(s[1] for s in spans) + max(s[0] for s in spans)) / 2
        x = free_x(centre, taken)
        taken.append(x)
        trunk_x[net] = (x, found)
        for c in found:
            c.stops.setdefault(net, []).append(x)

    # Make the latch inputs' tracks in channel A mirror images, each running as far as the
    # other's mirror, and run CLKD's track in channel B under both inputs' trunks, so that
    # both inputs see the same load and the same clock.
    amplifier = channels[0]
    mirrored = {}
    for net in ("AMPA", "AMPB"):
        xs = [x for n, x, side in amplifier.pins if n == net and side < 0] + amplifier.stops[net]
        mirrored[net] = [snap(2 * centre_line - x) for x in xs]
    amplifier.stops["AMPA"] += mirrored["AMPB"]
    amplifier.stops["AMPB"] += mirrored["AMPA"]
    channels[1].stops["CLKD"].append(snap(trunk_x["AMPB"][0] + 0.6))

    # place the jogs, the latch's in mirrored pairs
    mirrors = [("AMPA", "AMPB"), ("LNODEA", "LNODEB"), ("DECIDEA", "DECIDEB")]
    for c in channels:
        crossing = [x for x, found in trunk_x.values() if c in found and len(found) > 1]
        c.place_jogs(vdd_trunks + crossing, mirrors, centre_line, ends=("RESET",), twins=("LTAIL",))

    # run the ports out to the left edge
    for name, nets in (("A", ["TRIMP", "TRIMN"]), ("B", ["BIAS", "CLK", "PD"]), ("C", ["SWAP", "SHORT", "OUT"])):
        c = next(c for c in channels if c.name == name)
        for net in nets:
            c.edge[net] = edge

    # drop the resistor's ends from channel B
    rx0 = right + TAP
    ry0 = 0.8
    bar_x = [snap(rx0 + 0.7 + i * BAR_PITCH) for i in range(BARS)]
    rb = channels[1]
    terminals = {"RB0": bar_x[0] + BAR_W / 2, "BIAS": bar_x[-1] + BAR_W / 2}
    for net, x in terminals.items():
        rb.stops.setdefault(net, []).append(snap(x))
        rb.drops.append((net, snap(x), ry0 + HEAD / 2))

    # Give the latch's nets the first tracks of channel C by hand, DECIDEA and DECIDEB between
    # two rail shields, so that A and B see the same neighbours.  Left to the left-edge rule,
    # DECIDEA ran beside LTAIL with 2 fF more than DECIDEB, and the latch decided 7 mV wrongly.
    latch_lines = ([["LNODEA", "LNODEB"], ["LTAIL"], ["CLKD"], ["VSS_SHIELD1"], ["DECIDEA"], ["DECIDEB"],
                    ["VSS_SHIELD2"], ["RESET"]],
                   [["RESET"], ["VDD_SHIELD1"], ["DECIDEA"], ["DECIDEB"], ["VDD_SHIELD2"], ["CLKD"],
                    ["LTAIL"], ["LNODEA", "LNODEB"]])
    amplifier_lines = ([["INA", "INB", "TAIL2"], ["TRIMP"], ["AMPA"], ["AMPB"], ["TRIMN"]], [["INA", "INB"]])
    shielded = channels[2]
    decisions = [x for n, x, _ in shielded.pins if n.startswith("DECIDE")]
    for net in ("VSS_SHIELD1", "VSS_SHIELD2", "VDD_SHIELD1", "VDD_SHIELD2"):
        shielded.stops.setdefault(net, []).extend((min(decisions) - 0.3, max(decisions) + 0.3))
    for c in channels:
        lines = {"A": amplifier_lines, "C": latch_lines}.get(c.name, ((), ()))
        c.plan(first=("INA", "INB"), lines=lines)
        print(f"channel {c.name}: {c.count} tracks, {len(c.nets())} nets")

    # draw rows and channels bottom up
    y = TAP_GAP + rows["pairs"].height
    pins = {"pairs": rows["pairs"].draw(b, y)}
    a.y0 = rows["pairs"].near()
    y = a.y0 + a.height() + BAND
    pins["loads"] = rows["loads"].draw(b, y)
    vdd_low = rows["loads"].tap_edge
    y = vdd_low + TAP + TAP_GAP + rows["clock"].height
    pins["clock"] = rows["clock"].draw(b, y)
    rb.y0 = rows["clock"].near()
    y = rb.y0 + rb.height() + BAND
    pins["tails"] = rows["tails"].draw(b, y)
    vss_mid = rows["tails"].tap_edge
    c = channels[2]
    y = vss_mid + TAP + TAP_GAP + rows["logic_n"].height
    pins["logic_n"] = rows["logic_n"].draw(b, y)
    c.y0 = rows["logic_n"].near()
    y = c.y0 + c.height() + BAND
    pins["logic_p"] = rows["logic_p"].draw(b, y)
    vdd_high = rows["logic_p"].tap_edge
    groups_top = vdd_high + TAP + 0.5
    for ch, lower, upper in ((a, "pairs", "loads"), (rb, "clock", "tails"), (c, "logic_n", "logic_p")):
        ch.draw(b, pins[lower], pins[upper])

    # draw the resistor beside the groups
    top = max(groups_top, ry0 + BAR_L + 2 * HEAD + 0.8)
    heads = resistor(b, bar_x, ry0)
    for net, x in terminals.items():
        hx = snap(x)
        hy = heads[0 if net == "RB0" else -1]
        b.rect("m2", hx - TRACK / 2, hy - 0.16, hx + TRACK / 2, rb.y_of(net))
        b.rect("via1", hx - 0.075, hy - 0.075, hx + 0.075, hy + 0.075)
        b.rect("m2", hx - 0.13, hy - 0.16, hx + 0.13, hy + 0.16)
    rx1 = bar_x[-1] + BAR_W + 0.7

    # draw the VDD taps and wells
    for y0 in (vdd_low, vdd_high):
        b.tap("n", left + 0.6, y0, right - 0.6, y0 + TAP)
    b.rect("nwell", left + 0.3, rows["loads"].edge - 0.3, right - 0.3, rows["clock"].edge + 0.3)
    b.rect("nwell", left + 0.3, rows["logic_p"].edge - 0.3, right - 0.3, vdd_high + TAP + 0.18)

    # draw the VSS guard rings
    ring(b, "p", left, 0.0, right, top, rows=[vss_mid])
    ring(b, "p", rx0, 0.0, rx1, top)

    # draw the trunks
    for net, (x, found) in trunk_x.items():
        ys = [ch.y_of(net) for ch in found]
        top = latch.risers[net][1] if net in latch.risers else max(ys)
        b.rect("m3", x - 0.2, min(ys) - 0.2, x + 0.2, top + 0.2)
        for y in ys:
            b.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for x in vdd_trunks:
        for y0 in (vdd_low, vdd_high):
            ym = y0 + TAP / 2
            b.via1(x - 0.16, ym - 0.16, x + 0.16, ym + 0.16)
            b.via2(x - 0.2, ym - 0.2, x + 0.2, ym + 0.2)
        b.rect("m3", x - 0.2, vdd_low + TAP / 2 - 0.2, x + 0.2, vdd_high + TAP / 2 + 0.2)

    # label the ports
    for ch in channels:
        for net in ch.edge:
            yt = ch.y_of(net)
            b.label("m2", net, edge + 0.3, yt, (edge, yt - TRACK / 2, edge + 0.6, yt + TRACK / 2))
    for net, x in inputs.items():
        b.label("m2", net, x, edge + 0.3, (x - TRACK / 2, edge, x + TRACK / 2, edge + 0.6))
    ym = vdd_low + TAP / 2
    b.rect("m2", edge, ym - 0.2, vdd_trunks[0] + 0.2, ym + 0.2)
    b.label("m2", "VDD", edge + 0.3, ym, (edge, ym - 0.2, edge + 0.6, ym + 0.2))
    b.label("m1", "VSS", edge + 0.25, -TAP / 2, (edge, -TAP + 0.04, edge + 0.5, -0.04))

    # label the nets that benches probe
    for net in ("AMPA", "AMPB", "GATEA", "GATEB", "DECIDEA", "DECIDEB", "HOLD", "HOLDB"):
        ch = next(ch for ch in channels if net in ch.nets())
        lo, hi = ch.spans[ch.key(net)]
        b.label("m2", net, lo + 0.1, ch.y_of(net))

    b.rows = rows
    b.channels = channels
    b.trunks = {net: x for net, (x, _) in trunk_x.items()}
    b.axes = {"latch": (axis(rows["logic_n"], "XLT"), axis(rows["logic_p"], "XLR5")),
              "inputs": input_axis}
    return b


def resistor(b, bar_x, y0):
    """Bars of res_high_po 0.35 in series, joined on li at alternate ends; the chain's two ends
    are both at the bottom.  Layers as the kit's generator draws them.  Returns the heights of
    the first and last bar's lower contact."""
    y1 = y0 + BAR_L + 2 * HEAD
    for x in bar_x:
        b.rect("poly", x, y0, x + BAR_W, y1)
        b.rect("poly_rs", x, y0 + HEAD, x + BAR_W, y1 - HEAD)
        for lo, hi in ((y0 + 0.08, y0 + HEAD), (y1 - HEAD, y1 - 0.08)):
            b.rect("licon", x + 0.08, lo, x + BAR_W - 0.08, hi)
        b.rect("li", x, y0, x + BAR_W, y0 + HEAD + 0.08)
        b.rect("li", x, y1 - HEAD - 0.08, x + BAR_W, y1)
    for i, (xa, xb) in enumerate(zip(bar_x, bar_x[1:])):
        lo, hi = (y1 - HEAD - 0.08, y1) if i % 2 == 0 else (y0, y0 + HEAD + 0.08)
        b.rect("li", xa, lo, xb + BAR_W, hi)
    x0, x1 = bar_x[0], bar_x[-1] + BAR_W
    b.rect("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    b.rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    b.rect("rpm", x0 - 0.3, y0 - 0.2, x1 + 0.3, y1 + 0.2)

    # bring the chain's ends up to met1
    ends = []
    for x in (bar_x[0], bar_x[-1]):
        cx = x + BAR_W / 2
        b.rect("m1", cx - 0.13, y0 + 0.1, cx + 0.13, y0 + HEAD)
        b.cuts("mcon", 0.17, 0.19, cx - 0.085, y0 + 0.15, cx + 0.085, y0 + HEAD - 0.05)
        ends.append(snap(y0 + HEAD / 2))
    return ends


def report(b):
    rows = b.rows
    print("first stage pair:")
    found = {}
    for d in rows["pairs"].devices:
        found.setdefault(d["name"], []).append(d)
    core_array.centroids(found, ["XPA", "XPB"])
    print("second stage pair:")
    core_array.centroids(found, ["XNA", "XNB"])
    found = {}
    for d in rows["loads"].devices:
        found.setdefault(d["name"], []).append(d)
    print("first stage loads:")
    core_array.centroids(found, ["XLDA", "XLDB", "XLCA", "XLCB"])
    print("second stage loads:")
    core_array.centroids(found, ["XMDA", "XMDB", "XMCA", "XMCB"])
    n_axis, p_axis = b.axes["latch"]
    print(f"latch axis: nfets {n_axis:.3f}, pfets {p_axis:.3f} um; inputs at {b.axes['inputs']:.3f} um")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/comparator.py OUTDIR")
    print("drawing the comparator")
    block = draw_comparator()
    report(block)
    write(block, sys.argv[1])
