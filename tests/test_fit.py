# ------------------------------------------------------------------
# test_fit.py  lock point, window and fit figures on known inputs
# ------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mdll import fit, model, rmf  # noqa: E402
from mdll.edges import MeasurementError  # noqa: E402

PS = 1e-12


def line_fit(low=0.25, high=0.45, at_low=270 * PS, at_high=230 * PS):
    """A bare fit whose band 3 runs on a line from at_low to at_high over the window."""
    bands = {band: ([low, high], [at_low * (1 + 0.1 * (3 - band)), at_high * (1 + 0.1 * (3 - band))])
             for band in range(16)}
    return model.Fit(corner="ss", window=(low, high), bands=bands, icp=20e-6, c_int=400e-15, t_on=24e-12)


# ------------------------------------------------------------------
# Monotone cubic
# ------------------------------------------------------------------

def test_cubic_is_exact_on_a_line():
    xs = [0.2, 0.33, 0.35, 0.37, 0.5]
    ys = [300 - 200 * x for x in xs]
    for x in (0.21, 0.34, 0.36, 0.45, 0.55, 0.15):
        assert model.monotone_cubic(xs, ys, x) == pytest.approx(300 - 200 * x, rel=1e-12)


def test_cubic_passes_through_its_points_in_any_order():
    xs = [0.5, 0.2, 0.35, 0.33, 0.37]
    ys = [np.exp(-3 * x) for x in xs]
    for x, y in zip(xs, ys):
        assert model.monotone_cubic(xs, ys, x) == pytest.approx(y, rel=1e-12)


def test_cubic_between_close_points_follows_a_curve():
    xs = [0.2, 0.335, 0.35, 0.365, 0.5]
    ys = [250 * (1 + (x - 0.35) ** 2 * 4 - (x - 0.35)) for x in xs]
    expected = 250 * (1 + 0.0075 ** 2 * 4 - 0.0075)
    assert model.monotone_cubic(xs, ys, 0.3575) == pytest.approx(expected, abs=0.005)


def test_cubic_keeps_monotone_data_monotone():
    xs = [0.2, 0.3, 0.31, 0.32, 0.5]
    ys = [10.0, 5.0, 4.99, 4.98, 0.0]
    values = [model.monotone_cubic(xs, ys, x) for x in np.linspace(0.2, 0.5, 301)]
    assert np.all(np.diff(values) <= 1e-15)


def test_cubic_with_a_repeated_point_fails():
    with pytest.raises(ValueError):
        model.monotone_cubic([0.2, 0.3, 0.3, 0.5], [4, 3, 3, 1], 0.4)


def test_period_uses_the_cubic_past_three_points():
    bare = line_fit()
    bare.bands[3] = ([0.25, 0.34, 0.35, 0.36, 0.45], [270 * PS, 252 * PS, 250 * PS, 248 * PS, 230 * PS])
    assert bare.period(3, 0.35) == pytest.approx(250 * PS, rel=1e-12)
    assert bare.period(3, 0.355) == pytest.approx(249 * PS, rel=1e-6)


# ------------------------------------------------------------------
# Matched window
# ------------------------------------------------------------------

def test_window_from_the_pump_bench():
    assert fit.matched_window({"cp_window_low_v": 0.22, "cp_window_high_v": 0.47}) == (0.22, 0.47)


@pytest.mark.parametrize("low, high", [(0.375, 0.375), (0.45, 0.25), (math.nan, 0.4), (0.2, 5.0), (-0.1, 0.3)])
def test_window_of_one_point_or_garbled_fails(low, high):
    with pytest.raises(MeasurementError):
        fit.matched_window({"cp_window_low_v": low, "cp_window_high_v": high})


def test_window_kept_inside_the_control_range():
    assert fit.matched_window({"cp_window_low_v": 0.10, "cp_window_high_v": 0.5625}) == (0.20, 0.50)
    assert fit.matched_window({"cp_window_low_v": 0.10, "cp_window_high_v": 0.40}) == (0.20, 0.40)
    with pytest.raises(MeasurementError):
        fit.matched_window({"cp_window_low_v": 0.52, "cp_window_high_v": 0.60})


def test_window_missing_from_the_pump_figures_fails():
    with pytest.raises(KeyError):
        fit.matched_window({"cp_window_low_v": 0.2})


PUMP = {"cp_idn_ua": 20.0, "cp_iup_ua": 19.0, "cp_iref_ua": 10.0, "cp_lsb_pct": 2.5, "cp_window_low_v": 0.25,
        "cp_window_high_v": 0.45}
PFD = {"pfd_on_up_ps": 20.0, "pfd_on_dn_ps": 22.0}


def test_rings_run_at_the_ends_and_middle_of_the_matched_window():
    points = fit.ring_points(PUMP)
    assert len(points) == 48
    assert {round(volts, 9) for _, volts in points} == {0.25, 0.35, 0.45}
    with pytest.raises(MeasurementError):
        fit.ring_points(PUMP | {"cp_window_high_v": 0.25})


def test_bare_fit_over_the_matched_window():
    # a bowed curve: 2 ps above the line through the ends at the middle
    rings = {(band, volts): ((300 - 100 * volts - 10 * band + (2 if abs(volts - 0.35) < 1e-9 else 0)) * PS, 5.0,
                             (8e-6 if volts == 0.25 else 12e-6 if volts == 0.45 else 10e-6))
             for band, volts in fit.ring_points(PUMP)}
    bare = fit.bare_fit(PUMP, PFD, rings)
    assert bare.window == (0.25, 0.45)
    assert bare.bands[2] == ([0.25, pytest.approx(0.35), 0.45],
                             [pytest.approx(255 * PS), pytest.approx(247 * PS), pytest.approx(235 * PS)])
    assert bare.period(2, 0.35) == pytest.approx(247 * PS)
    assert bare.frequency_span(0) == (pytest.approx(1 / (275 * PS)), pytest.approx(1 / (255 * PS)))
    # the bench's 10 uA reference gives 20 uA, so the bias block's 10 uA at mid window gives 20 uA
    assert bare.icp == pytest.approx(20e-6)
    assert bare.icp_slope == pytest.approx(2 * 4e-6 / 0.2)
    assert bare.mismatch == pytest.approx(-0.05)
    assert bare.t_on == pytest.approx(21 * PS)


def test_bare_fit_missing_a_ring_point_fails():
    rings = {point: (250 * PS, 5.0, 10e-6) for point in fit.ring_points(PUMP)}
    del rings[(5, 0.45)]
    with pytest.raises(KeyError):
        fit.bare_fit(PUMP, PFD, rings)


# ------------------------------------------------------------------
# In-situ periods and the lock point
# ------------------------------------------------------------------

def square(period, count, step=1 * PS, delay=7 * PS):
    time = np.arange(0, count * period, step)
    return time, np.where(((time - delay) % period) < period / 2, 0.7, 0.0)


def test_insitu_period_and_control_over_the_last_periods():
    time, fb = square(250 * PS, 24)
    control = np.where(time < 1e-9, 0.30, 0.36)
    period, volts = fit.insitu_period(time, fb, control, 16, "test")
    assert period == pytest.approx(250 * PS, rel=1e-4)
    assert volts == pytest.approx(0.36, abs=1e-9)


def test_insitu_period_with_too_few_edges_fails():
    time, fb = square(250 * PS, 12)
    with pytest.raises(MeasurementError, match="edges"):
        fit.insitu_period(time, fb, np.full(time.size, 0.35), 16, "test")


def test_insitu_points_set_the_lock_and_scale_the_ends():
    bare = line_fit()
    corner_fit = line_fit()
    # the loaded ring runs 2% slower than the bare one
    runs = [(v, 1.02 * bare.period(3, v)) for v in (0.34, 0.355, 0.37)]
    locked = fit.take_insitu(corner_fit, 3, runs)
    expected = 0.25 + (270 - 250 / 1.02) / 200
    assert locked == pytest.approx(expected, abs=1e-5)
    assert corner_fit.period(3, locked) == pytest.approx(250 * PS, rel=1e-9)
    volts, periods = corner_fit.bands[3]
    assert volts[0] == 0.25 and volts[-1] == 0.45
    assert periods[0] == pytest.approx(1.02 * 270 * PS, rel=1e-6)
    assert corner_fit.bands[4] == bare.bands[4]
    assert corner_fit.extra["lock_vctrl_v"] == pytest.approx(expected, abs=1e-5)


def test_ratio_fit_runs_the_bands_that_reach_a_ratio(monkeypatch):
    bare = line_fit(0.2, 0.5)
    # bands past 12 run at no period or below it
    for band in (13, 14, 15):
        del bare.bands[band]
    corner_fit = line_fit(0.2, 0.5)
    corner_fit.bands = dict(bare.bands)
    runs = [(v, 1.02 * bare.period(3, v)) for v in (0.34, 0.355, 0.37)]
    fit.take_insitu(corner_fit, 3, runs)
    ran = []

    def ring(point):
        ran.append(point)
        band, volts = point
        return bare.period(band, volts) + 3 * PS, 5.0, 10e-6

    monkeypatch.setattr(fit, "ring_period", ring)
    merged = fit.ratio_fit(corner_fit, bare, 3)
    # bands 0 to 6 come within 10% of the ratios' 200 to 333 ps, band 7 runs at 161 to 189 ps
    assert sorted({band for band, _ in ran}) == list(range(7))
    assert {volts for _, volts in ran} == set(fit.INTERIOR)
    scale = merged.extra["insitu_scale"]
    assert scale == pytest.approx(1.02 * bare.period(3, 0.355) / (bare.period(3, 0.355) + 3 * PS), rel=1e-3)
    assert merged.bands[5][0] == [0.2, 0.275, 0.35, 0.425, 0.5]
    assert merged.period(5, 0.35) == pytest.approx(scale * (bare.period(5, 0.35) + 3 * PS), rel=1e-9)
    assert merged.bands[12] == ([0.2, 0.5], [scale * period for period in bare.bands[12][1]])
    # the lock band's in-situ points stay, with the scaled bare points away from them
    volts, periods = merged.bands[3]
    assert volts == [0.2, 0.275, 0.34, 0.355, 0.37, 0.425, 0.5]
    assert periods[2:5] == corner_fit.bands[3][1][1:4]
    assert periods[0] == pytest.approx(scale * bare.period(3, 0.2), rel=1e-9)
    assert periods[1] == pytest.approx(scale * (bare.period(3, 0.275) + 3 * PS), rel=1e-9)


def test_insitu_points_that_miss_the_target_fail():
    corner_fit = line_fit()
    runs = [(v, 300 * PS) for v in (0.34, 0.355, 0.37)]
    with pytest.raises(ValueError, match="in situ"):
        fit.take_insitu(corner_fit, 3, runs)


# ------------------------------------------------------------------
# Ring, mux and flop figures and the trim step
# ------------------------------------------------------------------

RMF = {"rmf_sum_slope": 1.17, "rmf_zero_sum_ps": -0.21, "rmf_flip_ps": 1.5, "rmf_balance_ps": -5.8,
       "rmf_charge_slope_ua": 12.0, "rmf_vctrl_v": 0.3753, "rmf_flip_straight_ps": 3.0,
       "rmf_flip_swapped_ps": 0.0, "rmf_flop_offset_ps": 1.5, "rmf_period_ps": 250.1,
       "rmf_far1_dt_ps": -12.4, "rmf_far1_shift_ps": -14.6, "rmf_far2_dt_ps": -24.9, "rmf_far2_shift_ps": -26.5}


def test_rmf_figures_enter_the_fit_with_the_model_signs():
    corner_fit = line_fit()
    fit.fit_from_rmf(corner_fit, RMF)
    assert corner_fit.beta == 1.17
    assert corner_fit.zero == pytest.approx(-0.21 * PS)
    assert corner_fit.saff_offset == pytest.approx(-1.5 * PS)
    assert corner_fit.flop_offset == pytest.approx(-1.5 * PS)
    # the balance in error terms is minus the measured reference delay
    assert corner_fit.balance(0.3753, model.MID_CODE) == pytest.approx(5.8 * PS, rel=1e-9)
    assert corner_fit.trim_step < 0
    assert corner_fit.extra["rmf_vctrl_v"] == 0.3753


def test_far_decks_enter_the_fit_in_seconds():
    corner_fit = line_fit()
    fit.fit_from_rmf(corner_fit, RMF)
    assert corner_fit.far_shifts == [[pytest.approx(-12.4 * PS), pytest.approx(-14.6 * PS)],
                                     [pytest.approx(-24.9 * PS), pytest.approx(-26.5 * PS)]]
    assert corner_fit.realign(24.9 * PS) == pytest.approx(-26.5 * PS, rel=1e-9)


@pytest.mark.parametrize("change", [{"rmf_far2_shift_ps": math.nan}, {"rmf_far1_dt_ps": -3.0},
                                    {"rmf_far1_dt_ps": 12.4}])
def test_far_decks_garbled_fail(change):
    with pytest.raises(MeasurementError):
        fit.fit_from_rmf(line_fit(), RMF | change)


def test_far_decks_missing_one_fail():
    figures = dict(RMF)
    del figures["rmf_far2_dt_ps"]
    with pytest.raises(MeasurementError, match="far"):
        fit.fit_from_rmf(line_fit(), figures)


def test_balance_at_the_lock_point_from_the_charge_points():
    charge = {"cp_balance_0v25_ps": -2.0, "cp_balance_0v35_ps": -1.0, "cp_balance_0v45_ps": 1.0,
              "cp_trim_step_ps": 1.2}
    assert fit.balance_at(charge, 0.30) == pytest.approx(-1.5 * PS)
    assert fit.balance_at(charge, 0.40) == pytest.approx(0.0)
    with pytest.raises(MeasurementError):
        fit.balance_at(charge, 0.60)
    with pytest.raises(MeasurementError):
        fit.balance_at({"cp_balance_0v35_ps": -1.0}, 0.35)
    with pytest.raises(MeasurementError):
        fit.balance_at(charge | {"cp_balance_0v45_ps": math.nan}, 0.35)


def test_rmf_figures_missing_one_fail():
    figures = dict(RMF)
    del figures["rmf_vctrl_v"]
    with pytest.raises(KeyError):
        fit.fit_from_rmf(line_fit(), figures)


def test_trim_step_from_the_charge_bench():
    corner_fit = line_fit()
    fit.take_trim_step(corner_fit, {"cp_trim_step_ps": 1.06})
    assert corner_fit.trim_step == pytest.approx(-1.06 * PS)
    assert corner_fit.balance(0.35, 20) - corner_fit.balance(0.35, 12) == pytest.approx(-8 * 1.06 * PS)


@pytest.mark.parametrize("step", [0.0, -1.06, math.nan, 1e3])
def test_trim_step_garbled_fails(step):
    with pytest.raises(MeasurementError):
        fit.take_trim_step(line_fit(), {"cp_trim_step_ps": step})


# ------------------------------------------------------------------
# Ring, mux and flop bench moved onto the period
# ------------------------------------------------------------------

class FakeBench:
    """A warmed bench whose period falls by 200 ps a volt from 270 ps at 0.25 V."""
    runs = []

    def __init__(self, band, volts, at=None):
        self.volts = volts

    def warm(self):
        FakeBench.runs.append(self.volts)
        self.period = 270 * PS - 200 * PS * (self.volts - 0.25) / 1.0 * 1.0


def test_settle_moves_vctrl_onto_the_period(monkeypatch):
    monkeypatch.setattr(rmf, "Bench", FakeBench)
    FakeBench.runs = []
    bench = rmf.settle(3, 0.30, period=250 * PS, slope=-150 * PS)
    assert abs(bench.period / (250 * PS) - 1) <= rmf.PERIOD_TOLERANCE
    assert bench.volts == pytest.approx(0.35, abs=0.002)
    assert 2 <= len(FakeBench.runs) <= 4


def test_settle_within_tolerance_runs_once(monkeypatch):
    monkeypatch.setattr(rmf, "Bench", FakeBench)
    FakeBench.runs = []
    bench = rmf.settle(3, 0.3502, period=250 * PS, slope=-200 * PS)
    assert FakeBench.runs == [0.3502]
    assert bench.volts == 0.3502


@pytest.mark.parametrize("slope", [200 * PS, 0.0, None])
def test_settle_without_a_falling_slope_fails(monkeypatch, slope):
    monkeypatch.setattr(rmf, "Bench", FakeBench)
    with pytest.raises(ValueError):
        rmf.settle(3, 0.30, period=250 * PS, slope=slope)


class FarBench(rmf.Bench):
    """A bench whose decks land where asked, less a fixed miss, without a simulation."""

    def __init__(self, lead, miss=0.0):
        self.lead, self.miss, self.asked = lead, miss, []

    def replaced(self, name, dt, swap, windows=1, points=()):
        self.asked.append(dt)
        return [{"dt": dt + self.miss, "shift": 1.2 * (dt + self.miss), "refg": 0.0}]


def test_far_decks_land_early_of_the_near_decks():
    bench = FarBench(lead=56 * PS)
    results = bench.far([{"dt": -5 * PS, "tref": 0.0}])
    assert sorted(bench.asked) == sorted(rmf.FAR)
    assert [r["dt"] for r in results] == list(rmf.FAR)


def test_far_decks_outside_the_window_or_inside_the_near_decks_fail():
    with pytest.raises(MeasurementError, match="window"):
        FarBench(lead=20 * PS).far([])
    with pytest.raises(MeasurementError, match="near"):
        FarBench(lead=56 * PS, miss=8.5 * PS).far([])


def test_fit_with_insitu_points_survives_its_file(tmp_path):
    corner_fit = line_fit()
    bare = line_fit()
    locked = fit.take_insitu(corner_fit, 3, [(v, 1.02 * bare.period(3, v)) for v in (0.34, 0.355, 0.37)])
    fit.fit_from_rmf(corner_fit, {key: np.float64(value) for key, value in RMF.items()})
    model.save_fit(corner_fit, tmp_path / "ss.json", "test")
    again = model.load_fit(tmp_path / "ss.json")
    assert again.period(3, locked) == pytest.approx(250 * PS, rel=1e-12)
    assert again.saff_offset == corner_fit.saff_offset
    assert again.extra["lock_band"] == 3
