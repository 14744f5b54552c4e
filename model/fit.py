"""Model parameters from block simulations, and runs of the model in Icarus"""

import re
import subprocess
from pathlib import Path

import numpy as np

from measure.temperature import RAW_MAX

ROOT = Path(__file__).resolve().parent.parent
MODEL_RUN = ROOT / "build" / "rtl" / "canary_therm_model_run.vvp"

FIXED_UNITS = 27
# Array codes count half units
VB_CODES = list(range(0, RAW_MAX, 32)) + [RAW_MAX]
TRIM_CODES = [31, 32, 33]
REFERENCE_C = 27.0


def units(code):
    """Units steered to VB at an array code."""
    return FIXED_UNITS + np.asarray(code, dtype=float) / 2


def fit_vb(unit_counts, vb, steps=400):
    """Fit VB = VT + A ln(exp(k sqrt(M)) - 1) + R M at one temperature: the MB diode from weak
    to strong inversion (the EKV interpolation) with mobility loss.

    k is searched on a grid, refined once, and VT, A and R solved by least squares for each.
    Returns (VT, A, k, R) and the largest residual in volts.
    """
    m = np.asarray(unit_counts, dtype=float)
    vb = np.asarray(vb, dtype=float)
    if m.shape != vb.shape or m.ndim != 1 or len(m) < 5:
        raise ValueError(f"need at least five equal points of M and VB, got {m.shape} and {vb.shape}")
    if not (np.all(np.isfinite(vb)) and np.all(m > 0)):
        raise ValueError("VB holds NaN or M is not positive")

    def solve(k):
        basis = np.column_stack([np.ones_like(m), np.log(np.expm1(k * np.sqrt(m))), m])
        coefficients, *_ = np.linalg.lstsq(basis, vb, rcond=None)
        return float(np.max(np.abs(basis @ coefficients - vb))), coefficients

    best = None
    for grid in (np.linspace(0.02, 3.0, steps), None):
        if grid is None:
            spacing = (3.0 - 0.02) / (steps - 1)
            grid = np.linspace(max(best[1] - spacing, 1e-3), best[1] + spacing, steps)
        for k in grid:
            residual, coefficients = solve(k)
            if best is None or residual < best[0]:
                best = (residual, float(k), coefficients)
    residual, k, (vt, a, r) = best
    return (float(vt), float(a), k, float(r)), residual


def vb_curve(vt, a, k, r, unit_counts):
    m = np.asarray(unit_counts, dtype=float)
    return vt + a * np.log(np.expm1(k * np.sqrt(m))) + r * m


def comparator_offset(trim_codes, crossings_v):
    """Offset before the trim and trim step from the input crossings at trim codes around 32.

    A higher code raises the crossing, and the model's residual is vos - (trim - 32) step, so
    vos is minus the crossing at code 32.
    """
    codes = np.asarray(trim_codes, dtype=float)
    crossings = np.asarray(crossings_v, dtype=float)
    if codes.shape != crossings.shape or len(codes) < 2 or 32 not in codes:
        raise ValueError("need the crossing at code 32 and at least one other code")
    if not np.all(np.isfinite(crossings)):
        raise ValueError("a crossing is NaN")
    step, _ = np.polyfit(codes - 32, crossings, 1)
    if not step > 0:
        raise ValueError(f"the trim step is {step * 1e3:.3f} mV, not positive")
    return -float(crossings[list(codes).index(32)]), float(step)


def parameters(temps, va, vb_by_temp, trim_codes, crossings):
    """All model parameters at one corner from the block simulations.

    vb_by_temp holds, for each temperature, VB at every code of VB_CODES. The model keeps VA
    and the fitted VB curve of each simulated temperature and interpolates between them.
    Returns the parameters and the largest VB fit residual in volts.
    """
    order = np.argsort(temps)
    if len(temps) != len(set(temps)) or len(temps) != len(va) or len(temps) != len(vb_by_temp):
        raise ValueError("need one VA and one VB row for each distinct temperature")
    if len(temps) > 8:
        raise ValueError("the model holds at most eight temperatures")
    m = units(VB_CODES)
    params = {}
    worst = 0.0
    for slot, index in enumerate(order):
        (vt, a, k, r), residual = fit_vb(m, vb_by_temp[index])
        worst = max(worst, residual)
        params.update({f"t{slot}": float(temps[index]), f"va{slot}": float(va[index]),
                       f"vt{slot}": vt, f"a{slot}": a, f"k{slot}": k, f"r{slot}": r})
    params["points"] = len(temps)
    params["vos"], params["trim_step"] = comparator_offset(trim_codes, crossings)
    return params, worst


def plusargs(params):
    return [f"+{name}={value}" if isinstance(value, int) else f"+{name}={value:.9e}"
            for name, value in params.items()]


def parse_run(text):
    """raw, code and trim from one model run's output."""
    found = {}
    for name in ("raw", "code", "trim"):
        match = re.search(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"the model run printed no {name}")
        found[name] = int(match.group(1))
    if found["raw"] > RAW_MAX or found["code"] > 127 or found["trim"] > 63:
        raise ValueError(f"the model run printed codes out of range: {found}")
    return found


def run_model(params, temp, offset, vvp=MODEL_RUN):
    """One conversion of the model at one temperature; returns raw, code and trim."""
    if not Path(vvp).exists():
        raise FileNotFoundError(f"{vvp} is not built (make rtl)")
    command = ["vvp", "-n", str(vvp), f"+temp={temp}", f"+offset={int(offset)}"] + plusargs(params)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"the model run at {temp} C failed: {result.stdout[-500:]}{result.stderr[-500:]}")
    return parse_run(result.stdout)


def model_codes(params, temps, trim_temp=REFERENCE_C):
    """Raw and output codes of the model at each temperature, trimmed with its own raw code
    at trim_temp as the offset, as a part is trimmed."""
    reference = run_model(params, trim_temp, 0)["raw"]
    runs = [run_model(params, temp, reference) for temp in temps]
    return reference, runs
