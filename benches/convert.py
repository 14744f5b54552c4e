#!/usr/bin/env python3
"""Trim and two conversions from the operating point, on the bench-only logic build"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.kit import converter_run  # noqa: E402

FIGURES = ("first_code", "second_code", "first_raw", "second_raw", "valid", "code_error_lsb", "idd_ua")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    print(f"convert: {os.environ.get('SIGNOFF_CORNER')}, from the operating point", flush=True)

    # Convert twice with the power-down held off
    text = (ROOT / "benches" / "convert.sp").read_text()
    try:
        values = converter_run(folder, header, netlist, text, "canary_therm_cosim_settled.vvp", "convert")
        valid_at = float(values["valid_at"])
        found = {name: float(values[name]) for name in FIGURES}
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"convert: no figures: {error}", flush=True)
        return 1
    if not 29.4e-6 < valid_at < 29.6e-6:
        print(f"convert: valid rose at {valid_at * 1e6:.2f} us, not at 29.5 us", flush=True)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
