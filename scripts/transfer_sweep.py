#!/usr/bin/env python3
"""Transfer sweep of the temperature core and mirror array"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.rawfile import read_raw  # noqa: E402
from scripts.kit import SPICEINIT, model_header  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = (-20, 100, 10)
LSB_C = 0.9375
BLOCKS = ["core", "mirror_array", "startup"]


def deck(corner, codes, vdd, temps=TEMPS):
    lines = [f"* transfer sweep at {corner}, {vdd} V"]
    lines += model_header(corner)
    lines += [f".include {ROOT / 'spice' / (name + '.sp')}" for name in BLOCKS]
    lines += [
        f"VDD vdd 0 {vdd}",
        "XCORE vdd 0 va vb pg stack core",
        "XARR vdd 0 pg stack " + " ".join(f"a{k}" for k in range(8)) + " "
        + " ".join(f"a{k}b" for k in range(8)) + " mirror_array",
        "XSTART vdd 0 va stack pg startup",
    ]
    for k in range(8):
        lines.append(f"VA{k} a{k} 0 0")
        lines.append(f"VA{k}B a{k}b 0 {vdd}")
    lines.append(".save v(va) v(vb) v(stack) v(pg)")
    lines.append(".control")
    for index, code in enumerate(codes):
        for k in range(8):
            bit = (code >> k) & 1
            lines.append(f"alter VA{k} dc={vdd * bit}")
            lines.append(f"alter VA{k}B dc={vdd * (1 - bit)}")
        lines.append(f"dc temp {temps[0]} {temps[1]} {temps[2]}")
        lines.append(f"write sweep_{index}.raw")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, codes, vdd, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "sweep.sp").write_text(deck(corner, codes, vdd))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner}, see {folder / 'sweep.log'}")
    plots = [read_raw(folder / f"sweep_{index}.raw")[0] for index in range(len(codes))]
    temps = np.real(plots[0].scale)
    diff = np.array([np.real(p["v(va)"] - p["v(vb)"]) for p in plots])
    stack = np.array([np.real(p["v(stack)"]) for p in plots])
    return temps, diff, stack


def crossings(codes, diff):
    """Fractional array code of the VA - VB crossing at each temperature, nan where none."""
    codes = np.asarray(codes, float)
    result = []
    for column in diff.T:
        sign = np.sign(column)
        index = np.where(sign[:-1] != sign[1:])[0]
        if len(index) != 1:
            result.append(np.nan)
            continue
        i = index[0]
        result.append(codes[i] + (codes[i + 1] - codes[i]) * column[i] / (column[i] - column[i + 1]))
    return np.array(result)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "transfer"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()
    out = Path(args.out)
    corners = args.corners.split(",")
    codes = list(range(256))

    # sweep every corner
    print(f"transfer: sweeping codes 0 to 255 at {', '.join(corners)}", flush=True)
    with ThreadPoolExecutor(4) as pool:
        results = dict(zip(corners, pool.map(lambda c: simulate(c, codes, 1.8, out / c), corners)))

    # crossing, slope and curvature
    slopes = {}
    failed = False
    for corner in corners:
        temps, diff, stack = results[corner]
        cross = crossings(codes, diff)
        volts_lsb = [abs(np.interp(c, codes, np.gradient(diff[:, j]))) * 1e3
                     for j, c in enumerate(cross) if np.isfinite(c)]
        print(f"{corner}: crossing codes {np.round(cross[::2], 1).tolist()} at {temps[::2].tolist()} C")
        if np.isnan(cross).any():
            print(f"{corner}: no single crossing at {temps[np.isnan(cross)].tolist()} C")
            failed = True
            continue
        fit = np.polyfit(temps, cross, 1)
        slopes[corner] = fit[0]
        curvature = np.abs(cross - np.polyval(fit, temps)).max() / abs(fit[0])
        rising = bool(np.all(np.diff(cross) > 0))
        print(f"{corner}: slope {fit[0]:.3f} code/C ({1 / fit[0]:.3f} C per LSB), curvature {curvature:.2f} C,"
              f" rising {rising}, {min(volts_lsb):.3f} to {max(volts_lsb):.3f} mV per LSB,"
              f" stack up to {stack.max():.3f} V")
    for corner in corners:
        if corner != "tt" and corner in slopes and "tt" in slopes:
            print(f"{corner}/tt slope ratio {slopes[corner] / slopes['tt']:.4f}")

    # supply change at codes 0, 128 and 255
    print("transfer: supply sweep 1.595 to 2.005 V at codes 0, 128, 255", flush=True)
    for corner in corners:
        low = simulate(corner, [0, 128, 255], 1.595, out / f"{corner}_low")[1]
        high = simulate(corner, [0, 128, 255], 2.005, out / f"{corner}_high")[1]
        change = np.abs(high - low)[:, [0, -1]] * 1e3
        print(f"{corner}: VA - VB change {np.round(change.max(axis=1), 3).tolist()} mV at codes 0, 128, 255"
              " (worst of -20 and 100 C)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
