"""Model fit: VB curve, comparator offset, parameters and the model run's output."""

import numpy as np
import pytest

from model import fit


def test_fit_vb_recovers_a_known_curve():
    m = fit.units(fit.VB_CODES)
    vb = fit.vb_curve(0.54, 0.059, 0.42, 9.2e-5, m)
    (vt, a, k, r), residual = fit.fit_vb(m, vb)
    assert residual < 5e-6
    assert vt == pytest.approx(0.54, abs=2e-3)
    assert a == pytest.approx(0.059, rel=0.05)
    assert k == pytest.approx(0.42, rel=0.05)


def test_fit_vb_reports_a_residual_that_a_kink_leaves():
    m = fit.units(fit.VB_CODES)
    vb = fit.vb_curve(0.54, 0.059, 0.42, 9.2e-5, m)
    vb[5] += 2e-3
    _, residual = fit.fit_vb(m, vb)
    assert residual > 5e-4


def test_fit_vb_fails_on_short_or_garbled_input():
    with pytest.raises(ValueError):
        fit.fit_vb([27, 50, 80], [0.6, 0.7, 0.8])
    m = fit.units(fit.VB_CODES)
    vb = np.full(len(m), np.nan)
    with pytest.raises(ValueError):
        fit.fit_vb(m, vb)


def test_comparator_offset_sign_and_step():
    # crossings rise 0.5 mV a code and sit at +0.2 mV at code 32, so vos is -0.2 mV
    vos, step = fit.comparator_offset([31, 32, 33], [-0.3e-3, 0.2e-3, 0.7e-3])
    assert vos == pytest.approx(-0.2e-3)
    assert step == pytest.approx(0.5e-3)


def test_comparator_offset_refuses_a_falling_trim():
    with pytest.raises(ValueError):
        fit.comparator_offset([31, 32, 33], [0.7e-3, 0.2e-3, -0.3e-3])
    with pytest.raises(ValueError):
        fit.comparator_offset([31, 33], [0.0, 1e-3])


def test_parameters_sort_the_temperatures():
    m = fit.units(fit.VB_CODES)
    temps = [27, -20, 100]
    va = [0.90, 1.03, 0.66]
    vb = [fit.vb_curve(0.54 + 0.01 * i, 0.06, 0.4, 1e-4, m) for i in range(3)]
    params, residual = fit.parameters(temps, va, vb, [31, 32, 33], [-0.5e-3, 0.0, 0.5e-3])
    assert params["points"] == 3
    assert [params["t0"], params["t1"], params["t2"]] == [-20.0, 27.0, 100.0]
    assert [params["va0"], params["va1"], params["va2"]] == [1.03, 0.90, 0.66]
    assert params["vt1"] == pytest.approx(0.54, abs=2e-3)
    assert residual < 1e-5


def test_parameters_refuse_repeated_temperatures():
    m = fit.units(fit.VB_CODES)
    vb = [fit.vb_curve(0.54, 0.06, 0.4, 1e-4, m)] * 2
    with pytest.raises(ValueError):
        fit.parameters([27, 27], [0.9, 0.9], vb, [31, 32, 33], [-0.5e-3, 0.0, 0.5e-3])


def test_parse_run_reads_the_three_codes():
    text = "raw = 166\ncode = 50\ntrim = 32\nmodel/x.sv:45: $finish called\n"
    assert fit.parse_run(text) == {"raw": 166, "code": 50, "trim": 32}


def test_parse_run_fails_on_a_missing_or_impossible_code():
    with pytest.raises(ValueError):
        fit.parse_run("raw = 166\ncode = 50\n")
    with pytest.raises(ValueError):
        fit.parse_run("raw = 300\ncode = 50\ntrim = 32\n")


def test_plusargs_keep_integers():
    assert fit.plusargs({"points": 3, "vos": 1e-4}) == ["+points=3", "+vos=1.000000000e-04"]


def _flat_model(crossing_units, vos=0.0):
    """Two fitted temperatures with the same VA and a VB curve through VA at crossing_units."""
    a, k = 0.06, 0.4
    vt = 0.8 - a * np.log(np.expm1(k * np.sqrt(crossing_units)))
    params = {"points": 2, "vos": vos, "trim_step": 0.5e-3}
    for i, temp in enumerate((0.0, 100.0)):
        params.update({f"t{i}": temp, f"va{i}": 0.8, f"vt{i}": vt, f"a{i}": a, f"k{i}": k, f"r{i}": 0.0})
    return params


def test_model_run_finds_a_known_crossing():
    # VB meets VA at 127.5 units, 27 fixed and 100.5 steered, so both searches end at 100
    run = fit.run_model(_flat_model(127.5), 50.0, 100)
    assert run["raw"] == 100
    assert run["code"] == fit_code_at_zero()


def test_model_run_moves_with_the_crossing():
    assert fit.run_model(_flat_model(227.5), 50.0, 0)["raw"] == 200
    assert fit.run_model(_flat_model(47.5), 50.0, 0)["raw"] == 20


def test_model_run_trim_cancels_an_offset():
    # 4 mV before the trim is eight steps; the searched trim takes it out
    run = fit.run_model(_flat_model(127.5, vos=4e-3), 50.0, 100)
    assert run["raw"] == 100
    assert abs(run["trim"] - 40) <= 1


def fit_code_at_zero():
    from scripts.correction import table
    return table()[1][0]
