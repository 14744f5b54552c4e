#!/usr/bin/env python3
"""First codes after power-down against the code from the operating point"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.kit import convert_fixture, converter_run  # noqa: E402

REFERENCE_CONTROL = """
.control
set num_threads=1
save raw_value valid
tran 20n 30.5u
meas tran valid_at when v(valid)=0.8 rise=1
let first_at = valid_at + 0.5u
meas tran first_raw find raw_value at=first_at
echo "valid_at = $&valid_at"
echo "first_raw = $&first_raw"
.endc
.end
"""

RESTART = ("restart_raw", "restart_code_us", "power_down_after_drop", "off_current_ua", "mean_current_ua")


def report(message):
    print(f"restart: {message}", flush=True)


def numbers(values, names, where):
    try:
        return {name: float(values[name]) for name in names}
    except (KeyError, ValueError):
        raise RuntimeError(f"the {where} run printed no number for one of {', '.join(names)}") from None


def reference(folder, header, netlist):
    """The first code of the bench-only logic build, which holds the power-down off from the operating point."""
    text = "reference: convert from the operating point\n.include ../spice/canary_therm.sp\n"
    text += convert_fixture() + REFERENCE_CONTROL
    values = converter_run(folder, header, netlist, text, "canary_therm_cosim_settled.vvp", "reference")
    found = numbers(values, ("valid_at", "first_raw"), "reference")
    if not 29.4e-6 < found["valid_at"] < 29.6e-6:
        raise RuntimeError(f"valid did not rise at 29.5 us in the reference, see {folder / 'reference.log'}")
    return found


def restart(folder, header, netlist):
    """The product's logic with en toggled, from the restart deck."""
    text = (ROOT / "benches" / "restart.sp").read_text()
    values = converter_run(folder, header, netlist, text, "canary_therm_cosim.vvp", "restart")
    return numbers(values, RESTART, "restart")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    report(f"{os.environ.get('SIGNOFF_CORNER')} at {os.environ.get('SIGNOFF_TEMP')} C and {vdd} V")

    # Run the operating-point reference beside the restarts
    with ThreadPoolExecutor(2) as pool:
        held = pool.submit(reference, folder / "reference", header, netlist)
        toggled = pool.submit(restart, folder / "restart", header, netlist)
        try:
            ref = held.result()
            run = toggled.result()
        except RuntimeError as error:
            report(str(error))
            return 1
    if run["power_down_after_drop"] < 0.9 * vdd:
        report("PD did not rise when en fell in the middle of a conversion")
        return 1

    # Compare the first code after the millisecond with the operating point's
    change = run["restart_raw"] - ref["first_raw"]
    report(f"operating point: raw {ref['first_raw']:.0f}")
    report(f"start after 1 ms of power-down: raw {run['restart_raw']:.0f} ({change:+.0f}) after "
           f"{run['restart_code_us']:.1f} us")
    print(f"restart_raw_change = {abs(change):.0f}")
    print(f"first_code_us = {run['restart_code_us']:.2f}")
    print(f"off_current_ua = {run['off_current_ua']:.5f}")
    print(f"mean_current_ua = {run['mean_current_ua']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
