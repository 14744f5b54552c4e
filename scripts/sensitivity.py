#!/usr/bin/env python3
"""Mismatch sensitivity of the core"""

import argparse
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.temperature import RAW_BITS  # noqa: E402
from scripts.correction import ANCHOR_C, Fit, TRANSFER  # noqa: E402
from scripts.kit import model_header  # noqa: E402
from scripts.mismatch import Spice, crossing, op_deck  # noqa: E402

CORNER = "tt"
VDD = 1.8
BITS = RAW_BITS
TEMPS = (-20, 27, 100)
ENDS = (-20, 100)
COPIES = 40
SEED = 1
JOBS = 3
PORTS = ["VDD", "VSS", "VA", "VB", "DUMP", "PG", "PGS", "VCASC", "STACK", "X", "VCASA"]
FET = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.IGNORECASE)
PASSIVE = re.compile(r"sky130_fd_pr__(cap|res|diode|ind)_\w+", re.IGNORECASE)

# Group instances by their longest matching prefix, so that a device drawn as several
# instances (XMN2A, XMN2B) is summed as one
GROUPS = {
    "XMN5": "MN5", "XMN1": "MN1", "XMN2": "MN2", "XMNC": "MNC",
    "XMP4": "MP4", "XMP3": "MP3",
    "XMF": "MF", "XMFL": "MFL", "XMFK": "MFK", "XMFS": "MFS",
    "XMBS": "MBS", "XMBD": "MBD", "XMBN": "MBN", "XMNB": "MNB",
    "XMCS": "MCS", "XMCD": "MCD", "XMCAS": "MCAS", "XMCAD": "MCAD",
    "XMPA": "MPA", "XMPAC": "MPAC", "XMA2": "MA2", "XMA1": "MA1",
    "XMB": "MB", "XMD": "MD",
}


def report(message):
    print(message, flush=True)


@dataclass
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: list

    @property
    def polarity(self):
        return FET.fullmatch(self.model).group(1).lower()

    @property
    def probe(self):
        return f"@m.xcore.{self.name.lower()}.m{self.model.lower()}[id]"

    def line(self, name=None, drain=None, gate=None, source=None, body=None):
        nets = [drain or self.drain, gate or self.gate, source or self.source, body or self.body]
        return " ".join([name or self.name, *nets, self.model, *self.parameters])


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def core_body(text):
    """The element lines of the subcircuit core, after checking its ports."""
    lines = logical_lines(text)
    starts = [number for number, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1].lower() == "core"]
    if len(starts) != 1:
        raise ValueError(f"found {len(starts)} definitions of the subcircuit core, need one")
    ports = lines[starts[0]].split()[2:]
    if [port.upper() for port in ports] != PORTS:
        raise ValueError(f"the core's ports are {' '.join(ports)}, not {' '.join(PORTS)}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.split()[0].lower() == ".ends":
            return body
        if line.startswith("."):
            raise ValueError(f"unexpected control line inside the core: {line}")
        body.append(line)
    raise ValueError("the subcircuit core has no .ends")


def parse_instance(line):
    """Return the transistor on a kit instance line, or None for a kit passive."""
    fields = line.split()
    if not fields[0].upper().startswith("X"):
        raise ValueError(f"not a kit instance line: {line}")
    nets = []
    for field in fields[1:]:
        if "=" in field:
            break
        nets.append(field)
    if len(nets) < 2:
        raise ValueError(f"{fields[0]} names no model: {line}")
    model = nets.pop()
    if PASSIVE.fullmatch(model):
        return None
    if not FET.fullmatch(model):
        raise ValueError(f"{fields[0]} is not a kit transistor ({model}): {line}")
    if len(nets) != 4:
        raise ValueError(f"{fields[0]} needs drain, gate, source and body, found {len(nets)} nets: {line}")
    parameters = fields[len(nets) + 2:]
    malformed = [field for field in parameters if not re.fullmatch(r"[A-Za-z_]\w*=\S+", field)]
    if malformed:
        raise ValueError(f"{fields[0]} has parameters that are not name=value ({' '.join(malformed)}): {line}")
    names = {field.split("=")[0].lower() for field in parameters}
    if not {"w", "l"} <= names:
        raise ValueError(f"{fields[0]} gives no w and l: {line}")
    return Instance(fields[0], *nets, model, parameters)


def transistors(text):
    """Every transistor instance of the core, in netlist order."""
    found = []
    for line in core_body(text):
        letter = line[0].upper()
        if letter == "X":
            instance = parse_instance(line)
            if instance is not None:
                found.append(instance)
        elif letter == "M":
            raise ValueError(f"a bare MOSFET line bypasses the kit's mismatch: {line}")
        elif letter not in "CRVILDE":
            raise ValueError(f"unknown element in the core: {line}")
    if not found:
        raise ValueError("the core holds no transistors")
    names = [instance.name.upper() for instance in found]
    if len(set(names)) != len(names):
        raise ValueError("two transistors of the core share one name")
    return found


def group_of(name):
    """Group of an instance name, or the name itself without its X when no prefix fits."""
    matches = [prefix for prefix in GROUPS if name.upper().startswith(prefix)]
    if not matches:
        return name[1:] if name.upper().startswith("X") else name
    return GROUPS[max(matches, key=len)]


def shift_volts(polarity, sigma):
    """Gate source that makes the device need sigma more |VGS| for the same current."""
    if not sigma > 0:
        raise ValueError(f"the shift must be positive, not {sigma}")
    if polarity == "n":
        return -sigma
    if polarity == "p":
        return sigma
    raise ValueError(f"unknown polarity {polarity!r}")


def rewired(instance, volts):
    """The instance with its gate on a new net, and the source from that net to the old gate."""
    gate = f"{instance.name}_G"
    source = f"VSHIFT_{instance.name} {gate} {instance.gate} {volts:.6g}"
    return [instance.line(gate=gate), source]


def shifted_core(text, name, volts):
    """The core netlist with one instance's gate shifted by volts."""
    lines = logical_lines(text)
    body = core_body(text)
    matches = [instance for instance in transistors(text) if instance.name.upper() == name.upper()]
    if len(matches) != 1:
        raise ValueError(f"the core holds no transistor {name}")
    instance = matches[0]

    # Refuse a new net that already exists in the core
    nets = {net.upper() for line in body for net in line.split()[1:] if "=" not in net}
    gate = f"{instance.name}_G".upper()
    if gate in nets:
        raise ValueError(f"the core already has a net {gate}")

    start = next(number for number, line in enumerate(lines)
                 if line.split()[0].lower() == ".subckt" and line.split()[1].lower() == "core")
    for number in range(start + 1, len(lines)):
        fields = lines[number].split()
        if fields[0].upper() == instance.name.upper():
            lines[number:number + 1] = rewired(instance, volts)
            return "\n".join(lines) + "\n"
    raise ValueError(f"the core holds no transistor {name}")


def diode_deck(instance, current, copies=COPIES, vdd=VDD):
    """Copies of one instance line, each diode-connected on its own current, with mismatch on."""
    if not (math.isfinite(current) and current > 0):
        raise ValueError(f"{instance.name} carries no current ({current})")
    header = model_header(CORNER)
    if ".param MC_MM_SWITCH=0" not in header:
        raise RuntimeError("the model header sets no MC_MM_SWITCH")
    header[header.index(".param MC_MM_SWITCH=0")] = ".param MC_MM_SWITCH=1"
    lines = [f"* VGS spread of {instance.name} at {current:.4g} A"] + header + [f"VDD vdd 0 {vdd}"]

    # Write every copy on its own line, because copies made with m= share one draw
    for copy in range(copies):
        node = f"d{copy}"
        if instance.polarity == "n":
            lines.append(instance.line(f"{instance.name}_{copy}", node, node, "0", "0"))
            lines.append(f"I{copy} 0 {node} {current:.6g}")
        else:
            lines.append(instance.line(f"{instance.name}_{copy}", node, node, "vdd", "vdd"))
            lines.append(f"I{copy} {node} 0 {current:.6g}")
    lines += [".option reltol=1e-6", ".end"]
    return "\n".join(lines) + "\n"


def spread(values):
    """Sample standard deviation of a set of VGS values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError(f"need at least two values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinity")
    if np.ptp(values) == 0:
        raise ValueError("every value is the same, so no mismatch was drawn")
    return float(values.std(ddof=1))


def reading(fit, raw, raw_trim):
    """Reading in C at a raw code after the trim at the part's own raw_trim."""
    return fit.temperature(fit.raw_anchor + raw - raw_trim) - fit.temperature(fit.raw_anchor) + ANCHOR_C


def shift_error(fit, nominal, shifted, temp):
    """Change of the reading at temp from the nominal crossings to the shifted ones, in C."""
    for crossings in (nominal, shifted):
        missing = [t for t in (temp, ANCHOR_C) if t not in crossings]
        if missing:
            raise ValueError(f"no crossing at {missing[0]} C")
    return (reading(fit, shifted[temp], shifted[ANCHOR_C])
            - reading(fit, nominal[temp], nominal[ANCHOR_C]))


def per_millivolt(error, sigma):
    """Error in C per mV of gate shift, from the error at a shift of sigma volts."""
    if not sigma > 0:
        raise ValueError(f"the shift must be positive, not {sigma}")
    return error / (1e3 * sigma)


def rss(values):
    """Root-sum-square of independent contributions."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise ValueError("nothing to sum")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinity")
    return float(np.sqrt(np.sum(values ** 2)))


def group_figures(members):
    """Sigma, C per mV and one-sigma errors of a group from its instances' (sigma, errors).

    The sigma is that of the group as one device (1 / sigma^2 adds over the instances), the
    C per mV is for a shift common to all its instances, and the one-sigma error is the
    root-sum-square of the instances' own, because each draws its own mismatch.
    """
    if not members:
        raise ValueError("the group has no instances")
    sigma = 1 / math.sqrt(sum(1 / member_sigma ** 2 for member_sigma, _ in members))
    slopes = {temp: sum(per_millivolt(errors[temp], member_sigma) for member_sigma, errors in members)
              for temp in members[0][1]}
    errors = {temp: rss(errors[temp] for _, errors in members) for temp in members[0][1]}
    return sigma, slopes, errors


def values_of(spice, probes, temp):
    """Echo probes after an operating point at temp and return them in order."""
    commands = [f"option temp={temp}", "op"]
    for start in range(0, len(probes), 20):
        commands.append("echo values " + " ".join(f"$&{probe}" for probe in probes[start:start + 20]))
    commands.append("destroy all")
    fields = []
    for line in spice.command(commands):
        if line.startswith("values "):
            fields += line.split()[1:]
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise RuntimeError(f"unreadable values at {temp} C, see {spice.folder / 'session.log'}") from None
    if len(values) != len(probes) or not all(math.isfinite(value) for value in values):
        raise RuntimeError(f"{len(values)} of {len(probes)} values at {temp} C, see {spice.folder / 'session.log'}")
    return values


def converter_deck(core_path):
    netlists = [core_path, ROOT / "spice" / "mirror_array.sp", ROOT / "spice" / "startup.sp"]
    return op_deck(f"* core sensitivity at {CORNER}, {VDD} V", model_header(CORNER), netlists)


def crossings(spice):
    """Fractional crossing code at every temperature of the run, and the code found at each."""
    found, codes = {}, {}
    for temp in TEMPS:
        codes[temp], found[temp] = crossing(spice, temp)
    return found, codes


def nominal_run(core_text, devices, folder):
    """Nominal crossings, and every instance's drain current at 27 C on the code found there."""
    folder.mkdir(parents=True, exist_ok=True)
    core_path = folder / "core.sp"
    core_path.write_text(core_text)
    spice = Spice(folder, converter_deck(core_path), SEED)
    try:
        found, codes = crossings(spice)

        # Set the code found at 27 C, then read the currents there
        for bit in range(BITS):
            high = (codes[ANCHOR_C] >> bit) & 1
            spice.command([f"alter VBIT{bit} dc={VDD * high}", f"alter VBITB{bit} dc={VDD * (1 - high)}"])
        currents = values_of(spice, [device.probe for device in devices], ANCHOR_C)
    finally:
        spice.close()
    return found, codes[ANCHOR_C], {device.name: abs(current) for device, current in zip(devices, currents)}


def sigma_run(device, current, folder):
    """VGS sigma of one instance at its own current, from its copies' draws."""
    spice = Spice(folder, diode_deck(device, current), SEED)
    try:
        voltages = values_of(spice, [f"v(d{copy})" for copy in range(COPIES)], ANCHOR_C)
    finally:
        spice.close()
    voltages = np.array(voltages)
    return spread(VDD - voltages if device.polarity == "p" else voltages)


def shift_run(core_text, device, volts, folder):
    folder.mkdir(parents=True, exist_ok=True)
    core_path = folder / "core.sp"
    core_path.write_text(shifted_core(core_text, device.name, volts))
    spice = Spice(folder, converter_deck(core_path), SEED)
    try:
        found, _ = crossings(spice)
    finally:
        spice.close()
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", default=str(ROOT / "spice" / "core.sp"), help="core netlist to study")
    parser.add_argument("--out", default=str(ROOT / "build" / "sensitivity"))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args()
    out = Path(args.out).resolve()
    if args.jobs < 1:
        report("sensitivity: --jobs must be at least 1")
        return 1

    # Read the core's transistors
    core_file = Path(args.core).resolve()
    try:
        core_text = core_file.read_text()
        devices = transistors(core_text)
    except (OSError, ValueError) as error:
        report(f"sensitivity: {core_file}: {error}")
        return 1
    fit = Fit(TRANSFER)
    report(f"sensitivity: {len(devices)} transistors of {core_file} at {CORNER}, {VDD} V, "
           f"schematic array and start-up, {args.jobs} ngspice at a time; every transistor is studied, "
           f"the leak pfets and the follower's supply included")

    # Find the nominal crossings and currents
    try:
        nominal, code, currents = nominal_run(core_text, devices, out / "nominal")
    except (RuntimeError, ValueError) as error:
        report(f"sensitivity: nominal: {error}")
        return 1
    report("sensitivity: nominal crossings " + ", ".join(f"{nominal[temp]:.3f} at {temp} C" for temp in TEMPS)
           + f"; currents read at code {code}, {ANCHOR_C:g} C")

    # Shift each instance by its own spread
    def study(device):
        sigma = sigma_run(device, currents[device.name], out / "sigma" / device.name)
        volts = shift_volts(device.polarity, sigma)
        shifted = shift_run(core_text, device, volts, out / "shift" / device.name)
        errors = {temp: shift_error(fit, nominal, shifted, temp) for temp in ENDS}
        report(f"sensitivity: {device.name} at {1e6 * currents[device.name]:.3f} uA, sigma {1e3 * sigma:.3f} mV, "
               + ", ".join(f"{errors[temp]:+.4f} C at {temp} C" for temp in ENDS))
        return sigma, errors

    def attempt(device):
        try:
            return study(device)
        except (RuntimeError, ValueError) as error:
            report(f"sensitivity: {device.name}: {error}")
            return None

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(attempt, devices))
    failed = [device.name for device, result in zip(devices, results) if result is None]
    if failed:
        report(f"sensitivity: {len(failed)} of {len(devices)} instances failed ({', '.join(failed)})")
        return 1

    # Print each instance
    heading = f"{'':10} {'sigma mV':>9} {'C/mV -20':>9} {'C/mV 100':>9} {'C -20':>8} {'C 100':>8}"
    report("sensitivity: per instance, errors at one sigma")
    report(heading)
    for device, (sigma, errors) in zip(devices, results):
        report(f"{device.name:10} {1e3 * sigma:9.3f} "
               + " ".join(f"{per_millivolt(errors[temp], sigma):+9.4f}" for temp in ENDS) + " "
               + " ".join(f"{errors[temp]:+8.4f}" for temp in ENDS))

    # Sum each group
    members = {}
    for device, result in zip(devices, results):
        members.setdefault(group_of(device.name), []).append(result)
    report("sensitivity: per group; sigma is that of the group as one device, C/mV is for a shift "
           "common to its instances, and the errors are the root-sum-square of its instances'")
    report(heading)
    totals = {}
    for name, group in members.items():
        sigma, slopes, errors = group_figures(group)
        totals[name] = errors
        report(f"{name:10} {1e3 * sigma:9.3f} " + " ".join(f"{slopes[temp]:+9.4f}" for temp in ENDS) + " "
               + " ".join(f"{errors[temp]:8.4f}" for temp in ENDS))

    # Sum the whole core
    report(f"sensitivity: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f} CPU-seconds in ngspice")
    for temp in ENDS:
        dominant = max(totals, key=lambda name: totals[name][temp])
        whole = rss(errors[temp] for errors in totals.values())
        tag = f"m{-temp}" if temp < 0 else f"{temp}"
        report(f"sensitivity: at {temp} C the core gives {whole:.3f} C at one sigma and {3 * whole:.3f} C "
               f"at three, largest group {dominant} ({totals[dominant][temp]:.3f} C)")
        report(f"core_sigma_{tag}_c = {whole:.4f}")
        report(f"core_3sigma_{tag}_c = {3 * whole:.4f}")
        report(f"core_dominant_{tag} = {dominant}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
