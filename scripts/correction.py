"""Fixed correction table of canary-therm"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.temperature import RAW_BITS, RAW_MAX  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Typical transfer as (temperature in C, raw code in half units)
# Crossings of the transistor transfer sweep at tt and 1.8 V (make transfer, schematic, the
# nine-bit array with its half unit)
TRANSFER = [
    (-20.0, 397.05), (-10.0, 383.04), (0.0, 367.94), (10.0, 351.59), (20.0, 333.91),
    (27.0, 320.60), (30.0, 314.66), (40.0, 293.65), (50.0, 270.76), (60.0, 245.71),
    (70.0, 218.28), (80.0, 188.27), (90.0, 155.50), (100.0, 119.77),
]
DEGREE = 3

# Code scale
ANCHOR_C = 27.0
CODE_ZERO_C = -20.0
CODE_STEP_C = 0.9375
CODE_MAX = 127
DISTANCE_MAX = RAW_MAX
# The distance raw - offset in the logic, signed
DISTANCE_BITS = RAW_BITS + 1

# Accepted size of the transfer's slope, in C per raw code of half a unit
SLOPE_MIN = 0.15
SLOPE_MAX = 1.0
MINIMUM_POINTS = 4

RTL_PATH = ROOT / "rtl" / "canary_therm_correction.sv"
BENCH_PATH = ROOT / "benches" / "correction_table.inc"


class TransferError(ValueError):
    """The typical transfer cannot give a correction."""


def report(message):
    print(f"correction: {message}", flush=True)


def checked_points(points):
    """Return the points as float pairs sorted by temperature, or raise TransferError."""
    if not points:
        raise TransferError("no transfer points are given")
    pairs = []
    for number, point in enumerate(points):
        try:
            temperature, raw = (float(value) for value in point)
        except (TypeError, ValueError):
            raise TransferError(f"point {number} is not a (temperature, raw code) pair: {point!r}") from None
        if not (math.isfinite(temperature) and math.isfinite(raw)):
            raise TransferError(f"point {number} is not finite: {point!r}")
        pairs.append((temperature, raw))
    if len(pairs) < MINIMUM_POINTS:
        raise TransferError(f"{len(pairs)} transfer points given, at least {MINIMUM_POINTS} are needed")

    pairs.sort()
    temperatures = np.array([pair[0] for pair in pairs])
    raws = np.array([pair[1] for pair in pairs])
    if np.any(np.diff(temperatures) == 0):
        raise TransferError("two transfer points share one temperature")
    steps = np.diff(raws)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise TransferError("the raw code is not monotonic in temperature")
    if not temperatures[0] <= ANCHOR_C <= temperatures[-1]:
        raise TransferError(f"the points do not span the trim temperature of {ANCHOR_C:g} C")
    return temperatures, raws


class Fit:
    """Temperature as a polynomial of the raw code, extended by its end tangents."""

    def __init__(self, points, degree=DEGREE):
        if degree not in (2, 3):
            raise TransferError(f"the fit's degree must be 2 or 3, not {degree}")
        temperatures, raws = checked_points(points)
        self.span = (float(temperatures.min()), float(temperatures.max()))
        self.low = float(raws.min())
        self.high = float(raws.max())
        self.polynomial = np.polynomial.Polynomial.fit(raws, temperatures, degree)
        self.slope = self.polynomial.deriv()
        self.rising = raws[-1] > raws[0]

        # Check the local slope over the whole span
        grid = np.linspace(self.low, self.high, 1001)
        local = self.slope(grid)
        sign = 1.0 if self.rising else -1.0
        if np.any(sign * local <= 0):
            raise TransferError("the fitted temperature is not monotonic in the raw code")
        size = np.abs(local)
        if size.min() < SLOPE_MIN or size.max() > SLOPE_MAX:
            raise TransferError(
                f"the fitted slope runs from {size.min():.3f} to {size.max():.3f} C per code, "
                f"outside {SLOPE_MIN} to {SLOPE_MAX}")

        self.raw_anchor = self._solve(ANCHOR_C)

    def _solve(self, temperature):
        low, high = self.low, self.high
        below = self.polynomial(low) < temperature
        for _ in range(100):
            middle = 0.5 * (low + high)
            if (self.polynomial(middle) < temperature) == below:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def raw_of(self, temperature):
        """Raw code at which the typical transfer reads a temperature inside its span."""
        if not self.span[0] <= temperature <= self.span[1]:
            raise TransferError(f"{temperature} C is outside the transfer's span")
        return self._solve(temperature)

    def temperature(self, raw):
        if raw < self.low:
            return float(self.polynomial(self.low) + self.slope(self.low) * (raw - self.low))
        if raw > self.high:
            return float(self.polynomial(self.high) + self.slope(self.high) * (raw - self.high))
        return float(self.polynomial(raw))


def code_of(temperature, clip=True):
    """Output code of a temperature, rounded half up, and clipped to 0 and 127 unless clip is false."""
    code = math.floor((temperature - CODE_ZERO_C) / CODE_STEP_C + 0.5)
    return min(CODE_MAX, max(0, code)) if clip else code


def table(points=TRANSFER, degree=DEGREE, clip=True):
    """Return the fit and the code for every distance from -DISTANCE_MAX to DISTANCE_MAX.

    With clip false the codes run on past 0 and 127 along the fit's end tangents, so a
    reading beyond either end of the output keeps its error.
    """
    fit = Fit(points, degree)
    reference = fit.temperature(fit.raw_anchor)
    codes = {}
    for distance in range(-DISTANCE_MAX, DISTANCE_MAX + 1):
        temperature = fit.temperature(fit.raw_anchor + distance) - reference + ANCHOR_C
        codes[distance] = code_of(temperature, clip)

    # Check that the code rises with temperature
    steps = np.diff([codes[distance] for distance in sorted(codes)])
    if fit.rising and np.any(steps < 0) or not fit.rising and np.any(steps > 0):
        raise TransferError("the table is not monotonic")
    return fit, codes


def saturated_span(codes):
    """Distances outside which the code stays at its end value."""
    low = -DISTANCE_MAX
    while codes[low + 1] == codes[-DISTANCE_MAX]:
        low += 1
    high = DISTANCE_MAX
    while codes[high - 1] == codes[DISTANCE_MAX]:
        high -= 1
    return low, high


def distance_literal(distance):
    return f"-{DISTANCE_BITS}'sd{-distance}" if distance < 0 else f"{DISTANCE_BITS}'sd{distance}"


def rtl_text(fit, codes):
    low, high = saturated_span(codes)
    lines = [
        "// Generated by scripts/correction.py. Do not edit this file: change the",
        "// transfer in the script and run it again.",
        "",
        "// canary-therm fixed correction",
        "",
        f"// Typical raw code at {ANCHOR_C:g} C is {fit.raw_anchor:.2f}, and the transfer is "
        f"{'rising' if fit.rising else 'falling'}.",
        "",
        "package canary_therm_correction;",
        "",
        f"    function automatic logic [6:0] code_of(input logic signed [{DISTANCE_BITS - 1}:0] distance);",
        f"        if (distance <= {distance_literal(low)}) return 7'd{codes[-DISTANCE_MAX]};",
        f"        if (distance >= {distance_literal(high)}) return 7'd{codes[DISTANCE_MAX]};",
        "        case (distance)",
    ]
    for distance in range(low + 1, high):
        lines.append(f"            {distance_literal(distance)}: return 7'd{codes[distance]};")
    lines += [
        f"            default: return 7'd{codes[DISTANCE_MAX]};",
        "        endcase",
        "    endfunction",
        "",
        "endpackage",
    ]
    return "\n".join(lines) + "\n"


def bench_text(fit, codes):
    # Keep only the points next to a step, because pwl interpolates between
    # them and is read at whole distances alone.
    kept = []
    for distance in range(-DISTANCE_MAX, DISTANCE_MAX + 1):
        before = codes.get(distance - 1, codes[distance])
        after = codes.get(distance + 1, codes[distance])
        if before != codes[distance] or after != codes[distance] or abs(distance) == DISTANCE_MAX:
            kept.append(f"{distance},{codes[distance]}")
    lines = [
        "* Generated by scripts/correction.py. Do not edit this file: change the",
        "* transfer in the script and run it again.",
        "",
        "* canary-therm fixed correction for the benches",
        "",
        ".subckt correction_table distance code",
        "bcode code 0 v = pwl(v(distance),",
    ]
    for start in range(0, len(kept), 8):
        lines.append("+ " + ", ".join(kept[start:start + 8]) + ("," if start + 8 < len(kept) else ")"))
    lines.append(".ends correction_table")
    return "\n".join(lines) + "\n"


def main(argv=None, points=TRANSFER, degree=DEGREE):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL_PATH, help="SystemVerilog table to write")
    parser.add_argument("--bench", type=Path, default=BENCH_PATH, help="ngspice table to write")
    parser.add_argument("--check", action="store_true",
                        help="compare with the files on disk instead of writing them")
    options = parser.parse_args(argv)

    try:
        fit, codes = table(points, degree)
    except TransferError as error:
        report(f"error: {error}")
        return 1
    low, high = saturated_span(codes)
    report(f"fit of degree {degree} to {len(points)} points, "
           f"{'rising' if fit.rising else 'falling'} transfer")
    report(f"typical raw code at {ANCHOR_C:g} C is {fit.raw_anchor:.3f}")
    report(f"code {codes[0]} at distance 0, codes change from distance {low + 1} to {high - 1}")

    outputs = [(options.rtl, rtl_text(fit, codes)), (options.bench, bench_text(fit, codes))]
    stale = 0
    for path, text in outputs:
        if options.check:
            if not path.is_file() or path.read_text() != text:
                report(f"{path} is not the script's output")
                stale += 1
            else:
                report(f"{path} is current")
        else:
            path.write_text(text)
            report(f"wrote {path}")
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
