# ------------------------------------------------------------------
# test_lock_time.py  cold-start lock time through the logic
# ------------------------------------------------------------------
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mdll import bench, logic, model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# bias 25, search 4 x (32 + 10), pair 2 x (128 + 10), release 8, acquisition of two flag-free bursts of 3,
# pull-in 2 x (32 + 10), trim 2 x 5 x 64, and 2 cycles of register write and status read
COLD_START = 25 + 4 * 42 + 2 * 138 + 8 + 2 * 3 + 2 * 42 + 2 * 5 * 64 + 2


def result(checks, figures, name="cold_tt_n16"):
    return {"case": name, "checks": [{"name": check, "ok": ok, "detail": "d"} for check, ok in checks],
            "figures": figures}


def figures_from(text):
    pairs = [line.split(" = ") for line in text.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


# ------------------------------------------------------------------
# Figures from case results
# ------------------------------------------------------------------

def test_one_cycle_is_4_ns():
    assert logic.lock_summary({16: 1000}) == pytest.approx({"lock_us_n16": 4.0, "lock_us": 4.0}, rel=1e-12)


@pytest.mark.parametrize("cycles", [{12: 1043, 16: 1400, 20: 1100}, {12: 1400, 16: 1100, 20: 1043},
                                    {12: 1100, 16: 1043, 20: 1400}])
def test_worst_ratio_sets_lock_us(cycles):
    figures = logic.lock_summary(cycles)
    assert figures["lock_us"] == pytest.approx(5.6, rel=1e-12)
    for n, count in cycles.items():
        assert figures[f"lock_us_n{n}"] == pytest.approx(count * 4e-3, rel=1e-12)


def test_no_ratio_is_an_error():
    with pytest.raises(logic.LockError):
        logic.lock_summary({})


def test_case_without_lock_is_refused():
    with pytest.raises(logic.LockError, match="did not lock"):
        logic.lock_cycles(result([("locks within 6 us", False)], {}))


def test_lock_that_is_not_held_is_refused():
    checks = [("locks within 6 us", True), ("stays locked while tracking", False)]
    with pytest.raises(logic.LockError, match="stays locked"):
        logic.lock_cycles(result(checks, {"lock_cycles": 1043}))


def test_late_lock_is_counted():
    checks = [("locks within 6 us", False), ("stays locked while tracking", True)]
    assert logic.lock_cycles(result(checks, {"lock_cycles": 1520})) == 1520


def test_fit_of_an_unknown_corner_is_refused():
    fit = model.load_fit(CASES / "fit_tt.json")
    fit.corner = "xx"
    with pytest.raises(logic.LockError, match="cold_xx_n12"):
        logic.lock_figures(fit)


def test_every_ratio_and_its_worst():
    cycles = {n: 1043 for n in model.RATIOS} | {13: 1400, 20: 1100}
    figures = logic.ratio_lock_figures(cycles)
    assert figures["lock_us_n13"] == pytest.approx(5.6, rel=1e-12)
    assert figures["lock_us_n12"] == pytest.approx(4.172, rel=1e-12)
    # lock_us covers every ratio, and the rated ones alone only when asked
    assert figures["lock_us"] == pytest.approx(5.6, rel=1e-12)
    assert figures["lock_us_ratio_max"] == pytest.approx(5.6, rel=1e-12)
    assert logic.ratio_lock_figures(cycles, rated=(12, 16, 20))["lock_us"] == pytest.approx(4.4, rel=1e-12)


def test_ratio_that_did_not_lock_leaves_out_its_worst():
    cycles = {n: 1043 for n in model.RATIOS if n != 15}
    figures = logic.ratio_lock_figures(cycles)
    assert "lock_us_n15" not in figures and "lock_us_ratio_max" not in figures
    assert "lock_us" not in figures
    assert figures["lock_us_n16"] == pytest.approx(4.172, rel=1e-12)


@pytest.mark.parametrize("cycles", [{11: 1043}, {12: -5}, {12: 10.5}, {12: "1043"}])
def test_garbled_lock_cycles_fail(cycles):
    with pytest.raises(ValueError):
        logic.ratio_lock_figures(cycles)


def every_ratio_output(monkeypatch, capsys, locked, misses):
    fit = model.load_fit(CASES / "fit_tt.json")
    monkeypatch.setattr(logic, "cold_starts", lambda fit, ratios: (locked, misses, 12.5))
    bench.every_ratio(fit)
    captured = capsys.readouterr()
    return fit, figures_from(captured.out), captured.err


def test_every_ratio_takes_the_logic_band_and_code(monkeypatch, capsys):
    fit = model.load_fit(CASES / "fit_tt.json")
    locked = {n: (1043, model.pick_band(fit, n), 20) for n in model.RATIOS}
    locked[16] = (1200, locked[16][1], 24)
    fit, figures, _ = every_ratio_output(monkeypatch, capsys, locked, {})
    assert figures["code_n16"] == 24 and figures["code_n12"] == 20
    assert figures["lock_us_n16"] == pytest.approx(4.8, rel=1e-3)
    assert figures["lock_us_ratio_max"] == pytest.approx(4.8, rel=1e-3)
    point = model.ratio_point(fit, 16, code=24)
    assert figures["dj_ps_n16"] == pytest.approx(point["dj_ps"], rel=1e-3)
    assert figures["dj_ratio_max_ps"] == pytest.approx(max(figures[f"dj_ps_n{n}"] for n in model.RATIOS))
    bandwidths = [figures[f"bw_mhz_n{n}"] for n in model.RATIOS]
    assert figures["bw_ratio_min_mhz"] == pytest.approx(min(bandwidths), rel=1e-3)
    assert figures["bw_ratio_max_mhz"] == pytest.approx(max(bandwidths), rel=1e-3)


def test_every_ratio_prints_the_worst_residual_on_the_logic_band(monkeypatch, capsys):
    fit = model.load_fit(CASES / "fit_tt.json")
    locked = {n: (1043, model.pick_band(fit, n), 20) for n in model.RATIOS}
    # N = 13 ends on a band two steps slower than its own
    locked[13] = (1043, locked[13][1] + 2, 20)
    _, figures, _ = every_ratio_output(monkeypatch, capsys, locked, {})
    expected = 13 * fit.period(locked[13][1], 0.35) / model.T_REF - 1
    assert expected > 0.1
    assert figures["residual_worst_pct"] == pytest.approx(100 * expected, rel=1e-3)
    assert (figures["residual_worst_n"], figures["residual_worst_band"]) == (13, locked[13][1])


def test_every_ratio_without_lock_takes_the_model_band(monkeypatch, capsys):
    fit, figures, errors = every_ratio_output(monkeypatch, capsys, {}, {14: "cold_tt_n14 did not lock (d)"})
    assert "cold_tt_n14 did not lock" in errors
    assert not any(name.startswith("lock_us") for name in figures)
    assert figures["band_n14"] == model.pick_band(fit, 14)
    assert "dj_ratio_max_ps" in figures


def test_every_ratio_with_an_unreachable_band_leaves_out_the_worst(monkeypatch, capsys):
    locked = {20: (1043, 0, 16)}
    _, figures, errors = every_ratio_output(monkeypatch, capsys, locked, {})
    assert "no model figures at N = 20" in errors
    assert "bw_mhz_n20" not in figures and "bw_mhz_n12" in figures
    assert not {"bw_ratio_min_mhz", "bw_ratio_max_mhz", "dj_ratio_max_ps"} & set(figures)


def test_every_ratio_that_cannot_run_ends_the_bench(monkeypatch):
    from mdll import spice

    def broken(fit, ratios):
        raise logic.BenchError("missing iverilog")

    monkeypatch.setattr(logic, "cold_starts", broken)
    with pytest.raises(spice.SimulationError, match="iverilog"):
        bench.every_ratio(model.load_fit(CASES / "fit_tt.json"))


# ------------------------------------------------------------------
# Through the logic
# ------------------------------------------------------------------

def test_cold_starts_between_the_rated_ratios():
    fit = model.load_fit(CASES / "fit_tt.json")
    locked, misses, cpu = logic.cold_starts(fit, (13,))
    assert not misses and cpu > 0
    assert locked == {13: (COLD_START, model.pick_band(fit, 13), locked[13][2])}
    assert 0 <= locked[13][2] < model.CODES


def test_cold_start_on_the_given_fit(capsys):
    fit = model.load_fit(CASES / "fit_tt.json")
    bench.every_ratio(fit, (12, 16, 20))
    figures = figures_from(capsys.readouterr().out)
    # two bursts at the least, and at most the 100 cycles of acquisition
    for n in (12, 16, 20):
        assert COLD_START * 4e-3 - 1e-6 <= figures[f"lock_us_n{n}"] <= (COLD_START + 94) * 4e-3 + 1e-6
        assert figures[f"band_n{n}"] == model.pick_band(fit, n)
    assert min(figures[f"lock_us_n{n}"] for n in (12, 16, 20)) == pytest.approx(COLD_START * 4e-3, abs=1e-6)
    # lock_us needs all nine ratios, the worst of the three asked for is printed
    assert "lock_us" not in figures
    assert figures["lock_us_ratio_max"] == max(figures[f"lock_us_n{n}"] for n in (12, 16, 20))
    assert figures["cpu_lock_s"] > 0
    assert figures["residual_worst_n"] in (12, 16, 20)


def test_trim_at_its_edge_gives_no_lock_time(capsys):
    # a flop offset the trim cannot reach, so the swapped pass rails at code 0 and the retry too
    fit = model.load_fit(CASES / "fit_ss.json")
    fit.saff_offset = -20e-12
    bench.every_ratio(fit, (12, 16, 20))
    captured = capsys.readouterr()
    figures = figures_from(captured.out)
    assert not any(name.startswith("lock_us") for name in figures)
    # the model's own trim then rails too, and its DJ is printed as the miss that it is
    assert figures["code_n16"] == model.CODES - 1 and figures["dj_ratio_max_ps"] > 6
    assert "lock time not measured" in captured.err
    assert all(f"cold_ss_n{n} did not lock" in captured.err for n in (12, 16, 20))


def test_fit_without_balance_gives_no_lock_time(capsys):
    fit = model.load_fit(CASES / "fit_tt.json")
    fit.trim_step = 0.0
    bench.every_ratio(fit)
    captured = capsys.readouterr()
    assert not figures_from(captured.out)
    assert "ring, mux and flop" in captured.err


def test_case_checks_the_fit_corner():
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        logic.build(folder)
        results, errors = logic.run_cases([logic.find("cold_tt_n16")], folder, CASES / "fit_ss.json")
    assert not errors
    (case,) = results
    assert not case["passed"]
    assert {"name": "fit at the case's corner", "ok": False, "detail": "fit at ss"} in case["checks"]


@pytest.mark.parametrize("name", ["garbled_fit.json", "missing_fit.json"])
def test_bad_fit_file_fails(name):
    ran = subprocess.run([sys.executable, "-m", "mdll.logic", "--lock-time", str(CASES / name)], cwd=ROOT,
                         capture_output=True, text=True)
    assert ran.returncode == 1
    assert "lock_us" not in ran.stdout
    assert "Error: no lock time" in ran.stderr


@pytest.mark.parametrize("name", ["garbled_fit.json", "missing_fit.json"])
def test_bad_fit_file_gives_no_ratio_figures(name):
    ran = subprocess.run([sys.executable, "-m", "mdll.bench", "ratios", str(CASES / name)], cwd=ROOT,
                         capture_output=True, text=True)
    assert ran.returncode == 1
    assert not figures_from(ran.stdout)
    assert "Error:" in ran.stderr


# ------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------

LOCKED = {"lock_cycles": 1043, "band": 5, "trim": 20, "straight": 19, "swapped": 21, "trim_tracked": 21}


def test_calibration_gives_band_and_code():
    checks = [("locks within 6 us", True), ("stays locked while tracking", True), ("trim midpoint", False)]
    answer = logic.calibration(result(checks, LOCKED), 6.0)
    assert (answer["band"], answer["code"], answer["code_straight"], answer["code_swapped"]) == (5, 20, 19, 21)
    assert answer["code_tracked"] == 21
    assert answer["lock_cycles"] == 1043
    assert answer["lock_us"] == pytest.approx(4.172, rel=1e-9)
    assert answer["misses"] == ["trim midpoint (d)"]


def test_calibration_failure_flag_is_a_lock_error():
    checks = [("locks within 6 us", False)]
    with pytest.raises(logic.LockError, match="calibration failure"):
        logic.calibration(result(checks, {"failed": True, "state": 9}), 6.0)


def test_calibration_without_lock_is_a_lock_error():
    with pytest.raises(logic.LockError, match="did not lock"):
        logic.calibration(result([("locks within 6 us", False)], {"failed": False, "state": 2}), 6.0)


def test_calibration_that_drops_lock_is_a_lock_error():
    checks = [("locks within 6 us", True), ("stays locked while tracking", False)]
    with pytest.raises(logic.LockError, match="dropped lock"):
        logic.calibration(result(checks, LOCKED), 6.0)


def test_calibration_without_its_code_is_a_bench_error():
    checks = [("locks within 6 us", True), ("stays locked while tracking", True)]
    with pytest.raises(logic.BenchError, match="trim"):
        logic.calibration(result(checks, {name: value for name, value in LOCKED.items() if name != "trim"}), 6.0)


@pytest.mark.parametrize("n", [7, 32])
def test_calibration_outside_the_ratios_is_refused(n):
    with pytest.raises(logic.LockError, match=f"N = {n}"):
        logic.calibrate(model.load_fit(CASES / "fit_tt.json"), n)


def test_calibration_through_the_logic():
    fit = model.load_fit(CASES / "fit_tt.json")
    answer = logic.calibrate(fit, 12)
    # the balance crosses the flip between codes 20 and 21
    assert (answer["band"], answer["code"]) == (model.pick_band(fit, 12), 20)
    assert isinstance(answer["band"], int) and isinstance(answer["code"], int)
    assert answer["lock_cycles"] == COLD_START


def test_calibration_that_rails_is_a_lock_error():
    fit = model.load_fit(CASES / "fit_ss.json")
    fit.saff_offset = -20e-12
    with pytest.raises(logic.LockError):
        logic.calibrate(fit, 16)


def test_trim_near_its_range_end_fails_with_the_code_held():
    # balance 14.5 codes above the flip: both passes end at code 30, outside the lock range of
    # 2 to 29, so the retry fails too and the code is held
    fit = model.load_fit(CASES / "fit_tt.json")
    middle = sum(fit.window) / 2
    fit.pump_offset += fit.saff_offset - 14.5 * fit.trim_step - fit.balance(middle, model.MID_CODE)
    with pytest.raises(logic.LockError, match=r"calibration failure \(state 10, trim 30\)"):
        logic.calibrate(fit, 16)
