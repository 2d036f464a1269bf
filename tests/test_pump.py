# ------------------------------------------------------------------
# test_pump.py  pump window search and charge-bench arithmetic
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mdll import pump, spice  # noqa: E402
from mdll.edges import MeasurementError  # noqa: E402

VOLTS = np.round(np.arange(0.10, 0.6001, 0.05), 4)


# ------------------------------------------------------------------
# Matched window
# ------------------------------------------------------------------

def test_widest_run_is_kept():
    mismatch = [9, 4, 2.9, 1, 0, -1, -2.5, 3.5, 1, 2, -8]
    assert pump.window(VOLTS, mismatch) == pytest.approx((0.20, 0.40))


def test_window_in_either_sweep_order():
    mismatch = np.array([9, 4, 2.9, 1, 0, -1, -2.5, 3.5, 1, 2, -8])
    assert pump.window(VOLTS[::-1], mismatch[::-1]) == pytest.approx((0.20, 0.40))


def test_window_reaches_both_sweep_ends():
    assert pump.window(VOLTS, np.zeros(VOLTS.size)) == pytest.approx((0.10, 0.60))


def test_first_point_is_tested_too():
    mismatch = np.full(VOLTS.size, 5.0)
    mismatch[0] = 0.5
    assert pump.window(VOLTS, mismatch) == pytest.approx((0.10, 0.10))


def test_no_matching_point_fails():
    with pytest.raises(MeasurementError, match="never within"):
        pump.window(VOLTS, np.full(VOLTS.size, 4.27))


def test_garbled_sweep_fails():
    with pytest.raises(MeasurementError):
        pump.window(VOLTS, np.full(VOLTS.size - 1, 0.0))
    with pytest.raises(MeasurementError):
        pump.window(VOLTS, np.where(VOLTS > 0.3, np.nan, 0.0))
    with pytest.raises(MeasurementError):
        pump.window(np.zeros(VOLTS.size), np.zeros(VOLTS.size))


def sweep_text(up, down, volts=VOLTS, extra=None):
    lines = []
    for index, (v, u, d) in enumerate(zip(volts, up, down)):
        lines += [f"cp_sweep_v_{index} = {v}", f"cp_sweep_up_ua_{index} = {u}", f"cp_sweep_dn_ua_{index} = {d}"]
    figures = {"cp_trim12_ua": 18.2, "cp_trim16_ua": 20.0, "cp_trim20_ua": 21.8, "cp_iref_ua": 10.0, "cp_power_uw": 80.0} | (extra or {})
    lines += [f"{name} = {value}" for name, value in figures.items()]
    return "\n".join(lines)


def test_dc_figures_from_a_printed_sweep():
    down = np.full(VOLTS.size, 20.0)
    up = down * (1 + np.array([9, 4, 2.9, 1, 0, -1, -2.5, 3.5, 1, 2, -8]) / 100)
    figures = pump.dc_from_values(spice.figures(sweep_text(up, down)))
    assert figures["cp_window_low_v"] == pytest.approx(0.20)
    assert figures["cp_window_high_v"] == pytest.approx(0.40)
    assert figures["cp_mismatch_mid_pct"] == pytest.approx(-1.0, abs=1e-9)
    assert figures["cp_mismatch_pct"] == pytest.approx(3.5, abs=1e-9)
    assert figures["cp_lsb_pct"] == pytest.approx(100 * 3.6 / 8 / 20)
    assert figures["cp_lsb_mid_pct"] == pytest.approx(100 * 1.8 / 4 / 20)
    assert figures["cp_idn_ua"] == pytest.approx(20.0)


def test_currents_without_a_matched_window():
    # up and down 32% apart everywhere: the window search fails, the currents and local step stand
    down = np.full(VOLTS.size, 20.0)
    text = sweep_text(down * 0.68, down, extra={"cp_trim16_ua": 13.6, "cp_trim20_ua": 15.2, "cp_trim12_ua": 24.8})
    with pytest.raises(MeasurementError, match="never within"):
        pump.dc_from_values(spice.figures(text))
    figures = pump.currents_from_values(spice.figures(text))
    assert figures["cp_mismatch_mid_pct"] == pytest.approx(-32.0)
    assert figures["cp_lsb_mid_pct"] == pytest.approx(2.0)
    assert figures["cp_lsb_pct"] < 0


def test_dc_figures_fail_on_a_gap_or_a_missing_line():
    down = np.full(VOLTS.size, 20.0)
    text = sweep_text(down, down).replace("cp_sweep_up_ua_4 = 20.0", "")
    with pytest.raises(MeasurementError, match="gap|points"):
        pump.dc_from_values(spice.figures(text))
    text = sweep_text(down, down).replace("cp_trim20_ua = 21.8", "")
    with pytest.raises(MeasurementError, match="cp_trim20_ua"):
        pump.dc_from_values(spice.figures(text))
    with pytest.raises(MeasurementError, match="never within"):
        pump.dc_from_values(spice.figures(sweep_text(down * 1.05, down)))


# ------------------------------------------------------------------
# Balance, trim step and rise
# ------------------------------------------------------------------

def test_balance_from_two_charges():
    # 20 uA slope: 4 ps later refg adds 80 aC; a charge of -40 aC at dt = 0 balances at +2 ps
    balance, slope = pump.balances([-40, 40], 4.0)
    assert balance[0] == pytest.approx(2.0)
    assert slope[0] == pytest.approx(20.0)


def test_falling_charge_fails():
    with pytest.raises(MeasurementError, match="falls"):
        pump.balances([40, -40], 4.0)
    with pytest.raises(MeasurementError, match="pairs"):
        pump.balances([0, 0, 40], 4.0)
    with pytest.raises(MeasurementError):
        pump.balances([np.nan, 40], 4.0)


def lone_waves(time, on_time, tau):
    """An up pulse at 0.4 ns rising as 1 - exp(-t/tau) to 20 uA, and a down pulse at 2.4 ns."""
    current = np.zeros(time.size)
    up_start, down_start = 0.4e-9, 2.4e-9
    rising = (time >= up_start) & (time < up_start + 0.5e-9)
    current[rising] = 20e-6 * (1 - np.exp(-(time[rising] - up_start) / tau))
    falling = (time >= down_start) & (time < down_start + 0.5e-9)
    current[falling] = -20e-6 * (1 - np.exp(-(time[falling] - down_start) / tau))
    up = np.where(rising, 0.7, 0.0)
    down = np.where(falling, 0.7, 0.0)
    return current, up, down


def charge_values(balances, slope=20.0, dt=4.0, on_time=80.0):
    values = {"cp_charge_dt_ps": dt, "cp_charge_vdd_v": 0.7, "pfd_on_up_ps": on_time, "pfd_on_dn_ps": on_time,
              "pfd_end_after_fb_ps": on_time + 40}
    for run, balance in enumerate(balances):
        charge = -balance * slope
        values[f"cp_charge_ac_{2 * run}"] = charge
        values[f"cp_charge_ac_{2 * run + 1}"] = charge + slope * dt
    return values


def test_charge_figures_known_answer():
    time = np.arange(0, 4e-9, 0.5e-12)
    current, up, down = lone_waves(time, 80e-12, 10e-12)
    balances = [1.0, 0.5, 0.0, -0.5, -1.5, -2.4, 2.4]
    dc = {"cp_lsb_pct": 1.5, "cp_idn_ua": 20.0}
    figures = pump.charge_from_values(charge_values(balances), time, [current, up, down], dc)
    assert figures["cp_balance_0v25_ps"] == pytest.approx(1.0)
    assert figures["cp_balance_0v45_ps"] == pytest.approx(-1.5)
    assert figures["cp_balance_move_ps"] == pytest.approx(-1.5)
    assert figures["cp_trim_step_ps"] == pytest.approx(0.6)
    # 1.5% of 20 uA for 80 ps over a 20 uA slope is 1.2 ps a code, twice the measured step
    assert figures["cp_trim_step_model_ps"] == pytest.approx(1.2)
    assert figures["cp_trim_step_error_pct"] == pytest.approx(100.0)
    # 80 ps is eight time constants; 95% is reached after 3 of them
    assert figures["cp_up_share_at_on_pct"] == pytest.approx(100 * (1 - np.exp(-8)), abs=0.05)
    assert figures["cp_up_settle_ps"] == pytest.approx(10 * np.log(20), abs=0.6)
    assert figures["cp_dn_settle_ps"] == pytest.approx(10 * np.log(20), abs=0.6)
    assert figures["pfd_on_min_ps"] == pytest.approx(80.0)


def test_overshoot_counts_until_it_falls_back():
    time = np.arange(0, 1e-9, 0.5e-12)
    start = 0.1e-9
    current = np.where(time >= start, 20e-6 * (1 + 0.5 * np.exp(-(time - start) / 10e-12)), 0.0)
    share, settle, plateau = pump.rise(time, current, start, 80e-12)
    # 50% overshoot decays into the 5% band after ln(10) time constants
    assert settle == pytest.approx(10e-12 * np.log(10), abs=0.6e-12)
    assert plateau == pytest.approx(20e-6, rel=1e-6)
    assert share == pytest.approx(1 + 0.5 * np.exp(-8), rel=1e-4)


def test_trim_acting_backwards_fails():
    time = np.arange(0, 4e-9, 0.5e-12)
    current, up, down = lone_waves(time, 80e-12, 10e-12)
    values = charge_values([0, 0, 0, 0, 0, 2.4, -2.4])
    with pytest.raises(MeasurementError, match="wrong way"):
        pump.charge_from_values(values, time, [current, up, down], {"cp_lsb_pct": 1.5, "cp_idn_ua": 20.0})


def test_late_refg_outside_its_window_fails():
    time = np.arange(0, 4e-9, 0.5e-12)
    current, up, down = lone_waves(time, 80e-12, 10e-12)
    values = charge_values([1.0, 0.5, 0.0, -0.5, -1.5, -2.4, 2.4])
    values["cp_charge_ac_3"] += 4000.0
    with pytest.raises(MeasurementError, match="slope of run 1"):
        pump.charge_from_values(values, time, [current, up, down], {"cp_lsb_pct": 1.5, "cp_idn_ua": 20.0})


def test_missing_charge_or_pulse_fails():
    time = np.arange(0, 4e-9, 0.5e-12)
    current, up, down = lone_waves(time, 80e-12, 10e-12)
    dc = {"cp_lsb_pct": 1.5, "cp_idn_ua": 20.0}
    values = charge_values([0] * 7)
    del values["cp_charge_ac_9"]
    with pytest.raises(MeasurementError, match="gap"):
        pump.charge_from_values(values, time, [current, up, down], dc)
    values = charge_values([0, 0, 0, 0, 0, -2, 2])
    with pytest.raises(MeasurementError, match="lone up"):
        pump.charge_from_values(values, time, [current, np.zeros(time.size), down], dc)
    del values["pfd_on_dn_ps"]
    with pytest.raises(MeasurementError, match="pfd_on_dn_ps"):
        pump.charge_from_values(values, time, [current, up, down], dc)
