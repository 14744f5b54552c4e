"""Tests of the logic bench's command."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sar  # noqa: E402

BENCH = sar.MODES["bench"]
RESET = sar.MODES["reset"]

BENCH_LOG = """sar_tb: trim search
FAIL crossing 3.02: raw 2, expected 3 (straight 3, swapped 3)
FAIL crossing 3.02: code 0, expected 1 at offset 100
sar_tb: 2515 checks
failures = 2
benches/sar_tb.sv:281: $finish called at 10663501000 (1ps)
"""

RESET_LOG = """sar_reset: en low for 8 clocks
sar_reset: 161 samples
unknown_outputs = 0
"""


def test_known_logs():
    assert sar.judge(BENCH_LOG, 0, BENCH) == 2
    assert sar.judge(RESET_LOG, 0, RESET) == 0


def test_figure_of_the_other_mode_is_not_read():
    with pytest.raises(ValueError):
        sar.judge(BENCH_LOG, 0, RESET)
    with pytest.raises(ValueError):
        sar.judge(RESET_LOG, 0, BENCH)


def test_crash_fails_even_with_a_figure():
    with pytest.raises(ValueError):
        sar.judge(BENCH_LOG, 1, BENCH)


@pytest.mark.parametrize("log", [
    "",
    BENCH_LOG.replace("failures = 2\n", ""),
    BENCH_LOG.replace("failures = 2", "failures = x2"),
    BENCH_LOG.replace("failures = 2", "failures = -2"),
    BENCH_LOG.replace("failures = 2", "failures ="),
    BENCH_LOG + "failures = 0\n",
    BENCH_LOG.replace("sar_tb: 2515 checks\n", ""),
    BENCH_LOG.replace("2515 checks", "0 checks"),
    BENCH_LOG[:BENCH_LOG.index("failures")],
])
def test_missing_or_garbled_logs_fail(log):
    with pytest.raises(ValueError):
        sar.judge(log, 0, BENCH)


def copy_project(folder):
    for part in sar.SOURCES + ["benches/sar_tb.sv", "benches/sar_reset.sv", "benches/sar.py"]:
        (folder / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, folder / part)


def run_command(folder, mode):
    return subprocess.run([sys.executable, "benches/sar.py", mode], cwd=folder, capture_output=True, text=True)


def test_compile_error_exits_with_no_figure(tmp_path):
    copy_project(tmp_path)
    logic = tmp_path / "rtl" / "canary_therm_ctrl.sv"
    logic.write_text(logic.read_text().replace("endmodule", ""))
    result = run_command(tmp_path, "bench")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog exited" in result.stderr


def test_logic_with_no_code_exits_with_no_figure(tmp_path):
    # valid never rises, so the reset test stops before its figure
    copy_project(tmp_path)
    logic = tmp_path / "rtl" / "canary_therm_ctrl.sv"
    logic.write_text(logic.read_text().replace("valid <= 1'b1;", "valid <= 1'b0;"))
    result = run_command(tmp_path, "reset")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no code in" in result.stderr
    assert "unknown_outputs = " not in result.stderr
