#!/usr/bin/env python3
# canary-therm logic flow and corner timing

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/flow")
DESIGN = "sky130hd/canary_therm_ctrl/base"

# Slow and fast corners, each with its Liberty and its RC rules
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}

# Worst slack lines of OpenSTA's report_worst_slack
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def route_violations(metrics_text):
    try:
        count = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no violation count in the routing metrics ({error})")
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"unreadable violation count {count!r}")
    return count


def worst_slack(report_text):
    found = {}
    for side, value in SLACK_LINE.findall(report_text):
        if side in found:
            raise FlowError(f"two worst {side} slacks in one report")
        try:
            found[side] = float(value)
        except ValueError:
            raise FlowError(f"unreadable {side} slack {value!r}")
        if not math.isfinite(found[side]):
            raise FlowError(f"{side} slack is {value}, so nothing was timed")
    if set(found) != {"max", "min"}:
        raise FlowError("the report lacks the setup or the hold slack")
    return min(found.values())


def design_size(metrics_text):
    try:
        metrics = json.loads(metrics_text)
        cells = (metrics["finish__design__instance__count__stdcell"]
                 - metrics["finish__design__instance__count__class:tap_cell"])
        area = float(metrics["finish__design__core__area"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no cell count or core area in the final metrics ({error})")
    if not isinstance(cells, int) or cells <= 0 or not area > 0:
        raise FlowError(f"unreadable size: {cells!r} cells, {area!r} um2")
    return cells, area


def run(command, log, environment=None):
    start = time.time()
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    print(f"flow: done in {time.time() - start:.0f} s, log in {log}", flush=True)


def environment_path(name):
    value = os.environ.get(name, "")
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} does not name a folder")
    return Path(value)


def main():
    os.chdir(ROOT)
    pdk = environment_path("PDK_ROOT")
    flow_home = environment_path("FLOW_HOME")

    # Start from an empty folder so that no old report is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    results = WORK / "results" / DESIGN
    logs = WORK / "logs" / DESIGN

    # Run the stock flow up to the final database
    # Its lvs target fails as installed, so the flow stops at finish.
    print("flow: synthesis to detailed routing and fill", flush=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
         f"WORK_HOME={ROOT / WORK}", "finish"], WORK / "flow.log")

    # Time the routed design at each corner in a session of its own
    slacks = {}
    for corner, (liberty, rc) in CORNERS.items():
        print(f"flow: timing at the {corner} corner", flush=True)
        environment = dict(
            os.environ,
            CORNER_LIBERTY=str(pdk / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / liberty),
            CORNER_RCX_RULES=str(pdk / f"sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre"),
            CORNER_ODB=str(results / "6_final.odb"),
            CORNER_SDC="flow/canary_therm_ctrl.sdc",
            CORNER_SPEF=str(WORK / f"{corner}.spef"),
            CORNER_PATHS=str(WORK / f"paths_{corner}.rpt"),
            CORNER_REPORT=str(WORK / f"slack_{corner}.rpt"),
        )
        run(["openroad", "-exit", "-no_init", "-threads", "1", "flow/corner_timing.tcl"],
            WORK / f"timing_{corner}.log", environment)
        slacks[corner] = worst_slack(read_report(WORK / f"slack_{corner}.rpt"))

    # Read the router's violations and the design's size
    violations = route_violations(read_report(logs / "5_2_route.json"))
    cells, area = design_size(read_report(logs / "6_report.json"))

    # Print the figures only once every one of them was read
    print(f"route_violations = {violations}")
    print(f"worst_slack_slow_ns = {slacks['slow']:.4f}")
    print(f"worst_slack_fast_ns = {slacks['fast']:.4f}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {area:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: failed: {error}", file=sys.stderr)
        sys.exit(1)
