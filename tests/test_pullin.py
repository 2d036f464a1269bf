# ------------------------------------------------------------------
# test_pullin.py  pull-in figures on known edges and a line fit
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mdll import fit, model, pullin  # noqa: E402
from mdll.edges import MeasurementError  # noqa: E402

PS = 1e-12
T_REF = model.T_REF
VDD = 0.7


def line_fit():
    """One band whose period falls 500 ps/V through 250 ps at 0.325 V, a clean replacement,
    a balanced 20 uA pump on 640 fF, and a window from 0.24 of the ring period ahead of fb to 0.44
    after it."""
    volts = [0.2, 0.5]
    periods = [250 * PS + 500 * PS * (0.325 - v) for v in volts]
    return model.Fit(corner="tt", window=(0.2, 0.5), bands={0: (volts, periods)}, icp=20e-6,
                     mismatch=0.0, t_on=20 * PS, c_int=640e-15, beta=1.0, zero=0.0,
                     extra={"lock_band": 0, "lock_vctrl_v": 0.325, "window_lead_n12_s": 0.24 * T_REF / 12,
                            "window_lead_n20_s": 0.24 * T_REF / 20, "window_lag_n12_s": 0.44 * T_REF / 12,
                            "window_lag_n20_s": 0.44 * T_REF / 20})


# ------------------------------------------------------------------
# Start and model
# ------------------------------------------------------------------

def test_start_volts_slow_and_fast():
    corner_fit = line_fit()
    slow = pullin.start_volts(corner_fit, 0, -0.05)
    fast = pullin.start_volts(corner_fit, 0, 0.05)
    assert slow == pytest.approx(0.325 - (250 / 0.95 - 250) / 500, abs=1e-6)
    assert fast == pytest.approx(0.325 + (250 - 250 / 1.05) / 500, abs=1e-6)
    assert pullin.frequency_error(corner_fit, 0, slow) == pytest.approx(16 * 250 * PS / 0.95 - T_REF, rel=1e-4)


def test_start_outside_the_window_fails():
    with pytest.raises(MeasurementError, match="does not reach"):
        pullin.start_volts(line_fit(), 0, -0.3)


@pytest.mark.parametrize("offset", [0.0, float("nan"), 0.7, "5"])
def test_offset_must_be_a_share(offset):
    with pytest.raises(ValueError):
        pullin.start_volts(line_fit(), 0, offset)


def test_preset_offset_picks_the_nearest_band():
    corner_fit = line_fit()
    # a second band 10% slower everywhere
    volts, periods = corner_fit.bands[0]
    corner_fit.bands[1] = (volts, [1.1 * period for period in periods])
    # mid window band 0 runs at 237.5 ps and band 1 at 261.25 ps
    band, offset = pullin.preset_offset(corner_fit, 16)
    assert band == 1
    assert offset == pytest.approx(250 / 261.25 - 1, rel=1e-6)
    band, offset = pullin.preset_offset(corner_fit, 17)
    assert band == 0
    assert offset == pytest.approx(4000 / 17 / 237.5 - 1, rel=1e-6)


def test_model_acts_at_the_window_opening_and_keeps_the_error():
    corner_fit = line_fit()
    start = pullin.start_volts(corner_fit, 0, -0.05)
    raw, clipped, volts = pullin.model_pullin(corner_fit, 16, 0, start, 16, 3)
    first = 16 * 250 * PS / 0.95 - T_REF
    lead = 0.24 * 250 * PS / 0.95
    step = 20e-6 * lead / 640e-15
    assert raw[0] == pytest.approx(first, abs=0.01 * PS)
    assert clipped[0] == pytest.approx(lead, abs=0.01 * PS)
    assert volts[1] - volts[0] == pytest.approx(step, rel=1e-6)
    assert raw[1] == pytest.approx(first - lead + first - 16 * 500 * PS * step, abs=0.01 * PS)
    assert volts.size == 4


def test_window_shift():
    # a clean reset, then a ring left alone
    shift = pullin.window_shift(np.array([100, 40, 70]) * PS, np.array([50, 40, 30, 20]) * PS)
    assert shift / PS == pytest.approx([-100, 0], abs=1e-9)
    with pytest.raises(MeasurementError):
        pullin.window_shift(np.array([100, 40]) * PS, np.array([50, 40]) * PS)


def test_model_shift_of_a_clean_replacement_resets_the_error():
    corner_fit = line_fit()
    start = pullin.start_volts(corner_fit, 0, 0.02)
    raw, clipped, volts = pullin.model_pullin(corner_fit, 16, 0, start, 16, 3)
    slip = [pullin.frequency_error(corner_fit, 0, v) for v in volts]
    assert pullin.window_shift(raw, slip) == pytest.approx(-raw[:-1], abs=1e-15)


def test_model_first_error_carries_the_kick():
    corner_fit = line_fit()
    corner_fit.kick = 2 * PS
    start = pullin.start_volts(corner_fit, 0, 0.02)
    raw, clipped, _ = pullin.model_pullin(corner_fit, 16, 0, start, 16, 2)
    assert raw[0] == pytest.approx(16 * 250 * PS / 1.02 - T_REF + 2 * PS, abs=0.01 * PS)
    assert clipped[0] == pytest.approx(raw[0], abs=1e-18)


def test_model_follows_the_far_shifts():
    corner_fit = line_fit()
    corner_fit.far_shifts = [(-25 * PS, -20 * PS), (-12.5 * PS, -10 * PS)]
    start = pullin.start_volts(corner_fit, 0, -0.05)
    raw, clipped, volts = pullin.model_pullin(corner_fit, 16, 0, start, 16, 2)
    # the reference taken at the window's opening, carried on the far decks' last segment
    lead = 0.24 * 250 * PS / 0.95
    slip = pullin.frequency_error(corner_fit, 0, volts[1])
    assert raw[1] == pytest.approx(raw[0] - 20 * PS - 0.8 * (lead - 25 * PS) + slip, abs=0.01 * PS)


def test_model_window_is_half_a_ring_period():
    inside = pullin.model_inside(np.array([130, 125, -124, -126]) * PS, 16)
    assert list(inside) == [False, True, True, False]


# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------

def test_window_count():
    assert pullin.window_count(np.array([False, False, True, True, False, True, True])) == 6
    assert pullin.window_count(np.array([True, True])) == 1
    assert pullin.window_count(np.array([True, False])) is None


@pytest.mark.parametrize("flags", [np.array([]), np.array([1, 0]), [[True]]])
def test_window_count_refuses_garbled_flags(flags):
    with pytest.raises(MeasurementError):
        pullin.window_count(np.asarray(flags))


def test_right_way_toward_zero():
    moves = pullin.right_way(np.array([200, 150, 90, -20, 10, 2, -1, 5]) * PS)
    assert list(moves) == [True, True, True, True, True, True, False]


def test_wrong_way_is_caught():
    assert list(pullin.right_way(np.array([200, 230]) * PS)) == [False]
    assert list(pullin.right_way(np.array([-200, -230]) * PS)) == [False]
    # past zero and further out
    assert list(pullin.right_way(np.array([100, -150]) * PS)) == [False]


def test_right_way_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        pullin.right_way([200 * PS])
    with pytest.raises(MeasurementError):
        pullin.right_way([200 * PS, float("nan")])


def test_verdict():
    good = np.array([True] * 10)
    assert pullin.verdict(good, 5, 6)
    assert not pullin.verdict(good, 4, 6)
    assert not pullin.verdict(good, None, 6)
    assert not pullin.verdict(np.array([True] * 9 + [False]), 5, 5)


# ------------------------------------------------------------------
# Transistor cycles on known edges
# ------------------------------------------------------------------

def square(time, rises, width):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = VDD
    return wave


def waves(errors, gated, volts, up, cycles=4, drop_window=None):
    """Release at refck's rise just after FIRST_EDGE; fb at the reference edge plus errors[k], sel from
    125 ps before fb to 60 ps after it, refg 42 ps after refck and gated[k] later (none when
    gated[k] is None), vctrl stepping to
    volts[k + 1] 100 ps after the edge, up high for up[k] after the window opens."""
    step = 0.5 * PS
    time = np.arange(0, fit.FIRST_EDGE + (cycles + 0.6) * T_REF, step)
    refck_rises = fit.FIRST_EDGE + 40 * PS + np.arange(-2, cycles + 1) * T_REF
    refck = square(time, refck_rises, T_REF / 2)
    release = refck_rises[2]
    edges = release + 42 * PS + np.arange(cycles + 1) * T_REF
    late = [edges[k + 1] + gated[k] for k in range(cycles) if gated[k] is not None]
    refg = square(time, [release + 42 * PS] + late, 1e-9)
    fb_rises = [edges[0]] + [edges[k + 1] + errors[k] for k in range(cycles)]
    ring = [rise + offset * 250 * PS for rise in fb_rises for offset in (-2, -1, 1, 2)]
    fb = square(time, sorted(fb_rises + ring), 125 * PS)
    windows = [rise for k, rise in enumerate(fb_rises[1:]) if k != drop_window]
    sel = square(time, [rise - 125 * PS for rise in windows], 185 * PS)
    vctrl = np.full_like(time, volts[0])
    for k in range(cycles):
        vctrl[time > edges[k + 1] + 100 * PS] = volts[k + 1]
    up_wave = square(time, [fb_rises[k + 1] - 125 * PS for k in range(cycles)], 0)
    for k in range(cycles):
        start = fb_rises[k + 1] - 125 * PS
        up_wave[(time >= start) & (time < start + up[k])] = VDD
    zeros = np.zeros_like(time)
    columns = [refck, refg, fb, zeros, vctrl, sel, zeros, zeros, zeros, zeros, zeros, sel, up_wave, zeros]
    return time, columns


def test_cycles_read_errors_volts_and_windows():
    errors = [200 * PS, 150 * PS, -30 * PS, 10 * PS]
    volts = [0.30, 0.304, 0.307, 0.308, 0.3081]
    time, columns = waves(errors, [None, 0, 0, 0], volts, [125 * PS, 120 * PS, 20 * PS, 40 * PS])
    rows, after, delay = pullin.transistor_cycles(time, columns, VDD, 4)
    assert delay == pytest.approx(42 * PS, abs=1 * PS)
    assert [row["error"] / PS for row in rows] == pytest.approx([200, 150, -30, 10], abs=1.1)
    assert [row["volts"] for row in rows] == pytest.approx(volts[:4], abs=1e-9)
    assert after == pytest.approx(volts[4], abs=1e-9)
    assert [row["own"] for row in rows] == [False, True, True, True]
    # at 150 ps the reference comes before the window opens 125 ps ahead of fb
    assert [row["inside"] for row in rows] == [False, False, True, True]
    assert rows[0]["open"] == pytest.approx(-125 * PS, abs=1.1 * PS)
    assert rows[0]["close"] == pytest.approx(60 * PS, abs=1.1 * PS)
    assert [row["up"] / PS for row in rows] == pytest.approx([125, 120, 20, 40], abs=1.1)


def test_refg_made_by_the_gate_is_not_the_reference():
    time, columns = waves([0, 0, 0, 0], [0, 20 * PS, 0, 0], [0.3] * 5, [20 * PS] * 4)
    rows, _, _ = pullin.transistor_cycles(time, columns, VDD, 4)
    assert [row["own"] for row in rows] == [True, False, True, True]
    assert [row["inside"] for row in rows] == [True, False, True, True]
    assert rows[1]["refg"] == pytest.approx(20 * PS, abs=1.1 * PS)


def test_missing_window_fails():
    time, columns = waves([0, 0, 0, 0], [0] * 4, [0.3] * 5, [20 * PS] * 4, drop_window=2)
    with pytest.raises(MeasurementError, match="cycle 3: 0 windows"):
        pullin.transistor_cycles(time, columns, VDD, 4)


def test_short_run_and_missing_columns_fail():
    time, columns = waves([0, 0, 0, 0], [0] * 4, [0.3] * 5, [20 * PS] * 4)
    with pytest.raises(MeasurementError, match="waves"):
        pullin.transistor_cycles(time, columns[:10], VDD, 4)
    with pytest.raises(MeasurementError):
        pullin.transistor_cycles(time, columns, VDD, 5)


# ------------------------------------------------------------------
# Deck and fit
# ------------------------------------------------------------------

def test_deck_writes_the_pfd_waves():
    text = pullin.deck_text()
    assert "v(hold) v(oow) v(xdut.selp) v(xdut.up) v(xdut.dn)\n" in text
    with pytest.raises(MeasurementError, match="wrdata"):
        pullin.deck_text("wrdata loop.txt v(refck)\n")


def test_fit_needs_a_lock_point(tmp_path, monkeypatch):
    monkeypatch.setenv("MDLL_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    path = tmp_path / "tt.json"
    model.save_fit(line_fit(), path, "test")
    corner_fit, band, volts = pullin.load(path)
    assert (band, volts) == (0, 0.325)

    bare = line_fit()
    bare.extra = {}
    model.save_fit(bare, path, "test")
    with pytest.raises(MeasurementError, match="lock point"):
        pullin.load(path)


def test_garbled_or_missing_fit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("MDLL_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    path = tmp_path / "tt.json"
    path.write_text('{"fit": {"corner": "tt"')
    with pytest.raises(MeasurementError):
        pullin.load(path)
    with pytest.raises(MeasurementError):
        pullin.load(tmp_path / "none.json")
    model.save_fit(line_fit(), path, "test")
    monkeypatch.setenv("MDLL_CORNER", "ss")
    with pytest.raises(MeasurementError, match="for tt"):
        pullin.load(path)


def test_command_fails_on_a_bad_fit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("MDLL_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert pullin.main([str(tmp_path / "none.json")]) == 1
    assert "Error" in capsys.readouterr().err


def test_earlier_waves_need_the_same_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("MDLL_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError, match="no earlier run"):
        pullin.transistor_run(7, 17, 0.3, 10, "pullin_slow_5pct", tmp_path)
    folder = tmp_path / "pullin_slow_5pct"
    folder.mkdir()
    (folder / "deck.sp").write_text("olive-mdll closed loop\n.param band=7\n")
    with pytest.raises(MeasurementError, match="not the one"):
        pullin.transistor_run(7, 17, 0.3, 10, "pullin_slow_5pct", tmp_path)
