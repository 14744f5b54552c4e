#!/usr/bin/env python3
"""Power-on with en high from the start, at tt"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.kit import block_netlist, converter_run, model_header  # noqa: E402

CELLS = ["core", "mirror_array", "startup", "comparator", "offset_trim"]


def main():
    folder = ROOT / "build" / "power_on"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "blocks.sp"
    netlist.write_text("".join(f".include {block_netlist(cell)}\n" for cell in CELLS))
    header = "\n".join(model_header("tt") + [".temp 27", ".param vdd=1.8"])
    print("power_on: tt, 27 C, 1.8 V, running", flush=True)
    try:
        values = converter_run(folder, header, netlist, (ROOT / "benches" / "power_on.sp").read_text(),
                               "canary_therm_cosim.vvp", "power_on")
    except RuntimeError as error:
        print(f"power_on: {error}", flush=True)
        return 1
    for line in (folder / "power_on.log").read_text().splitlines():
        if line.startswith("before enable drops"):
            print(f"power_on: {line}")
    if "first_code_after_enable_us" not in values:
        print("power_on: no first code after en rose", flush=True)
        return 1
    print(f"power_on: first code {float(values['first_code_after_enable_us']):.1f} us after en rose")
    return 0


if __name__ == "__main__":
    sys.exit(main())
