# ------------------------------------------------------------------
# test_model.py  model equations on cases with known answers
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from mdll import model


def linear_fit(gain_ps_per_v=-200.0, centre_ps=250.0, icp=20e-6, c_int=200e-15):
    volts = [0.2, 0.35, 0.5]
    bands = {0: (volts, [(centre_ps + gain_ps_per_v * (v - 0.35)) * 1e-12 for v in volts])}
    return model.Fit(corner="tt", window=(0.2, 0.5), bands=bands, icp=icp, c_int=c_int, t_on=20e-12)


def test_bandwidth_formula():
    assert model.bandwidth(0.2) == pytest.approx(250e6 * math.log(1 / 0.8) / (2 * math.pi))
    assert 4e6 < model.bandwidth(0.096) < 4.1e6
    assert 19.9e6 < model.bandwidth(0.395) < 20.1e6
    assert math.isnan(model.bandwidth(1.2))


def test_loop_gain_and_decay():
    fit = linear_fit()
    gain = fit.loop_gain(16, 0, 0.35)
    assert gain == pytest.approx(16 * 200e-12 * 20e-6 / 200e-15, rel=1e-6)
    locked = fit.volts_for(0, model.T_REF / 16)
    start = model.offset_volts(fit, 0, locked, 20e-12)
    errors, _ = model.run_loop(fit, 16, 0, start, model.MID_CODE, 6)
    assert errors[0] == pytest.approx(20e-12, rel=1e-3, abs=0)
    assert errors[3] == pytest.approx(20e-12 * (1 - gain) ** 3, rel=1e-2, abs=0)


@pytest.mark.parametrize("beta", [0.9, 1.3])
def test_realignment_sets_the_second_error(beta):
    fit = linear_fit()
    fit.beta = beta
    gain = fit.loop_gain(16, 0, 0.35)
    locked = fit.volts_for(0, model.T_REF / 16)
    start = model.offset_volts(fit, 0, locked, 20e-12)
    errors, _ = model.run_loop(fit, 16, 0, start, model.MID_CODE, 3)
    # e1 = (1 - beta) e0 + (1 - G) e0 for a linear ring and a pump that acts on e0
    assert errors[1] == pytest.approx(20e-12 * (2 - beta - gain), rel=2e-2, abs=0)


def test_release_kick_moves_the_first_error_alone():
    fit = linear_fit()
    fit.zero = -1.5e-12
    locked = fit.volts_for(0, model.T_REF / 16)
    plain, _ = model.run_loop(fit, 16, 0, locked, model.MID_CODE, 1)
    fit.kick = 5.3e-12
    kicked, _ = model.run_loop(fit, 16, 0, locked, model.MID_CODE, 1)
    assert plain[0] == pytest.approx(1.5e-12, rel=1e-6, abs=0)
    assert kicked[0] == pytest.approx(6.8e-12, rel=1e-6, abs=0)


def test_pump_balance_not_the_replaced_zero_sets_the_lock_point():
    fit = linear_fit()
    fit.beta, fit.zero = 1.2, 3e-12
    locked = fit.volts_for(0, model.T_REF / 16)
    errors, volts = model.run_loop(fit, 16, 0, locked, model.MID_CODE, 200)
    assert errors[-1] == pytest.approx(0.0, abs=0.01e-12)
    # the ring then makes up the replaced edge's shift with its own N periods
    assert 16 * fit.period(0, volts[-1]) - model.T_REF == pytest.approx(1.2 * 3e-12, rel=1e-2, abs=0)


def test_one_cycle_map():
    fit = linear_fit()
    fit.beta = 1.25
    assert model.one_cycle_map(fit, 16, 0, 0.35) == pytest.approx(1 - 1.25 - fit.loop_gain(16, 0, 0.35))


def test_slow_ring_is_pumped_faster():
    fit = linear_fit()
    locked = fit.volts_for(0, model.T_REF / 16)
    errors, volts = model.run_loop(fit, 16, 0, locked - 0.01, model.MID_CODE, 3)
    assert errors[0] > 0
    assert volts[1] > volts[0]


def test_static_offset_sign_and_trim():
    fit = linear_fit()
    fit.mismatch = 0.06
    assert fit.static_offset(0.35, model.MID_CODE) < 0
    assert model.pick_trim(fit, 0.35) == model.MID_CODE - 2


@pytest.mark.parametrize("step", [-0.5e-12, 0.5e-12])
def test_measured_trim_step_sets_the_code_and_the_lock_point(step):
    fit = linear_fit()
    fit.pump_offset, fit.trim_step = 2e-12, step
    code = model.pick_trim(fit, 0.35)
    assert code == model.MID_CODE - round(2e-12 / step)
    locked = fit.volts_for(0, model.T_REF / 16)
    errors, _ = model.run_loop(fit, 16, 0, locked, code, 200)
    assert errors[-1] == pytest.approx(0.0, abs=0.01e-12)
    errors, _ = model.run_loop(fit, 16, 0, locked, model.MID_CODE, 200)
    assert errors[-1] == pytest.approx(2e-12, rel=1e-3, abs=0)


def test_range_and_overlap_in_both_orders():
    volts = [0.2, 0.35, 0.5]
    slow = (volts, [p * 1e-12 for p in (330, 300, 270)])
    fast = (volts, [p * 1e-12 for p in (280, 250, 220)])
    for bands in ({0: fast, 1: slow}, {0: slow, 1: fast}):
        fit = model.Fit(corner="tt", window=(0.2, 0.5), bands=bands)
        fmin, fmax, overlaps = model.range_figures(fit)
        assert fmin == pytest.approx(1 / 330e-12)
        assert fmax == pytest.approx(1 / 220e-12)
        shared = 1 / 270e-12 - 1 / 280e-12
        narrower = min(1 / 270e-12 - 1 / 330e-12, 1 / 220e-12 - 1 / 280e-12)
        assert overlaps == [pytest.approx(100 * shared / narrower)]


def test_no_band_reaches_target():
    fit = linear_fit(centre_ps=400.0)
    with pytest.raises(ValueError):
        model.pick_band(fit, 16)


def test_fit_file_round_trip(tmp_path):
    fit = linear_fit()
    fit.beta, fit.trim_step = 1.2, -0.4e-12
    path = tmp_path / "tt.json"
    model.save_fit(fit, path, "test")
    again = model.load_fit(path)
    assert again == fit
    assert again.period(0, 0.3) == pytest.approx(fit.period(0, 0.3))


def test_fit_file_with_an_unknown_key_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text('{"note": "x", "fit": {"corner": "tt", "window": [0.2, 0.5], "bands": {}, "gain": 1}}')
    with pytest.raises(ValueError):
        model.load_fit(path)


def test_fit_file_with_a_missing_key_fails(tmp_path):
    fit = linear_fit()
    path = tmp_path / "tt.json"
    model.save_fit(fit, path, "test")
    text = path.read_text().replace('"beta"', '"beta_gone"')
    path.write_text(text)
    with pytest.raises(ValueError):
        model.load_fit(path)
    path.write_text(text.replace('"beta_gone": 1.0,', ""))
    with pytest.raises(ValueError, match="missing"):
        model.load_fit(path)

