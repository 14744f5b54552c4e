"""Tests of the logic flow's report parsing."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure.temperature import RAW_BITS

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import run_flow  # noqa: E402

SCRIPT = Path(run_flow.__file__)

# Worst slack reports as OpenSTA writes them
TIMED = "worst slack max 10.0091\nworst slack min 0.4818\n"


def test_worst_slack_of_a_known_report():
    assert run_flow.worst_slack(TIMED) == pytest.approx(0.4818)


def test_worst_slack_picks_setup_when_it_is_lower():
    assert run_flow.worst_slack("worst slack max -0.2500\nworst slack min 0.3000\n") == pytest.approx(-0.25)


def test_worst_slack_picks_hold_when_it_is_lower():
    assert run_flow.worst_slack("worst slack max 3.0000\nworst slack min -0.0500\n") == pytest.approx(-0.05)


def test_worst_slack_reads_either_line_first():
    assert run_flow.worst_slack("worst slack min 2.0000\nworst slack max 1.0000\n") == pytest.approx(1.0)
    assert run_flow.worst_slack("worst slack min 1.0000\nworst slack max 2.0000\n") == pytest.approx(1.0)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 10.0091\n",
    "worst slack min 0.4818\n",
    "worst slack max 10.0091\nworst slack min abc\n",
    "worst slack max INF\nworst slack min INF\n",
    "worst slack max nan\nworst slack min 0.1\n",
    TIMED + "worst slack min -1.0\n",
    "Error: no clocks\n",
])
def test_worst_slack_rejects_a_garbled_report(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack(text)


# Routing violations from the detailed router's metrics
def test_route_violations_of_known_metrics():
    metrics = {"detailedroute__route__drc_errors__iter:0": 184, "detailedroute__route__drc_errors": 3}
    assert run_flow.route_violations(json.dumps(metrics)) == 3
    assert run_flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 0})) == 0


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[]",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": 1.5}),
    json.dumps({"detailedroute__route__drc_errors": True}),
])
def test_route_violations_reject_garbled_metrics(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(text)


# Cell count and core area
def test_design_size_leaves_out_tap_cells():
    metrics = {
        "finish__design__instance__count__stdcell": 599,
        "finish__design__instance__count__class:tap_cell": 136,
        "finish__design__core__area": 10416.2,
    }
    assert run_flow.design_size(json.dumps(metrics)) == (463, pytest.approx(10416.2))


def test_design_size_rejects_missing_metrics():
    with pytest.raises(run_flow.FlowError):
        run_flow.design_size(json.dumps({"finish__design__core__area": 10416.2}))


# Missing reports and failed steps
def test_missing_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_report(tmp_path / "slack_slow.rpt")


def test_failed_step_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.run(["false"], tmp_path / "step.log")


def test_script_prints_no_figure_without_the_flow(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "missing"))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert " = " not in result.stdout


# Synthesis memory limit against the correction's table
def test_memory_limit_holds_the_correction_table():
    config = (Path(run_flow.__file__).parent / "config.mk").read_text()
    limits = [int(value) for value in re.findall(r"^export SYNTH_MEMORY_MAX_BITS = (\d+)$", config, re.MULTILINE)]
    assert len(limits) == 1
    assert limits[0] >= (1 << (RAW_BITS + 1)) * 7
