#!/usr/bin/env python3
"""Temperature sweep of the whole converter at one corner"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.rawfile import read_raw  # noqa: E402
from measure.temperature import RAW_BITS, RAW_MAX, corrected_error, worst  # noqa: E402
from scripts.correction import TRANSFER, table  # noqa: E402
from scripts.kit import SPICEINIT, block_instances, convert_fixture, rooted_netlists, standard_cells  # noqa: E402
from model import fit  # noqa: E402

TEMPS = [27, -20, 0, 20, 40, 60, 80, 100]
STOP_US = 30.5
JOBS = 4


def deck(header, netlist, temp):
    kit = standard_cells()
    header = re.sub(r"^\.temp .*$", f".temp {temp}", header, flags=re.MULTILINE)
    return "\n".join([
        f"sweep at {temp} C",
        header,
        f".include {netlist}",
        f".include {kit}",
        ".include canary_therm.sp",
        convert_fixture(),
        "btrim trim_value 0 v = " + " + ".join(f"{1 << k}*(v(xdut.t{k})>{{vdd/2}})" for k in range(6)),
        ".control",
        "set num_threads=1",
        "save raw_value trim_value valid",
        f"tran 20n {STOP_US}u",
        f"write sweep_{temp}.raw",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(folder, header, netlist, temp):
    name = f"sweep_{temp}"
    (folder / f"{name}.sp").write_text(deck(header, netlist, temp))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|Unable to open|mismatched XSPICE", result.stdout + result.stderr,
                                           re.MULTILINE):
        raise RuntimeError(f"ngspice failed at {temp} C, see {folder / name}.log")
    return first_raw(read_raw(folder / f"{name}.raw")[0], temp)


def block_deck(header, netlist, temp):
    """Core, array and start-up at one temperature: VA, and VB at every code of the fit."""
    header = re.sub(r"^\.temp .*$", f".temp {temp}", header, flags=re.MULTILINE)
    lines = [
        f"model blocks at {temp} C",
        header,
        f".include {netlist}",
        "vsupply supply 0 {vdd}",
        "rsupply supply feed 10",
        "lsupply feed vdd 1n",
    ] + block_instances()
    for k in range(RAW_BITS):
        lines += [f"va{k} a{k} 0 0", f"vb{k} a{k}b 0 {{vdd}}"]
    lines += [
        ".nodeset v(stack)=1.1 v(va)=0.9 v(xcore.s1)=0.5 v(pg)={vdd-1.1} v(x)={vdd-0.5}",
        ".control",
        "set num_threads=1",
        "op",
        "let level = v(supply)",
        "set level = $&level",
    ]
    state = 0
    for code in fit.VB_CODES:
        for k in range(RAW_BITS):
            bit = (code >> k) & 1
            if bit != (state >> k) & 1:
                lines += [f"alter va{k} dc = {'$level' if bit else '0'}",
                          f"alter vb{k} dc = {'0' if bit else '$level'}"]
        state = code
        lines += ["op", "let va_value = v(va)", "let vb_value = v(vb)",
                  f'echo "va_{code} = $&va_value"', f'echo "vb_{code} = $&vb_value"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_deck(header, netlist, vcm):
    """Comparator and trim with the latch in reset: input crossing at the trim codes of the fit."""
    text = (ROOT / "benches" / "trim_step.sp").read_text()
    circuit = text[text.index("* supply"):text.index(".control")]
    lines = ["model comparator", header, f".include {netlist}", f".include {standard_cells()}",
             f".param vcm={vcm:.6f}", ".param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5=0", circuit,
             ".control", "set num_threads=1"]
    for code in fit.TRIM_CODES:
        lines += [f"alterparam bit{k}={(code >> k) & 1}" for k in range(6)]
        lines += ["reset", "dc VD -25m 25m 0.25m", "let split = v(xc.ampa) - v(xc.ampb)",
                  f"meas dc crossing{code} when split=0", f'echo "crossing_{code} = $&crossing{code}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    """Run one deck and return its name = value lines."""
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^Error|Unable to open", output, re.MULTILINE):
        raise RuntimeError(f"ngspice failed in {name}, see {folder / name}.log")
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def model_parameters(folder, header, netlist, pool):
    """Fit the model at this corner from block simulations of the core, array and comparator."""
    blocks = list(pool.map(lambda t: run_deck(folder, f"blocks_{t}", block_deck(header, netlist, t)), TEMPS))
    va, vb = [], []
    for temp, values in zip(TEMPS, blocks):
        try:
            va.append(values["va_0"])
            vb.append([values[f"vb_{code}"] for code in fit.VB_CODES])
        except KeyError as missing:
            raise RuntimeError(f"the block run at {temp} C printed no {missing}") from None
    vcm = va[TEMPS.index(27)]
    values = run_deck(folder, "comparator", comparator_deck(header, netlist, vcm))
    try:
        crossings = [values[f"crossing_{code}"] for code in fit.TRIM_CODES]
    except KeyError as missing:
        raise RuntimeError(f"the comparator run printed no {missing}") from None
    return fit.parameters(TEMPS, va, vb, fit.TRIM_CODES, crossings)


def first_raw(plot, temp):
    """Raw and trim codes half a microsecond after valid first rises."""
    time = plot.scale.real
    valid = plot["v(valid)"].real
    high = valid > 0.5 * valid.max() if valid.max() > 0.8 else None
    if high is None or not high.any():
        raise RuntimeError(f"valid never rose at {temp} C")
    at = time[high.argmax()] + 0.5e-6
    if at > time[-1]:
        raise RuntimeError(f"the run at {temp} C ends before the first code settles")
    values = []
    for name in ("raw", "trim"):
        value = float(plot[f"v({name}_value)"].real[time.searchsorted(at)])
        if abs(value - round(value)) > 0.01:
            raise RuntimeError(f"the {name} code at {temp} C reads {value}, between two codes")
        values.append(round(value))
    return tuple(values)


def reading_lines(temps, raws, points=TRANSFER):
    """Progress and figure lines of the error after the trim at 27 C and the fixed correction.

    temp_error_c reads the correction on past codes 0 and 127, because the clipped code hides
    a part that reads low at -20 C or high at 100 C. temp_error_clipped_c is the output's own.
    """
    _, unclipped = table(points, clip=False)
    _, clipped = table(points)
    errors = corrected_error(temps, raws, unclipped)
    clipped_errors = corrected_error(temps, raws, clipped)
    lines = [f"sweep: {temp} C reads {error:+.2f} C off after the trim at 27 C and the correction "
             f"({clipped_error:+.2f} C with the code clipped)"
             for temp, error, clipped_error in zip(temps, errors, clipped_errors)]

    # Worst of each reading
    value, index = worst(errors)
    clipped_value, clipped_index = worst(clipped_errors)
    lines += [
        f"sweep: worst error {value:+.2f} C at {temps[index]} C, "
        f"{clipped_value:+.2f} C at {temps[clipped_index]} C with the code clipped",
        f"temp_error_c = {abs(value):.3f}",
        f"temp_error_clipped_c = {abs(clipped_value):.3f}",
    ]
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    # Start every temperature from its operating point, so the settle phase of the power-up
    # has nothing to wait for and the logic built with two settle cycles is simulated
    rooted_netlists(folder, "canary_therm_cosim_settled.vvp")
    (folder / ".spiceinit").write_text(SPICEINIT)

    # convert once at every temperature, each from its operating point
    print(f"sweep: {os.environ.get('SIGNOFF_CORNER')} at {TEMPS} C", flush=True)
    try:
        with ThreadPoolExecutor(JOBS) as pool:
            readings = list(pool.map(lambda t: simulate(folder, header, netlist, t), TEMPS))
    except RuntimeError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    raws = [raw for raw, _ in readings]
    for temp, (raw, trim) in zip(TEMPS, readings):
        print(f"sweep: {temp} C, raw {raw}, {raw} from 0 and {RAW_MAX - raw} from {RAW_MAX}, trim {trim}")
        print(f"raw_{'m' if temp < 0 else ''}{abs(temp)}c = {raw:.0f}")

    # one-point trim at 27 C and the design's fixed correction
    try:
        lines = reading_lines(TEMPS, raws)
    except ValueError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"raw_margin = {min(min(raws), RAW_MAX - max(raws)):.0f}")

    # model: parameters from block simulations at this corner, then the same eight temperatures
    print("sweep: fitting the model to block simulations of the core, array and comparator", flush=True)
    try:
        with ThreadPoolExecutor(JOBS) as pool:
            params, residual = model_parameters(folder, header, netlist, pool)
        reference, runs = fit.model_codes(params, TEMPS)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    _, codes = table()
    print("sweep: model parameters " + " ".join(f"{k}={v:.6g}" for k, v in params.items()))
    print(f"sweep: largest VB fit residual {residual * 1e3:.3f} mV over {len(fit.VB_CODES)} codes at each temperature")
    transistor_codes = [codes[raw - raws[0]] for raw in raws]
    errors = []
    for temp, run, raw, code in zip(TEMPS, runs, raws, transistor_codes):
        print(f"sweep: {temp} C, model raw {run['raw']} code {run['code']} trim {run['trim']}, "
              f"transistors raw {raw} code {code}")
        if temp != 27:
            errors.append(abs(run["code"] - code))
    raw_errors = [abs(run["raw"] - raw) for run, raw in zip(runs, raws)]
    print(f"model_error_lsb = {max(errors):.0f}")
    print(f"model_raw_error = {max(raw_errors):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
