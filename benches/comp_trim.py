#!/usr/bin/env python3
"""Comparator offset after the trim search."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))

from scripts.kit import rooted_netlists, standard_cells  # noqa: E402

COMMON_MODE = 1.05
# The trim search ends on the clock edge at 10.5 us: en at 1.2 us, two synchroniser edges, two
# settle cycles of the bench's logic build and six trials of one clock; change it with the logic
SEARCH_READ_US = 11.4
# The bench runs the logic built with two settle cycles and the power-down held off,
# because its inputs are static from the start and it has no core to wait for
LOGIC_BUILD = "canary_therm_cosim_settled.vvp"
# From -1 to +1 mV in 0.25 mV steps: a trip point outside is already above the 1 mV limit
STAIR_START_MV = -1.0
STAIR_STEP_MV = 0.25
STAIR_LEVELS = 9
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class OutOfRange(ValueError):
    """The trip point lies beyond the staircase; the value is its nearer end."""


def report(message):
    print(message, file=sys.stderr, flush=True)


def fill(template, values):
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise ValueError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def read_figures(log, names):
    """The named figures that a run printed; a missing or unreadable one is an error."""
    found = dict(FIGURE.findall(Path(log).read_text()))
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise ValueError(f"{log}: no number for {name}") from None
    return values


def trim_code(levels, vdd):
    """Trim code from the six bit levels, T0 first."""
    if len(levels) != 6:
        raise ValueError(f"expected 6 bit levels, got {len(levels)}")
    for level in levels:
        if vdd * 0.2 < level < vdd * 0.8:
            raise ValueError(f"bit level {level} V is neither low nor high at {vdd} V")
    return sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2)


def staircase(start_mv, step_mv, count, common_mode):
    """PWL points of both inputs; level k is held from k + 0.5 us to k + 1.5 us."""
    side_a, side_b = [], []
    for k in range(count):
        half = (start_mv + k * step_mv) * 1e-3 / 2
        begin = 0 if k == 0 else k + 0.5
        for time in (begin, k + 1.495):
            side_a.append(f"{time:g}u {common_mode + half:.7f}")
            side_b.append(f"{time:g}u {common_mode - half:.7f}")
    return " ".join(side_a), " ".join(side_b)


def trip_point_mv(start_mv, step_mv, decisions):
    """Trip point of a rising staircase from its decisions, one per level.

    Counting low decisions rather than finding the first high one keeps a stray
    decision from moving the estimate by more than one step.
    """
    if not decisions:
        raise ValueError("no decisions")
    lows = sum(1 for high in decisions if not high)
    if lows == 0 or lows == len(decisions):
        raise OutOfRange(start_mv + (lows - 0.5) * step_mv)
    return start_mv + (lows - 0.5) * step_mv


def simulate(deck_text, name, folder):
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text()
    if done.returncode != 0 or re.search(
            r"(?m)^\s*Error|simulation\(s\) aborted|Timestep too small|Unable to open|mismatched XSPICE", text):
        raise RuntimeError(f"{name}: ngspice failed, see {log}")
    return log


def search(header, netlist, folder, vdd):
    report("comp_trim: trim search with the logic")
    text = fill(BENCHES / "comp_trim_search.sp", {
        "HEADER": header, "NETLIST": netlist, "KIT": standard_cells(), "CTRL": rooted_netlists(folder, LOGIC_BUILD, top=False),
        "VCM": COMMON_MODE,
        "STOP": SEARCH_READ_US + 0.1, "READ": SEARCH_READ_US})
    log = simulate(text, "search", folder)
    names = [f"level_bit{bit}" for bit in range(6)] + ["level_short", "short_peak"]
    levels = read_figures(log, names)
    if levels["short_peak"] < vdd / 2:
        raise RuntimeError("search: SHORT never rose, so the logic did not run the trim search")
    if levels["level_short"] > vdd / 2:
        raise RuntimeError(f"search: SHORT still high at {SEARCH_READ_US} us, the search did not finish")
    return trim_code([levels[f"level_bit{bit}"] for bit in range(6)], vdd)


def measure(header, netlist, folder, code):
    report(f"comp_trim: trip point at trim code {code}")
    side_a, side_b = staircase(STAIR_START_MV, STAIR_STEP_MV, STAIR_LEVELS, COMMON_MODE)
    sources = []
    for bit in range(6):
        level = "{vdd}" if code >> bit & 1 else "0"
        sources.append(f"VT{bit} code{bit} 0 {level}")
        sources.append(f"XB{bit} code{bit} 0 0 vdd vdd t{bit} sky130_fd_sc_hd__buf_1")
    measures = []
    for k in range(STAIR_LEVELS):
        measures.append(f"meas tran decision{k} find v(comp) at={k + 1.4:g}u")
        measures.append(f'echo "decision{k} = $&decision{k}"')
    text = fill(BENCHES / "comp_trim_measure.sp", {
        "HEADER": header, "NETLIST": netlist, "KIT": standard_cells(), "STAIR_A": side_a, "STAIR_B": side_b,
        "CODE_SOURCES": "\n".join(sources), "MEASURES": "\n".join(measures),
        "STOP": STAIR_LEVELS + 0.5})
    log = simulate(text, "measure", folder)
    return read_figures(log, [f"decision{k}" for k in range(STAIR_LEVELS)])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-off", type=int, default=0,
                        help="apply the searched trim code plus this many steps before measuring")
    options = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        searched = search(header, netlist, folder, vdd)
        applied = min(63, max(0, searched + options.step_off))
        levels = measure(header, netlist, folder, applied)
        decisions = [levels[f"decision{k}"] > vdd / 2 for k in range(STAIR_LEVELS)]
        try:
            trip = trip_point_mv(STAIR_START_MV, STAIR_STEP_MV, decisions)
        except OutOfRange as beyond:
            trip = beyond.args[0]
            report(f"comp_trim: the trip point lies beyond {trip:+.4f} mV, so offset_mv is a lower bound")
    except (RuntimeError, ValueError) as error:
        report(f"comp_trim: {error}")
        return 1
    print(f"search_code = {searched}")
    print(f"trim_code = {applied}")
    print(f"trip_mv = {trip:.4f}")
    print(f"offset_mv = {abs(trip):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
