# ------------------------------------------------------------------
# test_model.py  model equations on cases with known answers
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from mdll import model

CASES = Path(__file__).resolve().parent / "cases"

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


# ------------------------------------------------------------------
# Every ratio
# ------------------------------------------------------------------

def wide_fit():
    """One band from 400 ps at 0.2 V to 100 ps at 0.5 V, so that N = 12 to 20 lock at
    0.267 to 0.4 V and the loop gain is N / 50."""
    fit = linear_fit(gain_ps_per_v=-1000.0, c_int=1000e-15)
    fit.beta, fit.trim_step, fit.pump_offset = 1.2, -1e-12, 0.4e-12
    return fit


@pytest.mark.parametrize("n, volts", [(12, 0.35 - 1 / 12), (16, 0.35), (20, 0.4)])
def test_ratio_point_gain_and_bandwidth(n, volts):
    point = model.ratio_point(wide_fit(), n)
    assert point["band"] == 0 and point["code"] == model.MID_CODE
    # N periods settle 1.2 x 0.4 ps (beta times the balance) long, at a lower control voltage
    assert point["vctrl_v"] == pytest.approx(volts - 0.48e-12 / n / 1e-9, abs=1e-6)
    assert point["loop_gain"] == pytest.approx(n / 50, rel=1e-3)
    assert point["bw_mhz"] == pytest.approx(250 * math.log(1 / (1 - n / 50)) / (2 * math.pi), rel=1e-3)


@pytest.mark.parametrize("zero, residual", [(1e-12, -1.4), (-1e-12, 0.6)])
def test_ratio_point_jitter_takes_the_balance_less_the_zero(zero, residual):
    fit = wide_fit()
    fit.zero = zero
    for n in (12, 20):
        point = model.ratio_point(fit, n)
        assert point["residual_ps"] == pytest.approx(residual, abs=1e-3)
        assert point["dj_ps"] == pytest.approx(1.2 * abs(residual), abs=1e-3)


def test_ratio_point_takes_the_given_code():
    point = model.ratio_point(wide_fit(), 16, band=0, code=17)
    # code 17 puts the balance at 0.4 - 1 = -0.6 ps
    assert point["code"] == 17
    assert point["residual_ps"] == pytest.approx(0.6, abs=1e-3)


def test_ratio_point_refuses_what_it_cannot_reach():
    fit = wide_fit()
    with pytest.raises(ValueError, match="no band 3"):
        model.ratio_point(fit, 16, band=3)
    with pytest.raises(ValueError, match="no band reaches 3.000 GHz"):
        model.ratio_point(linear_fit(), 12)
    with pytest.raises(ValueError, match="band 0 does not reach 3.000 GHz"):
        model.ratio_point(linear_fit(), 12, band=0)
    with pytest.raises(ValueError, match="trim code"):
        model.ratio_point(fit, 16, code=32)
    fit.c_int = 100e-15
    with pytest.raises(ValueError):
        model.ratio_point(fit, 16)


@pytest.mark.parametrize("order", [(12, 16, 20), (20, 16, 12), (16, 20, 12)])
def test_worst_ratio_in_every_order(order):
    figures = {12: {"bw_mhz": 3.5, "dj_ps": 2.0}, 16: {"bw_mhz": 8.0, "dj_ps": 6.5}, 20: {"bw_mhz": 21.0, "dj_ps": 1.0}}
    worst = model.ratio_worst({n: figures[n] for n in order})
    assert worst == {"bw_ratio_min_mhz": (3.5, 12), "bw_ratio_max_mhz": (21.0, 20), "dj_ratio_max_ps": (6.5, 16)}


def test_worst_ratio_needs_numbers():
    with pytest.raises(ValueError):
        model.ratio_worst({})
    with pytest.raises(ValueError, match="N = 13"):
        model.ratio_worst({12: {"bw_mhz": 8.0, "dj_ps": 1.0}, 13: {"bw_mhz": float("nan"), "dj_ps": 1.0}})
    with pytest.raises(KeyError):
        model.ratio_worst({12: {"bw_mhz": 8.0}})


def two_band_fit():
    """Band 0 in situ at 0.33 to 0.37 V, 5% faster than its bare points; band 1 bare at the ends."""
    fit = linear_fit()
    fit.bands[0] = ([0.2, 0.33, 0.35, 0.37, 0.5], [p * 1e-12 for p in (280, 254, 250, 246, 220)])
    fit.bands[1] = ([0.2, 0.5], [330e-12, 270e-12])
    fit.extra["lock_vctrl_v"] = 0.35
    bare = {0: ([0.2, 0.275, 0.35, 0.425, 0.5], [p / 0.95 * 1e-12 for p in (300, 270, 250, 238, 232)]),
            1: ([0.2, 0.275, 0.35, 0.425, 0.5], [p * 1e-12 for p in (330, 305, 290, 278, 270)])}
    return fit, bare


def test_insitu_bands_scale_the_bare_curve():
    fit, bare = two_band_fit()
    merged = model.insitu_bands(fit, 0, bare)
    assert merged.extra["insitu_scale"] == pytest.approx(0.95, rel=1e-9)
    assert merged.period(1, 0.275) == pytest.approx(0.95 * 305e-12, rel=1e-9)
    # steeper near 0.2 V than the straight line between the ends
    assert merged.slope(1, 0.25) < 1.2 * 0.95 * (270e-12 - 330e-12) / 0.3
    # the lock band keeps its in-situ points and takes the bare ones away from them, 0.35 V aside
    volts, periods = merged.bands[0]
    assert volts == [0.2, 0.275, 0.33, 0.35, 0.37, 0.425, 0.5]
    assert [p * 1e12 for p in periods] == pytest.approx([300, 270, 254, 250, 246, 238, 232])
    # the fit it came from is left alone
    assert fit.bands[1] == ([0.2, 0.5], [330e-12, 270e-12]) and "insitu_scale" not in fit.extra


def test_insitu_bands_refuse_garbled_points():
    fit, bare = two_band_fit()
    with pytest.raises(ValueError, match="lock band 2"):
        model.insitu_bands(fit, 2, bare)
    with pytest.raises(ValueError, match="band 1"):
        model.insitu_bands(fit, 0, bare | {1: ([0.2, 0.5], [330e-12])})
    with pytest.raises(ValueError, match="band 1"):
        model.insitu_bands(fit, 0, bare | {1: ([0.2, 0.5], [330e-12, float("nan")])})
    del fit.extra["lock_vctrl_v"]
    with pytest.raises(ValueError, match="lock voltage"):
        model.insitu_bands(fit, 0, bare)


# ------------------------------------------------------------------
# Realignment far from lock
# ------------------------------------------------------------------

def far_fit():
    fit = linear_fit()
    fit.beta, fit.zero = 1.25, -0.2e-12
    fit.far_shifts = [[-25e-12, -27e-12], [-12.5e-12, -15e-12]]
    return fit


def test_realign_near_lock_is_the_line():
    fit = far_fit()
    for error in (-8e-12, 0.0, 3e-12, 5e-12):
        assert fit.realign(error) == pytest.approx(1.25 * (-error + 0.2e-12), rel=1e-12)
    fit.far_shifts = []
    assert fit.realign(25e-12) == pytest.approx(1.25 * (-25e-12 + 0.2e-12), rel=1e-12)


def test_realign_far_from_lock_follows_the_far_points():
    fit = far_fit()
    assert fit.realign(25e-12) == pytest.approx(-27e-12, rel=1e-12)
    assert fit.realign(12.5e-12) == pytest.approx(-15e-12, rel=1e-12)
    # halfway to the near line's end at 5 ps, where the line gives -6.0 ps
    assert fit.realign(8.75e-12) == pytest.approx(-10.5e-12, rel=1e-9)
    # past the last point on the last segment, 12 ps over 12.5 ps
    assert fit.realign(30e-12) == pytest.approx(-27e-12 - 12 / 12.5 * 5e-12, rel=1e-9)


@pytest.mark.parametrize("points", [[[-25e-12, math.nan]], [[-3e-12, -4e-12]], [[-25e-12, -27e-12], [-25e-12, -26e-12]]])
def test_realign_with_garbled_far_points_fails(points):
    fit = far_fit()
    fit.far_shifts = points
    with pytest.raises(ValueError):
        fit.realign(20e-12)


def test_far_shift_sets_the_second_error():
    fit = far_fit()
    locked = fit.volts_for(0, model.T_REF / 16)
    start = model.offset_volts(fit, 0, locked, 25e-12)
    errors, volts = model.run_loop(fit, 16, 0, start, model.MID_CODE, 2)
    assert errors[0] == pytest.approx(25e-12 + 0.2e-12, rel=1e-3)
    expected = errors[0] + fit.realign(errors[0]) + 16 * fit.period(0, volts[1]) - model.T_REF
    assert errors[1] == pytest.approx(expected, rel=1e-9)
    # the line alone would take about 4 ps more off the second error
    fit.far_shifts = []
    line, _ = model.run_loop(fit, 16, 0, start, model.MID_CODE, 2)
    assert errors[1] - line[1] == pytest.approx(-27e-12 - 1.25 * (-25.2e-12 + 0.2e-12) + 0.25 * 0.2e-12, abs=0.3e-12)


def test_near_reach_is_the_near_decks_span():
    from mdll import rmf

    assert model.NEAR_REACH == rmf.SPAN
    assert all(dt < -rmf.SPAN for dt in rmf.FAR)


def test_moved_zero_carries_the_far_points():
    fit = far_fit()
    before = [fit.realign(-delay) - fit.beta * (delay - fit.zero) for delay in (-30e-12, -20e-12, -12.5e-12)]
    fit.move_zero(-20.2e-12)
    assert fit.zero == pytest.approx(-20.2e-12)
    assert [x for x, _ in fit.far_shifts] == [pytest.approx(-45e-12), pytest.approx(-32.5e-12)]
    # the far points keep their distance from the near line, 20 ps further along
    after = [fit.realign(-delay) - fit.beta * (delay - fit.zero) for delay in (-50e-12, -40e-12, -32.5e-12)]
    assert after == [pytest.approx(value) for value in before]


# ------------------------------------------------------------------
# Search residual and window margins
# ------------------------------------------------------------------

def test_preset_residual_sign_and_size():
    fit = model.load_fit(CASES / "fit_tt.json")
    period = fit.period(8, 0.35)
    assert model.preset_residual(fit, 16, 8) == pytest.approx(16 * period / model.T_REF - 1, rel=1e-12)
    slow = model.Fit(corner="tt", window=(0.2, 0.5), bands={0: ([0.2, 0.35, 0.5], [275e-12, 262.5e-12, 250e-12])})
    assert model.preset_residual(slow, 16, 0) == pytest.approx(0.05, rel=1e-9)
    assert model.preset_band(fit, 16) == min(fit.bands, key=lambda band: abs(16 * fit.period(band, 0.35) / 4e-9 - 1))


@pytest.mark.parametrize("order", [(12, 13, 14), (14, 12, 13), (13, 14, 12)])
def test_worst_residual_by_size_in_every_order(order):
    values = {12: (0.02, 9), 13: (-0.05, 15), 14: (0.04, 7)}
    residuals = {n: values[n] for n in order}
    assert model.residual_worst(residuals) == (-0.05, 13, 15)


@pytest.mark.parametrize("residuals", [{}, {12: (float("nan"), 3)}])
def test_worst_residual_needs_numbers(residuals):
    with pytest.raises(ValueError):
        model.residual_worst(residuals)


def margin_fit(**extra):
    fit = model.Fit(corner="tt", window=(0.2, 0.5), bands={0: ([0.2, 0.35, 0.5], [260e-12, 250e-12, 240e-12])})
    fit.extra = {"window_lead_n12_s": 90e-12, "window_lead_n20_s": 40e-12, "window_lag_n12_s": 120e-12,
                 "window_lag_n20_s": 100e-12} | extra
    return fit


def test_window_margins_are_shares_of_the_ring_period():
    fit = margin_fit()
    # shares 0.27 and 0.2 of the lead, 0.36 and 0.5 of the lag at N = 12 and 20
    lead, lag = fit.window_margins(12, 300e-12)
    assert (lead, lag) == (pytest.approx(81e-12, rel=1e-9), pytest.approx(108e-12, rel=1e-9))
    lead, lag = fit.window_margins(16, 250e-12)
    assert (lead, lag) == (pytest.approx(0.235 * 250e-12, rel=1e-9), pytest.approx(0.43 * 250e-12, rel=1e-9))
    # held beyond the two ratios
    assert fit.window_margins(30, 200e-12) == fit.window_margins(20, 200e-12)


def test_window_margins_missing_or_garbled():
    fit = margin_fit()
    del fit.extra["window_lag_n20_s"]
    assert fit.window_margins(16, 250e-12) is None
    with pytest.raises(ValueError, match="window's margins"):
        model.window_cycle(fit, 16, 250e-12, 60e-12)
    # a small error is inside the specification's own window rows
    assert model.window_cycle(fit, 16, 250e-12, 30e-12)[0] is False
    with pytest.raises(ValueError):
        margin_fit(window_lead_n12_s=-1e-12).window_margins(16, 250e-12)


@pytest.mark.parametrize("error, flag, acted", [(80e-12, True, 58.75e-12), (50e-12, False, 50e-12),
                                                (-120e-12, True, -107.5e-12), (-100e-12, False, -100e-12)])
def test_window_cycle_on_both_sides(error, flag, acted):
    fit = margin_fit()
    fit.beta = 1.0
    got_flag, got_acted, shift = model.window_cycle(fit, 16, 250e-12, error)
    assert got_flag is flag and got_acted == pytest.approx(acted, rel=1e-9)
    # the deadline holds the ring by the lag, the rest follows the reference
    assert shift == pytest.approx(107.5e-12 if acted < -107e-12 else -acted, rel=1e-9)
