# ------------------------------------------------------------------
# test_bench.py  reference cycles of the loop bench on known edges
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mdll import bench, model  # noqa: E402
from mdll.edges import MeasurementError  # noqa: E402

PS = 1e-12
T_REF = 4e-9
RELEASE_EDGE = bench.FIRST_EDGE + 40 * PS


def table(delays, start=RELEASE_EDGE, cycles=4):
    refck = start + np.arange(-2, cycles + 1) * T_REF
    refg = np.array([edge + delays[index] for index, edge in enumerate(refck[2:]) if delays[index] is not None])
    return {"refck": refck, "refg": refg}


def test_gate_delay_comes_from_the_release_edge():
    refck, refg, delay = bench.reference_cycles(table([42 * PS, 42 * PS, 52 * PS, 42 * PS, 42 * PS]), 4)
    assert delay == pytest.approx(42 * PS, rel=1e-6, abs=0)
    assert refck.size == 5
    assert refg[2] - refck[2] == pytest.approx(52 * PS, rel=1e-6, abs=0)


def test_edges_before_the_release_are_ignored():
    refck, _, delay = bench.reference_cycles(table([30 * PS, 42 * PS, 42 * PS, 42 * PS, 42 * PS]), 4)
    assert refck[0] == pytest.approx(RELEASE_EDGE)
    assert delay == pytest.approx(30 * PS, rel=1e-6, abs=0)


def test_cycle_without_refg_is_marked():
    _, refg, _ = bench.reference_cycles(table([42 * PS, 42 * PS, None, 42 * PS, 42 * PS]), 4)
    assert np.isnan(refg[2])
    assert not np.isnan(refg[3])


def test_release_edge_must_pass_the_gate():
    with pytest.raises(MeasurementError, match="release edge"):
        bench.reference_cycles(table([None, 42 * PS, 42 * PS, 42 * PS, 42 * PS]), 4)


def test_too_few_reference_edges():
    with pytest.raises(MeasurementError, match="reference edges"):
        bench.reference_cycles(table([42 * PS] * 5), 6)


# ------------------------------------------------------------------
# Flop signs in the closing cycles
# ------------------------------------------------------------------

def sign_waves(pins, stop=None):
    """refck rising every 4 ns from 0.54 ns, and a sign pin that takes pins[k] 1 ns after the
    reference edge k after the release and holds it to the next."""
    time = np.arange(0, stop or (RELEASE_EDGE + (len(pins) - 0.4) * T_REF), 1 * PS)
    refck = np.where(((time - 0.54e-9) % T_REF) < T_REF / 2, 0.7, 0.0)
    sign = np.zeros_like(time)
    for index, pin in enumerate(pins):
        sign[time > RELEASE_EDGE + index * T_REF + 1e-9] = 0.7 * pin
    return time, sign, refck


def test_flop_sign_taken_on_the_fall_after_each_reference_edge():
    pins = [1, 0, 0, 1, 1, 0]
    time, sign, refck = sign_waves(pins)
    assert list(bench.flop_signs(time, sign, refck, 0.35, 6)) == pins
    assert list(bench.flop_signs(time, sign, refck, 0.35, 4)) == pins[:4]


def test_flop_sign_without_a_fall_fails():
    time, sign, refck = sign_waves([1, 0, 1], stop=RELEASE_EDGE + 2 * T_REF + 1e-9)
    with pytest.raises(MeasurementError, match="refck fall"):
        bench.flop_signs(time, sign, refck, 0.35, 3)


def test_flop_sign_with_too_few_reference_edges_fails():
    time, sign, refck = sign_waves([1, 0, 1])
    with pytest.raises(MeasurementError, match="reference edges"):
        bench.flop_signs(time, sign, refck, 0.35, 5)


def test_model_sign_is_high_when_fb_is_late_past_the_flip():
    fit = model.Fit(corner="tt", window=(0.2, 0.5), bands={}, saff_offset=1 * PS)
    assert list(bench.model_signs(fit, [2 * PS, -1 * PS, 0.5 * PS, 1.2 * PS])) == [1, 0, 0, 1]
    fit.saff_offset = -1 * PS
    assert list(bench.model_signs(fit, [2 * PS, -1.5 * PS, -0.5 * PS])) == [1, 0, 1]
    # the loop runs with swap low, so the flop's own offset adds to the flip
    fit.flop_offset = 1 * PS
    assert list(bench.model_signs(fit, [-0.5 * PS, 0.5 * PS])) == [0, 1]


# ------------------------------------------------------------------
# Calibration through the logic
# ------------------------------------------------------------------

def test_calibration_gives_band_and_code(monkeypatch, capsys):
    from mdll import logic
    monkeypatch.setattr(logic, "calibrate", lambda fit, n: {"band": 3, "code": 21, "code_straight": 19,
                                                             "code_swapped": 23, "code_tracked": 22,
                                                             "lock_us": 4.2, "misses": []}, raising=False)
    fit = type("Fit", (), {"corner": "ss"})()
    assert bench.calibrate(fit) == (3, 21)
    assert "calibration_code_tracked = 22" in capsys.readouterr().out


def test_calibration_failure_ends_the_bench(monkeypatch):
    from mdll import logic

    def refuse(fit, n):
        raise logic.LockError("cold_ss_n16 flagged a calibration failure")

    monkeypatch.setattr(logic, "calibrate", refuse, raising=False)
    with pytest.raises(MeasurementError, match="calibration"):
        bench.calibrate(type("Fit", (), {"corner": "ss"})())


def test_calibration_that_cannot_run_is_a_simulation_error(monkeypatch):
    from mdll import logic, spice

    def broken(fit, n):
        raise logic.BenchError("missing iverilog")

    monkeypatch.setattr(logic, "calibrate", broken, raising=False)
    with pytest.raises(spice.SimulationError, match="iverilog"):
        bench.calibrate(type("Fit", (), {"corner": "ss"})())


# ------------------------------------------------------------------
# Divider at the top frequency
# ------------------------------------------------------------------

@pytest.mark.parametrize("ratio, high, settle, works", [(16.0, 1.0, 0.2, 1), (16.02, 1.0, 0.2, 0), (16.0, 0.5, 0.2, 0),
                                                        (16.0, 1.0, 0.7, 0)])
def test_divider_works_only_when_it_counts_exactly(monkeypatch, ratio, high, settle, works):
    from mdll import fit
    figures = {"div_period_ratio": ratio, "div_high_clk": high, "div_low_clk": 1.0, "div_settle_clk": settle,
               "div_power_uw": 3.0}
    monkeypatch.setattr(fit, "block", lambda name, wanted, at=None, tag="": {key: figures[key] for key in wanted})
    values, result = bench.divider_check(6e9, 16)
    assert values["div_period_ratio"] == ratio
    assert int(result) == works


def test_five_gigahertz_names():
    assert bench.at_5ghz("cp_balance_move_ps") == "cp_balance_move_5ghz_ps"
    assert bench.at_5ghz("pfd_on_min_ps") == "pfd_on_min_5ghz_ps"
    assert bench.at_5ghz("cp_trim_step_error_pct") == "cp_trim_step_error_5ghz_pct"


# ------------------------------------------------------------------
# Release kick
# ------------------------------------------------------------------

def release_waves(first, period=250 * PS, gate=47 * PS, count=20):
    """refck rising every 4 ns from 0.5443 ns, refg passing the release edge after the gate's delay,
    and fb rising first after refg and then every period."""
    time = np.arange(0, bench.FIRST_EDGE + 4.4e-9, 0.1 * PS)
    refck = np.where(((time - 0.5443e-9) % T_REF) < T_REF / 2, 0.7, 0.0)
    release = bench.FIRST_EDGE + 44.3 * PS + gate
    refg = np.where((time > release) & (time < release + 100 * PS), 0.7, 0.0)
    rises = release + first + period * np.arange(count)
    fb = np.zeros_like(time)
    for rise in rises:
        fb[(time > rise) & (time < rise + period / 2)] = 0.7
    return time, [refck, refg, fb]


def test_release_kick_of_a_long_first_period():
    time, waves = release_waves(254.3 * PS)
    # 16 periods of 250 ps make T_REF, so the error is the first period's 4.3 ps, less the
    # model's first error of -zero
    kick = bench.release_kick(time, waves, 0.35, 250 * PS, -1.2 * PS)
    assert kick == pytest.approx(4.3 * PS - 1.2 * PS, abs=0.1 * PS)


def test_release_kick_against_a_slow_ring():
    time, waves = release_waves(250 * PS, period=250.5 * PS)
    assert bench.release_kick(time, waves, 0.35, 250.5 * PS, 0.0) == pytest.approx(-0.5 * PS, abs=0.1 * PS)
    assert bench.release_kick(time, waves, 0.35, 250.0 * PS, 0.0) == pytest.approx(7.5 * PS, abs=0.1 * PS)


def test_release_kick_needs_the_release_edge_and_n_rises():
    time, waves = release_waves(254.3 * PS)
    with pytest.raises(MeasurementError, match="release edge"):
        bench.release_kick(time, [waves[0], np.zeros_like(time), waves[2]], 0.35, 250 * PS, 0.0)
    time, waves = release_waves(254.3 * PS, count=12)
    with pytest.raises(MeasurementError, match="fb rises"):
        bench.release_kick(time, waves, 0.35, 250 * PS, 0.0)


def test_window_margins_go_into_the_fit_in_seconds():
    corner_fit = model.Fit(corner="tt", window=(0.2, 0.5), bands={})
    bench.take_margins(corner_fit, 12, 0.25, 0.4)
    bench.take_margins(corner_fit, 20, 0.2, 0.5)
    assert corner_fit.extra["window_lead_n12_s"] == pytest.approx(0.25 * 4e-9 / 12, rel=1e-12)
    assert corner_fit.extra["window_lag_n20_s"] == pytest.approx(0.5 * 200e-12, rel=1e-12)
    assert corner_fit.window_margins(12, 4e-9 / 12) == (pytest.approx(0.25 * 4e-9 / 12), pytest.approx(0.4 * 4e-9 / 12))


# ------------------------------------------------------------------
# Flag's late sweep
# ------------------------------------------------------------------

def test_late_bound_lies_between_the_last_low_and_first_high_flag():
    errors = [-40 * PS, -50 * PS, -60 * PS, -70 * PS, -80 * PS]
    assert bench.flag_threshold(errors, [0, 0, 0, 1, 1]) == pytest.approx(65 * PS)


def test_late_bound_does_not_depend_on_the_sweep_order():
    errors = [-80 * PS, -40 * PS, -70 * PS, -50 * PS, -60 * PS]
    assert bench.flag_threshold(errors, [1, 0, 1, 0, 0]) == pytest.approx(65 * PS)


@pytest.mark.parametrize("flags", [[0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [1, 1, 0, 0]])
def test_sweep_without_one_clean_change_fails(flags):
    with pytest.raises(MeasurementError):
        bench.flag_threshold([-40 * PS, -50 * PS, -60 * PS, -70 * PS], flags)


def test_sweep_starts_past_the_bound_without_setup():
    delays = bench.sweep_delays(100 * PS, 200 * PS)
    assert delays.size == bench.LATE_POINTS
    assert delays.max() == pytest.approx(100 * PS + bench.LATE_BEYOND * 200 * PS)
    assert delays.min() == pytest.approx(delays.max() - bench.LATE_SPAN * 200 * PS)


# ------------------------------------------------------------------
# Balance bench
# ------------------------------------------------------------------

def charge_run(balances, move):
    figures = {f"cp_balance_0v{round(volts * 100):02d}_ps": value for volts, value in zip(bench.pump.BALANCE_VOLTS, balances)}
    return figures | {"cp_balance_move_ps": move, "cp_charge_slope_ua": 18.5, "pfd_on_min_ps": 42.0,
                      "cp_trim_step_ps": 0.9}


def test_balance_bench_names_differ_from_the_blocks_bench():
    figures = bench.balance_figures(charge_run([-1.0, -0.5, 0.0, 0.5, 1.5], 1.5), "_5ghz")
    assert figures["balance_move_5ghz_ps"] == 1.5
    assert figures["balance_5ghz_0v25_ps"] == -1.0
    assert figures["charge_slope_5ghz_ua"] == 18.5
    assert not any(name.startswith("cp_") for name in figures)
    assert len(figures) == len(bench.pump.BALANCE_VOLTS) + 3


def test_balance_bench_needs_every_point():
    run = charge_run([-1.0, -0.5, 0.0, 0.5, 1.5], 1.5)
    del run["cp_balance_0v40_ps"]
    with pytest.raises(MeasurementError, match="cp_balance_0v40_ps"):
        bench.balance_figures(run)


# ------------------------------------------------------------------
# Loop run ahead of the fit
# ------------------------------------------------------------------

def test_loop_parameters_keep_their_text_through_the_fit_file(tmp_path):
    corner_fit = model.load_fit(Path(__file__).resolve().parent.parent / "fits" / "tt.json")
    params = {key: str(value) for key, value in bench.loop_deck(8, 16, 0.3412345678).items()}
    corner_fit.extra["loop_deck"] = params
    model.save_fit(corner_fit, tmp_path / "tt.json", "test")
    assert model.load_fit(tmp_path / "tt.json").extra["loop_deck"] == params
    assert params["vc0"] == "0.341235" and params["code"] == "16"


def test_loop_bench_needs_a_study_fit_with_moved_conditions(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "MDLL_FIT"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("MDLL_CORNER", "ss")
    monkeypatch.setenv("MDLL_AT", "wire=2")
    with pytest.raises(ValueError, match="MDLL_FIT"):
        bench.loop_fit()


def test_loop_bench_takes_its_run_from_the_committed_fit(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "MDLL_FIT", "MDLL_AT"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("MDLL_CORNER", "tt")
    corner_fit, path, params = bench.loop_fit()
    assert path.name == "tt_loop.json"
    assert int(params["band"]) == corner_fit.extra["lock_band"]
    assert float(params["tmax"]) == bench.fit.STEP


def test_loop_bench_refuses_a_fit_without_loop_parameters(monkeypatch, tmp_path):
    corner_fit = model.load_fit(Path(__file__).resolve().parent.parent / "fits" / "tt_loop.json")
    corner_fit.extra.pop("loop_deck")
    model.save_fit(corner_fit, tmp_path / "tt_loop.json", "test")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "MDLL_AT"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("MDLL_CORNER", "tt")
    monkeypatch.setenv("MDLL_FIT", str(tmp_path / "tt.json"))
    with pytest.raises(ValueError, match="no loop run parameters"):
        bench.loop_fit()


def test_own_fit_against_the_committed_one(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "MDLL_AT"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("MDLL_CORNER", "tt")
    own = model.load_fit(Path(__file__).resolve().parent.parent / "fits" / "tt.json")
    assert bench.against_committed(own)["committed_fit_current"] == 1
    own.zero += 0.2 * abs(own.trim_step)
    figures = bench.against_committed(own)
    assert figures["committed_zero_gap_codes"] == pytest.approx(0.2)
    assert figures["committed_fit_current"] == 0
    own = model.load_fit(Path(__file__).resolve().parent.parent / "fits" / "tt.json")
    own.extra["lock_vctrl_v"] += 2e-3
    assert bench.against_committed(own)["committed_fit_current"] == 0


def test_sweep_moves_earlier_when_every_flag_is_high(monkeypatch):
    period = 200 * PS
    calls = []

    def sweep(band, volts, n, first_fb, divided, ring_period, delays, chain, clean, name):
        calls.append((name, float(delays.min())))
        errors = [-delay for delay in delays]
        return errors, [int(delay > 50 * PS) for delay in delays]

    monkeypatch.setattr(bench, "flag_sweep", sweep)
    bound = bench.flag_lag(8, 0.35, 20, 0.0, 5e-9, period, 120 * PS, 0.0, 5 * PS)
    assert [name for name, _ in calls] == ["flag_late_n20", "flag_late_n20_1"]
    assert calls[1][1] == pytest.approx(calls[0][1] - bench.LATE_SPAN * period)
    assert 45 * PS < bound < 55 * PS


def test_sweep_gives_up_after_its_tries(monkeypatch):
    monkeypatch.setattr(bench, "flag_sweep", lambda *args: ([-d for d in args[6]], [1] * len(args[6])))
    with pytest.raises(MeasurementError):
        bench.flag_lag(8, 0.35, 20, 0.0, 5e-9, 200 * PS, 120 * PS, 0.0, 5 * PS)


def test_divider_without_output_does_not_count(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "divider_n12").mkdir()
    (tmp_path / "divider_n12" / "run.log").write_text(" meas tran tr1 when v(out)=3.3e-01 rise=1 td=2.5e-09 failed!\n")

    def no_output(*args, **kwargs):
        raise bench.spice.SimulationError("divider_n12: ngspice failed")

    monkeypatch.setattr(bench.fit, "block", no_output)
    assert bench.divider_check(6.4e9, 12) == ({}, False)
    (tmp_path / "divider_n12" / "run.log").write_text("Error: singular matrix\n")
    with pytest.raises(bench.spice.SimulationError):
        bench.divider_check(6.4e9, 12)


def test_sign_off_takes_the_flag_bounds_from_the_committed_fit(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "MDLL_AT", "MDLL_FIT_OUT"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("MDLL_CORNER", "tt")
    assert not bench.own_flag_bounds()
    corner_fit = model.Fit(corner="tt", window=(0.2, 0.5), bands={})
    bench.committed_flag_bounds(corner_fit)
    committed = model.load_fit(Path(__file__).resolve().parent.parent / "fits" / "tt.json")
    assert corner_fit.flag_margins(16, 250e-12) == committed.flag_margins(16, 250e-12)
    monkeypatch.setenv("MDLL_FIT_OUT", "fits/tt.json")
    assert bench.own_flag_bounds()
    monkeypatch.delenv("MDLL_FIT_OUT")
    monkeypatch.setenv("MDLL_AT", "wire=2")
    assert bench.own_flag_bounds()
