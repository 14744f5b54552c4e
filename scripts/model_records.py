#!/usr/bin/env python3
"""Records too long for CI, run on the real-number model

Usage: python3 scripts/model_records.py transfer|mismatch [--corner tt|ss|ff ...]

Both fit the model at each corner from block simulations of the extracted core and array (make
layout) and the schematic comparator, as the sweep does, and then run only the model:
- transfer: the code at every eighth of a degree from -20 to 100 C after the one-point trim at
  27 C, its error, the codes never reached and the largest code step;
- mismatch: 200 fixed-seed samples of the comparator's offset before the trim, of the array's
  unit errors and of the core's shift, each trimmed at 27 C and read at the seven temperatures
  of the sweep. The core's shifts are drawn from a normal population with the mean and
  covariance over temperature of the transistor samples of make mismatch (tt, schematic), and
  the same population serves at every corner.
Errors are read from the raw code through the fixed correction run on past codes 0 and 127, and
the error of the clipped output code is given beside.
"""

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import sweep  # noqa: E402
from measure.temperature import LSB_C, RAW_BITS, RAW_MAX, ZERO_CODE_C, worst  # noqa: E402
from model import fit  # noqa: E402
from scripts.correction import table  # noqa: E402
from scripts.mismatch import population, read_core_population  # noqa: E402
from scripts.kit import SPICEINIT, model_header  # noqa: E402

CORNERS = {"tt": 1.8, "ss": 1.62, "ff": 1.98, "sf": 1.8, "fs": 1.8}
OUT = ROOT / "build" / "records"
SAMPLES = 200
SEED = 8
# Unit current sigma of one 0.84/20 unit (make mismatch, the larger of 1.25 to 1.45 %)
UNIT_SIGMA = 0.0145
# Spread of the searched trim code over the 30 samples of comparator_offset at tt (7.66 codes)
TRIM_CODE_SIGMA = 7.66
READ_TEMPS = [-20, 0, 20, 40, 60, 80, 100]
STEP_C = 0.125
CORE_POPULATION = ROOT / "build" / "mismatch" / "core_population.csv"


def corner_parameters(corner):
    """Fit the model at one corner from block simulations in build/records/CORNER."""
    folder = OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name in ("core", "mirror_array"):
        if not (ROOT / "build" / "merged" / f"{name}.spice").exists():
            raise FileNotFoundError(f"build/merged/{name}.spice is missing (make layout)")
    netlist = folder / "blocks.spice"
    netlist.write_text("\n".join([
        f".include {ROOT / 'build' / 'merged' / 'core.spice'}",
        f".include {ROOT / 'build' / 'merged' / 'mirror_array.spice'}",
        f".include {ROOT / 'spice' / 'startup.sp'}",
        f".include {ROOT / 'spice' / 'comparator.sp'}",
        f".include {ROOT / 'spice' / 'offset_trim.sp'}",
    ]) + "\n")
    header = "\n".join(model_header(corner) + [".temp 27", f".param vdd={CORNERS[corner]}"])
    print(f"records: {corner}: block simulations at {sweep.TEMPS} C", flush=True)
    with ThreadPoolExecutor(sweep.JOBS) as pool:
        params, residual = sweep.model_parameters(folder, header, str(netlist), pool)
    print(f"records: {corner}: largest VB fit residual {residual * 1e3:.3f} mV, "
          f"trim step {params['trim_step'] * 1e3:.3f} mV, offset {params['vos'] * 1e3:+.3f} mV")
    return params


def bit_sigma(k):
    """Current sigma of array bit k, as a fraction.

    Bit k from 1 up is 2^(k-1) units in parallel. Bit 0 is two unit fingers in series, which
    average their errors as two units in parallel do.
    """
    return UNIT_SIGMA / np.sqrt(2 if k == 0 else 1 << (k - 1))


def read_errors(temps, runs, reference, unclipped):
    """Errors in C of the model's conversions, unclipped and clipped.

    The unclipped error reads the raw code's distance from reference, the part's raw code
    at 27 C, through the unclipped table. The clipped error reads the model's output code.
    """
    if len(temps) != len(runs) or not temps:
        raise ValueError(f"need one run a temperature, got {len(runs)} runs for {len(temps)} temperatures")
    errors, clipped = [], []
    for temp, run in zip(temps, runs):
        try:
            raw, code = run["raw"], run["code"]
        except (KeyError, TypeError):
            raise ValueError(f"the run at {temp} C gives no raw and output code: {run!r}") from None
        for name, value, top in (("raw", raw, RAW_MAX), ("output", code, 127), ("reference", reference, RAW_MAX)):
            if not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
                raise ValueError(f"the {name} code at {temp} C is {value!r}, not a whole number from 0 to {top}")
        if raw - reference not in unclipped:
            raise ValueError(f"the correction holds no code for distance {raw - reference}")
        errors.append(unclipped[raw - reference] * LSB_C + ZERO_CODE_C - temp)
        clipped.append(code * LSB_C + ZERO_CODE_C - temp)
    return np.array(errors), np.array(clipped)


def transfer(corner, params):
    # An eighth of a degree apart, finer than a raw code, so every raw code on the way is met
    temps = [-20 + step * STEP_C for step in range(round(120 / STEP_C) + 1)]
    reference, runs = fit.model_codes(params, temps)
    _, unclipped = table(clip=False)
    errors, clipped = read_errors(temps, runs, reference, unclipped)
    codes = [run["code"] for run in runs]
    reached = set(codes)
    missing = [c for c in range(min(codes), max(codes) + 1) if c not in reached]
    steps = np.diff(codes)
    with open(OUT / f"transfer_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "raw", "code", "error_c", "clipped_error_c"])
        for temp, run, error, clipped_error in zip(temps, runs, errors, clipped):
            writer.writerow([temp, run["raw"], run["code"], f"{error:.4f}", f"{clipped_error:.4f}"])
    largest, at = worst(errors)
    largest_clipped, clipped_at = worst(clipped)
    print(f"records: {corner}: transfer, raw {runs[0]['raw']} to {runs[-1]['raw']} (27 C: {reference}), "
          f"largest error {largest:+.2f} C at {temps[at]} C, {largest_clipped:+.2f} C at {temps[clipped_at]} C "
          f"with the code clipped, codes never reached {missing or 'none'}, "
          f"largest step {int(steps.max())} and smallest {int(steps.min())} codes from one point to the next")
    return largest, largest_clipped, missing


def vb_step(params, slot):
    """VB's rise a code, in volts, where the fitted VB meets VA at one temperature slot of the model."""
    codes = np.arange(RAW_MAX + 1)
    vb = fit.vb_curve(params[f"vt{slot}"], params[f"a{slot}"], params[f"k{slot}"], params[f"r{slot}"], fit.units(codes))
    if not np.all(np.diff(vb) > 0):
        raise ValueError(f"the fitted VB does not rise with the code at {params[f't{slot}']} C")
    code = int(np.clip(np.searchsorted(vb, params[f"va{slot}"]), 1, RAW_MAX)) - 1
    return float(vb[code + 1] - vb[code])


def core_draws(params, rng, count, path=CORE_POPULATION):
    """Shifts of VA at every temperature slot of the model that reproduce count draws of the core's population.

    A shift of the core's crossing by s raw codes is a shift of VA by s times VB's step a code there.
    """
    temps, shifts = read_core_population(path)
    slots = {float(params[f"t{slot}"]): slot for slot in range(params["points"])}
    missing = [temp for temp in temps if float(temp) not in slots]
    if missing or len(temps) != params["points"]:
        raise ValueError(f"the core population's temperatures {temps} are not the model's {sorted(slots)}")
    mean = shifts.mean(axis=0)
    covariance = np.cov(shifts, rowvar=False)
    drawn = rng.multivariate_normal(mean, covariance, size=count, method="eigh")
    steps = np.array([vb_step(params, slots[float(temp)]) for temp in temps])
    return [{f"va{slots[float(temp)]}": params[f"va{slots[float(temp)]}"] + shift * step
             for temp, shift, step in zip(temps, row, steps)} for row in drawn], shifts


def mismatch(corner, params):
    rng = np.random.default_rng(SEED)
    _, unclipped = table(clip=False)
    cores, transistors = core_draws(params, np.random.default_rng(SEED + 1), SAMPLES)
    worst_errors, worst_clipped, every, every_clipped = [], [], [], []
    with open(OUT / f"mismatch_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "vos_mv", "worst_error_c", "at_c", "worst_clipped_error_c", "clipped_at_c"])
        for sample in range(SAMPLES):
            draw = dict(params)
            draw["vos"] = params["vos"] + rng.normal(0.0, TRIM_CODE_SIGMA * params["trim_step"])
            draw["fixed_error"] = rng.normal(0.0, UNIT_SIGMA / np.sqrt(fit.FIXED_UNITS))
            for k in range(RAW_BITS):
                draw[f"bit{k}_error"] = rng.normal(0.0, bit_sigma(k))
            draw.update(cores[sample])
            reference, runs = fit.model_codes(draw, READ_TEMPS)
            errors, clipped = read_errors(READ_TEMPS, runs, reference, unclipped)
            every.append(errors)
            every_clipped.append(clipped)
            error, at = worst(errors)
            clipped_error, clipped_at = worst(clipped)
            worst_errors.append(error)
            worst_clipped.append(clipped_error)
            writer.writerow([sample, f"{draw['vos'] * 1e3:.3f}", f"{error:.4f}", READ_TEMPS[at],
                             f"{clipped_error:.4f}", READ_TEMPS[clipped_at]])

    # Both readings over the samples
    figures = []
    for magnitudes in (np.abs(worst_errors), np.abs(worst_clipped)):
        figures.append(f"largest |error| {magnitudes.max():.2f} C, mean {magnitudes.mean():.2f} C, "
                       f"{np.mean(magnitudes <= 3.0) * 100:.1f} % within 3.0 C and "
                       f"{np.mean(magnitudes <= 2.0) * 100:.1f} % within 2.0 C")
    print(f"records: {corner}: mismatch, {SAMPLES} samples (seed {SEED}), {figures[0]}; "
          f"with the code clipped, {figures[1]}")

    # Spread at each temperature, beside the core's transistor population
    spread = population(every, goal=2.0)
    print(f"records: {corner}: 3 sigma of the unclipped error "
          + ", ".join(f"{value:.2f}" for value in spread.three_sigma) + f" C at {READ_TEMPS} C, largest "
          f"{spread.three_sigma[spread.widest]:.2f} C at {READ_TEMPS[spread.widest]} C; the core's shift over "
          f"{len(transistors)} transistor samples has a sigma of "
          + ", ".join(f"{value:.3f}" for value in transistors.std(axis=0, ddof=1)) + " raw code")
    clipped_spread = population(every_clipped, goal=2.0)
    print(f"records: {corner}: 3 sigma of the clipped error, largest "
          f"{clipped_spread.three_sigma[clipped_spread.widest]:.2f} C at {READ_TEMPS[clipped_spread.widest]} C")
    return np.abs(worst_errors), np.abs(worst_clipped)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["transfer", "mismatch"])
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args()
    for corner in args.corner or ["tt", "ss", "ff"]:
        params = corner_parameters(corner)
        if args.record == "transfer":
            transfer(corner, params)
        else:
            mismatch(corner, params)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
