#!/usr/bin/env python3
"""Datasheet curves from the model records and the sign-off's sweep

Usage: python3 scripts/datasheet_plots.py [SIGNOFF_FOLDER]

Reads build/records/transfer_CORNER.csv (make model_transfer) and the transistor raw codes of
a whole sign-off run (SIGNOFF_FOLDER/spec/sweep/CORNER/command.log, by default the last run in
build/signoff/canary_therm), and writes doc/transfer.png and doc/error.png.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "build" / "records"
SIGNOFF = ROOT / "build" / "signoff" / "canary_therm"
CORNERS = [("tt", "tt", "tt, 1.8 V"), ("ss", "ss_cold", "ss, 1.62 V"), ("ff", "ff_hot", "ff, 1.98 V")]
SWEEP_TEMPS = [("m20", -20), ("0", 0), ("20", 20), ("27", 27), ("40", 40), ("60", 60), ("80", 80), ("100", 100)]


def read_transfer(corner):
    path = RECORDS / f"transfer_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing (make model_transfer)")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 961:
        raise ValueError(f"{path} holds {len(rows)} temperatures, not 961 (-20 to 100 C an eighth of a degree apart)")
    return ([float(r["temp_c"]) for r in rows], [int(r["raw"]) for r in rows],
            [int(r["code"]) for r in rows], [float(r["error_c"]) for r in rows])


def read_sweep(signoff, corner):
    path = Path(signoff) / "spec" / "sweep" / corner / "command.log"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing (signoff run signoff/canary_therm.toml)")
    text = path.read_text()
    raws = []
    for name, temp in SWEEP_TEMPS:
        match = re.search(rf"^raw_{name}c = (\d+)$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"{path} has no raw_{name}c")
        raws.append((temp, int(match.group(1))))
    return raws


def main(signoff=SIGNOFF):
    figure, (raw_axis, code_axis) = plt.subplots(1, 2, figsize=(9, 3.6))
    error_figure, error_axis = plt.subplots(figsize=(6, 3.4))
    for corner, sweep_corner, label in CORNERS:
        temps, raws, codes, errors = read_transfer(corner)
        line, = raw_axis.plot(temps, raws, label=f"{label} model")
        sweep = read_sweep(signoff, sweep_corner)
        raw_axis.plot([t for t, _ in sweep], [r for _, r in sweep], "o", color=line.get_color(),
                      markersize=4, label=f"{label} transistors")
        code_axis.step(temps, codes, where="mid", color=line.get_color(), label=label)
        inside = [(t, e) for t, e, c in zip(temps, errors, codes) if 0 < c < 127]
        error_axis.plot([t for t, _ in inside], [e for _, e in inside], color=line.get_color(), label=label)
    code_axis.plot([-20, 100], [0, 128], "k:", linewidth=0.8, label="ideal")
    error_axis.axhline(3.0, color="k", linestyle=":", linewidth=0.8)
    error_axis.axhline(-3.0, color="k", linestyle=":", linewidth=0.8)
    for axis, label in ((raw_axis, "raw code"), (code_axis, "code after the trim at 27 C"),
                        (error_axis, "reading error (C)")):
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel(label)
        axis.legend(fontsize=7)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "transfer.png", dpi=90)
    error_figure.tight_layout()
    error_figure.savefig(ROOT / "doc" / "error.png", dpi=90)
    print("datasheet_plots: wrote doc/transfer.png and doc/error.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(*sys.argv[1:2]))
    except (FileNotFoundError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
