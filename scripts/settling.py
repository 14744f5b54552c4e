#!/usr/bin/env python3
"""Settling of VA - VB after one array step"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.checks import CheckError, NotSettled, half_lsb, peak_deviation, settling_time, worst  # noqa: E402
from measure.rawfile import RawFileError, read_raw  # noqa: E402
from scripts.kit import SPICEINIT, block_instances, model_header, standard_cells  # noqa: E402

CORNER = "ss"
TEMP = -20
VDD = 1.62
STEPS = [(255, 256), (256, 255), (0, 1), (1, 0), (510, 511), (511, 510), (128, 384), (384, 128)]
EDGE = 0.2e-6
RAMP = 5e-9
AFTER = 2e-6
HALF_CLOCK = 495e-9
LOAD = "200f"
JOBS = 4
BLOCKS = ["core", "mirror_array", "startup"]
RELTOL = 1e-4


def report(message):
    print(message, flush=True)


def circuit(title, drivers):
    """Core, array and start-up behind the supply's source impedance, bits through kit inverters."""
    lines = [title] + model_header(CORNER)
    lines.append(f".include {standard_cells()}")
    lines += [f".include {ROOT / 'spice' / (name + '.sp')}" for name in BLOCKS]
    lines += [
        f"VSUPPLY supply 0 {VDD}",
        "RSUPPLY supply feed 10",
        "LSUPPLY feed vdd 1n",
    ] + block_instances() + [
        f"CLVA va 0 {LOAD}",
        f"CLVB vb 0 {LOAD}",
    ]

    # A_k from its inverted level, A_kB from its own level
    for k in range(9):
        lines += [f"VN{k} a{k}_n 0 {drivers[k][0]}", f"XN{k} a{k}_n 0 0 vdd vdd a{k} sky130_fd_sc_hd__inv_1",
                  f"VL{k} a{k}_l 0 {drivers[k][1]}", f"XL{k} a{k}_l 0 0 vdd vdd a{k}b sky130_fd_sc_hd__inv_1"]
    lines += [".nodeset v(stack)=1.1 v(va)=0.9 v(xcore.s1)=0.5", f".option temp={TEMP} reltol={RELTOL}"]
    return lines


def levels(code, k):
    bit = (code >> k) & 1
    return VDD * (1 - bit), VDD * bit


def run(folder, name, text):
    # Give every run its own folder, because a .spiceinit rewritten under a starting run drops its options
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(
            r"(?mi)^\s*error|simulation\(s\) aborted|timestep too small|no convergence", result.stdout + result.stderr):
        raise RuntimeError(f"{name}: ngspice failed, see {log}")
    return result.stdout


def operating_points(codes, folder):
    """VA and VB at each code, on the same circuit as the transients."""
    lines = circuit("* settling operating points", [(f"dc {VDD}", "dc 0")] * 9)
    lines.append(".control")
    for code in codes:
        for k in range(9):
            inverted, level = levels(code, k)
            lines += [f"alter VN{k} dc={inverted}", f"alter VL{k} dc={level}"]
        lines += ["op", f'echo "point {code} $&v(va) $&v(vb)"']
    lines += [".endc", ".end"]
    output = run(folder, "points", "\n".join(lines) + "\n")
    points = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["point"] and len(fields) == 4:
            try:
                points[int(fields[1])] = (float(fields[2]), float(fields[3]))
            except ValueError:
                raise RuntimeError(f"points: garbled line '{line}'") from None
    if sorted(points) != sorted(codes):
        raise RuntimeError(f"points: read codes {sorted(points)}, expected {sorted(codes)}")
    return points


def transient(start, end, folder):
    """VA and VB over one step from start to end, read from the raw file."""
    drivers = []
    for k in range(9):
        before, after = levels(start, k), levels(end, k)
        pair = []
        for old, new in zip(before, after):
            if old == new:
                pair.append(f"dc {old}")
            else:
                pair.append(f"pwl(0 {old} {EDGE:g} {old} {EDGE + RAMP:g} {new})")
        drivers.append(pair)
    name = f"step_{start}_{end}"
    lines = circuit(f"* settling step {start} to {end}", drivers)
    lines += [".control", "set filetype=binary", "save v(va) v(vb)",
              f"tran 0.5n {EDGE + AFTER:g} 0 2n", f"write {name}.raw v(va) v(vb)", ".endc", ".end"]
    run(folder, name, "\n".join(lines) + "\n")
    plot = read_raw(folder / name / f"{name}.raw")[0]
    if plot.name.lower().find("transient") < 0:
        raise RuntimeError(f"{name}: the raw file holds '{plot.name}', not a transient")
    return plot.scale, plot["v(va)"], plot["v(vb)"]


def neighbour(code):
    return code - 1 if code > 0 else code + 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "settling"))
    args = parser.parse_args()
    out = Path(args.out)

    codes = sorted({code for step in STEPS for code in step} | {neighbour(end) for _, end in STEPS})
    report(f"settling: {CORNER}, {TEMP} C, {VDD} V through 10 ohm and 1 nH, {LOAD} on VA and VB")
    report(f"settling: operating points at {len(codes)} codes and {len(STEPS)} transients, {JOBS} at a time")
    try:
        with ThreadPoolExecutor(JOBS) as pool:
            points = pool.submit(operating_points, codes, out)
            waves = {step: pool.submit(transient, *step, out) for step in STEPS}
            points = points.result()
            waves = {step: job.result() for step, job in waves.items()}
    except (RuntimeError, RawFileError) as error:
        report(f"settling: {error}")
        return 1

    # Settling and disturbance of every step
    report(f"  {'step':<12} {'half LSB (mV)':>13} {'VA - VB (mV)':>13} {'settling (ns)':>14}"
           f" {'late error (mV)':>16} {'VA peak (mV)':>13}")
    settled, unsettled = [], []
    try:
        for start, end in STEPS:
            time, va, vb = waves[(start, end)]
            final_va, final_vb = points[end]
            final = final_va - final_vb
            band = half_lsb(final_vb, points[neighbour(end)][1])

            # Check that the run starts at the operating point of its first code
            before = float(va[time <= EDGE][-1] - vb[time <= EDGE][-1])
            if abs(before - (points[start][0] - points[start][1])) > band:
                raise CheckError(f"step {start} to {end}: VA - VB starts at {before * 1e3:.4f} mV, "
                                 f"the operating point gives {(points[start][0] - points[start][1]) * 1e3:.4f} mV")

            try:
                delay = settling_time(time, va - vb, final, band, EDGE)
                settled.append(((start, end), delay))
                text = f"{delay * 1e9:.1f}"
            except NotSettled:
                unsettled.append((start, end))
                text = f"> {AFTER * 1e9:.0f}"
            late = peak_deviation(time, va - vb, final, EDGE + HALF_CLOCK)
            peak = peak_deviation(time, va, final_va, EDGE)
            report(f"  {f'{start} to {end}':<12} {band * 1e3:>13.4f} {final * 1e3:>13.3f} {text:>14}"
                   f" {late * 1e3:>16.4f} {peak * 1e3:>13.3f}")
        if not unsettled:
            (start, end), slowest = worst(settled, lowest=False)
    except CheckError as error:
        report(f"settling: {error}")
        return 1
    report(f"  late error: largest |VA - VB - final| from {HALF_CLOCK * 1e9:.0f} ns after the edge to the end")

    if unsettled:
        start, end = unsettled[0]
        report(f"settling: worst beyond {AFTER * 1e9:.0f} ns, step {start} to {end}")
        report(f"settling: exceeds the half clock ({HALF_CLOCK * 1e9:.0f} ns)")
    else:
        report(f"settling: worst {slowest * 1e9:.1f} ns, step {start} to {end}")
        verdict = "within" if slowest <= HALF_CLOCK else "exceeds"
        report(f"settling: {verdict} the half clock ({HALF_CLOCK * 1e9:.0f} ns)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
