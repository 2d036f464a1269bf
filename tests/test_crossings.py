# ------------------------------------------------------------------
# test_crossings.py  moved conditions and row verdicts
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mdll import crossings, spice  # noqa: E402
from mdll.edges import MeasurementError  # noqa: E402

SS = {"name": "ss", "process": "ss", "vdd": 0.665, "temp": 125,
      "params": {"rfactor": 1.15, "cfactor": 1.10, "wire": 1}}


# ------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------

def test_conditions_with_spaces_or_commas():
    assert spice.parse_at("temp=-40 vdd=0.665") == {"temp": -40.0, "vdd": 0.665}
    assert spice.parse_at("rfactor=0.85,cfactor=.9") == {"rfactor": 0.85, "cfactor": 0.9}


@pytest.mark.parametrize("text", ["temp=cold", "temp", "speed=3", "temp=-40 temp=125", "vdd=0.7V"])
def test_garbled_condition_fails(text):
    with pytest.raises(ValueError):
        spice.parse_at(text)


def test_moved_corner_keeps_the_rest():
    corner = spice.moved(SS, {"temp": -40, "cfactor": 0.9})
    assert (corner["temp"], corner["vdd"], corner["process"]) == (-40, 0.665, "ss")
    assert corner["params"] == {"rfactor": 1.15, "cfactor": 0.9, "wire": 1}
    assert SS["params"]["cfactor"] == 1.10 and SS["temp"] == 125


def test_header_carries_the_moved_conditions(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("MDLL_CORNER", "ff")
    monkeypatch.setenv("MDLL_AT", "temp=125 vdd=0.665")
    header = spice.own_header(spice.current_corner())
    assert "7nm_FF.pm" in header and ".temp 125.0" in header and ".param vdd=0.665" in header
    assert ".param rfactor=0.85" in header


# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------

SPECS = [
    {"name": "low", "figure": "blocks.fmin_ghz", "max": 3.0},
    {"name": "both", "figure": "blocks.beta", "min": 0.8, "max": 1.3},
    {"name": "rated", "figure": "blocks.fmin_ghz", "max": 3.0, "corners": ["tt"]},
    {"name": "moved", "figure": "blocks.fmin_ghz", "max": 3.0, "at": {"wire": 2}},
    {"name": "other", "figure": "loop.dj_ps", "max": 6},
]


def test_margins_and_the_rows_left_out():
    verdicts = crossings.judge(SPECS, {"fmin_ghz": 3.4, "beta": 1.2, "dj_ps": 1})
    assert [(name, round(margin, 6)) for name, _, _, margin in verdicts] == [("low", -0.4), ("both", 0.1)]


def test_row_without_figure_is_left_out():
    assert crossings.judge(SPECS, {"beta": 0.9})[0][0] == "both"


def test_figure_that_is_no_number_fails():
    with pytest.raises(MeasurementError):
        crossings.judge(SPECS, {"fmin_ghz": float("nan")})


def test_row_without_limit_fails():
    with pytest.raises(MeasurementError):
        crossings.judge([{"name": "bare", "figure": "blocks.fmin_ghz"}], {"fmin_ghz": 1})


def test_configuration_rows_are_read():
    names = {row["name"] for row in crossings.rows()}
    assert {"range_low", "divider_top_n12", "pump_window_low"} <= names


# ------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------

def test_flop_with_a_wrong_decision_does_not_work():
    values = {"saff_decisions_right": 15, "saff_decisions": 16, "saff_hold_ok": 1}
    assert crossings.simple_works("saff", values, 0.7)
    assert not crossings.simple_works("saff", values | {"saff_decisions_right": 16}, 0.7)


def test_unsettled_bias_does_not_work():
    assert crossings.simple_works("bias", {"bias_settled": 0}, 0.7)
    assert not crossings.simple_works("bias", {"bias_settled": 1, "bias_startup_ns": 2.0}, 0.7)


# ------------------------------------------------------------------
# Loop estimate
# ------------------------------------------------------------------

def _bands(slope_ps_per_v):
    """Band b runs 4.0 GHz at 0.35 V less 0.1 GHz a band, straight in period with vctrl."""
    figures = {"ring_window_low_v": 0.2, "ring_window_high_v": 0.5, "cp_idn_ua": 20.0}
    for band in range(16):
        period = 250e-12 + 8e-12 * (band - 4)
        figures[f"band{band}_fmin_ghz"] = 1e-9 / (period + 0.15 * slope_ps_per_v * 1e-12)
        figures[f"band{band}_fmax_ghz"] = 1e-9 / (period - 0.15 * slope_ps_per_v * 1e-12)
    return figures


def test_loop_gain_from_slope_and_current():
    estimate = crossings.loop_estimate(_bands(200), 1.0)
    assert estimate["estimate_band"] == 4
    assert estimate["estimate_vctrl_v"] == pytest.approx(0.35, abs=1e-6)
    # 16 * 200 ps/V * 20 uA / 640 fF
    assert estimate["estimate_loop_gain"] == pytest.approx(0.1, rel=1e-3)
    assert crossings.loop_estimate(_bands(200), 2.0)["estimate_loop_gain"] == pytest.approx(0.05, rel=1e-3)


def test_loop_estimate_needs_every_band():
    figures = _bands(200)
    del figures["band7_fmax_ghz"]
    with pytest.raises(MeasurementError):
        crossings.loop_estimate(figures, 1.0)


def test_ring_window_from_the_run_names():
    text = "cpu_ring_b0_v0_200_r0_s = 5.2\ncpu_ring_b0_v0_500_r0_s = 5.6\ncpu_ring_b1_v0_200_r0_s = 5.7\n"
    assert crossings.ring_window(text) == {"ring_window_low_v": 0.2, "ring_window_high_v": 0.5}
    with pytest.raises(MeasurementError):
        crossings.ring_window("cpu_ring_b0_v0_200_r0_s = 5.2\n")


def test_pfd_bench_on_times_keep_their_own_names():
    values = {"pfd_on_up_ps": 73.1, "pfd_on_dn_ps": 72.0, "pfd_lone_end_ps": 155.7}
    assert crossings.renamed("pfd", values) == {"pfd_bench_on_up_ps": 73.1, "pfd_bench_on_dn_ps": 72.0,
                                                "pfd_lone_end_ps": 155.7}
    assert crossings.renamed("saff", {"saff_delay_ps": 1.0}) == {"saff_delay_ps": 1.0}
