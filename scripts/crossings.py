#!/usr/bin/env python3
"""Shortest benches at the crossings outside CI"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.kit import SPICEINIT, block_netlist, model_header, rooted_netlists, standard_cells  # noqa: E402

CONFIG = ROOT / "signoff" / "canary_therm.toml"
# The drawn blocks' own benches, such as the comparator's staircase, are in the layout configuration
LAYOUT_CONFIG = ROOT / "signoff" / "canary_therm_layout.toml"
LOGIC_BUILD = ROOT / "build" / "rtl" / "canary_therm_cosim.vvp"
BENCHES = ["core_zero", "comp_staircase", "trim_step", "convert"]
# Command benches whose deck runs here as it is, with the logic build that their script gives it
COMMAND_DECKS = {"convert": ("benches/convert.sp", "canary_therm_cosim_settled.vvp")}
JOBS = 4
SEED = 1
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
PRINTED = re.compile(r'^\s*echo\s+"(\w+) = ', re.M)
FAILED = re.compile(r"(?mi)^\s*error|simulation\(s\) aborted|timestep too small|unable to open|"
                    r"mismatched xspice|no such vector")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)


@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    temp: float
    vdd: float
    rescap: str


CONDITIONS = [
    Condition("ss_cold", "ss", -20, 1.62, "high"),
    Condition("ff_hot_1v62", "ff", 100, 1.62, "low"),
    Condition("ss_cold_rc_low", "ss", -20, 1.62, "low"),
    Condition("ff_hot_rc_high", "ff", 100, 1.98, "high"),
]


class RunFailed(RuntimeError):
    pass


def report(message):
    print(message, flush=True)


def configuration(path=CONFIG, layout_path=LAYOUT_CONFIG):
    """Deck of every bench and the leaf cells, as the sign-off configurations name them."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    decks = {}
    if layout_path is not None and Path(layout_path).is_file():
        with open(layout_path, "rb") as handle:
            decks = {bench["name"]: ROOT / bench["deck"] for bench in tomllib.load(handle).get("bench", [])
                     if "deck" in bench}
    decks.update({bench["name"]: ROOT / bench["deck"] for bench in config.get("bench", []) if "deck" in bench})
    named = {bench["name"] for bench in config.get("bench", [])}
    decks.update({name: ROOT / deck for name, (deck, _) in COMMAND_DECKS.items() if name in named})
    return decks, [block_netlist(cell) for cell in config["library"]["cells"]]


def expected_figures(deck_text):
    """Names that the deck echoes as figures."""
    names = list(dict.fromkeys(PRINTED.findall(deck_text)))
    if not names:
        raise ValueError("the deck echoes no figures")
    return names


def resolve(path, deck):
    path = path.strip("\"'").replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT"))
    path = Path(path.replace("$ROOT", str(ROOT)))
    return path if path.is_absolute() else (deck.parent / path).resolve()


def compose(deck, condition, cells, folder, logic_build="canary_therm_cosim.vvp"):
    """Run deck of one bench at one condition: the kit's models, temperature, supply and cells
    ahead of the bench's own lines."""
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise ValueError(f"{deck}: no title line")
    kit_cells = standard_cells().resolve()
    top = (ROOT / "spice" / "canary_therm.sp").resolve()
    own = {cell.resolve() for cell in cells}

    out = [lines[0]]
    out += model_header(condition.process, condition.rescap)
    out += [f".option seed={SEED}", f".temp {condition.temp:g}", f".param vdd={condition.vdd:g}",
            f".include {kit_cells}"]
    out += [f".include {cell}" for cell in cells]

    # Point the deck's includes at this run's copies
    for line in lines[1:]:
        found = INCLUDE.match(line)
        if not found:
            out.append(line)
            continue
        path = resolve(found.group(1), deck)
        if path == kit_cells or path in own:
            continue
        if path == top:
            # The top's logic wrapper needs the project's root written into its d_cosim model
            rooted_netlists(folder, logic_build)
            out.append(f".include {folder / 'canary_therm.sp'}")
        else:
            out.append(f".include {path}")
    return "\n".join(out) + "\n"


def read_figures(log_text, names):
    """Figures that a run printed; a missing or garbled one, or an ngspice error, fails the run."""
    error = FAILED.search(log_text)
    if error:
        raise RunFailed(f"ngspice reported '{error.group(0).strip()}'")
    printed = dict(FIGURE.findall(log_text))
    values = {}
    for name in names:
        if name not in printed:
            raise RunFailed(f"no figure {name}")
        try:
            values[name] = float(printed[name])
        except ValueError:
            raise RunFailed(f"{name} = {printed[name]} is not a number") from None
    return values


def run(deck, condition, cells, out):
    """Simulate one bench at one condition in its own folder and return its figures."""
    folder = out / condition.name / deck.stem
    folder.mkdir(parents=True, exist_ok=True)
    names = expected_figures(deck.read_text())

    # Give every run its own .spiceinit, because ngspice reads it from the working folder
    (folder / ".spiceinit").write_text(SPICEINIT + "set numdgt=10\n")
    logic_build = COMMAND_DECKS.get(deck.stem, (None, "canary_therm_cosim.vvp"))[1]
    (folder / "run.sp").write_text(compose(deck, condition, cells, folder, logic_build))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / "run.log"
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise RunFailed(f"ngspice exited with {done.returncode}, see {log}")
    try:
        return read_figures(done.stdout, names)
    except RunFailed as error:
        raise RunFailed(f"{error}, see {log}") from None


def table(bench, names, results):
    """Figures of one bench, a column for each condition."""
    width = max(len(name) for name in names)
    rows = [f"{bench}", f"  {'':<{width}}" + "".join(f" {condition.name:>16}" for condition in CONDITIONS)]
    for name in names:
        entries = []
        for condition in CONDITIONS:
            outcome = results.get((condition.name, bench))
            if isinstance(outcome, dict):
                entries.append(f"{outcome[name]:>16.6g}")
            else:
                entries.append(f"{'failed':>16}")
        rows.append(f"  {name:<{width}}" + "".join(f" {entry}" for entry in entries))
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    args = parser.parse_args()
    out = Path(args.out)

    # Check the decks and the compiled logic
    decks, cells = configuration()
    missing = [bench for bench in BENCHES if bench not in decks]
    if missing:
        report(f"crossings: no deck for {', '.join(missing)} in {CONFIG}")
        return 1
    if not LOGIC_BUILD.is_file():
        report(f"crossings: {LOGIC_BUILD} is missing; run make rtl")
        return 1

    for condition in CONDITIONS:
        report(f"crossings: {condition.name} is {condition.process}, {condition.temp:g} C, {condition.vdd:g} V, "
               f"R and C {condition.rescap}")

    # Start the long converter runs first
    cases = [(condition, bench) for bench in reversed(BENCHES) for condition in CONDITIONS]
    report(f"crossings: {len(cases)} runs, {JOBS} at a time, in {out}")

    def attempt(case):
        condition, bench = case
        report(f"  start {bench} at {condition.name}")
        try:
            figures = run(decks[bench], condition, cells, out)
        except (RunFailed, ValueError, RuntimeError, OSError) as error:
            report(f"  FAILED {bench} at {condition.name}: {error}")
            return error
        report(f"  done {bench} at {condition.name}")
        return figures

    # Run every case
    with ThreadPoolExecutor(JOBS) as pool:
        outcomes = list(pool.map(attempt, cases))
    results = {(condition.name, bench): outcome for (condition, bench), outcome in zip(cases, outcomes)}

    # Print the figures
    for bench in BENCHES:
        report("")
        report(table(bench, expected_figures(decks[bench].read_text()), results))

    failed = [key for key, outcome in results.items() if not isinstance(outcome, dict)]
    report("")
    if failed:
        report(f"crossings: {len(failed)} of {len(results)} runs gave no figures: "
               + ", ".join(f"{bench} at {name}" for name, bench in failed))
        return 1
    report(f"crossings: all {len(results)} runs gave their figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
