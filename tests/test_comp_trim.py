"""Tests of the comparator bench's own measurements."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import comp_trim  # noqa: E402


def test_trip_point_of_a_known_staircase():
    # levels at -1.0 .. +1.0 mV in 0.25 mV steps; low up to -0.25 mV, high from 0 mV
    decisions = [False, False, False, False, True, True, True, True, True]
    assert comp_trim.trip_point_mv(-1.0, 0.25, decisions) == pytest.approx(-0.125)


def test_trip_point_moves_with_the_step():
    decisions = [False, False, True, True]
    assert comp_trim.trip_point_mv(-1.0, 0.5, decisions) == pytest.approx(-0.25)
    assert comp_trim.trip_point_mv(-1.0, 0.25, decisions) == pytest.approx(-0.625)


def test_all_high_or_all_low_is_out_of_range():
    with pytest.raises(comp_trim.OutOfRange):
        comp_trim.trip_point_mv(-1.0, 0.25, [True] * 9)
    with pytest.raises(comp_trim.OutOfRange):
        comp_trim.trip_point_mv(-1.0, 0.25, [False] * 9)


def test_no_decisions_is_rejected():
    with pytest.raises(ValueError):
        comp_trim.trip_point_mv(-1.0, 0.25, [])


def test_trim_code_bit_order():
    assert comp_trim.trim_code([1.8, 0, 0, 0, 0, 0], 1.8) == 1
    assert comp_trim.trim_code([0, 0, 0, 0, 0, 1.8], 1.8) == 32


def test_trim_code_rejects_a_middle_level_and_a_short_list():
    with pytest.raises(ValueError):
        comp_trim.trim_code([0.9, 0, 0, 0, 0, 0], 1.8)
    with pytest.raises(ValueError):
        comp_trim.trim_code([0, 0, 0], 1.8)


def test_missing_figure_is_rejected(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("level_bit0 = 1.8\nlevel_bit1 = garbled\n")
    assert comp_trim.read_figures(log, ["level_bit0"]) == {"level_bit0": 1.8}
    with pytest.raises(ValueError):
        comp_trim.read_figures(log, ["level_bit1"])
    with pytest.raises(ValueError):
        comp_trim.read_figures(log, ["short_peak"])


# The staircase and trim-step decks, run on behavioural stand-ins

KIT_INCLUDE = ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODELS = Path(__file__).resolve().parent / "cases" / "comparator_models.sp"
ROOT = Path(__file__).resolve().parent.parent


def run_bench(tmp_path, bench, offset=0.0, sign=1, stuck=0, step=0.5e-3):
    """Run a bench deck with the stand-ins in place of the kit cells and the blocks."""
    text = (ROOT / "benches" / bench).read_text()
    assert KIT_INCLUDE in text
    models = (f".param vdd=1.8 model_offset={offset} model_sign={sign} model_stuck={stuck} model_step={step}\n"
              f".include {MODELS}")
    deck = tmp_path / bench
    deck.write_text(text.replace(KIT_INCLUDE, models))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout + done.stderr


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", output, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def test_staircase_right_comparator_counts_no_error(tmp_path):
    print("staircase: ideal comparator")
    assert figure(run_bench(tmp_path, "comp_staircase.sp"), "staircase_errors") == 0


def test_staircase_counts_an_offset_against_the_smallest_levels(tmp_path):
    # +0.2 mV of offset turns both +0.1 mV levels low, at each of the three common modes
    print("staircase: comparator with +0.2 mV offset")
    assert figure(run_bench(tmp_path, "comp_staircase.sp", offset=0.2e-3), "staircase_errors") == 6
    print("staircase: comparator with -0.2 mV offset")
    assert figure(run_bench(tmp_path, "comp_staircase.sp", offset=-0.2e-3), "staircase_errors") == 6


def test_staircase_counts_every_swapped_decision(tmp_path):
    print("staircase: comparator with swapped inputs")
    assert figure(run_bench(tmp_path, "comp_staircase.sp", sign=-1), "staircase_errors") == 30


def test_staircase_counts_a_missing_decision_as_wrong(tmp_path):
    print("staircase: output stuck at mid-supply")
    assert figure(run_bench(tmp_path, "comp_staircase.sp", stuck=1), "staircase_errors") == 30


def test_trim_step_reads_a_known_step(tmp_path):
    print("trim_step: 0.5 mV step")
    output = run_bench(tmp_path, "trim_step.sp", step=0.5e-3)
    assert figure(output, "trim_step_mv") == pytest.approx(0.5, abs=0.005)
    assert figure(output, "trim_centre_step_mv") == pytest.approx(0.5, abs=0.005)
    assert figure(output, "trim_low_mv") == pytest.approx(-16.0, abs=0.05)
    assert figure(output, "trim_high_mv") == pytest.approx(15.5, abs=0.05)
    assert figure(output, "trim_zero_mv") == pytest.approx(0.0, abs=0.05)


def test_trim_step_follows_the_offset_and_the_step(tmp_path):
    print("trim_step: 0.25 mV step, +1 mV offset")
    output = run_bench(tmp_path, "trim_step.sp", step=0.25e-3, offset=1e-3)
    assert figure(output, "trim_step_mv") == pytest.approx(0.25, abs=0.005)
    assert figure(output, "trim_low_mv") == pytest.approx(-7.0, abs=0.05)
    assert figure(output, "trim_zero_mv") == pytest.approx(1.0, abs=0.05)


def test_trim_step_fails_when_a_range_end_leaves_the_sweep(tmp_path):
    # 1 mV a step puts code 0 at -32 mV, outside the +-25 mV sweep
    print("trim_step: range beyond the sweep")
    output = run_bench(tmp_path, "trim_step.sp", step=1e-3)
    assert re.search(r"(?m)^Error", output)
    assert not re.search(r"(?m)^trim_low_mv = -?\d", output)
