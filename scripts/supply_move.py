#!/usr/bin/env python3
"""Crossing move over the supply range at both temperature ends"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.transfer import TransferError, output_lsb  # noqa: E402
from scripts.correction import Fit, TRANSFER  # noqa: E402
from scripts.kit import block_netlist, model_header  # noqa: E402
from scripts.mismatch import SearchError, Spice, crossing, op_deck  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
SUPPLIES = (1.62, 1.98)
TEMPS = (27, -20, 100)
ENDS = (-20, 100)


def report(message):
    print(message, flush=True)


def netlists(schematic, core=None, array=None):
    """Core, array and start-up netlists: the merged extraction of the drawn blocks unless asked otherwise."""
    found = {name: block_netlist(name, schematic) for name in ("core", "mirror_array", "startup")}
    for name, path in (("core", core), ("mirror_array", array)):
        if path is not None:
            found[name] = Path(path).resolve()
            if not found[name].is_file():
                raise FileNotFoundError(f"no netlist at {found[name]}")
    return found


def deck(corner, files):
    return op_deck(f"* supply move at {corner}", model_header(corner), files.values(), vdd=1.8)


def crossings_at(spice, points):
    """Fractional crossing code at each (temperature, supply) point, on one ngspice, which it closes."""
    found = {}
    try:
        for temp, vdd in points:
            spice.vdd = vdd
            spice.command([f"alter VDD dc={vdd}"])
            found[(temp, vdd)] = crossing(spice, temp)[1]
    finally:
        spice.close()
    return found


def crossings(corner, files, folder):
    """Fractional crossing code at every temperature and supply of the run."""
    spice = Spice(folder, deck(corner, files), seed=1)
    return crossings_at(spice, [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "supply_move"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--schematic", action="store_true", help="the schematic core and array, not the extraction")
    parser.add_argument("--core", help="another core netlist, for a trial")
    parser.add_argument("--array", help="another array netlist, for a trial")
    args = parser.parse_args()
    corners = args.corners.split(",")
    try:
        files = netlists(args.schematic, args.core, args.array)
    except FileNotFoundError as error:
        report(f"supply: {error}")
        return 1
    fit = Fit(TRANSFER)
    source = "schematic" if args.schematic else "extracted"
    if args.core or args.array:
        source = "trial"
    report(f"supply: core {files['core']}, array {files['mirror_array']}, schematic start-up, "
           f"{SUPPLIES[0]} to {SUPPLIES[1]} V at {', '.join(corners)}")

    # One ngspice a corner
    with ThreadPoolExecutor(len(corners)) as pool:
        jobs = {corner: pool.submit(crossings, corner, files, Path(args.out) / corner) for corner in corners}
    results = {}
    for corner, job in jobs.items():
        try:
            results[corner] = job.result()
        except (RuntimeError, SearchError, TransferError) as error:
            report(f"supply: {corner}: {error}")
            return 1

    # Move at each end, read through the correction's local slope where the part reads
    worst = {temp: 0.0 for temp in ENDS}
    for corner in corners:
        found = results[corner]
        trim = sum(found[(27, vdd)] for vdd in SUPPLIES) / len(SUPPLIES)
        for temp in ENDS:
            low, high = (found[(temp, vdd)] for vdd in SUPPLIES)
            move = high - low
            position = fit.raw_anchor + (low + high) / 2 - trim
            local = abs(float(fit.slope(min(max(position, fit.low), fit.high))))
            lsb = output_lsb(move, local)
            worst[temp] = max(worst[temp], lsb)
            report(f"supply: {corner}, {temp} C: raw {low:.2f} at {SUPPLIES[0]} V and {high:.2f} at "
                   f"{SUPPLIES[1]} V, a move of {move:+.3f} raw code; {local:.3f} C a raw code there, "
                   f"so {lsb:.3f} output LSB ({lsb * 0.9375:.3f} C)")
        report(f"supply: {corner}, 27 C: raw {found[(27, SUPPLIES[0])]:.2f} and {found[(27, SUPPLIES[1])]:.2f}")
    for temp in ENDS:
        report(f"supply: largest move at {temp} C {worst[temp]:.3f} output LSB over {', '.join(corners)} ({source})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
