"""Implant enclosure of the drawn blocks' diffusion and tap (SKY130 psd.5a and nsd.5a).

Usage: python3 layout/implant_check.py GDS_DIR CELL [CELL ...]

Runs layout/implant.drc in KLayout on GDS_DIR/CELL.gds for each cell and prints every violation
with the centre of its edge pair, as KLayout's marker browser places it. The sign-off's KLayout
DRC does not report these two rules. Exits 1 on any violation, and on a missing GDS or cell, a
failed KLayout run, or a report or log line that it cannot read.
"""

import os
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ET

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "implant.drc")
RULES = ("psd.5a", "nsd.5a")
NUMBER = r"-?\d+(?:\.\d+)?(?:e-?\d+)?"
EDGE = rf"\(({NUMBER}),({NUMBER});({NUMBER}),({NUMBER})\)"
EDGE_PAIR = re.compile(rf"^edge-pair: {EDGE}[/|]{EDGE}$")
COUNT = re.compile(r"^implant: difftap (\d+)$", re.M)


class CheckError(Exception):
    """The check could not run or could not read its result."""


def edge_pair_centre(text):
    """Centre of the bounding box of an edge pair as the report writes it."""
    m = EDGE_PAIR.match(text.strip())
    if not m:
        raise CheckError(f"unreadable marker {text!r}")
    v = [float(g) for g in m.groups()]
    xs, ys = v[0::2], v[1::2]
    return round((min(xs) + max(xs)) / 2, 4), round((min(ys) + max(ys)) / 2, 4)


def read_report(path, cell):
    """{rule: [(x, y), ...]} from a KLayout report, which must hold both rules for the cell."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as err:
        raise CheckError(f"no readable report {path}: {err}") from err
    if (root.findtext("top-cell") or "").strip() != cell:
        raise CheckError(f"report {path} is not of cell {cell}")
    names = [c.findtext("name") for c in root.findall("./categories/category")]
    missing = [rule for rule in RULES if rule not in names]
    if missing:
        raise CheckError(f"report {path} lacks {', '.join(missing)}")
    found = {rule: [] for rule in RULES}
    for item in root.findall("./items/item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in found:
            raise CheckError(f"report {path} has an item of unknown category {rule!r}")
        values = item.findall("./values/value")
        if len(values) != 1:
            raise CheckError(f"report {path} has an item with {len(values)} values")
        found[rule].append(edge_pair_centre(values[0].text or ""))
    return found


def check(gds, cell):
    """{rule: [(x, y), ...]} of one cell's violations; raises CheckError if it cannot tell."""
    if not os.path.isfile(gds):
        raise CheckError(f"no layout {gds}")
    with tempfile.TemporaryDirectory() as tmp:
        report = os.path.join(tmp, f"{cell}.lyrdb")
        cmd = ["klayout", "-b", "-r", DECK, "-rd", f"input={os.path.abspath(gds)}",
               "-rd", f"top_cell={cell}", "-rd", f"report={report}"]
        try:
            run = subprocess.run(cmd, capture_output=True, text=True)
        except OSError as err:
            raise CheckError(f"KLayout did not run on {gds}: {err}") from err
        if run.returncode != 0:
            raise CheckError(f"KLayout failed on {gds} {cell}: {run.stderr.strip() or run.stdout.strip()}")
        count = COUNT.findall(run.stdout)
        if len(count) != 1:
            raise CheckError(f"KLayout printed no shape count for {cell}")
        if int(count[0]) == 0:
            raise CheckError(f"{cell} in {gds} has no diffusion or tap")
        return read_report(report, cell)


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    gds_dir, cells = argv[1], argv[2:]
    failed = False
    for cell in cells:
        try:
            found = check(os.path.join(gds_dir, f"{cell}.gds"), cell)
        except CheckError as err:
            print(f"implant: {cell}: cannot check: {err}")
            failed = True
            continue
        for rule in RULES:
            spots = found[rule]
            where = ", ".join(f"({x}, {y})" for x, y in spots)
            print(f"implant: {cell} {rule}: {len(spots)}" + (f" at {where}" if spots else ""))
            failed = failed or bool(spots)
    print("implant: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
