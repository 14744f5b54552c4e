"""Model fit: VB curve, comparator offset, parameters and the model run's output."""

import numpy as np
import pytest

from measure.temperature import RAW_MAX
from model import fit


def test_codes_count_half_units_over_the_whole_array():
    assert fit.units([0, 1, 2, RAW_MAX]).tolist() == [27.0, 27.5, 28.0, 27 + RAW_MAX / 2]
    assert fit.VB_CODES[0] == 0 and fit.VB_CODES[-1] == RAW_MAX
    assert all(b > a for a, b in zip(fit.VB_CODES, fit.VB_CODES[1:]))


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
    text = "raw = 332\ncode = 50\ntrim = 32\nmodel/x.sv:45: $finish called\n"
    assert fit.parse_run(text) == {"raw": 332, "code": 50, "trim": 32}
    assert fit.parse_run("raw = 511\ncode = 0\ntrim = 63\n")["raw"] == 511


def test_parse_run_fails_on_a_missing_or_impossible_code():
    with pytest.raises(ValueError):
        fit.parse_run("raw = 332\ncode = 50\n")
    with pytest.raises(ValueError):
        fit.parse_run("raw = 512\ncode = 50\ntrim = 32\n")
    with pytest.raises(ValueError):
        fit.parse_run("raw = 332\ncode = 128\ntrim = 32\n")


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
    # VB meets VA at 127.75 units, 27 fixed and 201.5 half units steered, so both searches end at 201
    run = fit.run_model(_flat_model(127.75), 50.0, 201)
    assert run["raw"] == 201
    assert run["code"] == fit_code_at_zero()


def test_model_run_moves_with_the_crossing():
    assert fit.run_model(_flat_model(227.75), 50.0, 0)["raw"] == 401
    assert fit.run_model(_flat_model(47.75), 50.0, 0)["raw"] == 41
    # The ninth bit reaches past 255
    assert fit.run_model(_flat_model(157.25), 50.0, 0)["raw"] == 260


def test_model_run_reaches_both_ends():
    # A crossing past the array's 282.5 units reads the top code, one below the fixed bank the bottom
    assert fit.run_model(_flat_model(300.0), 50.0, 0)["raw"] == RAW_MAX
    assert fit.run_model(_flat_model(20.0), 50.0, 0)["raw"] == 0


def test_model_run_trim_cancels_an_offset():
    # 4 mV before the trim is eight steps; the searched trim takes it out
    run = fit.run_model(_flat_model(127.75, vos=4e-3), 50.0, 201)
    assert run["raw"] == 201
    assert abs(run["trim"] - 40) <= 1


def test_model_run_refuses_an_offset_wider_than_raw():
    with pytest.raises(RuntimeError):
        fit.run_model(_flat_model(127.75), 50.0, RAW_MAX + 1)


def fit_code_at_zero():
    from scripts.correction import table
    return table()[1][0]
