#!/usr/bin/env python3
"""Idealised transfer study: kit nfets, ideal mirrors"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.transfer import code_scale, codes, correction_fit, slope, trimmed_error  # noqa: E402
from scripts.kit import SPICEINIT, model_header  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 90, 100]
COMMON_STEP = 0.01

# Chosen design: stack and VA stack at 16/1 with deep n-well on the upper device, MN2 three
# in series of three 0.5/10 fingers, MB sixteen such groups, VA stack density a = 0.146
DESIGN = {"a": 0.146, "stack": (16, 1, 1), "mn2": (0.5, 10, 1, 3, 3), "mb": (8, 10, 16, 3, 3), "dnw": True}
PLAN = {"a": 0.3, "stack": (16, 1, 1), "mn2": (0.5, 10, 1), "mb": (2, 4, 1), "dnw": False}


def device(name, drain, gate, source, body, size):
    """Instance lines of one device, or of its series-parallel copies.

    size is (width, length, fingers) or (width, length, fingers, series, parallel): parallel
    chains of series copies keep the device's W/L, and every copy draws its own mismatch.
    A body of None puts each copy's body on the chain's bottom, as one isolated p-well does.
    """
    width, length, fingers = size[:3]
    series, parallel = (size[3], size[4]) if len(size) == 5 else (1, 1)
    area, perimeter = 0.29 * width, 2 * width + 0.58 * fingers
    lines = []
    for chain in range(parallel):
        nodes = [source] + [f"{name}_{chain}_{k}" for k in range(1, series)] + [drain]
        for k in range(series):
            suffix = "" if series == parallel == 1 else f"_{chain}_{k}"
            lines.append(f"X{name}{suffix} {nodes[k + 1]} {gate} {nodes[k]} {source if body is None else body}"
                         f" sky130_fd_pr__nfet_01v8 w={width} l={length} nf={fingers}"
                         f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return "\n".join(lines)


def deck(corner, design):
    """Core with an ideal unity loop mirror, the VA stack on a * I_T and MB held at VA."""
    a, stack, mn2, mb = design["a"], design["stack"], design["mn2"], design["mb"]
    va_stack = design.get("va_stack", stack)
    upper = "{}" if design["dnw"] else "0"
    lines = [f"* idealised transfer study at {corner}"] + model_header(corner) + [
        "VDD vdd 0 1.8",

        # core, and a copy with 1 % more loop gain for the loop gain
        device("MN5", "s1", "s1", "0", "0", stack),
        device("MN1", "st", "st", "s1", upper.format("s1"), stack),
        device("MN2", "d2", "st", "0", "0", mn2),
        "VD2 vdd d2 0",
        "F1 vdd st VD2 1",
        "BSTART vdd st I=1e-6*(1-tanh((v(st)-0.7)*50))/2",
        device("MG5", "g1", "g1", "0", "0", stack),
        device("MG1", "gt", "gt", "g1", upper.format("g1"), stack),
        device("MG2", "e2", "gt", "0", "0", mn2),
        "VE2 vdd e2 0",
        f"FG vdd gt VE2 {1 + COMMON_STEP}",
        "BSTARTG vdd gt I=1e-6*(1-tanh((v(gt)-0.7)*50))/2",

        # VA stacks at a and at a plus the common step
        device("MA2", "va1", "va1", "0", "0", va_stack),
        device("MA1", "va", "va", "va1", upper.format("va1"), va_stack),
        f"FA vdd va VD2 {a}",
        device("MC2", "vc1", "vc1", "0", "0", va_stack),
        device("MC1", "vc", "vc", "vc1", upper.format("vc1"), va_stack),
        f"FC vdd vc VD2 {a * (1 + COMMON_STEP)}",

        # MB held at VA, at VA plus 0.1 %, and at the stepped VA
        "EB gb 0 va 0 1", "VB gb db 0", device("MB", "db", "db", "0", "0", mb),
        "EL gl 0 va 0 1.001", "VL gl dl 0", device("ML", "dl", "dl", "0", "0", mb),
        "EC gc 0 vc 0 1", "VC gc dc 0", device("MBC", "dc", "dc", "0", "0", mb),
        ".nodeset v(st)=1.2 v(s1)=0.6 v(gt)=1.2 v(g1)=0.6 v(va)=1.1 v(va1)=0.5 v(vc)=1.1 v(vc1)=0.5",
        ".control",
    ]
    for temp in TEMPS:
        lines += [f"option temp={temp}", "op",
                  f'echo "point {temp} $&i(vd2) $&i(ve2) $&v(st) $&v(va) $&v(vc) $&i(vb) $&i(vl) $&i(vc)"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, design, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "study.sp").write_text(deck(corner, design))
    result = subprocess.run(["ngspice", "-b", "study.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "study.log").write_text(result.stdout + result.stderr)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("point ")]
    if result.returncode != 0 or len(rows) != len(TEMPS):
        raise RuntimeError(f"study failed at {corner}, see {folder / 'study.log'}")
    values = np.array(rows, dtype=float)
    if np.any(values[:, 1] < 1e-9):
        raise RuntimeError(f"the core sat at zero current at {corner}, see {folder / 'study.log'}")
    return values


def figures(values):
    """Crossing ratio M, leverage L, S_I and loop gain at each temperature."""
    temp, current, stepped, stack, va, vc, mb, ml, mc = values.T
    ratio = mb / current
    leverage = 1e-3 * va / np.log(ml / mb)
    common = np.log(1 + COMMON_STEP)
    sensitivity = (vc - va) / common - leverage

    # MN2's current moves by G / (1 - G) of a loop mirror step, G being the loop gain
    moved = np.log(stepped / current) / common
    loop_gain = moved / (1 + moved)
    return {"temp": temp, "current": current, "stack": stack, "va": va, "ratio": ratio,
            "ratio_common": mc / (current * (1 + COMMON_STEP)), "leverage": leverage,
            "sensitivity": sensitivity, "loop_gain": loop_gain}


def size(text):
    """A device size from 'width,length,fingers' or 'width,length,fingers,series,parallel'."""
    fields = text.split(",")
    if len(fields) not in (3, 5):
        raise argparse.ArgumentTypeError(f"a size is width,length,fingers[,series,parallel], not {text!r}")
    width, length = float(fields[0]), float(fields[1])
    counts = [int(field) for field in fields[2:]]
    if width <= 0 or length <= 0 or min(counts) < 1:
        raise argparse.ArgumentTypeError(f"sizes and counts must be positive: {text!r}")
    return (width, length, *counts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "transfer" / "study"))
    parser.add_argument("--plan", action="store_true", help="the plan's study sizes instead of the design")
    parser.add_argument("--a", type=float, help="VA stack density")
    parser.add_argument("--mb", help="MB width,length in um and fingers, and optionally series,parallel copies")
    parser.add_argument("--mn2", help="MN2 in the same form")
    parser.add_argument("--stack", help="MN5 and MN1 in the same form")
    parser.add_argument("--va-stack", help="MA2 and MA1 in the same form (default: as the stack)")
    parser.add_argument("--no-dnw", action="store_true", help="body of the upper stack devices on VSS")
    args = parser.parse_args()
    design = dict(PLAN if args.plan else DESIGN)
    if args.a is not None:
        design["a"] = args.a
    for key in ("mb", "mn2", "stack", "va_stack"):
        if getattr(args, key):
            design[key] = size(getattr(args, key))
    if args.no_dnw:
        design["dnw"] = False
    out = Path(args.out)

    # simulate every corner
    print(f"study: {design} at {', '.join(CORNERS)}", flush=True)
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        runs = dict(zip(CORNERS, pool.map(lambda c: figures(simulate(c, design, out / c)), CORNERS)))

    # code scale and correction from the typical corner
    temps = runs["tt"]["temp"]
    step, zero = code_scale(temps, runs["tt"]["ratio"], [runs[c]["ratio"] for c in CORNERS])
    typical = codes(runs["tt"]["ratio"], step, zero)
    fit = correction_fit(temps, typical)
    anchor = float(np.interp(27, temps, typical))
    typical_slope = slope(temps, typical)
    print(f"study: array step {step:.5f} I_T a code, code 0 at M = {zero:.4f}")

    # figures at every corner
    for corner in CORNERS:
        run = runs[corner]
        code = codes(run["ratio"], step, zero)
        shifted = codes(run["ratio_common"], step, zero)
        error = trimmed_error(temps, code, fit, anchor)
        volts = run["leverage"] * step / run["ratio"] * 1e3
        at = {t: float(code[list(temps).index(t)]) for t in (-20, 27, 100)}
        print(f"{corner}: L {run['leverage'].min() * 1e3:.0f} to {run['leverage'].max() * 1e3:.0f} mV per e,"
              f" {volts.min():.3f} to {volts.max():.3f} mV per LSB,"
              f" slope {100 * (slope(temps, code) / typical_slope - 1):+.2f} % against tt,"
              f" monotonic {bool(np.all(np.diff(code) < 0) or np.all(np.diff(code) > 0))}")
        print(f"{corner}: raw {at[-20]:.1f}, {at[27]:.1f}, {at[100]:.1f} at -20, 27, 100 C;"
              f" error after trim and correction {np.abs(error).max():.2f} C;"
              f" stack {run['stack'][0]:.3f} V and VA {run['va'][0]:.3f} V at -20 C")
        print(f"{corner}: I_T {run['current'][0] * 1e6:.2f} to {run['current'][-1] * 1e6:.2f} uA,"
              f" S_I {run['sensitivity'].min() * 1e3:.0f} to {run['sensitivity'].max() * 1e3:.0f} mV per e,"
              f" 1 % common change moves the code {np.abs(shifted - code).max():.2f} LSB,"
              f" loop gain {run['loop_gain'].min():.3f} to {run['loop_gain'].max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
