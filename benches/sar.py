#!/usr/bin/env python3
"""Logic bench and reset test in Icarus."""

import argparse
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

SOURCES = ["rtl/canary_therm_correction.sv", "rtl/canary_therm_ctrl.sv", "model/canary_therm_model.sv"]
BUILD = Path("build/sar")


Mode = namedtuple("Mode", "top figure count")


MODES = {
    "bench": Mode("sar_tb", "failures", "checks"),
    "reset": Mode("sar_reset", "unknown_outputs", "samples"),
}


def report(message):
    print(message, file=sys.stderr, flush=True)


def judge(log, returncode, mode):
    """The figure of a finished run; a crash, a run with no checks or a missing figure is an error."""
    if returncode != 0:
        raise ValueError(f"{mode.top} exited with {returncode}")
    counts = re.findall(rf"^{mode.top}: (\S+) {mode.count}\s*$", log, re.M)
    if len(counts) != 1 or not counts[0].isdigit() or int(counts[0]) == 0:
        raise ValueError(f"{mode.top} printed no count of {mode.count}")
    values = re.findall(rf"^{mode.figure} = (.*)$", log, re.M)
    if len(values) != 1:
        raise ValueError(f"{mode.top} printed {len(values)} lines of {mode.figure}, not one")
    value = values[0].strip()
    if not value.isdigit():
        raise ValueError(f"{mode.top} printed {mode.figure} = {value}, not a count")
    return int(value)


def compile_bench(mode, sources, build):
    build.mkdir(parents=True, exist_ok=True)
    program = build / f"{mode.top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", mode.top, "-o", str(program),
               *sources, f"benches/{mode.top}.sv"]
    result = subprocess.run(command, capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        report(line)
    if result.returncode != 0:
        raise ValueError(f"iverilog exited with {result.returncode}")
    return program


def run_bench(program, log_path):
    """Run vvp and keep its log.

    Each line is relayed with a prefix, so that a figure that the bench printed is never read
    from a run that this script then rejects.
    """
    lines = []
    with subprocess.Popen(["vvp", "-n", str(program)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        for line in process.stdout:
            lines.append(line)
            report(f"vvp: {line.rstrip()}")
    log = "".join(lines)
    Path(log_path).write_text(log)
    return log, process.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    args = parser.parse_args(argv)
    mode = MODES[args.mode]

    try:
        # Compile the bench with the logic and the model
        report(f"sar: compiling {mode.top} into {BUILD}")
        program = compile_bench(mode, SOURCES, BUILD)

        # Run it and read its figure
        report(f"sar: running {program}")
        log, returncode = run_bench(program, BUILD / f"{mode.top}.log")
        value = judge(log, returncode, mode)
    except (OSError, ValueError) as error:
        report(f"sar: {error}")
        return 1

    print(f"{mode.figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
