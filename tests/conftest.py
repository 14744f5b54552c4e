import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# Write the raw-file cases afresh, because raw files are never committed
CASES = ROOT / "build" / "test_cases"
shutil.rmtree(CASES, ignore_errors=True)
CASES.mkdir(parents=True)
shutil.copy(Path(__file__).parent / "cases" / "rawfiles.sp", CASES)
_result = subprocess.run(["ngspice", "-b", "rawfiles.sp"], cwd=CASES, capture_output=True, text=True)
if _result.returncode != 0:
    raise RuntimeError(f"ngspice could not write the raw-file cases:\n{_result.stdout}{_result.stderr}")


def case_transfer():
    """The fixed typical transfer of tests/cases, as (temperature, raw code) pairs."""
    rows = (Path(__file__).parent / "cases" / "typical_transfer.csv").read_text().splitlines()[1:]
    return [tuple(float(value) for value in row.split(",")) for row in rows]
