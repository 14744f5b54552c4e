#!/usr/bin/env python3
"""Ripple shift of the code, on the bench-only logic build"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.ripple_lsb import NAMES, shifts  # noqa: E402
from measure.transfer import TransferError  # noqa: E402
from scripts.kit import converter_run  # noqa: E402


def report(message):
    print(f"ripple: {message}", flush=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    report(f"{os.environ.get('SIGNOFF_CORNER')} at {temp:g} C")

    # Run eight quiet and eight rippled conversions from the operating point
    text = (ROOT / "benches" / "ripple.sp").read_text()
    try:
        values = converter_run(folder, header, netlist, text, "canary_therm_cosim_settled.vvp", "ripple")
        log = (folder / "ripple.log").read_text()
        local, figures = shifts(log, temp)
    except (RuntimeError, TransferError) as error:
        report(str(error))
        return 1
    for line in log.splitlines():
        if line.startswith(("quiet codes", "ripple codes")):
            report(line)
    report(f"{local:.3f} C a raw code where the typical transfer reads {temp:g} C")
    for name in NAMES:
        print(f"{name} = {float(values[name]):.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
