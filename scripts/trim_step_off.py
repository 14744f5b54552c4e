#!/usr/bin/env python3
"""Convert runs with the offset trim forced one step off"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.codes import codes_after_valid, edges, read_bus  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402
from measure.transfer import LSB_C, output_lsb  # noqa: E402
from scripts.correction import Fit, TRANSFER  # noqa: E402
from scripts.kit import (SPICEINIT, block_netlist, convert_fixture, model_header, rooted_netlists,  # noqa: E402
                         standard_cells)

CORNERS = {"tt": ("tt", 1.8), "ss": ("ss", 1.62), "ff": ("ff", 1.98)}
CELLS = ["core", "mirror_array", "startup", "comparator", "offset_trim"]
BUILDS = {0: "canary_therm_cosim.vvp", 1: "canary_therm_cosim_step_up.vvp", -1: "canary_therm_cosim_step_down.vvp"}
RAW_BITS = [f"v(raw{k})" for k in range(9)]
TRIM_BITS = [f"v(xdut.t{k})" for k in range(6)]
# eight temperatures an eighth of a raw code apart on the typical transfer, so the crossing meets
# the code edges at eight places and a rounding step shows as an eighth of a raw code in the mean
RAW_STEP_C = abs(float(Fit(TRANSFER).slope(Fit(TRANSFER).raw_anchor)))
TEMPS = [round(27 + k * RAW_STEP_C / 8, 4) for k in range(8)]
JOBS = 4
STOP_US = 126.5
# the first two codes, half a microsecond after each is ready
SAMPLES_US = (0.5, 18.5)


def report(message):
    print(f"trim_step_off: {message}", flush=True)


def deck(corner, temp, folder):
    process, vdd = CORNERS[corner]
    lines = [f"convert at {corner} with the trim moved"] + model_header(process)
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {block_netlist(cell)}" for cell in CELLS]
    lines += [f".include {standard_cells()}", f".include {folder / 'canary_therm.sp'}", convert_fixture()]
    lines += [".control", "set num_threads=1",
              "save valid " + " ".join(name[2:-1] for name in RAW_BITS + TRIM_BITS),
              f"tran 20n {STOP_US}u", "write convert.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, temp, step):
    folder = ROOT / "build" / "trim_step_off" / f"{corner}_{temp}_{step:+d}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    rooted_netlists(folder, BUILDS[step])
    (folder / "convert.sp").write_text(deck(corner, temp, folder))
    report(f"{corner}, {temp} C, trim {step:+d}: running")
    result = subprocess.run(["ngspice", "-b", "convert.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "convert.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?m)^\s*Error|Unable to open|mismatched XSPICE", log):
        raise RuntimeError(f"ngspice failed at {corner}, {temp} C, trim {step:+d}, see {folder / 'convert.log'}")
    return readings(read_raw(folder / "convert.raw")[0], CORNERS[corner][1])


def readings(plot, supply):
    """Return the trim code and the first two raw codes of one run."""
    time = plot.scale.real
    signals = {name: plot[name].real for name in RAW_BITS + TRIM_BITS}
    rises = edges(time, plot["v(valid)"].real, supply, rising=True)
    if len(rises) == 0:
        raise RuntimeError("valid never rises")
    at = rises[0] + np.array(SAMPLES_US) * 1e-6
    at, raws = codes_after_valid(time, plot["v(valid)"].real, signals, RAW_BITS, supply, sample_times=at)
    trim = int(read_bus(time, signals, TRIM_BITS, at[:1], supply)[0])
    return trim, [int(value) for value in raws]


def step_changes(base, moved):
    """Return, at each temperature, the mean of the moved run's codes less the base run's."""
    if len(base) != len(moved) or len(base) == 0:
        raise ValueError(f"need the same number of temperatures in both runs, got {len(base)} and {len(moved)}")
    changes = []
    for before, after in zip(base, moved):
        if len(before) == 0 or len(before) != len(after):
            raise ValueError(f"need the same number of codes in both runs, got {before} and {after}")
        changes.append(sum(after) / len(after) - sum(before) / len(before))
    return np.array(changes)


def largest_mean(changes):
    """Return the mean change of each step and the largest of their magnitudes."""
    if not changes or any(len(values) == 0 for values in changes.values()):
        raise ValueError("need the changes of at least one step")
    means = {step: float(np.mean(values)) for step, values in changes.items()}
    return means, max(abs(mean) for mean in means.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    options = parser.parse_args()

    # Convert with the trim as searched, one step up and one step down
    cases = [(temp, step) for temp in TEMPS for step in BUILDS]
    try:
        with ThreadPoolExecutor(JOBS) as pool:
            found = pool.map(lambda case: simulate(options.corner, *case), cases)
            results = dict(zip(cases, found))
    except (RuntimeError, ValueError) as error:
        report(str(error))
        return 1

    # Compare each mean of two codes with the searched trim's
    for temp in TEMPS:
        trim, raws = results[(temp, 0)]
        line = [f"{temp} C: trim {trim} raw {raws}"]
        for step in (1, -1):
            moved, codes = results[(temp, step)]
            if moved != min(63, max(0, trim + step)):
                report(f"trim reads {moved} at {temp} C in the run moved by {step:+d}, not {trim + step}")
                return 1
            line.append(f"trim {moved} raw {codes}")
        report(", ".join(line))
    base = [results[(temp, 0)][1] for temp in TEMPS]
    changes = {step: step_changes(base, [results[(temp, step)][1] for temp in TEMPS]) for step in (1, -1)}

    # Mean change over the eight places of the crossing, in raw codes and through the correction
    # at the part's own 27 C reading
    means, worst = largest_mean(changes)
    fit = Fit(TRANSFER)
    local = abs(float(fit.slope(fit.raw_anchor)))
    for step in (1, -1):
        largest = float(np.max(np.abs(changes[step])))
        report(f"{options.corner}: trim {step:+d} moves the raw code by {means[step]:+.3f} on average, "
               f"{largest:.1f} at most at one temperature")
    report(f"{options.corner}: {local:.3f} C a raw code at 27 C, so {output_lsb(worst, local):.3f} output LSB "
           f"({output_lsb(worst, local) * LSB_C:.3f} C) on average")
    print(f"raw_change = {worst:.3f}")
    print(f"code_change_lsb = {output_lsb(worst, local):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
