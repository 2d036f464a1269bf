# ------------------------------------------------------------------
# test_cycle.py  reference-cycle model on cases with known answers
# ------------------------------------------------------------------
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mdll import cycle, model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
T_REF = model.T_REF
# window lead and lag at N = 12 and 20, 60 ps and 100 ps at N = 16 on a 250 ps ring
MARGINS = {"window_lead_n12_s": 60 * PS * 4 / 3, "window_lead_n20_s": 60 * PS * 0.8,
           "window_lag_n12_s": 100 * PS * 4 / 3, "window_lag_n20_s": 100 * PS * 0.8,
           "flag_lead_n12_s": 60 * PS * 4 / 3, "flag_lead_n20_s": 60 * PS * 0.8,
           "flag_lag_n12_s": 100 * PS * 4 / 3, "flag_lag_n20_s": 100 * PS * 0.8}


def flat_fit(period, offset=0.0, volts_gain=0.0):
    """One band whose period is the given one at mid window, with an optional slope against V."""
    volts = [0.2, 0.35, 0.5]
    periods = [period * (1 - volts_gain * (v - 0.35)) for v in volts]
    return model.Fit(corner="tt", window=(0.2, 0.5), bands={0: (volts, periods)}, icp=28e-6, c_int=400e-15,
                     t_on=19e-12, saff_offset=offset, trim_step=-0.9e-12, beta=1.2, extra=dict(MARGINS))


def free_edges(loop, cycles):
    times = []
    for k in range(cycles):
        edges, _ = loop.step(band=0, trim=16, swap=0, injen=0, hold=1, pre=1)
        times += [k * T_REF + edge for edge in edges]
    return np.array(times)


def count(times, start, cycles):
    """Edges in (start, start + cycles] reference periods, the counter's window."""
    return int(np.sum((times > start * T_REF) & (times <= (start + cycles) * T_REF)))


def released(fit, n, error, acq=0):
    """A loop just past its release whose next error is the given one."""
    loop = cycle.Loop(fit, n)
    loop.step(band=0, trim=16, swap=0, injen=1, hold=1, pre=0, acq=acq)
    loop.step(band=0, trim=16, swap=0, injen=1, hold=0, pre=0, acq=acq)
    loop.error = error
    return loop


def injected(loop, cycles, band=0, code=16):
    return [loop.step(band=band, trim=code, swap=0, injen=1, hold=0, pre=0) for _ in range(cycles)]


# ------------------------------------------------------------------
# Free-running ring
# ------------------------------------------------------------------

@pytest.mark.parametrize("share, low, high", [(1.0, 32, 32), (1.05, 30, 31), (0.8, 39, 40), (1.25, 25, 26)])
def test_free_ring_count(share, low, high):
    n = 16
    loop = cycle.Loop(flat_fit(share * T_REF / n), n)
    times = free_edges(loop, 80)
    assert np.allclose(np.diff(times), share * T_REF, rtol=1e-9)
    assert low <= count(times, 40.5, 32) <= high


def test_free_ring_follows_band_and_ratio():
    fit = model.load_fit(CASES / "fit_tt.json")
    for n in (12, 20):
        loop = cycle.Loop(fit, n)
        times = free_edges(loop, 20)
        assert np.diff(times) == pytest.approx(n * fit.period(0, 0.35), rel=1e-9)


def test_preset_puts_vctrl_mid_window():
    loop = cycle.Loop(flat_fit(T_REF / 16, volts_gain=0.5), 16)
    loop.volts = 0.45
    loop.step(band=0, trim=16, swap=0, injen=0, hold=1, pre=1)
    assert loop.volts == pytest.approx(0.35)


def test_stopped_ring_has_no_edges():
    loop = cycle.Loop(flat_fit(T_REF / 16), 16)
    loop.stopped = True
    assert free_edges(loop, 10).size == 0


# ------------------------------------------------------------------
# Hold and release
# ------------------------------------------------------------------

def test_ring_waits_then_starts_on_the_release_edge():
    n = 16
    fit = flat_fit(1.02 * T_REF / n)
    loop = cycle.Loop(fit, n)
    waits = [loop.step(band=0, trim=16, swap=0, injen=1, hold=1, pre=0)[0] for _ in range(4)]
    assert len(waits[0]) == 1 and waits[1:] == [[], [], []]
    edges, _ = loop.step(band=0, trim=16, swap=0, injen=1, hold=0, pre=0)
    assert edges == [0.0]
    edges, _ = loop.step(band=0, trim=16, swap=0, injen=1, hold=0, pre=0)
    assert edges[0] == pytest.approx(0.02 * T_REF, rel=1e-6)


def test_injection_without_release_is_refused():
    loop = cycle.Loop(flat_fit(T_REF / 16), 16)
    with pytest.raises(ValueError):
        loop.step(band=0, trim=16, swap=0, injen=1, hold=0, pre=0)


# ------------------------------------------------------------------
# Flop
# ------------------------------------------------------------------

@pytest.mark.parametrize("flip_ps, flop_ps, error_ps, straight, swapped", [
    (0, 2, 3, 1, 0), (0, 2, 1, 0, 0), (0, 2, -1, 0, 0), (0, 2, -3, 0, 1),
    (2, 0, 3, 1, 0), (2, 0, 1, 0, 1),
    (2, 1, 3.5, 1, 0), (2, 1, 2, 0, 0), (2, 1, 0.5, 0, 1),
    (2, -1, 2, 1, 1), (-3, -1, -3.5, 1, 1), (-3, 1, -3.5, 0, 0)])
def test_sign_in_both_swap_states(flip_ps, flop_ps, error_ps, straight, swapped):
    fit = flat_fit(T_REF / 16, offset=flip_ps * PS)
    fit.flop_offset = flop_ps * PS
    for swap, pin in ((0, straight), (1, swapped)):
        loop = released(fit, 16, error_ps * PS)
        edges, sign = loop.step(band=0, trim=16, swap=swap, injen=1, hold=0, pre=0)
        assert edges[0] == pytest.approx(error_ps * PS, rel=1e-6, abs=0)
        assert sign == pin


@pytest.mark.parametrize("flop_ps", [-2.5, 0.0, 2.5])
def test_flip_stays_when_swap_changes(flop_ps):
    fit = flat_fit(T_REF / 16, offset=3 * PS)
    fit.flop_offset = flop_ps * PS
    assert fit.flip(0) == pytest.approx((3 + flop_ps) * PS, abs=1e-18)
    assert fit.flip(1) == pytest.approx((3 - flop_ps) * PS, abs=1e-18)
    assert (fit.flip(0) + fit.flip(1)) / 2 == pytest.approx(3 * PS, abs=1e-18)


# ------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, band", [("fit_tt.json", 5), ("fit_ss.json", 3)])
def test_injected_steps_follow_run_loop(name, band):
    fit = model.load_fit(CASES / name)
    n, code = 16, 21
    # 1% slow, outside the window for the first cycles
    volts = fit.volts_for(band, 1.01 * T_REF / n)
    expected, _ = model.run_loop(fit, n, band, volts, code, 40)
    loop = released(fit, n, n * fit.period(band, volts) - T_REF - fit.zero)
    loop.volts = volts
    errors = [loop.step(band=band, trim=code, swap=0, injen=1, hold=0, pre=0)[0][0] for _ in range(40)]
    assert np.allclose(errors, expected, rtol=0, atol=1e-18)
    assert abs(errors[-1]) < 0.1 * abs(errors[0])


def test_cycle_model_takes_the_far_shift_as_run_loop_does():
    n = 16
    fit = flat_fit(T_REF / n, volts_gain=0.8)
    fit.far_shifts = [[-25 * PS, -27 * PS], [-12.5 * PS, -15 * PS]]
    loop = released(fit, n, 25 * PS)
    first = loop.step(band=0, trim=16, swap=0, injen=1, hold=0, pre=0)[0][0]
    ring = n * loop.period(0) - T_REF
    second = loop.step(band=0, trim=16, swap=0, injen=1, hold=0, pre=0)[0][0]
    assert first == pytest.approx(25 * PS, rel=1e-9)
    assert second == pytest.approx(25 * PS - 27 * PS + ring, rel=1e-9)
    # beta's line alone would have taken 3 ps more
    fit.far_shifts = []
    loop = released(fit, n, 25 * PS)
    loop.step(band=0, trim=16, swap=0, injen=1, hold=0, pre=0)
    line = loop.step(band=0, trim=16, swap=0, injen=1, hold=0, pre=0)[0][0]
    assert second - line == pytest.approx(3 * PS, rel=1e-6)


@pytest.mark.parametrize("error_ps, flag, acted_ps", [(59, 0, 59), (61, 1, 60), (400, 1, 60), (-99, 0, -99),
                                                     (-101, 1, -100), (-400, 1, -100)])
def test_window_flags_and_acts_at_its_edges(error_ps, flag, acted_ps):
    n = 16
    fit = flat_fit(T_REF / n)
    fit.beta = 1.0
    loop = released(fit, n, error_ps * PS)
    start = loop.volts
    (edges, sign), = injected(loop, 1)
    up, down = fit.currents(start, 16)
    seen = acted_ps * PS - fit.balance(start, 16)
    assert edges == [pytest.approx(error_ps * PS, abs=1e-18)]
    assert loop.flag == flag
    assert sign == int(acted_ps > 0)
    assert (loop.volts - start) * fit.c_int == pytest.approx(up * max(seen, 0) - down * max(-seen, 0), rel=1e-9)
    # early: moved from the opening; late: the edge waits for the deadline's 100 ps
    shift = {60: -60, -100: 100}.get(acted_ps, -acted_ps)
    assert loop.error == pytest.approx((error_ps + shift) * PS, abs=1e-18)


def test_error_beyond_the_window_is_not_clipped():
    n = 16
    fit = flat_fit(1.04 * T_REF / n)
    fit.beta = 1.0
    loop = released(fit, n, 300 * PS)
    loop.frozen = True
    errors = [edges[0] for edges, _ in injected(loop, 3)]
    # each cycle adds the ring's 160 ps and takes back the window's opening, 0.24 of 260 ps
    assert np.diff(errors) / PS == pytest.approx([97.6, 97.6], abs=1e-6)
    assert loop.flag == 1


def test_slow_ring_slips_a_cycle_and_the_count_loses_an_edge():
    n = 16
    fit = flat_fit(1.04 * T_REF / n)
    fit.beta = 1.0
    loop = released(fit, n, 1900 * PS)
    loop.frozen = True
    cycles = injected(loop, 4)
    counts = [len(edges) for edges, _ in cycles]
    # 97.6 ps later each cycle, until the window opens after the reference's fall and waits a cycle
    assert counts == [1, 1, 0, 1]
    assert cycles[1][0][0] == pytest.approx(1997.6 * PS, abs=1e-18)
    assert cycles[3][0][0] == pytest.approx(2095.2 * PS - T_REF, abs=1e-18)
    # the window then closes at its deadline ahead of the next reference edge
    assert loop.flag == 1


def test_fast_ring_gains_a_cycle_with_two_windows():
    n = 16
    fit = flat_fit(0.8 * T_REF / n)
    fit.beta = 1.0
    loop = released(fit, n, -1700 * PS)
    loop.frozen = True
    counts = [len(edges) for edges, _ in injected(loop, 3)]
    assert 2 in counts and sum(counts) == 4


def test_missing_reference_edges_pump_down_and_flag():
    n = 16
    fit = flat_fit(T_REF / n, volts_gain=0.8)
    loop = released(fit, n, 0.0)
    injected(loop, 2)
    start = loop.volts
    edges = loop.missing(5, 0, 16)
    assert len(edges) == 5 and loop.flag == 1
    assert all(-5 * T_REF <= edge < 0 for edge in edges)
    assert loop.volts < start
    # each missing edge holds the ring for the 100 ps lag
    assert loop.error > 400 * PS


def test_reference_step_moves_fb_earlier_against_it():
    n = 16
    fit = flat_fit(T_REF / n)
    fit.beta = 1.0
    loop = released(fit, n, 0.0)
    loop.late_reference(1e-9)
    (edges, _), = injected(loop, 1)
    assert edges[0] == pytest.approx(-1e-9, abs=1e-18)
    assert loop.flag == 1


# ------------------------------------------------------------------
# Acquisition
# ------------------------------------------------------------------

def acquire(loop, cycles, period=3):
    """The acquisition's schedule from a waiting ring: release, pumped cycles, one held cycle."""
    steps = []
    for k in range(cycles):
        hold = int(k % period == period - 1)
        edges, _ = loop.step(band=0, trim=16, swap=0, injen=1, hold=hold, pre=0, acq=1)
        steps.append((edges, loop.flag, loop.volts))
    return steps


@pytest.mark.parametrize("share", [1.05, 0.95])
def test_acquisition_accumulates_and_pumps_the_error(share):
    n = 16
    fit = flat_fit(share * T_REF / n, volts_gain=0.8)
    loop = cycle.Loop(fit, n)
    loop.step(band=0, trim=16, swap=0, injen=1, hold=1, pre=0, acq=1)
    start = loop.volts
    period = 4
    steps = acquire(loop, 4, period)
    assert steps[0][0] == [0.0]
    slip = n * fit.period(0, start) - T_REF
    first = steps[1][0][0]
    assert first == pytest.approx(slip, rel=1e-9)
    charge = fit.charge(first, start, 16)
    assert (steps[1][2] - start) * fit.c_int == pytest.approx(charge, rel=1e-9)
    # the second pumped cycle carries the first error on, at the pumped voltage's period
    second = steps[2][0][0]
    assert second == pytest.approx(first + n * fit.period(0, steps[1][2]) - T_REF, rel=1e-9)
    assert (first > 0) == (charge > 0) == (share > 1)
    assert steps[1][1] == steps[2][1] == 1
    assert steps[3][0] == [] and loop.mode == "waiting"


def test_acquisition_charge_follows_the_measured_points():
    n = 16
    fit = flat_fit(T_REF / n)
    fit.extra["acq_points"] = [[-1e-9, -20e-15], [0.0, 1e-15], [1e-9, 30e-15]]
    assert fit.acquire_charge(0.5e-9, 0.35, 16) == pytest.approx(15.5e-15, rel=1e-9)
    assert fit.acquire_charge(-0.5e-9, 0.35, 16) == pytest.approx(-9.5e-15, rel=1e-9)
    assert fit.acquire_charge(2e-9, 0.35, 16) == pytest.approx(59e-15, rel=1e-9)
    fit.extra["acq_points"] = [[0.0, 1e-15]]
    with pytest.raises(ValueError):
        fit.acquire_charge(0.5e-9, 0.35, 16)


def test_acquisition_flag_reads_the_flag_bounds_on_fb():
    n = 16
    for error_ps, flag in ((59, 0), (61, 1), (-99, 0), (-101, 1)):
        loop = released(flat_fit(T_REF / n), n, error_ps * PS, acq=1)
        loop.step(band=0, trim=16, swap=0, injen=1, hold=0, pre=0, acq=1)
        assert loop.flag == flag


def test_acquisition_flag_ignores_the_select_window():
    n = 16
    fit = flat_fit(T_REF / n)
    fit.extra.update({"flag_lead_n12_s": 80 * PS * 4 / 3, "flag_lead_n20_s": 80 * PS * 0.8,
                      "flag_lag_n12_s": 70 * PS * 4 / 3, "flag_lag_n20_s": 70 * PS * 0.8})
    for error_ps, flag in ((79, 0), (81, 1), (-69, 0), (-71, 1)):
        loop = released(fit, n, error_ps * PS, acq=1)
        loop.step(band=0, trim=16, swap=0, injen=1, hold=0, pre=0, acq=1)
        assert loop.flag == flag


def test_release_with_acq_low_hands_over_to_injection():
    n = 16
    loop = cycle.Loop(flat_fit(1.01 * T_REF / n), n)
    loop.step(band=0, trim=16, swap=0, injen=1, hold=1, pre=0, acq=1)
    acquire(loop, 3)
    edges, _ = loop.step(band=0, trim=16, swap=0, injen=1, hold=0, pre=0, acq=0)
    assert edges == [0.0] and loop.mode == "injected"


def test_fit_without_margins_fails_plainly():
    fit = flat_fit(T_REF / 16)
    fit.extra = {}
    with pytest.raises(ValueError, match="flag margins"):
        cycle.Loop(fit, 16)
    fit.extra = {key: value for key, value in MARGINS.items() if not key.startswith("flag")}
    with pytest.raises(ValueError, match="flag margins"):
        cycle.Loop(fit, 16)
    fit.extra = dict(MARGINS, window_lag_n20_s=float("nan"))
    with pytest.raises(ValueError):
        cycle.Loop(fit, 16)


def test_frozen_loop_keeps_its_error():
    n = 16
    fit = flat_fit(T_REF / n, volts_gain=0.8)
    fit.beta = 1.0
    loop = released(fit, n, 0.0)
    loop.frozen = True
    loop.scale = 1.01
    errors = [loop.step(band=0, trim=16, swap=0, injen=1, hold=0, pre=0)[0][0] for _ in range(10)]
    assert errors[-1] == pytest.approx(0.01 * T_REF, rel=1e-6)


# ------------------------------------------------------------------
# Fit files
# ------------------------------------------------------------------

def test_bench_fits_load():
    for corner, fastest in (("tt", 7.4e9), ("ss", 5.55e9), ("ff", 9.62e9)):
        fit = model.load_fit(CASES / f"fit_{corner}.json")
        assert 1 / fit.period(0, 0.35) == pytest.approx(fastest, rel=1e-3)
        assert fit.period(15, 0.35) > fit.period(14, 0.35)
        assert "made up" in json.loads((CASES / f"fit_{corner}.json").read_text())["note"]


@pytest.mark.parametrize("name, error", [("missing_fit.json", FileNotFoundError),
                                         ("garbled_fit.json", ValueError),
                                         ("no_bands_fit.json", ValueError)])
def test_bad_fit_fails(name, error):
    with pytest.raises(error):
        cycle.Loop(model.load_fit(CASES / name), 16)
