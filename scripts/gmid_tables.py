#!/usr/bin/env python3
"""gm/ID tables for the SKY130 1.8 V devices"""

import argparse
import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.crossing import CrossingError, crossing  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402

DEVICES = {
    "nfet_01v8": 1,
    "nfet_01v8_lvt": 1,
    "pfet_01v8": -1,
    "pfet_01v8_lvt": -1,
}
CORNERS = ["tt", "ss", "ff"]
TEMPS = [-20, 27, 100]
LENGTHS = [0.5, 1, 2, 4]
WIDTH = 4.0
VDS = 0.9
VGS_STEP = 0.01
VGS_MAX = 1.8
TARGETS = [5, 10, 15, 20]
VT_AT_VGS = 0.9
MAX_JOBS = 4

MODEL_FILES = [
    "continuous/parameters_fet_{corner}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{corner}.spice",
    "corners/{corner}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


class SweepError(Exception):
    pass


def deck(device, corner, temp):
    sign = DEVICES[device]
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    lines = [f"* gm/ID sweep of {device} at {corner}, {temp} C"]
    for name in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        lines.append(f".param {name}=0")
    for name in ("corner_factor", "process_mc_factor", "mismatch_factor"):
        lines.append(f".param {name}=1")
    lines += [f".include {kit / item.format(corner=corner)}" for item in MODEL_FILES]
    lines.append(f".temp {temp}")

    # PMOS runs with source and body at ground and negative gate and drain
    lines.append(f"vd d 0 {sign * VDS}")
    lines.append("vg g 0 0")
    diffusion = 0.29
    saves = []
    for index, length in enumerate(LENGTHS):
        lines.append(
            f"xm{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1"
            f" ad={WIDTH * diffusion:.4g} as={WIDTH * diffusion:.4g}"
            f" pd={2 * (WIDTH + diffusion):.4g} ps={2 * (WIDTH + diffusion):.4g}")
        for quantity in ("id", "gm", "gds", "vth"):
            saves.append(f"@m.xm{index}.msky130_fd_pr__{device}[{quantity}]")
    lines.append(".save " + " ".join(saves))
    lines += [
        ".control",
        "set num_threads=1",
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        "write sweep.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(device, corner, temp, runs):
    folder = runs / f"{device}_{corner}_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.raw").unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck(device, corner, temp))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SweepError(f"{folder}: ngspice exit {result.returncode}")
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise SweepError(f"{folder}: {errors[0].strip()}")

    # Collect every length from the one plot
    plot = read_raw(folder / "sweep.raw")[-1]
    points = round(VGS_MAX / VGS_STEP) + 1
    vgs = np.abs(plot.scale)
    if len(vgs) != points:
        raise SweepError(f"{folder}: {len(vgs)} points, expected {points}")
    rows = []
    for index, length in enumerate(LENGTHS):
        prefix = f"@m.xm{index}.msky130_fd_pr__{device}"
        current = np.abs(plot[f"i({prefix}[id])"])
        gm = np.abs(plot[f"{prefix}[gm]"])
        gds = np.abs(plot[f"{prefix}[gds]"])
        vt = np.abs(plot[f"v({prefix}[vth])"])
        for column in (current, gm, gds, vt):
            if not np.all(np.isfinite(column)):
                raise SweepError(f"{folder}: NaN in the results for L = {length}")
        if current[-1] <= 0:
            raise SweepError(f"{folder}: no current at full gate drive for L = {length}")
        rows.append((length, vgs, current, gm, gds, vt))
    print(f"  {device} {corner} {temp:>4} C done", flush=True)
    return device, corner, temp, rows


def at_gmid(vgs, current, gm, target):
    ratio = gm / current

    # Use the strong-inversion side only, because leakage bends gm/ID down near VGS = 0
    peak = int(np.argmax(ratio))
    if ratio[peak] < target:
        return None
    point = crossing(vgs[peak:], ratio[peak:] - target, -1)
    density = np.exp(np.interp(point, vgs, np.log(current))) / WIDTH
    return point, density


def summary(results):
    print()
    print(f"Summary at tt, 27 C, W = {WIDTH:g} um, |VDS| = {VDS} V (VGS in V, ID/W in uA/um)")
    header = "".join(f"  gm/ID={target:<2} VGS  ID/W " for target in TARGETS)
    for device in DEVICES:
        print(f"\n{device}")
        print(f"  L(um){header}")
        for length, vgs, current, gm, _, _ in results[device, "tt", 27]:
            cells = []
            for target in TARGETS:
                found = at_gmid(vgs, current, gm, target)
                cells.append("       -      -     " if found is None else
                             f"       {found[0]:.3f}  {found[1] * 1e6:7.4f}")
            print(f"  {length:<5g}" + "".join(cells))

        print(f"  VT at |VGS| = {VT_AT_VGS} V: L(um)  " + "  ".join(f"{t:>5} C" for t in TEMPS) + "   slope mV/K")
        index = round(VT_AT_VGS / VGS_STEP)
        for position, length in enumerate(LENGTHS):
            values = [results[device, "tt", temp][position][5][index] for temp in TEMPS]
            slope = np.polyfit(TEMPS, values, 1)[0] * 1e3
            print(f"                       {length:<5g}" + "  ".join(f"{v:7.4f}" for v in values) + f"   {slope:+.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help="ngspice runs at once, at most 4")
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    arguments = parser.parse_args()
    jobs = max(1, min(arguments.jobs, MAX_JOBS))
    if "PDK_ROOT" not in os.environ:
        sys.exit("gmid_tables: PDK_ROOT is not set")
    out = Path(arguments.out)
    runs = out / "runs"
    runs.mkdir(parents=True, exist_ok=True)

    # Run every sweep
    cases = [(device, corner, temp) for device in DEVICES for corner in CORNERS for temp in TEMPS]
    print(f"Running {len(cases)} sweeps, {jobs} at a time", flush=True)
    start = time.monotonic()
    results = {}
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run, *case, runs) for case in cases]
        for future in futures:
            try:
                device, corner, temp, rows = future.result()
                results[device, corner, temp] = rows
            except Exception as error:
                failures.append(str(error))
    if failures:
        for failure in failures:
            print(f"FAILED {failure}", file=sys.stderr)
        sys.exit(1)

    # Write one table per device
    for device in DEVICES:
        path = out / f"{device}.csv"
        with open(path, "w", newline="") as file:
            writer = csv.writer(file)
            writer.writerow(["device", "corner", "temp", "L", "VGS", "ID", "gm", "gds", "gm/ID", "ID/W", "VT"])
            for corner in CORNERS:
                for temp in TEMPS:
                    for length, vgs, current, gm, gds, vt in results[device, corner, temp]:
                        for row in zip(vgs, current, gm, gds, gm / current, current / WIDTH, vt):
                            writer.writerow([device, corner, temp, length] + [f"{value:.6g}" for value in row])
        print(f"Wrote {path}")

    try:
        summary(results)
    except CrossingError as error:
        sys.exit(f"gmid_tables: {error}")
    print(f"\n{len(cases)} sweeps in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
