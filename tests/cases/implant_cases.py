"""Write the implant check's cases: one GDS, cell "cases", with a known answer each.

Usage: python3 tests/cases/implant_cases.py OUT.gds

Every case is a 1 x 1 um diffusion or tap at its own x, um; the implant encloses it by 0.125 um
but where a case says otherwise. EXPECTED gives the violations that layout/implant.drc must find,
as the centre of each edge pair.
"""

import sys

import gdstk

DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
E = 0.125

# (x, shapes): each shape is (layer, x0, y0, x1, y1) relative to (x, 0)
CASES = {
    # p diffusion, 0.125 all round: no violation
    "p_exact": (0, [(DIFF, 0, 0, 1, 1), (PSDM, -E, -E, 1 + E, 1 + E)]),
    # p diffusion, 0.12 at the top: psd.5a on the top edge
    "p_top_short": (5, [(DIFF, 0, 0, 1, 1), (PSDM, -E, -E, 1 + E, 1.12)]),
    # n tap, flush on the right: nsd.5a on the right edge
    "n_right_flush": (10, [(TAP, 0, 0, 1, 1), (NSDM, -E, -E, 1, 1 + E)]),
    # p diffusion butting an n tap: the butting edge needs no enclosure
    "butting": (15, [(DIFF, 0, 0, 1, 1), (TAP, 1, 0, 2, 1), (PSDM, -E, -E, 1, 1 + E),
                     (NSDM, 1, -E, 2 + E, 1 + E)]),
    # n diffusion, 0.06 on the left, about half the rule: nsd.5a on the left edge
    "n_left_half": (20, [(DIFF, 0, 0, 1, 1), (NSDM, -0.06, -E, 1 + E, 1 + E)]),
    # p tap, 0.25 all round: no violation
    "p_tap_wide": (25, [(TAP, 0, 0, 1, 1), (PSDM, -0.25, -0.25, 1.25, 1.25)]),
}

EXPECTED = {
    "psd.5a": [(5.5, 1.06)],
    "nsd.5a": [(11.0, 0.5), (19.97, 0.5)],
}


def write(path):
    lib = gdstk.Library()
    cell = lib.new_cell("cases")
    for x, shapes in CASES.values():
        for (layer, datatype), x0, y0, x1, y1 in shapes:
            cell.add(gdstk.rectangle((x + x0, y0), (x + x1, y1), layer=layer, datatype=datatype))
    lib.write_gds(path)


if __name__ == "__main__":
    write(sys.argv[1])
