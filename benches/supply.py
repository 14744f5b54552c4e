#!/usr/bin/env python3
"""Output-code change over the supply range at one temperature"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.temperature import TRIM_C  # noqa: E402
from measure.transfer import TransferError, supply_code_change  # noqa: E402
from scripts.correction import table  # noqa: E402
from scripts.kit import converter_run  # noqa: E402
from scripts.mismatch import SearchError, Spice, op_deck  # noqa: E402
from scripts.supply_move import SUPPLIES, crossings_at  # noqa: E402


def report(message):
    print(f"supply: {message}", flush=True)


def crossings(folder, header, netlist, temp, vdd):
    """Fractional crossings of the core and array on op-points at both supplies, and at 27 C at the corner's supply."""
    spice = Spice(folder / "op", op_deck("* supply move", header.splitlines(), [netlist], vdd=vdd), seed=1)
    return crossings_at(spice, [(temp, SUPPLIES[0]), (temp, SUPPLIES[1]), (TRIM_C, vdd)])


def transient(folder, header, netlist):
    """The whole converter's own codes before and after the supply ramp, from the supply deck."""
    text = (ROOT / "benches" / "supply.sp").read_text()
    values = converter_run(folder, header, netlist, text, "canary_therm_cosim_settled.vvp", "transient")
    if not 29.4e-6 < float(values.get("valid_at", "nan")) < 29.6e-6:
        raise RuntimeError(f"valid did not rise at 29.5 us in the transient, see {folder / 'transient.log'}")
    try:
        return {name: float(values[name]) for name in ("low_code", "high_code", "low_raw", "high_raw")}
    except (KeyError, ValueError):
        raise RuntimeError(f"the transient printed no codes, see {folder / 'transient.log'}") from None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    report(f"{os.environ.get('SIGNOFF_CORNER')} at {temp:g} C, {SUPPLIES[0]} to {SUPPLIES[1]} V")

    # Run the whole converter beside the op-points at the cold end, where the crossing moves;
    # at the hot end it moves by hundredths of a raw code and the transient is left out
    cold = temp < TRIM_C
    with ThreadPoolExecutor(2) as pool:
        whole = pool.submit(transient, folder, header, netlist) if cold else None
        points = pool.submit(crossings, folder, header, netlist, temp, vdd)
        try:
            found = points.result()
            codes = whole.result() if cold else None
        except (RuntimeError, SearchError, TransferError) as error:
            report(str(error))
            return 1

    # Move of the crossing, read through the correction from the part's own 27 C reading
    low, high, trim = found[(temp, SUPPLIES[0])], found[(temp, SUPPLIES[1])], found[(TRIM_C, vdd)]
    move = high - low
    distance = low - trim
    _, unclipped = table(clip=False)
    _, clipped = table()
    try:
        change, steps = supply_code_change(unclipped, distance, move)
        clipped_change, _ = supply_code_change(clipped, distance, move)
    except TransferError as error:
        report(str(error))
        return 1
    report(f"crossing {low:.3f} at {SUPPLIES[0]} V and {high:.3f} at {SUPPLIES[1]} V, a move of {move:+.3f} "
           f"raw code, {distance:+.2f} from its {trim:.2f} at {TRIM_C:g} C and {vdd} V")
    report(f"up to {steps} whole raw codes, up to {change} output codes near there ({clipped_change} with the code "
           f"clipped)")
    if codes:
        report(f"whole converter: codes {codes['low_code']:.0f} and {codes['high_code']:.0f}, raw "
               f"{codes['low_raw']:.0f} and {codes['high_raw']:.0f}")
    else:
        report("whole converter: not run at the hot end")
    print(f"crossing_move_raw = {abs(move):.4f}")
    print(f"code_change_lsb = {change}")
    print(f"code_change_clipped_lsb = {clipped_change}")
    if codes:
        print(f"transient_code_change = {abs(codes['high_code'] - codes['low_code']):.0f}")
        print(f"transient_raw_change = {abs(codes['high_raw'] - codes['low_raw']):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
