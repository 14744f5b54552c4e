#!/usr/bin/env python3
"""Headroom of the core and array devices"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.checks import CheckError, saturation_margin, worst  # noqa: E402
from scripts.kit import SPICEINIT, model_header  # noqa: E402

CODES = (0, 256, 511)
CHECK = ("ss", -20, 1.595)
REFERENCE = ("tt", 27, 1.8)
LIMIT = 0.1
LOOP = "core.XMP4"
ROOM_DEVICE = "core.XMP3"
ROOM_CASCODE = "core.XMPAC"
RUNNING = 0.1e-6
BLOCKS = ["core", "mirror_array", "startup"]

# Instances of the two checked blocks, with the top nets on their ports
INSTANCES = {
    "core": ("xcore", "vdd 0 va vb dump pg pg vcasc stack x vcasa"),
    "mirror_array": ("xarray", "vdd 0 pg vcasc vb dump " + " ".join(f"a{k}" for k in range(9)) + " "
                     + " ".join(f"a{k}b" for k in range(9))),
}

DIODE = "diode-connected, so VDS equals VGS"
LOWER = "lower part of a series group, which works with the top one as one long device"
LEAK = "held on by its gate at VSS as one third of the follower's leak, a resistor in triode"
SKIPPED = {
    "core.XMN5": DIODE,
    "core.XMN1": DIODE,
    **{f"core.XMN2{level}{k}": LOWER for level in "BC" for k in "123"},
    "core.XMCD": DIODE,
    "core.XMCAD": DIODE,
    "core.XMA2": DIODE,
    "core.XMA1": DIODE,
    "core.XMBA": DIODE,
    "core.XMBB": LOWER,
    "core.XMBC": LOWER,
    "core.XMD": DIODE,
    "core.XMFK1": LEAK,
    "core.XMFK2": LEAK,
    "core.XMFK3": LEAK,
    "core.XMFL": "limits the follower's lift of PG and sits in triode at the operating point, "
                 "because its sink draws about half of what it can pass",
    **{f"array.X{side}{k}": "gate switch of a steering pair" for side in ("NB", "PB", "ND", "PD") for k in range(9)},
    "array.XDUM": "dummy fingers of the matrix, drain and source on VDD",
    "array.XU0A": "source-side finger of the half unit, which works with XU0B as one long device",
}

# Steering side that is on when bit k is high (B) or low (D)
STEERING = re.compile(r"^array\.XS([BD])(\d)$")


def report(message):
    print(message, flush=True)


def devices():
    """Every kit transistor of the checked blocks: name, kind, inner device, drain, gate and source nets."""
    found = []
    for block, (instance, top_nets) in INSTANCES.items():
        lines = (ROOT / "spice" / f"{block}.sp").read_text().lower().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        header = [line.split() for line in joined if line.startswith(".subckt")]
        if len(header) != 1 or header[0][1] != block:
            raise RuntimeError(f"spice/{block}.sp does not hold exactly one subcircuit {block}")
        ports = dict(zip(header[0][2:], top_nets.split()))
        if len(ports) != len(top_nets.split()):
            raise RuntimeError(f"spice/{block}.sp has {len(header[0]) - 2} ports, the bench gives {len(top_nets.split())}")

        def net(name):
            return ports.get(name, f"{instance}.{name}")

        short = "array" if block == "mirror_array" else block
        for fields in (line.split() for line in joined):
            if not fields or not fields[0].startswith("x") or len(fields) < 6:
                continue
            model = fields[5]
            kind = re.match(r"sky130_fd_pr__([np])fet_", model)
            if not kind:
                continue
            found.append({
                "name": f"{short}.{fields[0].upper()}", "kind": kind.group(1),
                "inner": f"@m.{instance}.{fields[0]}.m{model}",
                "drain": net(fields[1]), "gate": net(fields[2]), "source": net(fields[3]),
            })
    return found


def deck(corner, temp, vdd, checked):
    lines = [f"* headroom at {corner}, {temp} C, {vdd} V"] + model_header(corner)
    lines += [f".include {ROOT / 'spice' / (name + '.sp')}" for name in BLOCKS]
    lines += [
        f"VDD vdd 0 {vdd}",
        f"XCORE {INSTANCES['core'][1]} core",
        f"XARRAY {INSTANCES['mirror_array'][1]} mirror_array",
        "XSTART vdd 0 va stack pg x vcasc vcasa 0 vdd startup",
    ]
    for k in range(9):
        lines += [f"VA{k} a{k} 0 0", f"VA{k}B a{k}b 0 {vdd}"]
    lines += [".nodeset v(stack)=1.1 v(va)=0.9 v(xcore.s1)=0.5", f".option temp={temp}", ".control"]
    nets = sorted({device[end] for device in checked for end in ("drain", "gate", "source")} - {"0"})
    for code in CODES:
        for k in range(9):
            bit = (code >> k) & 1
            lines += [f"alter VA{k} dc={vdd * bit}", f"alter VA{k}B dc={vdd * (1 - bit)}"]
        lines += ["op", f'echo "code {code}"']
        lines += [f'echo "net {name} $&v({name})"' for name in nets]
        for device in checked:
            inner = device["inner"]
            lines.append(f'echo "device {device["name"]} $&{inner}[vds] $&{inner}[vdsat] $&{inner}[id]"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, temp, vdd, checked, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "headroom.sp").write_text(deck(corner, temp, vdd, checked))
    result = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True)
    log = folder / "headroom.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?mi)^\s*error|simulation\(s\) aborted|no convergence", result.stdout):
        raise RuntimeError(f"ngspice failed at {corner}, {temp} C, {vdd} V, see {log}")

    # Collect nets and device values a code
    readings = {}
    code = None
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["code"]:
            code = int(fields[1])
            readings[code] = {"net": {"0": "0"}, "device": {}}
        elif fields[:1] in (["net"], ["device"]) and code is not None:
            readings[code][fields[0]][fields[1]] = fields[2:]
    if sorted(readings) != sorted(CODES):
        raise RuntimeError(f"ngspice gave codes {sorted(readings)} at {corner}, see {log}")
    return readings


def number(text, what):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise CheckError(f"{what} reads {text!r}") from None


def margins(readings, checked, vdd):
    """Rows of one code: name, kind, VDS (VSD), VDsat, margin or None when off."""
    results = {}
    for code, reading in readings.items():
        def volts(net):
            if net not in reading["net"] or len(reading["net"][net]) < 1:
                raise CheckError(f"code {code}: node {net} was not read")
            return number(reading["net"][net][0], f"code {code}: v({net})")

        rows = []
        for device in checked:
            name = device["name"]
            values = reading["device"].get(name, [])
            if len(values) != 3:
                raise CheckError(f"code {code}: {name} was not read ({' '.join(values) or 'nothing'})")
            vds, vdsat, current = (number(value, f"code {code}: {name}") for value in values)
            drain, source = volts(device["drain"]), volts(device["source"])
            span = drain - source if device["kind"] == "n" else source - drain

            # Compare with the model's own VDS, which ngspice gives as VSD on a pfet
            if abs(abs(vds) - abs(span)) > 2e-3:
                raise CheckError(f"code {code}: {name} reports |VDS| {abs(vds):.4f} V, its nodes give {abs(span):.4f} V")

            off = False
            steering = STEERING.match(name)
            if steering:
                bit = (code >> int(steering.group(2))) & 1
                off = bit != (steering.group(1) == "B")
                gate = volts(device["gate"])
                if off != (gate > vdd - 0.05):
                    state = "off" if off else "on"
                    raise CheckError(f"code {code}: {name} should be {state} but its gate is at {gate:.3f} V")
            margin = None if off else saturation_margin(device["kind"], drain, source, vdsat)
            rows.append((name, device["kind"], span, abs(vdsat), current, margin))
        results[code] = rows
    return results


def loop_current(rows):
    current = next((abs(row[4]) for row in rows if row[0] == LOOP), None)
    if current is None:
        raise CheckError(f"{LOOP} is not among the checked devices")
    return current


def table(code, rows):
    report(f"code {code}, I_T {loop_current(rows) * 1e6:.3f} uA")
    report(f"  {'device':<14} {'type':<5} {'VDS (V)':>8} {'VDsat (V)':>10} {'ID (uA)':>9} {'margin (V)':>11}")
    for name, kind, span, vdsat, current, margin in rows:
        label = "pfet" if kind == "p" else "nfet"
        if margin is None:
            status = f"{'off':>11}"
        else:
            status = f"{margin:>11.3f}" + ("  below 0.1 V" if margin < LIMIT else "")
        report(f"  {name:<14} {label:<5} {span:>8.3f} {vdsat:>10.3f} {abs(current) * 1e6:>9.4f} {status}")


def room(rows):
    """The loop mirror's drain against what MP3 and a cascode under it would need at the check."""
    found = {name: (span, vdsat) for name, _, span, vdsat, _, _ in rows}
    for name in (ROOM_DEVICE, ROOM_CASCODE):
        if name not in found:
            raise CheckError(f"{name} is not among the checked devices")
    span, vdsat = found[ROOM_DEVICE]
    need = vdsat + LIMIT + found[ROOM_CASCODE][1] + LIMIT
    return (f"headroom: room from VDD to the stack {span:.3f} V; MP3 needs {vdsat + LIMIT:.3f} V and a cascode "
            f"like the VA copy's {found[ROOM_CASCODE][1] + LIMIT:.3f} V more, {need:.3f} V in all, "
            f"so {need - span:.3f} V short")


def worst_line(results):
    on = [((name, code), margin) for code, rows in results.items()
          for name, _, _, _, _, margin in rows if margin is not None]
    (name, code), margin = worst(on, lowest=True)
    return f"worst margin {margin:.3f} V at {name}, code {code}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "headroom"))
    args = parser.parse_args()
    out = Path(args.out)

    # Device list and skips
    found = devices()
    names = {device["name"] for device in found}
    checked = [device for device in found if device["name"] not in SKIPPED]
    report(f"headroom: {len(checked)} devices checked, {len(found) - len(checked)} skipped, codes {CODES}")
    for name in SKIPPED:
        if name not in names:
            report(f"headroom: skipped device {name} is not in the netlist")
    reasons = {}
    for name, reason in SKIPPED.items():
        reasons.setdefault(reason, []).append(name)
    for reason, listed in reasons.items():
        report(f"  skipped ({reason}): {', '.join(listed)}")

    # Operating points at the check and the reference
    runs = [CHECK, REFERENCE]
    report(f"headroom: operating points at {', '.join(f'{c}, {t} C, {v} V' for c, t, v in runs)}")
    try:
        with ThreadPoolExecutor(len(runs)) as pool:
            readings = list(pool.map(lambda run: simulate(*run, checked, out / f"{run[0]}_{run[1]}_{run[2]}"), runs))
        check, reference = (margins(reading, checked, run[2]) for reading, run in zip(readings, runs))

        # Refuse a core left at zero current
        for run, results in zip(runs, (check, reference)):
            for code, rows in results.items():
                if loop_current(rows) < RUNNING:
                    raise CheckError(f"the core carries {loop_current(rows) * 1e9:.1f} nA at {run[0]}, code {code}")
    except (RuntimeError, CheckError) as error:
        report(f"headroom: {error}")
        return 1

    corner, temp, vdd = CHECK
    report(f"headroom at {corner}, {temp} C, {vdd} V (VDS is VSD on a pfet, margin VDS - |VDsat|)")
    for code in CODES:
        table(code, check[code])
    low = sum(1 for rows in check.values() for row in rows if row[5] is not None and row[5] < LIMIT)
    report(f"headroom: {low} device readings below {LIMIT} V over the three codes")
    report(f"headroom (reference at {REFERENCE[0]}, {REFERENCE[1]} C, {REFERENCE[2]} V): {worst_line(reference)}")
    report(f"headroom: {worst_line(check)}")
    try:
        report(room(check[CODES[0]]))
    except CheckError as error:
        report(f"headroom: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
