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
from measure.temperature import corrected_error, worst  # noqa: E402
from scripts.correction import table  # noqa: E402
from scripts.kit import SPICEINIT, convert_fixture, rooted_netlists, standard_cells  # noqa: E402

TEMPS = [27, -20, 0, 20, 40, 60, 80, 100]
STOP_US = 28.5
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
        print(f"sweep: {temp} C, raw {raw}, {raw} from 0 and {255 - raw} from 255, trim {trim}")
        print(f"raw_{'m' if temp < 0 else ''}{abs(temp)}c = {raw:.0f}")

    # one-point trim at 27 C and the design's fixed correction
    _, codes = table()
    errors = corrected_error(TEMPS, raws, codes)
    for temp, error in zip(TEMPS, errors):
        print(f"sweep: {temp} C reads {error:+.2f} C off after the trim at 27 C and the correction")
    value, index = worst(errors)
    print(f"sweep: worst error {value:+.2f} C at {TEMPS[index]} C")
    print(f"temp_error_c = {abs(value):.3f}")
    print(f"raw_margin = {min(min(raws), 255 - max(raws)):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
