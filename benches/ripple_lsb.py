"""Ripple shift of the code in output LSB"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.transfer import TransferError, output_lsb  # noqa: E402
from scripts.correction import TRANSFER, Fit, TransferError as CorrectionError  # noqa: E402

NAMES = ("mean_shift_raw", "largest_phase_shift_raw")


def shifts(log, temp, points=TRANSFER):
    """The deck's raw shifts read through the correction's local slope where the part reads at temp."""
    found = dict(re.findall(r"^(\w+) = (\S+)\s*$", log, re.M))
    try:
        raw = {name: float(found[name]) for name in NAMES}
    except (KeyError, ValueError):
        raise TransferError(f"the ripple run printed no number for {', '.join(NAMES)}") from None
    try:
        fit = Fit(points)
        local = abs(float(fit.slope(fit.raw_of(temp))))
    except CorrectionError as error:
        raise TransferError(str(error)) from None
    return local, {name.replace("_raw", "_lsb"): output_lsb(value, local) for name, value in raw.items()}
