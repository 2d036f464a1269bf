# ------------------------------------------------------------------
# test_acquire.py  acquisition schedule, hand-over rule and long on-times
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from mdll import acquire, fit, model, pump
from mdll.edges import MeasurementError

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------

def test_schedule_holds_one_cycle_in_three():
    injen, hold, acq, releases, pumped = acquire.schedule(3, 3)
    assert releases == [8, 11, 14, 17]
    assert pumped == [[9], [12], [15]]
    assert injen == [(acquire.fall_time(3), 1)]
    assert acq == [(acquire.fall_time(3), 1)]
    # hold set on the fall after the pumped cycle, cleared one fall later
    assert hold == [(acquire.fall_time(7), 0), (acquire.fall_time(9), 1), (acquire.fall_time(10), 0),
                    (acquire.fall_time(12), 1), (acquire.fall_time(13), 0),
                    (acquire.fall_time(15), 1), (acquire.fall_time(16), 0)]


def test_schedule_hands_over_with_a_hold_clearing():
    _, hold, acq, releases, pumped = acquire.schedule(4, 6, handover=1)
    assert releases == [8, 12, 16]
    assert pumped == [[9, 10], [13, 14]]
    assert acq[-1] == (acquire.fall_time(15), 0)
    assert hold[-1] == (acquire.fall_time(15), 0)


def test_schedule_needs_a_pumped_cycle():
    with pytest.raises(ValueError):
        acquire.schedule(2, 3)


def test_pwl_steps_from_the_initial_level():
    text = acquire.pwl([(1e-9, 1), (2e-9, 0)], 0.7, 0)
    assert text == "pwl(0 0 1e-09 0 1.02e-09 0.7 2e-09 0.7 2.02e-09 0)"


def test_deck_replaces_the_first_release():
    _, hold, acq, _, _ = acquire.schedule(3, 1)
    text = acquire.deck([(1e-9, 1)], hold, acq, 0.7)
    assert "vinj injen 0 pwl(0 0 1e-09 0 1.02e-09 0.7)" in text
    assert text.count("vholds holds 0 pwl(0 0.7 ") == 1
    assert "vacqs acqs 0 pwl(0 0 " in text
    assert "vstrobe strobe 0 0" in text and "vrelease release 0 0" in text


def test_deck_takes_the_hand_over_strobes():
    _, hold, acq, _, _ = acquire.schedule(3, 2)
    text = acquire.deck([(1e-9, 1)], hold, acq, 0.7, strobes=[5e-9], releases=[7e-9])
    assert "vstrobe strobe 0 pwl(0 0 5e-09 0 5.02e-09 0.7 5.5e-09 0.7 5.52e-09 0)" in text
    assert "vrelease release 0 pwl(0 0 7e-09 0 7.02e-09 0.7 7.5e-09 0.7 7.52e-09 0)" in text


# ------------------------------------------------------------------
# Hand-over rule
# ------------------------------------------------------------------

def rows_with(flags):
    return [{"edge": edge, "oow": flag} for edge, flag in flags.items()]


def test_handover_after_two_clean_bursts():
    pumped = [[9], [12], [15], [18]]
    rows = rows_with({9: 1, 12: 0, 15: 0, 18: 0})
    assert acquire.handover_burst(rows, pumped) == 2


def test_one_flag_restarts_the_count():
    pumped = [[9, 10], [13, 14], [17, 18]]
    rows = rows_with({9: 0, 10: 0, 13: 0, 14: 1, 17: 0, 18: 0})
    assert acquire.handover_burst(rows, pumped) is None


def test_no_handover_on_missing_cycles():
    assert acquire.handover_burst(rows_with({9: 0}), [[9], [12]]) is None


# ------------------------------------------------------------------
# Long on-times
# ------------------------------------------------------------------

def acq_values(current=20e-6, offset=0.0):
    values = {}
    for index, error in enumerate(pump.ACQ_ERRORS_PS):
        values[f"cp_acq_err_ps_{index}"] = float(error)
        values[f"cp_acq_q_fc_{index}"] = (current * error * 1e-12 + offset) * 1e15
        values[f"cp_acq_on_up_ps_{index}"] = 50.0 + max(error, 0)
        values[f"cp_acq_on_dn_ps_{index}"] = 50.0 - min(error, 0)
    return values


def test_points_are_seconds_and_coulombs():
    points, on_up, on_dn = pump.acq_points_from_values(acq_values())
    assert points[0] == pytest.approx([-1.3e-9, -26e-15])
    assert points[-1] == pytest.approx([1.3e-9, 26e-15])
    assert on_up[-1] == pytest.approx(1350)
    assert on_dn[0] == pytest.approx(1350)


def test_points_need_every_error():
    values = acq_values()
    del values["cp_acq_q_fc_3"]
    with pytest.raises(MeasurementError):
        pump.acq_points_from_values(values)
    values = acq_values()
    values["cp_acq_err_ps_0"] = -1200.0
    with pytest.raises(MeasurementError, match="expected"):
        pump.acq_points_from_values(values)


def test_line_through_the_points():
    points, _, _ = pump.acq_points_from_values(acq_values(offset=0.1e-15))
    figures = pump.acq_figures(points)
    assert figures["slope_ua"] == pytest.approx(20.0)
    assert figures["offset_fc"] == pytest.approx(0.1)
    assert figures["worst_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["right_sign"] == 1


def test_wrong_sign_near_zero_is_seen():
    points, _, _ = pump.acq_points_from_values(acq_values(offset=2e-15))
    assert pump.acq_figures(points)["right_sign"] == 0


def test_falling_charge_fails():
    points, _, _ = pump.acq_points_from_values(acq_values(current=-20e-6))
    with pytest.raises(MeasurementError, match="falls"):
        pump.acq_figures(points)


def test_flags_at_falls():
    release = fit.FIRST_EDGE
    time = np.linspace(0, release + 12e-9, 40001)
    refck = (np.mod(time - release, 4e-9) < 2e-9).astype(float) * 0.7
    flag = np.where((time > release + 5.5e-9) & (time < release + 7.5e-9), 0.7, 0.0)
    taken = acquire.flags_at_falls(time, refck, flag, 0.35, 2)
    # edges at the release and 4 ns later, falls 2 and 6 ns after the release
    assert list(taken) == [0, 1]


def test_model_rows_follow_the_schedule():
    corner_fit = model.load_fit(CASES / "window_fits" / "ff.json")
    rows, pumped = acquire.model_rows(corner_fit, 15, 0.35, 12)
    first = 12 * corner_fit.period(15, 0.35) - model.T_REF - corner_fit.zero + corner_fit.kick
    assert [row["edge"] for row in rows[:3]] == [9, 12, 15] and pumped[0] == [9]
    assert rows[0]["error"] == pytest.approx(first, abs=1e-15)
    # a fast ring pumps down and the error shrinks burst by burst
    assert rows[0]["vctrl"] < 0.35 and rows[0]["oow"] == 1
    assert all(abs(later["error"]) < abs(earlier["error"]) for earlier, later in zip(rows[:8], rows[1:9]))
    burst = acquire.handover_burst(rows, pumped)
    assert burst is not None and rows[burst]["oow"] == 0 and rows[burst - 1]["oow"] == 0 and rows[burst - 2]["oow"] == 1


def test_model_rows_on_time_hand_over_after_two_bursts():
    corner_fit = model.load_fit(CASES / "window_fits" / "tt.json")
    band = corner_fit.extra["lock_band"]
    volts = corner_fit.volts_for(band, model.T_REF / 16)
    rows, pumped = acquire.model_rows(corner_fit, band, volts, 16)
    assert acquire.handover_burst(rows, pumped) == 1


def pulses(time, starts, width):
    return sum(((time >= start) & (time < start + width)).astype(float) for start in starts) * 0.7


def test_error_takes_the_fb_rise_nearest_a_late_opening_window():
    first = acquire.first_release()
    edge = acquire.edge_time(first)
    time = np.linspace(edge - 1e-9, edge + 3e-9, 400001)
    ps = 1e-12
    refck = pulses(time, [edge], 2e-9)
    refg = pulses(time, [edge + 300 * ps], 1e-9)
    ring = [edge + 300 * ps + offset * ps for offset in (-357, -155, 47, 249)]
    fb = pulses(time, ring, 100 * ps)
    selp = pulses(time, [ring[1] + 3 * ps], 100 * ps)
    zeros = np.zeros_like(time)
    waves = [refck, refg, fb, zeros + 0.35, zeros, zeros, zeros, zeros, zeros, zeros, zeros, selp]
    (row,) = acquire.cycles(time, waves, 0.7, first, 1)
    assert row["error"] == pytest.approx(-155 * ps, abs=0.5 * ps)
