"""Model headers for the project's own ngspice runs"""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RESCAP = {"tt": "typical", "sf": "typical", "fs": "typical", "ss": "high", "ff": "low"}
PARAMETERS = {"typical": "nom", "high": "high", "low": "low"}


def model_header(corner):
    """Return the lines that load the kit's models at one process corner."""
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise RuntimeError(f"no kit models under {kit}")
    rescap = RESCAP[corner]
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
