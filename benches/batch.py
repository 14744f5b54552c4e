#!/usr/bin/env python3
"""Reading error of one mismatch sample on op-points"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.temperature import corrected_error, worst  # noqa: E402
from benches.sweep import TEMPS  # noqa: E402
from scripts.correction import TRANSFER, Fit, table  # noqa: E402
from scripts.mismatch import (SearchError, Spice, expand_multipliers, near_code, op_deck,  # noqa: E402
                              split_fingers)



def report(message):
    print(f"batch: {message}", flush=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    seed = int(os.environ.get("SIGNOFF_SEED", "1"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    drawn = "MC_MM_SWITCH=1" in header
    report(f"{os.environ.get('SIGNOFF_CORNER')}, seed {seed}, mismatch {'on' if drawn else 'off'}, {vdd} V")

    # Give every unit and finger its own draw
    try:
        cells = expand_multipliers(split_fingers(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    except ValueError as error:
        report(str(error))
        return 1
    (folder / "cells_split.spice").write_text(cells)

    # Find the raw code at every temperature with an ideal comparator, from the typical
    # transfer moved by the sample's own 27 C reading, solving each point once
    spice = Spice(folder / "op", op_deck(f"* batch sample {seed}", header.splitlines(), [folder / "cells_split.spice"],
                                         vdd=vdd), seed)
    fit = Fit(TRANSFER)
    raws = []
    try:
        for temp in TEMPS:
            shift = raws[0] - fit.raw_anchor if raws else 0.0
            raw = near_code(lambda code: spice.difference(code, temp, repeat=False), round(fit.raw_of(temp) + shift))

            # Solve the deciding pair again at two tolerances
            below, above = (spice.difference(code, temp) for code in (raw, raw + 1))
            if not below > 0 >= above:
                raise SearchError(f"the repeated solves at {temp} C do not cross between codes {raw} and {raw + 1}")
            raws.append(raw)
            report(f"{temp} C raw {raw}, VA - VB {below * 1e3:+.3f} and {above * 1e3:+.3f} mV either side")
    except (RuntimeError, SearchError) as error:
        report(str(error))
        return 1
    finally:
        spice.close()

    # Trim at 27 C and read through the fixed correction, without and with the clip
    _, unclipped = table(clip=False)
    _, clipped = table()
    errors = corrected_error(TEMPS, raws, unclipped)
    clipped_errors = corrected_error(TEMPS, raws, clipped)
    for temp, error, clipped_error in zip(TEMPS, errors, clipped_errors):
        report(f"{temp} C reads {error:+.2f} C off ({clipped_error:+.2f} C with the code clipped)")
    value, index = worst(errors)
    clipped_value, clipped_index = worst(clipped_errors)
    report(f"worst error {value:+.2f} C at {TEMPS[index]} C, {clipped_value:+.2f} C at {TEMPS[clipped_index]} C "
           f"with the code clipped")
    print(f"temp_error_c = {abs(value):.3f}")
    print(f"temp_error_clipped_c = {abs(clipped_value):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
