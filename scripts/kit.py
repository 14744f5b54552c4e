"""Model headers for the project's own ngspice runs"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.temperature import RAW_BITS  # noqa: E402

RESCAP = {"tt": "typical", "sf": "typical", "fs": "typical", "ss": "high", "ff": "low"}
PARAMETERS = {"typical": "nom", "high": "high", "low": "low"}


def model_header(corner, rescap=None):
    """Return the lines that load the kit's models at one process corner.

    The resistors and capacitors follow the process corner unless rescap names their own
    corner (typical, high or low).
    """
    if rescap is None:
        rescap = RESCAP[corner]
    if rescap not in PARAMETERS:
        raise ValueError(f"unknown resistor and capacitor corner '{rescap}'")
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise RuntimeError(f"no kit models under {kit}")
    files = [
        f"continuous/parameters_fet_{corner}.spice",
        f"continuous/parameters_res_{PARAMETERS[rescap]}.spice",
        f"continuous/parameters_cap_{PARAMETERS[rescap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner}.spice",
        f"corners/{corner}/specialized_cells.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
        f"rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {kit / name}" for name in files]
    return lines


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def standard_cells():
    """Return the kit's standard-cell SPICE netlist, for the benches' drivers."""
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise RuntimeError(f"no standard-cell netlist at {path}")
    return path


def convert_fixture():
    """Return the convert bench's circuit between its include and its control block."""
    text = (ROOT / "benches" / "convert.sp").read_text()
    return text[text.index("* supply through"):text.index(".control")]


def block_instances():
    """The core, the array and the start-up on the top's nets, with the array's code on a0..a8
    and a0b..a8b."""
    return [
        "XCORE vdd 0 va vb dump pg pg vcasc stack x vcasa core",
        "XARRAY vdd 0 pg vcasc vb dump " + " ".join(f"a{k}" for k in range(RAW_BITS)) + " "
        + " ".join(f"a{k}b" for k in range(RAW_BITS)) + " mirror_array",
        "XSTART vdd 0 va stack pg x vcasc vcasa 0 vdd startup",
    ]


def rooted_netlists(folder, logic_build="canary_therm_cosim.vvp", top=True):
    """Write the logic wrapper, and the top if asked, with the project's root filled in.

    ngspice fills $ROOT in an include but not inside the d_cosim model's sim_args, so a
    command bench simulates these copies. Returns the wrapper's path.
    """
    folder = Path(folder)
    wrapper = (ROOT / "spice" / "canary_therm_ctrl.sp").read_text().replace("$ROOT", str(ROOT))
    if "canary_therm_cosim.vvp" not in wrapper:
        raise RuntimeError("the logic wrapper names no canary_therm_cosim.vvp")
    (folder / "canary_therm_ctrl.sp").write_text(wrapper.replace("canary_therm_cosim.vvp", logic_build))
    if top:
        text = (ROOT / "spice" / "canary_therm.sp").read_text().replace("$ROOT", str(ROOT))
        (folder / "canary_therm.sp").write_text(text.replace(f"{ROOT}/spice/", ""))
    return folder / "canary_therm_ctrl.sp"


FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def converter_run(folder, header, netlist, text, logic_build, name):
    """Run a deck of the whole converter on the given netlists and logic build; returns its figures.

    The deck's include of the top is replaced by the kit's header, the blocks' netlist, the standard
    cells and rooted copies of the top and the logic wrapper in folder.
    """
    include = ".include ../spice/canary_therm.sp"
    if include not in text:
        raise RuntimeError(f"the {name} deck has no line '{include}'")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rooted_netlists(folder, logic_build)
    parts = [header, f".include {netlist}", f".include {standard_cells()}", ".include canary_therm.sp"]
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text.replace(include, "\n".join(parts)))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^Error|Unable to open|mismatched XSPICE", output, re.M):
        raise RuntimeError(f"ngspice failed in the {name} run, see {folder / name}.log")
    return dict(FIGURE.findall(output))


DRAWN = ("core", "mirror_array", "startup", "comparator", "offset_trim")


def block_netlist(cell, schematic=False):
    """Netlist of one block: the merged extraction of a drawn block (make layout), else its schematic."""
    if cell in DRAWN and not schematic:
        path = ROOT / "build" / "merged" / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; make layout draws and extracts it")
        return path
    path = ROOT / "spice" / f"{cell}.sp"
    if not path.is_file():
        raise FileNotFoundError(f"no schematic {path}")
    return path
