#!/usr/bin/env python3
"""Transfer sweep of the core, mirror array and start-up on transistors"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.rawfile import read_raw  # noqa: E402
from measure.transfer import correction_fit, slope, trimmed_error  # noqa: E402
from measure.temperature import RAW_BITS, RAW_MAX  # noqa: E402
from scripts.kit import SPICEINIT, block_instances, block_netlist, model_header  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
CODES = list(range(0, RAW_MAX + 1, 16)) + [RAW_MAX]
TEMPS = [-20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 90, 100]
SUPPLIES = (1.595, 2.005)
BLOCKS = ["core", "mirror_array", "startup"]
JOBS = 5


def deck(corner, vdd, codes, schematic=False):
    lines = [f"* transfer sweep at {corner}, {vdd} V"] + model_header(corner)
    lines += [f".include {block_netlist(name, schematic)}" for name in BLOCKS]
    lines += [
        f"VDD vdd 0 {vdd}",
    ] + block_instances()
    for k in range(RAW_BITS):
        lines += [f"VA{k} a{k} 0 0", f"VA{k}B a{k}b 0 {vdd}"]
    lines += [".nodeset v(stack)=1.1 v(va)=0.9 v(xcore.s1)=0.5", ".save v(va) v(vb) v(stack)", ".control"]
    points = " ".join(str(t) for t in TEMPS)
    for index, code in enumerate(codes):
        for k in range(RAW_BITS):
            bit = (code >> k) & 1
            lines += [f"alter VA{k} dc={vdd * bit}", f"alter VA{k}B dc={vdd * (1 - bit)}"]
        lines += [f"foreach point {points}", "option temp=$point", "op",
                  f'echo "point {code} $point $&v(va) $&v(vb) $&v(stack)"', "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, vdd, codes, folder, schematic=False):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "sweep.sp").write_text(deck(corner, vdd, codes, schematic))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("point ")]
    if result.returncode != 0 or len(rows) != len(codes) * len(TEMPS):
        raise RuntimeError(f"ngspice failed at {corner}, {vdd} V, see {folder / 'sweep.log'}")
    values = np.array(rows, dtype=float).reshape(len(codes), len(TEMPS), 5)
    return values[:, :, 2] - values[:, :, 3], values[:, :, 4]


def crossings(codes, difference):
    """Fractional code of the VA - VB crossing at each temperature, nan where there is none."""
    result = []
    for column in difference.T:
        sign = np.sign(column)
        change = np.flatnonzero(sign[:-1] != sign[1:])
        if len(change) != 1:
            result.append(np.nan)
            continue
        i = change[0]
        result.append(codes[i] + (codes[i + 1] - codes[i]) * column[i] / (column[i] - column[i + 1]))
    return np.array(result)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "transfer" / "sweep"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--schematic", action="store_true", help="the schematic core and array, not the extraction")
    args = parser.parse_args()
    out = Path(args.out)
    corners = args.corners.split(",")
    codes = np.array(CODES, dtype=float)
    temps = np.array(TEMPS, dtype=float)

    # crossings at 1.8 V and at both supply ends
    try:
        netlists = [block_netlist(name, args.schematic) for name in BLOCKS]
    except FileNotFoundError as error:
        print(f"transfer: {error}")
        return 1
    print(f"transfer: {len(CODES)} codes, {len(TEMPS)} temperatures at {', '.join(corners)}, "
          f"{', '.join(str(path.relative_to(ROOT)) for path in netlists)}", flush=True)
    runs = [(c, v) for c in corners for v in (1.8,) + SUPPLIES]
    with ThreadPoolExecutor(JOBS) as pool:
        results = dict(zip(runs, pool.map(lambda r: simulate(r[0], r[1], CODES, out / f"{r[0]}_{r[1]}", args.schematic), runs)))

    # typical fit and correction
    failed = False
    typical = crossings(codes, results[("tt", 1.8)][0]) if "tt" in corners else None
    if typical is None or np.isnan(typical).any():
        print("transfer: no single crossing at every temperature at tt")
        return 1
    print("tt: crossings " + ", ".join(f"({t:g}, {c:.2f})" for t, c in zip(TEMPS, typical)))
    fit = correction_fit(temps, typical)
    anchor = float(np.interp(27, temps, typical))
    typical_slope = slope(temps, typical)

    for corner in corners:
        difference, stack = results[(corner, 1.8)]
        cross = crossings(codes, difference)
        if np.isnan(cross).any():
            print(f"{corner}: no single crossing at {temps[np.isnan(cross)].tolist()} C")
            failed = True
            continue
        volts = [abs(np.interp(c, codes, np.gradient(difference[:, j], codes))) * 1e3 for j, c in enumerate(cross)]
        error = trimmed_error(temps, cross, fit, anchor)
        at = {t: float(cross[TEMPS.index(t)]) for t in (-20, 27, 100)}
        print(f"{corner}: raw {at[-20]:.1f}, {at[27]:.1f}, {at[100]:.1f} at -20, 27, 100 C;"
              f" {min(volts):.3f} to {max(volts):.3f} mV per LSB;"
              f" slope {100 * (slope(temps, cross) / typical_slope - 1):+.2f} % against tt;"
              f" monotonic {bool(np.all(np.diff(cross) < 0) or np.all(np.diff(cross) > 0))}")
        print(f"{corner}: raw margin {cross.min():.1f} codes from 0 and {RAW_MAX - cross.max():.1f} from {RAW_MAX}")
        print(f"{corner}: error after trim and correction {np.abs(error).max():.2f} C;"
              f" stack {stack[:, 0].max():.3f} V at -20 C")

        # supply ends at -20 and 100 C
        low, high = (crossings(codes, results[(corner, v)][0]) for v in SUPPLIES)
        change = np.abs(high - low)[[0, -1]]
        print(f"{corner}: crossing moves {change[0]:.2f} and {change[1]:.2f} codes at -20 and 100 C"
              f" for {SUPPLIES[0]} to {SUPPLIES[1]} V")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
