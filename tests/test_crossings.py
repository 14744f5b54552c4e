"""Crossings runner and the kit's model header"""

from pathlib import Path

import pytest

from scripts import crossings
from scripts.kit import model_header, standard_cells

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
KIT_INCLUDE = ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def fake_kit(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def rescap_files(header):
    return [line for line in header if "parameters_res" in line or "parameters_cap" in line or "/rescap/" in line]


# Model header

def test_default_header_follows_the_process(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    assert model_header("ss") == model_header("ss", None)
    assert all("high" in line for line in rescap_files(model_header("ss")))
    assert all("low" in line for line in rescap_files(model_header("ff")))
    assert all("nom" in line or "typical" in line for line in rescap_files(model_header("tt")))


def test_header_takes_its_own_rescap_corner(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    slow = model_header("ss", "low")
    assert any(line.endswith("parameters_fet_ss.spice") for line in slow)
    assert any(line.endswith("corners/ss.spice") for line in slow)
    assert len(rescap_files(slow)) == 4
    assert all("low" in line for line in rescap_files(slow))

    fast = model_header("ff", "high")
    assert any(line.endswith("parameters_fet_ff.spice") for line in fast)
    assert all("high" in line for line in rescap_files(fast))


def test_unknown_rescap_corner_is_rejected(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch)
    with pytest.raises(ValueError):
        model_header("tt", "nom")


# Deck composition

def test_composed_deck_sets_the_condition_and_points_includes_at_the_run(tmp_path):
    _, cells = crossings.configuration()
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\n" + KIT_INCLUDE + "\n.include $ROOT/spice/canary_therm.sp\n"
                    ".include $ROOT/spice/core.sp\nvsupply vdd 0 {vdd}\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    condition = crossings.Condition("probe", "ff", 100, 1.62, "high")
    lines = crossings.compose(deck, condition, cells, folder).splitlines()

    assert lines[0] == "bench title"
    assert ".temp 100" in lines
    assert ".param vdd=1.62" in lines
    assert any(line.endswith("parameters_fet_ff.spice") for line in lines)
    assert any(line.endswith("res_high__cap_high.spice") for line in lines)
    assert lines.count(f".include {standard_cells().resolve()}") == 1
    assert lines.count(f".include {ROOT / 'spice' / 'core.sp'}") == 1
    assert f".include {folder / 'canary_therm.sp'}" in lines
    assert not any("$ROOT" in line or "$PDK_ROOT" in line for line in lines)
    assert "$ROOT" not in (folder / "canary_therm_ctrl.sp").read_text()
    assert lines[-1] == ".end"


def test_relative_include_is_taken_from_the_deck_folder(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "extra.inc").write_text("* extra\n")
    deck = tmp_path / "benches" / "bench.sp"
    deck.write_text("bench title\n.include ../extra.inc\n.end\n")
    text = crossings.compose(deck, crossings.CONDITIONS[0], [], tmp_path)
    assert f".include {tmp_path / 'extra.inc'}" in text.splitlines()


def test_deck_without_title_is_rejected(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("\nvsupply vdd 0 {vdd}\n.end\n")
    with pytest.raises(ValueError):
        crossings.compose(deck, crossings.CONDITIONS[0], [], tmp_path)


# Figures

def test_expected_figures_are_the_echoed_names():
    text = 'echo "first = $&a"\necho "wrong: $node"\n  echo "second = $&b"\necho "first = $&a"\n'
    assert crossings.expected_figures(text) == ["first", "second"]
    with pytest.raises(ValueError):
        crossings.expected_figures('echo "wrong: $node"\n')


def test_figures_are_read_from_the_log():
    log = "Circuit: bench\nfirst = 1.5\nsecond = -2e-3\n"
    assert crossings.read_figures(log, ["first", "second"]) == {"first": 1.5, "second": -2e-3}


def test_missing_or_garbled_figure_fails_the_run():
    with pytest.raises(crossings.RunFailed):
        crossings.read_figures("first = 1.5\n", ["first", "second"])
    with pytest.raises(crossings.RunFailed):
        crossings.read_figures("first = 1.5\nsecond = $&second\n", ["first", "second"])
    with pytest.raises(crossings.RunFailed):
        crossings.read_figures("first = \n", ["first"])


def test_ngspice_error_fails_the_run():
    log = "Error: measure  never  when(WHEN) : out of interval\nfirst = 1.5\n"
    with pytest.raises(crossings.RunFailed):
        crossings.read_figures(log, ["first"])


# Runs on the kit

def test_probe_sees_the_supply_and_temperature(tmp_path):
    print("crossings: probe at ss, -20 C, 1.62 V")
    _, cells = crossings.configuration()
    condition = crossings.Condition("probe", "ss", -20, 1.62, "high")
    figures = crossings.run(CASES / "crossings_probe.sp", condition, cells, tmp_path)
    assert figures["middle_v"] == pytest.approx(1.215, abs=1e-6)
    assert figures["temp_c"] == pytest.approx(-20, abs=1e-9)
    assert figures["high_v"] == pytest.approx(1.62, abs=1e-3)


def test_resistor_corner_reaches_the_kit_resistor(tmp_path):
    # res_high_po draws more current at its low corner than at its high one, at either process
    _, cells = crossings.configuration()
    currents = {}
    for process, rescap in (("ss", "low"), ("ss", "high"), ("ff", "high"), ("ff", "low")):
        print(f"crossings: probe at {process}, R and C {rescap}")
        condition = crossings.Condition(f"{process}_{rescap}", process, 27, 1.8, rescap)
        currents[(process, rescap)] = crossings.run(CASES / "crossings_probe.sp", condition, cells, tmp_path)["poly_ua"]
    assert currents[("ss", "low")] > 1.1 * currents[("ss", "high")]
    assert currents[("ff", "low")] > 1.1 * currents[("ff", "high")]


def test_failed_measure_fails_the_run(tmp_path):
    print("crossings: deck whose measure never succeeds")
    _, cells = crossings.configuration()
    with pytest.raises(crossings.RunFailed):
        crossings.run(CASES / "crossings_broken.sp", crossings.CONDITIONS[0], cells, tmp_path)


# Whole command, with the simulations stood in for

def fake_runs(monkeypatch, tmp_path, failing):
    logic = tmp_path / "logic.vvp"
    logic.write_text("")
    monkeypatch.setattr(crossings, "LOGIC_BUILD", logic)
    monkeypatch.setattr("sys.argv", ["crossings.py", "--out", str(tmp_path / "out")])

    def run(deck, condition, cells, out):
        if (deck.stem, condition.name) == failing:
            raise crossings.RunFailed("no figure valid")
        return {name: 1.0 for name in crossings.expected_figures(deck.read_text())}
    monkeypatch.setattr(crossings, "run", run)


def test_every_case_with_figures_passes(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, None)
    assert crossings.main() == 0
    assert "all 16 runs gave their figures" in capsys.readouterr().out


def test_one_run_without_figures_fails_the_command(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, ("convert", "ff_hot_rc_high"))
    assert crossings.main() == 1
    output = capsys.readouterr().out
    assert "1 of 16 runs gave no figures: convert at ff_hot_rc_high" in output
    assert "failed" in output.split("\nconvert\n")[1]


def test_missing_logic_build_fails_the_command(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, None)
    monkeypatch.setattr(crossings, "LOGIC_BUILD", tmp_path / "absent.vvp")
    assert crossings.main() == 1
