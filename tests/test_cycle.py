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


def flat_fit(period, offset=0.0, volts_gain=0.0):
    """One band whose period is the given one at mid window, with an optional slope against V."""
    volts = [0.2, 0.35, 0.5]
    periods = [period * (1 - volts_gain * (v - 0.35)) for v in volts]
    return model.Fit(corner="tt", window=(0.2, 0.5), bands={0: (volts, periods)}, icp=28e-6, c_int=400e-15,
                     t_on=19e-12, saff_offset=offset, trim_step=-0.9e-12, beta=1.2)


def free_edges(loop, cycles):
    times = []
    for k in range(cycles):
        edges, _ = loop.step(band=0, trim=16, swap=0, injen=0, hold=1, pre=1)
        times += [k * T_REF + edge for edge in edges]
    return np.array(times)


def count(times, start, cycles):
    """Edges in (start, start + cycles] reference periods, the counter's window."""
    return int(np.sum((times > start * T_REF) & (times <= (start + cycles) * T_REF)))


def released(fit, n, error):
    """A loop just past its release whose next error is the given one."""
    loop = cycle.Loop(fit, n)
    loop.step(band=0, trim=16, swap=0, injen=1, hold=1, pre=0)
    loop.step(band=0, trim=16, swap=0, injen=1, hold=0, pre=0)
    loop.error = error
    return loop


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
    expected, _ = model.run_loop(fit, n, band, 0.35, code, 40)
    loop = released(fit, n, n * fit.period(band, 0.35) - T_REF - fit.zero)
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


def test_window_clamps_the_error():
    fit = model.load_fit(CASES / "fit_tt.json")
    loop = released(fit, 16, 400 * PS)
    edges, sign = loop.step(band=8, trim=16, swap=0, injen=1, hold=0, pre=0)
    assert edges[0] == pytest.approx(T_REF / 16 / 2)
    assert sign == 1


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
