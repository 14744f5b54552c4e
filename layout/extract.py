"""Extract a drawn block with its parallel devices merged.

Usage: python3 layout/extract.py GDS_DIR OUT_DIR CELL [CELL ...]

Magic extracts the capacitance of every wire (no resistance) and merges parallel devices into
one instance with a multiplier, so each whole-unit array bit simulates as one device instead of
up to 128 fingers.  Series devices are not merged, so the half unit stays two fingers.  Every
label becomes a port in Magic; the subcircuit keeps the schematic's ports, in its order from
spice/CELL.sp, and other labels name inner nets.
"""

import os
import subprocess
import sys
import tempfile

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")

SCRIPT = """\
gds read {gds}
load {cell}
select top cell
port makeall
extract style ngspice()
extract do capacitance
extract no resistance
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice merge aggressive
ext2spice -o {out}
quit -noprompt
"""


def joined(text):
    """SPICE lines with their + continuations joined on."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def schematic_ports(path, cell):
    """Ports of one subcircuit, in order, from a SPICE file with + continuations."""
    for line in joined(open(path).read()):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise ValueError(f"no subcircuit {cell} in {path}")


def reorder_ports(netlist, cell, ports):
    """Rewrite the .subckt line of cell with ports in the given order."""
    out = []
    found = False
    for line in joined(netlist):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            have = words[2:]
            missing = [p for p in ports if p not in have]
            if missing:
                raise ValueError(f"{cell}: ports of the schematic missing in the layout: {missing}")
            line = ".subckt " + cell + " " + " ".join(ports)
            found = True
        out.append(line)
    if not found:
        raise ValueError(f"no subcircuit {cell} in the extracted netlist")
    return "\n".join(out) + "\n"


def extract(gds_dir, out_dir, cell):
    gds = os.path.abspath(os.path.join(gds_dir, f"{cell}.gds"))
    if not os.path.exists(gds):
        raise FileNotFoundError(gds)
    os.makedirs(out_dir, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        raw = os.path.join(work, f"{cell}.spice")
        with open(os.path.join(work, "extract.tcl"), "w") as f:
            f.write(SCRIPT.format(gds=gds, cell=cell, out=raw))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "extract.tcl"],
                             cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if run.returncode != 0 or not os.path.exists(raw):
            sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
            raise RuntimeError(f"Magic did not extract {cell}")
        netlist = open(raw).read()
    ports = schematic_ports(os.path.join("spice", f"{cell}.sp"), cell)
    text = reorder_ports(netlist, cell, ports)
    devices = sum(1 for line in text.splitlines() if line[:1] in "XxMm")
    caps = sum(1 for line in text.splitlines() if line[:1] in "Cc")
    path = os.path.join(out_dir, f"{cell}.spice")
    with open(path, "w") as f:
        f.write(f"* {cell}: extracted from {os.path.relpath(gds)} by layout/extract.py (Magic, "
                "capacitance only, parallel devices merged)\n")
        f.write(text)
    print(f"extract: {cell}: {devices} devices, {caps} capacitors -> {path}")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    for name in sys.argv[3:]:
        extract(sys.argv[1], sys.argv[2], name)
