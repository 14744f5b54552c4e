#!/usr/bin/env python3
"""Mismatch run of the core, steered array and outputs"""

import argparse
import math
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.temperature import LSB_C, RAW_BITS, corrected_error, worst  # noqa: E402
from measure.transfer import TransferError, fractional_crossing  # noqa: E402
from scripts.correction import TRANSFER, Fit, table  # noqa: E402
from scripts.kit import SPICEINIT, block_instances, model_header  # noqa: E402

SEEDS = range(1, 31)
TEMPS = [-20, 0, 20, 27, 40, 60, 80, 100]
TRIM_C = 27
CORNER = "tt"
VDD = 1.8
BITS = RAW_BITS
# The fixed bank of 27 units, in the half units that the code counts
FIXED_UNITS = 54
JOBS = 3
UNITS = r"XU\d[AB]?|XFIX"
# The half unit is two unit fingers in series, whose lower one carries the bit's current
HALF_UNIT = "XU0B"
NODES = {"va": "v(va)", "vb": "v(vb)"}
THREE_SIGMA_GOAL_C = 2.0

# Each point is solved at RELTOL and checked by a second solve at CHECK_RELTOL, which must
# land within REPEAT_V on VA and VB
RELTOL = 1e-4
CHECK_RELTOL = 1e-3
REPEAT_V = 2e-3

# Void a point on any ngspice error and on a fallback to a transient operating point,
# which can settle in another of the core's states
FAILURE = re.compile(r"error|abort|too small|transient op started|no such", re.IGNORECASE)


class SearchError(RuntimeError):
    pass


def report(message):
    print(message, flush=True)


def split_fingers(text, names=UNITS):
    """Return a netlist with the named multi-finger devices split into single-finger instances.

    The kit draws one mismatch per instance, so a bit of 2^k unit fingers written as one
    device would move all its units together. The split keeps the nets, so the fingers
    of a bit still share their drain as in the schematic.
    """
    lines = []
    for line in text.splitlines():
        fields = line.split()
        fingers = [field for field in fields if field.lower().startswith("nf=")]
        if not fields or not re.fullmatch(names, fields[0], re.IGNORECASE) or fingers in ([], ["nf=1"]):
            lines.append(line)
            continue
        if not re.fullmatch(r"nf=\d+", fingers[0], re.IGNORECASE):
            raise ValueError(f"finger count is not a whole number: {line}")
        count = int(fingers[0][3:])
        parameters = {}
        for field in fields[1:]:
            if "=" in field:
                key, value = field.split("=", 1)
                parameters[key.lower()] = value
        missing = {"w", "l", "ad", "as", "pd", "ps"} - set(parameters)
        if missing:
            raise ValueError(f"{fields[0]} gives no {', '.join(sorted(missing))}")
        nets = [field for field in fields[1:] if "=" not in field]
        if len(nets) != 5:
            raise ValueError(f"{fields[0]} does not have four nets and a model")

        # Share width and junctions among fingers
        single = {key: float(parameters[key]) / count for key in ("w", "ad", "as", "pd", "ps")}
        for finger in range(count):
            lines.append(f"{fields[0]}_{finger} {' '.join(nets)} w={single['w']:.6g} l={parameters['l']} nf=1 "
                         f"ad={single['ad']:.6g} as={single['as']:.6g} pd={single['pd']:.6g} ps={single['ps']:.6g}")
    return "\n".join(lines) + "\n"


def expand_multipliers(text):
    """Return a netlist with every device of multiplier M > 1 written out as M instances.

    A merged extraction gives a bit's units, or a device's parallel fingers, as one instance
    with M, and copies made with M share one mismatch draw.
    """
    lines = []
    for line in text.splitlines():
        fields = line.split()
        multipliers = [field for field in fields if field.lower().startswith("m=")]
        if not fields or not fields[0][:1] in "Xx" or not multipliers:
            lines.append(line)
            continue
        if len(multipliers) > 1 or not re.fullmatch(r"m=\d+", multipliers[0], re.IGNORECASE):
            raise ValueError(f"multiplier is not one whole number: {line}")
        count = int(multipliers[0][2:])
        if count < 1:
            raise ValueError(f"multiplier below one: {line}")
        rest = " ".join(field for field in fields[1:] if field is not multipliers[0])
        lines += [f"{fields[0]}_{copy} {rest}" if count > 1 else f"{fields[0]} {rest}" for copy in range(count)]
    return "\n".join(lines) + "\n"


def checked(difference):
    """VA - VB at a code, asked of difference once a code and refused when it is not finite."""
    values = {}

    def at(code):
        if code not in values:
            value = float(difference(code))
            if not math.isfinite(value):
                raise SearchError(f"VA - VB at code {code} is {value}")
            values[code] = value
        return values[code]

    return at


def search_code(difference, bits=BITS):
    """Return the code on which an ideal comparator's search ends, from VA - VB at a code.

    A trial bit is kept when VA - VB is above zero, as the comparator's output is high
    there and the straight search keeps the bit. The code is therefore the last one below
    the crossing. An exact tie drops the bit here and keeps it in the swapped search, so
    the converter's rounded mean would read the tie code, one above.
    """
    at = checked(difference)

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if at(trial) > 0:
            code = trial

    # Check the ends, because inside the range the code was a kept trial and the next one a dropped trial
    if code == (1 << bits) - 1:
        raise SearchError(f"VA is above VB at every code, {at(code):+.3g} V at code {code}")
    if code == 0 and at(0) <= 0:
        raise SearchError(f"VA is not above VB at code 0 ({at(0):+.3g} V), so the crossing is below the range")
    return code


def near_code(difference, guess, bits=BITS, steps=8):
    """Return the code on which the search ends, found from a guess near the crossing.

    It is the code whose VA - VB is above zero while the next code's is not, so on a
    transfer that falls with the code it is the code of search_code, found in a few points.
    From each pair of neighbours the local slope gives the jump to the next pair.
    """
    top = (1 << bits) - 1
    at = checked(difference)

    code = min(max(int(guess), 0), top - 1)
    for _ in range(steps):
        below, above = at(code), at(code + 1)
        if below > 0 >= above:
            return code
        if code == top - 1 and above > 0:
            raise SearchError(f"VA is above VB at every code, {above:+.3g} V at code {top}")
        if code == 0 and below <= 0:
            raise SearchError(f"VA is not above VB at code 0 ({below:+.3g} V), so the crossing is below the range")
        if not below > above:
            raise SearchError(f"VA - VB does not fall from code {code} to {code + 1}")
        jump = math.floor(below / (below - above))
        if jump == 0:
            jump = -1
        code = min(max(code + jump, 0), top - 1)
    raise SearchError(f"no crossing within {steps} pairs of code {guess}")


def array_inl(fixed, bits, fixed_units=FIXED_UNITS):
    """Return the array's integral nonlinearity in LSB at every code.

    fixed is the current of the fixed bank into MB and bits are the currents of bits 0 up,
    and fixed_units is the fixed bank's size in LSB. The LSB is the mean current of the whole
    array a code step, so a common gain error of the array, which the VA copy's ratio and the
    trim take up, is not counted.
    """
    try:
        currents = np.array([fixed, *bits], dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"currents are not numbers: {fixed!r}, {bits!r}") from None
    if currents.ndim != 1 or len(currents) < 2:
        raise ValueError("need the fixed bank's current and at least one bit")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError(f"currents must be finite and positive: {currents.tolist()}")

    count = len(currents) - 1
    lsb = currents.sum() / (fixed_units + 2 ** count - 1)
    codes = np.arange(2 ** count)
    steered = (codes[:, None] >> np.arange(count)) & 1
    total = currents[0] + steered @ currents[1:]
    return total / lsb - (fixed_units + codes)


def largest(values):
    """Return the largest magnitude and its index."""
    value, index = worst(values)
    return abs(value), index


@dataclass
class Population:
    mean: np.ndarray
    sigma: np.ndarray
    three_sigma: np.ndarray
    widest: int
    largest: float
    sample: int
    temp: int
    met: bool


def population(errors, goal=THREE_SIGMA_GOAL_C):
    """Spread of the reading error over the samples, one row a sample and one column a temperature.

    sigma is the sample standard deviation (n - 1), because the samples estimate the spread
    of every part, so fewer than two samples are refused.
    """
    try:
        errors = np.array(errors, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the errors are not numbers") from None
    if errors.ndim != 2 or errors.shape[1] == 0:
        raise ValueError(f"need one row of errors a sample, got the shape {errors.shape}")
    if errors.shape[0] < 2:
        raise ValueError(f"a sigma needs at least two samples, got {errors.shape[0]}")
    if not np.all(np.isfinite(errors)):
        raise ValueError("the errors hold NaN or infinity")

    # Spread at each temperature, then the widest and the single worst reading
    mean = errors.mean(axis=0)
    sigma = errors.std(axis=0, ddof=1)
    three_sigma = 3 * sigma
    widest = int(np.argmax(three_sigma))
    sample, temp = np.unravel_index(int(np.argmax(np.abs(errors))), errors.shape)
    return Population(mean, sigma, three_sigma, widest, float(errors[sample, temp]), int(sample), int(temp),
                      bool(three_sigma[widest] <= goal))


def repeatable(solves, where):
    """Refuse an operating point whose VA and VB a second solve at another tolerance does not repeat.

    With series fingers in the core, ngspice can stop at a tight reltol on a state whose loop
    currents do not balance and still report convergence, so every point is solved twice.
    """
    try:
        first, second = ([float(value) for value in solves[name]] for name in ("check", "final"))
    except (KeyError, ValueError):
        raise RuntimeError(f"no repeat solve to compare at {where}") from None
    if len(first) != 2 or len(second) != 2 or not all(math.isfinite(v) for v in first + second):
        raise RuntimeError(f"unreadable repeat solve at {where}")
    apart = max(abs(a - b) for a, b in zip(first, second))
    if apart > REPEAT_V:
        raise RuntimeError(f"the two solves differ by {apart * 1e3:.2f} mV at {where}")
    return apart


class Spice:
    """One ngspice in pipe mode, holding one mismatch draw for all its operating points."""

    def __init__(self, folder, deck, seed, vdd=VDD):
        self.vdd = vdd
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / "deck.sp").write_text(deck)
        self.log = open(self.folder / "session.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

        # Seed before the deck is read, because the draws are made while it is parsed
        try:
            self.command([f"setseed {seed}", "source deck.sp"])
        except RuntimeError:
            self.close()
            raise

    def command(self, lines):
        self.process.stdin.write("\n".join(lines) + "\necho @@end\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise RuntimeError(f"ngspice stopped, see {self.folder / 'session.log'}")
            self.log.write(line)
            if line.strip() == "@@end":
                break
            output.append(line.rstrip("\n"))
        failed = [line for line in output if FAILURE.search(line)]
        if failed:
            raise RuntimeError(f"ngspice: {failed[0].strip()}, see {self.folder / 'session.log'}")
        return output

    def point(self, code, temp, probes, repeat=True):
        """Return the probes' values at one array code and temperature.

        Without repeat the point is solved once, at RELTOL, and its caller must check the
        points that decide its result with repeat on.
        """
        commands = []
        for bit in range(BITS):
            high = (code >> bit) & 1
            commands += [f"alter VBIT{bit} dc={self.vdd * high}", f"alter VBITB{bit} dc={self.vdd * (1 - high)}"]
        commands += [f"option temp={temp}"]
        if repeat:
            commands += [f"option reltol={CHECK_RELTOL}", "op", "echo check $&v(va) $&v(vb)", "destroy all"]
        commands += [f"option reltol={RELTOL}", "op", "echo final $&v(va) $&v(vb)"]
        names = list(probes)
        for start in range(0, len(names), 20):
            commands.append("echo values " + " ".join(f"$&{probes[name]}" for name in names[start:start + 20]))
        commands.append("destroy all")

        # Read the values back in order
        fields, solves = [], {}
        for line in self.command(commands):
            if line.startswith("values "):
                fields += line.split()[1:]
            elif line.startswith(("check ", "final ")):
                solves[line.split()[0]] = line.split()[1:]
        if repeat:
            repeatable(solves, f"code {code}, {temp} C, see {self.folder / 'session.log'}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RuntimeError(f"unreadable values at code {code}, {temp} C, "
                               f"see {self.folder / 'session.log'}") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise RuntimeError(f"{len(values)} of {len(names)} values at code {code}, {temp} C, "
                               f"see {self.folder / 'session.log'}")
        return dict(zip(names, values))

    def difference(self, code, temp, repeat=True):
        values = self.point(code, temp, NODES, repeat)
        return values["va"] - values["vb"]

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        try:
            self.process.wait(timeout=60)
        except subprocess.TimeoutExpired:
            self.process.kill()
            self.process.wait()
        self.log.close()


def unit_names(netlist):
    """Instance names of the fixed bank's units and of every bit's units in a split array."""
    pattern = re.compile(rf"({UNITS})(_\d+)?\s", re.IGNORECASE)
    return [line.split()[0] for line in netlist.splitlines() if pattern.match(line)]


def group_units(currents, bits=BITS):
    """Sum the units' currents into the fixed bank's and each bit's, checking every unit is there.

    Bit 0 is the half unit, whose current is that of its lower finger alone; bit k above it
    holds 2^(k - 1) unit fingers in parallel.
    """
    fixed, sums, counts = 0.0, [0.0] * bits, [0] * bits
    fixed_count = 0
    for name, current in currents.items():
        match = re.fullmatch(r"XFIX(_\d+)?|XU(\d)(A|B|_\d+)?", name, re.IGNORECASE)
        if not match:
            raise ValueError(f"{name} is not an array unit")
        if match.group(0).upper().startswith("XFIX"):
            fixed += current
            fixed_count += 1
            continue
        bit = int(match.group(2))
        if bit >= bits:
            raise ValueError(f"{name} is past bit {bits - 1}")
        if (bit == 0) != ((match.group(3) or "").upper() in ("A", "B")):
            raise ValueError(f"{name} does not fit bit {bit}")
        if name.upper() == "XU0A":
            continue
        sums[bit] += current
        counts[bit] += 1
    if fixed_count != FIXED_UNITS // 2 or counts != [1] + [2 ** (bit - 1) for bit in range(1, bits)]:
        raise ValueError(f"found {fixed_count} fixed units and {counts} bit units")
    return fixed, sums


def unit_sigma(currents):
    """Relative spread of the whole units' currents, the half unit's two fingers left out."""
    values = np.array([current for name, current in currents.items() if not re.fullmatch(r"XU0[AB]", name, re.I)])
    return values.std() / values.mean()


def array_dnl(profile):
    """Differential nonlinearity in LSB between neighbouring codes, from the INL at every code."""
    profile = np.asarray(profile, dtype=float)
    if profile.ndim != 1 or len(profile) < 2 or not np.all(np.isfinite(profile)):
        raise ValueError("the INL must be a finite profile of at least two codes")
    return np.diff(profile)


def deck(folder, mismatch):
    header = model_header(CORNER)
    if ".param MC_MM_SWITCH=0" not in header:
        raise RuntimeError("the model header sets no MC_MM_SWITCH")
    if mismatch:
        header[header.index(".param MC_MM_SWITCH=0")] = ".param MC_MM_SWITCH=1"
    units = folder / "mirror_array_units.sp"
    units.write_text(split_fingers((ROOT / "spice" / "mirror_array.sp").read_text()))
    netlists = [ROOT / "spice" / "core.sp", units, ROOT / "spice" / "startup.sp"]
    return op_deck(f"* mismatch at {CORNER}, {VDD} V", header, netlists)


def op_deck(title, header, netlists, vdd=VDD):
    """Core, array and start-up for op-points, the array's bits on VBIT and VBITB sources."""
    lines = [title] + header + [f".include {path}" for path in netlists] + [f"VDD vdd 0 {vdd}"]
    lines += block_instances()
    lines += [f"VBIT{k} a{k} 0 0\nVBITB{k} a{k}b 0 {vdd}" for k in range(BITS)]
    lines += [
        ".nodeset v(stack)=1.1 v(va)=0.9 v(xcore.s1)=0.5",
        # Converge tightly, because at the default reltol one operating point stopped 0.3 mV
        # from the others, about half an LSB
        f".option reltol={RELTOL}",
        ".save v(va) v(vb)",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossing(spice, temp):
    """The code on which the search ends at one temperature, and the fractional crossing above it."""
    values = {}

    def difference(code):
        if code not in values:
            values[code] = spice.difference(code, temp)
        return values[code]

    code = search_code(difference)
    return code, fractional_crossing(code, difference(code), difference(code + 1))


def run_sample(name, seed, folder, mismatch=True):
    """Raw codes, the array's INL, the unit current sigma and the core's crossing at every temperature for one draw.

    The core's crossing is the fractional crossing with the array's INL there added back, so it
    is the code at which an ideal array would cross.
    """
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(folder, mismatch)
    probes = {unit: f"@m.xarray.{unit.lower()}.msky130_fd_pr__pfet_01v8[id]"
              for unit in unit_names((folder / "mirror_array_units.sp").read_text())}
    spice = Spice(folder, text, seed)
    raws, profiles, sigmas, cores = [], [], [], []
    try:
        for temp in TEMPS:
            # Search the crossing as the converter would
            try:
                raw, fractional = crossing(spice, temp)
            except (SearchError, TransferError) as error:
                raise SearchError(f"{name} at {temp} C: {error}") from None
            raws.append(raw)

            # Read every unit's current at the crossing, which all reaches MB while its bit is steered there
            currents = spice.point(raw, temp, probes)
            fixed, bits = group_units(currents)
            profiles.append(array_inl(fixed, bits))
            sigmas.append(unit_sigma(currents))
            cores.append(fractional + profiles[-1][raw])
            report(f"{name}: {temp} C raw {raw}, crossing {fractional:.3f}, array INL {np.abs(profiles[-1]).max():.3f} raw code, "
                   f"DNL {np.abs(array_dnl(profiles[-1])).max():.3f} raw code, unit sigma {100 * sigmas[-1]:.2f} %")
    finally:
        spice.close()
    return raws, profiles, sigmas, cores


def write_core_population(path, seeds, nominal, cores):
    """Write each sample's core shift, its crossing on an ideal array less the nominal one, in raw codes."""
    nominal = np.asarray(nominal, dtype=float)
    rows = np.asarray(cores, dtype=float) - nominal
    if rows.ndim != 2 or rows.shape != (len(seeds), len(TEMPS)) or not np.all(np.isfinite(rows)):
        raise ValueError(f"need one finite row of {len(TEMPS)} crossings a seed, got the shape {rows.shape}")
    lines = ["seed," + ",".join(f"shift_{temp}c" for temp in TEMPS)]
    lines += [f"{seed}," + ",".join(f"{value:.4f}" for value in row) for seed, row in zip(seeds, rows)]
    Path(path).write_text("\n".join(lines) + "\n")
    return rows


def read_core_population(path):
    """Temperatures and the core shifts of every sample from write_core_population's file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise ValueError(f"no core population at {path}; make mismatch writes it") from None
    if not lines or not lines[0].startswith("seed,"):
        raise ValueError(f"{path} has no header")
    try:
        temps = [int(name[len("shift_"):-1]) for name in lines[0].split(",")[1:]]
        rows = np.array([[float(value) for value in line.split(",")[1:]] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path} holds a garbled line") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(temps) or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path} needs at least two full rows of {len(temps)} shifts")
    return temps, rows


def summary(name, raws, profiles, sigmas, cores, codes, unclipped, fit):
    """Per-sample figures: errors after trim and correction, unclipped and clipped, and the array's own part.

    The array's part is its INL at each crossing less that at the trim's crossing, in LSB of
    the raw code, read in C through the correction's local slope there.
    """
    errors = corrected_error(TEMPS, raws, unclipped)
    clipped_errors = corrected_error(TEMPS, raws, codes)
    error, at = worst(errors)
    clipped, clipped_at = worst(clipped_errors)
    inl = max(np.abs(profile).max() for profile in profiles)
    dnl = max(np.abs(array_dnl(profile)).max() for profile in profiles)
    trim = TEMPS.index(TRIM_C)
    parts = []
    for profile, raw in zip(profiles, raws):
        local = abs(float(fit.slope(min(max(fit.raw_anchor + raw - raws[trim], fit.low), fit.high))))
        parts.append((profile[raw] - profiles[trim][raws[trim]]) * local)
    part, _ = largest(parts)
    report(f"{name}: raw {', '.join(str(raw) for raw in raws)}; worst error {error:+.2f} C at {TEMPS[at]} C, "
           f"{clipped:+.2f} C at {TEMPS[clipped_at]} C with the code clipped; "
           f"array INL {inl:.3f} raw code, DNL {dnl:.3f} raw code, {part:.3f} C at the crossings after the trim; "
           f"unit sigma {100 * sigmas[trim]:.2f} % at {TRIM_C} C")
    return errors, clipped_errors, inl, dnl, part


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "mismatch"))
    parser.add_argument("--seeds", default=",".join(str(seed) for seed in SEEDS))
    args = parser.parse_args()
    out = Path(args.out)
    seeds = [int(seed) for seed in args.seeds.split(",")]
    _, codes = table()
    _, unclipped = table(clip=False)

    # Run the draw-free reference and every seed, one ngspice each
    runs = [("nominal", 1, False)] + [(f"seed {seed}", seed, True) for seed in seeds]
    report(f"mismatch: {len(seeds)} seeds at {CORNER}, {VDD} V, {TEMPS} C, {JOBS} at a time")

    def attempt(run):
        name, seed, mismatch = run
        try:
            return run_sample(name, seed, out / name.replace(" ", "_"), mismatch)
        except (RuntimeError, ValueError) as error:
            report(f"mismatch: {error}")
            return None

    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(attempt, runs))
    if any(result is None for result in results):
        report(f"mismatch: {sum(result is None for result in results)} of {len(runs)} runs failed")
        return 1

    # Trim, correct and summarise each sample
    fit = Fit(TRANSFER)
    figures = [summary(name, *result, codes, unclipped, fit) for (name, _, _), result in zip(runs, results)]
    errors, clipped_errors, inls, dnls, parts = zip(*figures[1:])
    clipped_errors = np.array(clipped_errors)
    clipped_sample, clipped_temp = np.unravel_index(int(np.argmax(np.abs(clipped_errors))), clipped_errors.shape)
    clipped = clipped_errors[clipped_sample, clipped_temp]
    inl, inl_at = largest(inls)
    dnl, dnl_at = largest(dnls)
    part, part_at = largest(parts)
    report(f"mismatch: largest array INL {inl:.3f} raw code at seed {seeds[inl_at]}, largest DNL {dnl:.3f} raw code "
           f"at seed {seeds[dnl_at]}, largest array part after the trim {part:.3f} C at seed {seeds[part_at]}")

    # Keep the core's own shifts for the model's population
    try:
        shifts = write_core_population(out / "core_population.csv", seeds, results[0][3],
                                       [result[3] for result in results[1:]])
    except ValueError as error:
        report(f"mismatch: {error}")
        return 1
    report(f"mismatch: core shift sigma {', '.join(f'{value:.3f}' for value in shifts.std(axis=0, ddof=1))} raw code "
           f"at {TEMPS} C, written to {out / 'core_population.csv'}")

    # Spread over the samples at each temperature
    try:
        spread = population(errors)
    except ValueError as error:
        report(f"mismatch: {error}")
        return 1
    for index, temp in enumerate(TEMPS):
        report(f"mismatch: {temp} C over {len(seeds)} samples, mean {spread.mean[index]:+.3f} C, "
               f"sigma {spread.sigma[index]:.3f} C, 3 sigma {spread.three_sigma[index]:.3f} C")
    three_sigma = spread.three_sigma[spread.widest]
    clipped_spread = population(clipped_errors)
    report(f"mismatch: with the code clipped, 3 sigma "
           + ", ".join(f"{value:.3f}" for value in clipped_spread.three_sigma) + f" C at {TEMPS} C, largest "
           f"{clipped_spread.three_sigma[clipped_spread.widest]:.3f} C at {TEMPS[clipped_spread.widest]} C")
    report(f"mismatch: largest 3 sigma {three_sigma:.3f} C at {TEMPS[spread.widest]} C, so the goal of "
           f"{THREE_SIGMA_GOAL_C} C is {'met' if spread.met else 'not met'}")
    report(f"mismatch: worst error {spread.largest:+.3f} C at seed {seeds[spread.sample]}, {TEMPS[spread.temp]} C, "
           f"{clipped:+.3f} C at seed {seeds[clipped_sample]}, {TEMPS[clipped_temp]} C with the code clipped")
    report(f"mismatch: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f} CPU-seconds in ngspice")
    report(f"mismatch_temp_error_c = {abs(spread.largest):.3f}")
    report(f"mismatch_temp_error_clipped_c = {abs(clipped):.3f}")
    report(f"mismatch_three_sigma_c = {three_sigma:.3f}")
    report(f"mismatch_three_sigma_met = {int(spread.met)}")
    report(f"array_inl_raw = {inl:.3f}")
    report(f"array_dnl_raw = {dnl:.3f}")
    report(f"array_trimmed_inl_c = {part:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
