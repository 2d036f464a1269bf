# ------------------------------------------------------------------
# test_edges.py  edge extractor, jitter, spur and lock on known trains
# ------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

# Put the repository on the path so that a bare pytest run finds the package too.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mdll import edges as measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
N = 16
T = 250e-12
PS = 1e-12


def train(offsets, cycles=16, lead=(), start=3.1e-9):
    """Edges of cycles reference cycles whose period at each position is T plus offsets[position].

    Positions count within the closing cycles, so offsets[-1] is the last period. Lead periods
    come first and stand for a settling stretch that the figures must ignore.
    """
    periods = np.concatenate([np.asarray(lead, dtype=float), np.tile(T + np.asarray(offsets), cycles)])
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def one_long(delta, position=0):
    offsets = np.zeros(N)
    offsets[position] = delta
    return offsets


# ------------------------------------------------------------------
# Waveform reader and crossings
# ------------------------------------------------------------------

def test_wrdata_columns_and_edges():
    time, (clock, slow) = measure.read_wrdata(CASES / "sine_wrdata.txt")
    assert time.size == 301 and time[-1] == pytest.approx(1.2e-9, rel=1e-6, abs=0)

    # level at 30 degrees of the 4 GHz sine, so rising and falling are not half a period apart
    level = 0.35 + 0.35 * 0.5
    rising = measure.crossings(time, clock, level)
    falling = measure.crossings(time, clock, level, rising=False)
    np.testing.assert_allclose(rising, (1 / 12 + np.arange(5)) * T, rtol=0, atol=0.1 * PS)
    np.testing.assert_allclose(falling, (5 / 12 + np.arange(5)) * T, rtol=0, atol=0.1 * PS)

    np.testing.assert_allclose(measure.crossings(time, slow, 0.35), [125 * PS, 625 * PS, 1125 * PS],
                               rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(measure.crossings(time, slow, 0.35, rising=False), [375 * PS, 875 * PS],
                               rtol=0, atol=0.01 * PS)


@pytest.mark.parametrize("name, words", [
    ("absent_wrdata.txt", "no such file"),
    ("empty_wrdata.txt", "no data"),
    ("garbled_wrdata.txt", ":4: not numeric"),
    ("ragged_wrdata.txt", ":4: 3 columns"),
    ("nan_wrdata.txt", "NaN"),
    ("backward_wrdata.txt", "not increasing"),
    ("time_mismatch_wrdata.txt", "time column 3"),
])
def test_wrdata_refuses_bad_files(name, words):
    with pytest.raises(ValueError, match=words):
        measure.read_wrdata(CASES / name)


def test_crossings_refuses():
    time = np.arange(6) * PS
    with pytest.raises(ValueError, match="1 rising"):
        measure.crossings(time, [0, 1, 0, 0, 0, 0], 0.5)
    with pytest.raises(ValueError, match="NaN"):
        measure.crossings(time, [0, 1, 0, math.nan, 0, 1], 0.5)
    with pytest.raises(ValueError, match="increasing"):
        measure.crossings(time[::-1], [0, 1, 0, 1, 0, 1], 0.5)


# ------------------------------------------------------------------
# Periods and TIE
# ------------------------------------------------------------------

def test_tie_removes_the_line():
    error = np.array([0.0, 1.0, -2.0, 0.5, 0.5, 0.0, -1.0, 1.0]) * PS
    edges = 7e-9 + np.arange(error.size) * T + error
    np.testing.assert_allclose(measure.periods(edges), T + np.diff(error), rtol=0, atol=1e-18)

    index = np.arange(error.size)
    line = np.polyval(np.polyfit(index, error, 1), index)
    np.testing.assert_allclose(measure.tie(edges), error - line, rtol=0, atol=1e-18)
    np.testing.assert_allclose(measure.tie(edges, period=T), error - error.mean(), rtol=0, atol=1e-18)
    assert measure.tie(edges, period=T)[2] < 0


# ------------------------------------------------------------------
# Deterministic jitter
# ------------------------------------------------------------------

def test_dj_one_long_period():
    assert measure.dj_pp(train(one_long(4 * PS)), N) == pytest.approx(4 * PS, abs=1e-16)
    assert measure.dj_pp(train(one_long(-4 * PS, position=N - 1)), N) == pytest.approx(4 * PS, abs=1e-16)


@pytest.mark.parametrize("first, last", [(3 * PS, -2 * PS), (-2 * PS, 3 * PS)])
def test_dj_picks_both_ends(first, last):
    offsets = np.zeros(N)
    offsets[0], offsets[-1] = first, last
    assert measure.dj_pp(train(offsets), N) == pytest.approx(5 * PS, abs=1e-16)


def test_dj_uses_closing_cycles_only():
    lead = T + np.array([20, -15, 7, 3, -9]) * PS
    edges = train(one_long(4 * PS, position=9), lead=lead)
    assert measure.dj_pp(edges, N) == pytest.approx(4 * PS, abs=1e-16)


def alternating(delta, cycles=16):
    """Replaced period delta long in even cycles and delta short in odd ones, the rest plain."""
    periods = np.concatenate([T + one_long(delta if cycle % 2 == 0 else -delta) for cycle in range(cycles)])
    return 1e-9 + np.concatenate([[0.0], np.cumsum(periods)])


def test_dj_sees_a_loop_that_alternates():
    assert measure.dj_pp(alternating(6 * PS), N) == pytest.approx(6 * PS, abs=1e-16)


@pytest.mark.parametrize("early, late", [(-3 * PS, 2 * PS), (2 * PS, -3 * PS)])
def test_dj_takes_the_worst_cycle(early, late):
    periods = np.tile(T + one_long(2 * PS), 16)
    periods[5 * N + 7] += early
    periods[11 * N + 3] += late
    edges = 1e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    assert measure.dj_pp(edges, N) == pytest.approx(5 * PS, abs=1e-16)


def test_dj_static_train():
    assert measure.dj_pp(train(np.zeros(N)), N) == pytest.approx(0.0, abs=1e-16)


def test_dj_needs_enough_periods():
    edges = train(one_long(4 * PS), cycles=15)
    with pytest.raises(ValueError, match="240 periods"):
        measure.dj_pp(edges, N)
    assert measure.dj_pp(edges, N, cycles=15) == pytest.approx(4 * PS, abs=1e-16)


# ------------------------------------------------------------------
# Spur
# ------------------------------------------------------------------

@pytest.mark.parametrize("delta", [4 * PS, -4 * PS, 6 * PS])
def test_spur_one_long_period(delta):
    spur = measure.spur_dbc(train(one_long(delta, position=5)), N)
    assert spur == pytest.approx(20 * math.log10(abs(delta) / T), abs=0.3)


def test_spur_six_ps_is_row_limit():
    assert measure.spur_dbc(train(one_long(6 * PS)), N) == pytest.approx(-32.4, abs=0.3)


def test_spur_half_cycle_asymmetry():
    delta = 0.3 * PS
    offsets = np.r_[np.full(N // 2, delta), np.full(N // 2, -delta)]
    spurs = measure.spur_all(train(offsets), N)
    assert len(spurs) == N // 2
    assert spurs[0] == pytest.approx(20 * math.log10(2 * N * delta / (math.pi * T)), abs=0.3)
    assert spurs[1] < spurs[0] - 60
    assert spurs[2] < spurs[0] - 8


def test_spur_of_sinusoidal_tie():
    amplitude = 0.5 * PS
    index = np.arange(N * 16 + 1)
    edges = 2e-9 + index * T + amplitude * np.sin(2 * np.pi * index / N + 0.4)
    assert measure.spur_dbc(edges, N) == pytest.approx(20 * math.log10(math.pi * amplitude / T), abs=0.01)


def test_spur_harmonics_of_one_long_period():
    spurs = measure.spur_all(train(one_long(4 * PS)), N)
    assert spurs[0] > spurs[1] > spurs[2]
    assert spurs[0] - spurs[1] == pytest.approx(20 * math.log10(2), abs=0.3)


def test_subharmonic_of_an_alternating_loop():
    delta = 6 * PS
    level, offset = measure.subharmonic_dbc(alternating(delta), N)
    assert offset == pytest.approx(0.5)
    # phase steps of +-delta each cycle: a square wave of TIE with peak delta / 2, whose
    # fundamental is 4 / pi times that
    assert level == pytest.approx(20 * math.log10(math.pi * (4 / math.pi) * (delta / 2) / T), abs=0.3)
    assert measure.spur_dbc(alternating(delta), N) < level - 20


def test_subharmonic_of_a_static_train_is_low():
    level, _ = measure.subharmonic_dbc(train(one_long(4 * PS)), N)
    assert level < measure.spur_dbc(train(one_long(4 * PS)), N) - 60


# ------------------------------------------------------------------
# Phase error and lock
# ------------------------------------------------------------------

def locked_run(cycles, late, drop=None):
    """Reference edges and an output train of N edges a cycle, each replaced edge late[j] after ref j."""
    ref = 5e-9 + np.arange(cycles + 1) * N * T
    out = []
    for cycle in range(cycles):
        out.extend(ref[cycle] + late[cycle] + np.arange(N) * (N * T + late[cycle + 1] - late[cycle]) / N)
    out.append(ref[-1] + late[-1])
    out = np.array(out)
    if drop is not None:
        out = np.delete(out, drop)
    return ref, out


def test_phase_error_sign():
    ref, out = locked_run(4, [2 * PS] * 5)
    np.testing.assert_allclose(measure.phase_error(ref, out, N), 2 * PS, rtol=0, atol=1e-18)
    ref, out = locked_run(4, [-2 * PS] * 5)
    np.testing.assert_allclose(measure.phase_error(ref, out, N), -2 * PS, rtol=0, atol=1e-18)


def test_phase_error_skips_edges_outside_output():
    ref, out = locked_run(6, np.arange(7) * PS)
    early = np.r_[ref[0] - 3 * N * T, ref[0] - N * T, ref]
    np.testing.assert_allclose(measure.phase_error(early, out, N), np.arange(7) * PS, rtol=0, atol=1e-18)


def test_locked_cycles_counts_back_to_bad_edge():
    late = np.full(11, 1 * PS)
    ref, out = locked_run(10, late)
    assert measure.locked_cycles(ref, out, N) == 10

    # phase error at ref edge 6 breaks cycles 5 and 6, so cycles 7, 8, 9 close the run
    late[6] = -4 * PS
    ref, out = locked_run(10, late)
    assert measure.locked_cycles(ref, out, N) == 3
    assert measure.locked_cycles(ref, out, N, tolerance=5e-12) == 10

    late[10] = 4 * PS
    ref, out = locked_run(10, late)
    assert measure.locked_cycles(ref, out, N) == 0


def test_locked_cycles_needs_n_periods():
    ref, out = locked_run(10, np.zeros(11), drop=8 * N + 5)
    assert measure.locked_cycles(ref, out, N) == 1
    ref, out = locked_run(10, np.zeros(11), drop=9 * N + 5)
    assert measure.locked_cycles(ref, out, N) == 0


# ------------------------------------------------------------------
# Garbled edge trains
# ------------------------------------------------------------------

GOOD = train(one_long(4 * PS))
SWAPPED = GOOD.copy()
SWAPPED[[40, 41]] = SWAPPED[[41, 40]]
HOLED = GOOD.copy()
HOLED[100] = math.nan


@pytest.mark.parametrize("call", [
    lambda edges: measure.periods(edges),
    lambda edges: measure.tie(edges),
    lambda edges: measure.dj_pp(edges, N),
    lambda edges: measure.spur_dbc(edges, N),
    lambda edges: measure.phase_error(edges[::N], edges, N),
    lambda edges: measure.locked_cycles(edges[::N], edges, N),
])
@pytest.mark.parametrize("edges", [SWAPPED, HOLED, GOOD[:1], GOOD[::-1]], ids=["swapped", "nan", "single", "reversed"])
def test_garbled_edges_raise(call, edges):
    with pytest.raises(ValueError):
        call(edges)


@pytest.mark.parametrize("n", [1, 0, -16, 16.0, True])
def test_bad_ratio_raises(n):
    with pytest.raises(ValueError, match="n must be"):
        measure.dj_pp(GOOD, n)
    with pytest.raises(ValueError, match="n must be"):
        measure.phase_error(GOOD[::N], GOOD, n)
