# ------------------------------------------------------------------
# test_budget.py  jitter budget figures on cases with known answers
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mdll import budget  # noqa: E402

PS = 1e-12
T = 250e-12
N = 16

LOG = """\
cpu_cp_s = 4.4
  insitu_vctrl_v  insitu_period_ps
         0.28000           266.000
         0.30000           255.200
         0.32000           244.400
vctrl_bare_v = 0.354
beta = 1.2
dj_ps = 1.5
beta = 1.2
rj_ps is a model estimate, not a simulated jitter.
"""


# ------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------

def test_log_figures_read_back():
    figures = budget.read_log(LOG, ("beta", "dj_ps"))
    assert figures == {"beta": 1.2, "dj_ps": 1.5}


def test_missing_figure_fails():
    with pytest.raises(budget.BudgetError, match="no figure for rj_ps"):
        budget.read_log(LOG, ("beta", "rj_ps"))


def test_garbled_figure_fails():
    with pytest.raises(budget.BudgetError, match="not a number"):
        budget.read_log(LOG.replace("dj_ps = 1.5", "dj_ps = 1.5x"), ("dj_ps",))
    with pytest.raises(budget.BudgetError):
        budget.read_log(LOG.replace("dj_ps = 1.5", "dj_ps = nan"), ("dj_ps",))


def test_figure_given_twice_with_two_values_fails():
    with pytest.raises(budget.BudgetError, match="given twice"):
        budget.read_log(LOG + "beta = 1.3\n", ("beta",))


def test_insitu_slope_known_answer():
    points = budget.insitu_points(LOG)
    assert points[0] == (0.28, pytest.approx(266e-12, rel=1e-9))
    assert budget.slope(points) == pytest.approx(-540e-12, rel=1e-6)


def test_short_or_missing_insitu_table_fails():
    with pytest.raises(budget.BudgetError, match="2 in-situ points"):
        budget.insitu_points(LOG.replace("         0.32000           244.400\n", ""))
    with pytest.raises(budget.BudgetError, match="0 in-situ tables"):
        budget.insitu_points(LOG.replace("insitu_vctrl_v", "vctrl"))
    with pytest.raises(budget.BudgetError, match="not two numbers"):
        budget.insitu_points(LOG.replace("255.200", "255.2oo"))


# ------------------------------------------------------------------
# Closing cycles
# ------------------------------------------------------------------

def edge_train(cycles=20, first=1.0, last=-0.5, decay=0.0, lead=5):
    """Output edges whose period at position 0 of each cycle is first ps long and at position 15
    last ps long, the rest sharing the difference. A few leading periods sit ahead of the cycles,
    so the cycles must be counted back from the last edge. Cycle k adds decay * 0.5**k ps to
    position 0."""
    rest = -(first + last) / (N - 2)
    periods = [T] * lead
    for cycle in range(cycles):
        shape = [first + decay * 0.5 ** cycle] + [rest] * (N - 2) + [last]
        periods += [T + value * PS for value in shape]
    return np.concatenate([[1e-9], 1e-9 + np.cumsum(periods)])


def test_profile_gives_each_position_with_its_sign():
    table = budget.closing_table(edge_train())
    shape = budget.profile(table) / PS
    assert shape[0] == pytest.approx(1.0, abs=1e-6)
    assert shape[-1] == pytest.approx(-0.5, abs=1e-6)
    assert np.max(table.max(axis=1) - table.min(axis=1)) / PS == pytest.approx(1.5, abs=1e-6)
    swapped = budget.profile(budget.closing_table(edge_train(first=-0.5, last=1.0))) / PS
    assert swapped[0] == pytest.approx(-0.5, abs=1e-6)
    assert swapped[-1] == pytest.approx(1.0, abs=1e-6)


def test_settling_residue_known_answer():
    # the closing 16 cycles are cycles 4 to 19; their extra length on position 0 falls from
    # 0.8 * 0.5**4 to 0.8 * 0.5**19
    table = budget.closing_table(edge_train(decay=0.8))
    expected = 0.8 * (0.5 ** 4 - 0.5 ** 19)
    assert budget.settling_residue(table) / PS == pytest.approx(expected, rel=1e-4)
    assert budget.settling_residue(budget.closing_table(edge_train())) == pytest.approx(0, abs=1e-18)


def test_too_few_edges_fail():
    with pytest.raises(budget.edges.MeasurementError):
        budget.closing_table(edge_train(cycles=10, lead=0))


def test_ripple_known_answer():
    out = 1e-9 + np.arange(N + 1) * T
    time = np.linspace(0, out[-1] + T, 20001)
    # one step of 1 mV a period, so the means run from 0 to 15 mV
    control = 0.3 + 1e-3 * np.clip(np.floor((time - out[0]) / T), 0, N - 1)
    value = budget.ripple(time, control, out, -500e-12)
    assert value / PS == pytest.approx(7.5, rel=0.01)
    assert budget.ripple(time, control, out, -1000e-12) / value == pytest.approx(2, rel=1e-9)


def write_loop(folder, out, refck, vdd=0.7):
    """A wrdata file with refck, refg, fb, ckout and vctrl, rising through vdd/2 at the given edges."""
    def square(rises, time):
        level = np.zeros(time.size)
        for rise in rises:
            level += np.clip((time - rise) / 2e-12 + 0.5, 0, 1) - np.clip((time - rise - T / 2) / 2e-12 + 0.5, 0, 1)
        return vdd * level
    time = np.arange(0, out[-1] + T, 1e-12)
    waves = [square(refck, time), square(refck, time), square(out, time), square(out, time),
             np.full(time.size, 0.3)]
    columns = np.column_stack([column for wave in waves for column in (time, wave)])
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "loop.txt", columns, fmt="%.12e")


def test_loop_waves_must_agree_with_the_bench(tmp_path):
    out = edge_train(cycles=17, lead=0)
    refck = out[::N][1:] - 60e-12
    write_loop(tmp_path, out, refck)
    # the last reference edge ends the train 60 ps after the cut, so the last output edge is left out
    waves = budget.loop_waves(tmp_path, 0.0, 0.7, 1.5)
    assert waves["dj"] / PS == pytest.approx(1.5, abs=2e-3)
    with pytest.raises(budget.BudgetError, match="the bench printed"):
        budget.loop_waves(tmp_path, 0.0, 0.7, 0.75)


# ------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------

def seeds(flip, zero, ripple):
    figures = {}
    for seed in budget.SEEDS:
        figures[f"s{seed}_flip_ps"] = flip.get(seed, 0.1)
        figures[f"s{seed}_zero_ps"] = zero.get(seed, 0.2)
        figures[f"s{seed}_ripple_dj_ps"] = ripple.get(seed, 0.001)
    return figures


def test_worst_seed_takes_the_largest_magnitude_either_order():
    assert budget.worst_seed(seeds({2: -0.9, 5: 0.7}, {}, {}), "flip_ps") == (2, 0.9)
    assert budget.worst_seed(seeds({2: 0.7, 5: -0.9}, {}, {}), "flip_ps") == (5, 0.9)


def test_dj_shares_sum_known_answer():
    table = budget.closing_table(edge_train(decay=0.8))
    out = edge_train(decay=0.8)
    time = np.linspace(0, out[-1] + T, 40001)
    waves = {"table": table, "time": time, "control": np.full(time.size, 0.3), "out": out}
    mismatch = seeds({3: 0.6}, {2: -2.0}, {8: 0.01}) | {"nominal_residual_ps": -0.15}
    shares = budget.dj_shares({"cp_trim_step_ps": 1.0, "ring_refg_delta_ps": -0.05}, {"beta": 1.25},
                              mismatch, waves, -540e-12)
    settling = 0.8 * (0.5 ** 4 - 0.5 ** 19)
    # position 15 is 0.5 ps short of T, and the mean period is long by the decay over 16 positions
    last = 0.5 + np.mean([0.8 * 0.5 ** cycle for cycle in range(4, 20)]) / N
    assert shares["last"] == pytest.approx(last, rel=1e-4)
    assert shares["trim"] == pytest.approx(0.5)
    assert (shares["flop"], shares["flop_seed"]) == (0.6, 3)
    assert (shares["mux"], shares["mux_seed"]) == (2.0, 2)
    assert shares["ripple"] == pytest.approx(0.01)
    assert shares["asymmetry"] == pytest.approx(0.1)
    assert shares["sum"] == pytest.approx(1.25 * 3.1 + 0.01 + settling + 0.1 + last, rel=1e-4)


def test_rj_shares_that_do_not_make_the_total_fail():
    rj = {"rj_ps": 0.7104, "rj_ring_white_ps": 0.5312, "rj_ring_flicker_ps": 0.04222, "rj_bias_ps": 0.4339,
          "rj_pump_ps": 0.1688, "rj_reference_ps": 0.05668, "rj_outbuf_ps": 0.02643}
    corners, rows = budget.rj_rows({"tt": rj})
    assert corners == ["tt"]
    assert rows[-2][1] == "0.710"
    with pytest.raises(budget.BudgetError, match="root-sum-square"):
        budget.rj_rows({"tt": rj | {"rj_bias_ps": 0.2}})


def test_run_without_logs_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="no such file"):
        budget.gather(tmp_path)


NOISE_LOG = """\
band = 12
vctrl_v = 0.3279
rj_ring_white_ps = 0.4
rj_ring_flicker_ps = 0.03
rj_bias_ps = 0.3
rj_pump_ps = 0.12
rj_reference_ps = 0.05
failed_chain outbuf
"""


def test_noise_log_with_a_failed_chain_leaves_its_share_and_the_total_out():
    figures = budget.read_noise_log(NOISE_LOG)
    assert figures["failed"] == ["outbuf"]
    corners, rows = budget.rj_rows({"ff": figures})
    cells = {row[0]: row[1] for row in rows}
    assert cells["Output buffer"] == "no figure"
    assert cells["Estimate's total, rj_ps"] == "no figure"
    assert cells["Root-sum-square of the shares"] == "0.517 without outbuf"


def test_noise_log_that_is_not_consistent_fails():
    with pytest.raises(budget.BudgetError, match="beside a failed chain"):
        budget.read_noise_log(NOISE_LOG + "rj_ps = 0.51\n")
    with pytest.raises(budget.BudgetError, match="garbled failed_chain"):
        budget.read_noise_log(NOISE_LOG.replace("failed_chain outbuf", "failed_chain buffer"))
    with pytest.raises(budget.BudgetError, match="no figure for rj_ps, rj_outbuf_ps"):
        budget.read_noise_log(NOISE_LOG.replace("failed_chain outbuf\n", ""))
    with pytest.raises(budget.BudgetError, match="no figure for rj_pump_ps"):
        budget.read_noise_log(NOISE_LOG.replace("rj_pump_ps = 0.12\n", ""))


def test_buffer_run_again_completes_the_log(tmp_path, monkeypatch, capsys):
    from mdll import noise

    log = tmp_path / "noise.log"
    log.write_text(NOISE_LOG + noise.NOTE + "\n")
    chain = {"white": (60e-15) ** 2, "flicker": 0.0}
    monkeypatch.setattr(noise, "run_chain", lambda name: chain)
    budget.buffer_again(log)
    text = capsys.readouterr().out
    assert "failed_chain" not in text and text.rstrip().endswith(noise.NOTE)
    figures = budget.read_noise_log(text)
    # white edge jitter spread evenly to half of 16 times 250 MHz, 10 kHz to 100 MHz of it
    buffer = 60e-3 * np.sqrt(2 * (100e6 - 10e3) / (N * 250e6))
    assert figures["rj_outbuf_ps"] == pytest.approx(buffer, rel=2e-3)
    assert budget.read_log(text, ("rj_outbuf_edge_white_fs",))["rj_outbuf_edge_white_fs"] == pytest.approx(60)
    assert figures["rj_ps"] == pytest.approx(np.sqrt(0.517 ** 2 + buffer ** 2), rel=2e-3)
    budget.rj_rows({"ff": figures})


def test_buffer_run_again_needs_the_buffer_alone_failed(tmp_path):
    from mdll import noise

    log = tmp_path / "noise.log"
    log.write_text(NOISE_LOG.replace("rj_reference_ps = 0.05\n", "") + "failed_chain refrx\n" + noise.NOTE + "\n")
    with pytest.raises(budget.BudgetError, match="alone must have failed"):
        budget.buffer_again(log)
    log.write_text(NOISE_LOG)
    with pytest.raises(budget.BudgetError, match="note"):
        budget.buffer_again(log)


# ------------------------------------------------------------------
# Run folders and the wire-load study
# ------------------------------------------------------------------

LOOP_LOG = (Path(__file__).resolve().parent / "cases" / "budget_loop_log.txt").read_text()


def write_loop_folder(folder, corner, last):
    """A loop bench folder whose closing cycles end on a period last ps off T."""
    out = edge_train(cycles=17, lead=0, last=last)
    # each reference edge 5 ps ahead of the output edge that ends a cycle, so none is cut
    refck = out[::N][1:] - 5e-12
    write_loop(folder / "loop", out, refck, budget.spice.corner_table()[corner]["vdd"])
    table = budget.closing_table(out[out < refck[-1] + 0.1 * T])
    dj = np.max(table.max(axis=1) - table.min(axis=1)) / PS
    (folder / "command.log").write_text(LOOP_LOG.replace("dj_ps = DJ", f"dj_ps = {dj:.6f}"))


def write_mismatch(folder, zero, dj):
    figures = seeds({3: 0.6}, {2: zero}, {8: 0.01}) | {
        "nominal_residual_ps": -0.15, "nominal_dj_ps": 0.3, "nominal_ripple_dj_ps": 0.002, "nominal_flip_ps": 0.1,
        "nominal_zero_ps": 0.5, "dj_ps": dj, "beta": 1.2, "band": 4, "vctrl_v": 0.312}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("".join(f"{key} = {value:g}\n" for key, value in figures.items()))


def write_blocks(folder, step):
    folder.mkdir(parents=True, exist_ok=True)
    rj = {"rj_ps": 0.7104, "rj_ring_white_ps": 0.5312, "rj_ring_flicker_ps": 0.04222, "rj_bias_ps": 0.4339,
          "rj_pump_ps": 0.1688, "rj_reference_ps": 0.05668, "rj_outbuf_ps": 0.02643}
    figures = {"cp_trim_step_ps": step, "ring_refg_delta_ps": -0.05} | rj
    (folder / "command.log").write_text("".join(f"{key} = {value:g}\n" for key, value in figures.items()))


def fake_run(root):
    spec = root / "spec"
    for corner, last in (("tt", -0.3), ("ss", -0.6), ("ff", -0.2)):
        write_loop_folder(spec / "loop" / corner, corner, last)
    for corner, step, zero in (("tt", 1.0, 2.0), ("ss", 1.2, 2.5)):
        write_blocks(spec / "blocks" / corner, step)
        write_mismatch(spec / "mismatch" / corner, zero, 2.8)
    return root


def test_run_gives_the_last_period_and_the_comparison_at_the_worst_corner(tmp_path):
    result = budget.gather(fake_run(tmp_path / "run"))
    dj = result["dj"]
    assert dj["ss"]["last"] == pytest.approx(0.6, abs=2e-3)
    assert dj["tt"]["last"] == pytest.approx(0.3, abs=2e-3)
    compare = result["compare"]
    assert compare["corner"] == "ss" and sorted(compare["wire"]) == [1]
    wire = compare["wire"][1]
    assert wire["sum"] == pytest.approx(dj["ss"]["sum"])
    assert wire["loop"] == pytest.approx(1.6, abs=2e-3)
    assert wire["model_worst"] == 2.8
    assert wire["combined"] == pytest.approx(1.6 + 2.8 - 0.3, abs=2e-3)
    text = budget.render(result, "a test run")
    assert "The wire-load study was not given" in budget.compare_text(result["compare"])
    assert "Last period before the reference edge           0.30        0.60        none" in text


def test_wire_study_loop_alone_keeps_the_run_blocks_and_mismatch(tmp_path):
    run = fake_run(tmp_path / "run")
    study = tmp_path / "wires"
    write_loop_folder(budget.study_folder(study, "loop", "ss"), "ss", -0.9)
    result = budget.gather(run, study=study)
    one, two = result["compare"]["wire"][1], result["compare"]["wire"][2]
    assert two["own"] == []
    assert two["last"] == pytest.approx(0.9, abs=2e-3)
    assert two["sum"] - one["sum"] == pytest.approx(0.3, abs=4e-3)
    assert two["loop"] == pytest.approx(1.9, abs=2e-3)
    assert two["model_worst"] is None and two["combined"] is None
    text = budget.render(result, "a test run")
    assert "while the blocks and mismatch figures are those at wire = 1" in budget.compare_text(result["compare"])
    assert "DJ after trim, worst of 8 seeds             2.80      not run" in text


def test_wire_study_blocks_and_mismatch_are_taken_where_it_ran_them(tmp_path):
    run = fake_run(tmp_path / "run")
    study = tmp_path / "wires"
    write_loop_folder(budget.study_folder(study, "loop", "ss"), "ss", -0.6)
    write_blocks(budget.study_folder(study, "blocks", "ss"), 1.6)
    write_mismatch(budget.study_folder(study, "mismatch", "ss"), 3.0, 3.1)
    result = budget.gather(run, study=study)
    one, two = result["compare"]["wire"][1], result["compare"]["wire"][2]
    assert two["own"] == ["blocks", "mismatch"]
    # half the trim step grows by 0.2 ps and the mux zero by 0.5 ps, both times beta
    assert two["sum"] - one["sum"] == pytest.approx(1.2 * 0.7, abs=4e-3)
    assert two["model_worst"] == 3.1
    assert "from the study's own blocks and mismatch benches" in budget.compare_text(result["compare"])
    assert "wire = 2" in budget.render(result, "a test run")


def test_wire_study_without_its_loop_bench_fails(tmp_path):
    run = fake_run(tmp_path / "run")
    write_mismatch(budget.study_folder(tmp_path / "wires", "mismatch", "ss"), 3.0, 3.1)
    with pytest.raises(budget.BudgetError, match="no such file"):
        budget.gather(run, study=tmp_path / "wires")
