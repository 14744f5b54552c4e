#!/usr/bin/env python3
"""Ripple shift of the code at other ripple frequencies"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.ripple_lsb import shifts  # noqa: E402
from measure.transfer import TransferError  # noqa: E402
from scripts.kit import SPICEINIT, block_netlist, model_header, rooted_netlists, standard_cells  # noqa: E402

CELLS = ["core", "mirror_array", "startup", "comparator", "offset_trim"]
CORNERS = {"tt": ("tt", 1.8, 27)}
FREQUENCIES_MHZ = (3, 27)
START_US = 155.3
CONVERSION_US = 18
AMPLITUDE = 0.05
EDGE_NS = 5


def report(message):
    print(f"ripple_frequency: {message}", flush=True)


def sources(frequency_mhz):
    """The ripple deck's sources at another frequency: eight trains, each an eighth of a period later."""
    period_ns = 1000.0 / frequency_mhz
    if abs(1000.0 / period_ns - round(1000.0 / period_ns)) > 1e-9:
        raise ValueError(f"{frequency_mhz} MHz does not fit a whole number of periods in the 1 us clock")
    width_ns = period_ns / 2 - EDGE_NS
    pulses = round(CONVERSION_US * 1000 / period_ns)
    lines = [f"vcentre ripple0 0 pulse(0 {-AMPLITUDE / 2} {START_US}u 5n 5n 200u 400u 1)"]
    for k in range(8):
        start = START_US + CONVERSION_US * k
        lines.append(f"vphase{k} ripple{k + 1} ripple{k} pulse(0 {AMPLITUDE} {{{start:.1f}u + {k}*{period_ns / 8:.4f}n}} "
                     f"{EDGE_NS}n {EDGE_NS}n {width_ns:.4f}n {period_ns:.4f}n {pulses})")
    return "\n".join(lines)


def deck(corner, frequency_mhz, folder):
    """The ripple bench with its sources replaced, on the kit's models and the project's netlists."""
    process, vdd, temp = CORNERS[corner]
    text = (ROOT / "benches" / "ripple.sp").read_text()
    start, end = text.index("vcentre ripple0"), text.index("vsupply supply ripple8")
    body = text[:start] + sources(frequency_mhz) + "\n" + text[end:]
    include = ".include ../spice/canary_therm.sp"
    if include not in body:
        raise ValueError(f"benches/ripple.sp has no line '{include}'")
    header = model_header(process) + [f".temp {temp}", f".param vdd={vdd}"]
    header += [f".include {block_netlist(cell)}" for cell in CELLS]
    header += [f".include {standard_cells()}", f".include {folder / 'canary_therm.sp'}"]
    return body.replace(include, "\n".join(header))


def simulate(corner, frequency_mhz):
    folder = ROOT / "build" / "ripple_frequency" / f"{corner}_{frequency_mhz}mhz"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    rooted_netlists(folder, "canary_therm_cosim_settled.vvp")
    (folder / "ripple.sp").write_text(deck(corner, frequency_mhz, folder))
    report(f"{corner}, {frequency_mhz} MHz: running")
    result = subprocess.run(["ngspice", "-b", "ripple.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "ripple.log").write_text(output)
    if result.returncode != 0 or re.search(r"^Error|Unable to open|mismatched XSPICE", output, re.M):
        raise RuntimeError(f"ngspice failed at {frequency_mhz} MHz, see {folder / 'ripple.log'}")
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mhz", default=",".join(str(f) for f in FREQUENCIES_MHZ))
    args = parser.parse_args()
    frequencies = [int(value) for value in args.mhz.split(",")]
    with ThreadPoolExecutor(len(frequencies)) as pool:
        outputs = list(pool.map(lambda f: simulate("tt", f), frequencies))
    failed = False
    for frequency, output in zip(frequencies, outputs):
        codes = [line for line in output.splitlines() if line.startswith(("quiet codes", "ripple codes"))]
        try:
            local, figures = shifts(output, CORNERS["tt"][2])
        except TransferError as error:
            report(f"{frequency} MHz: {error}")
            failed = True
            continue
        report(f"tt, {frequency} MHz: " + "; ".join(codes))
        report(f"tt, {frequency} MHz: mean shift {figures['mean_shift_lsb']:.3f} output LSB, largest single phase "
               f"{figures['largest_phase_shift_lsb']:.3f} output LSB, at {local:.3f} C a raw code")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
