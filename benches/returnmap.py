#!/usr/bin/env python3
"""Equilibria and loop gain of the core's return map"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.rawfile import read_raw  # noqa: E402
from measure.returnmap import equilibria  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    plot = read_raw(folder / "returnmap.raw")[0]
    found = equilibria(plot["v(pgin)"].real, plot["v(pgout)"].real)
    print(f"returnmap: {len(found)} equilibria at mirror line {[round(x, 4) for x, _ in found]} V")
    print(f"equilibria = {len(found)}")
    if found:
        print(f"loop_gain = {max(gain for _, gain in found):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
