"""gm/ID table helpers"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "gmid_tables.py"
spec = importlib.util.spec_from_file_location("gmid_tables", SCRIPT)
gmid_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid_tables)


def square_law():
    # Square law above 0.3 V gives gm/ID = 2 / (VGS - 0.3), with a leakage floor below
    vgs = np.round(np.arange(0, 1.801, 0.01), 10)
    current = 1e-6 * np.clip(vgs - 0.3, 0, None) ** 2 + 1e-12
    gm = np.gradient(current, vgs)
    gm[vgs > 0.3] = 2e-6 * (vgs[vgs > 0.3] - 0.3)
    return vgs, current, gm


def test_known_operating_points():
    vgs, current, gm = square_law()
    point, density = gmid_tables.at_gmid(vgs, current, gm, 10)
    assert point == pytest.approx(0.5, abs=1e-4)
    assert density == pytest.approx(1e-6 * 0.2**2 / gmid_tables.WIDTH, rel=1e-3)
    point, _ = gmid_tables.at_gmid(vgs, current, gm, 5)
    assert point == pytest.approx(0.7, abs=1e-4)


def test_unreachable_target():
    vgs, current, gm = square_law()
    assert gmid_tables.at_gmid(vgs, current, 3 * current, 5) is None


def test_deck(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    text = gmid_tables.deck("pfet_01v8_lvt", "ss", -20)
    assert "set num_threads=1" in text
    assert ".include /nokit/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice" in text
    assert ".include /nokit/sky130A/libs.tech/combined/corners/ss.spice" in text
    assert ".temp -20" in text
    assert "vd d 0 -0.9" in text and "dc vg 0 -1.8 -0.01" in text
    assert text.count("sky130_fd_pr__pfet_01v8_lvt w=4.0") == 4
    assert "ad=1.16 as=1.16 pd=8.58 ps=8.58" in text
