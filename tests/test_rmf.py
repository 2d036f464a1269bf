# ------------------------------------------------------------------
# test_rmf.py  flip, zero and saved-state helpers on known inputs
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mdll import rmf  # noqa: E402
from mdll.edges import MeasurementError  # noqa: E402

PS = 1e-12


def write_raw(path, names, rows, flags="real", points=None, cut=0):
    """An ngspice binary raw file: text header, then the points as little-endian doubles."""
    rows = np.asarray(rows, dtype="<f8")
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode() + rows.tobytes()
    path.write_bytes(blob[:len(blob) - cut])
    return path


# ------------------------------------------------------------------
# Raw file and saved state
# ------------------------------------------------------------------

def test_raw_reads_names_and_rows(tmp_path):
    names = ["time", "v(ph1)", "v(xring.vn1)"]
    rows = [[0.0, 0.1, 0.2], [1e-12, 0.3, 0.4]]
    got_names, data = rmf.read_raw(write_raw(tmp_path / "a.raw", names, rows))
    assert got_names == names
    assert data.shape == (2, 3)
    assert data[1, 2] == pytest.approx(0.4)
    assert data[0, 1] == pytest.approx(0.1)


def test_raw_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        rmf.read_raw(tmp_path / "none.raw")


def test_raw_truncated_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]], cut=8)
    with pytest.raises(MeasurementError):
        rmf.read_raw(path)


def test_raw_ascii_or_complex_fails(tmp_path):
    (tmp_path / "ascii.raw").write_text("Title: t\nFlags: real\nNo. Variables: 1\nNo. Points: 1\n"
                                        "Variables:\n\t0\ttime\ttime\nValues:\n0\t0.0\n")
    with pytest.raises(MeasurementError):
        rmf.read_raw(tmp_path / "ascii.raw")
    path = write_raw(tmp_path / "c.raw", ["time", "v(a)"], [[0.0, 1.0]], flags="complex")
    with pytest.raises(MeasurementError):
        rmf.read_raw(path)


def test_raw_nan_fails(tmp_path):
    path = write_raw(tmp_path / "n.raw", ["time", "v(a)"], [[0.0, np.nan]])
    with pytest.raises(MeasurementError):
        rmf.read_raw(path)


def test_state_keeps_circuit_nodes_only():
    names = ["time", "v(ph1)", "v(n.xring.np1s#di)", "v(vdd)", "v(xsaff.ina)", "i(vdd)"]
    state = rmf.node_state(names, [1e-9, 0.1, 0.7, 0.7, 0.3, -1e-4], {"vdd"})
    assert state == {"ph1": 0.1, "xsaff.ina": 0.3}


def test_state_without_nodes_fails():
    with pytest.raises(MeasurementError):
        rmf.node_state(["time", "v(vdd)"], [0.0, 0.7], {"vdd"})


def test_driven_nodes_from_sources():
    body = "title\nvdd vdd 0 {vdd}\nvsw swap 0 {vdd*swapv}\nrctl a b 1k\nvsense x y 0\nxring a b ring\n"
    assert rmf.driven_nodes(body) == {"vdd", "swap"}


# ------------------------------------------------------------------
# Zero crossing
# ------------------------------------------------------------------

def test_zero_between_the_straddling_points():
    # error = dt - 15 ps above 0, but bent below it: only the straddling pair counts
    x = np.array([-10, -5, 5, 10, 17]) * PS
    y = np.array([-30, -22, -10, -5, 2]) * PS
    slope, zero, bracketed = rmf.zero_crossing(x, y)
    assert bracketed
    assert zero == pytest.approx(15 * PS, rel=1e-6, abs=0)
    assert slope == pytest.approx(1.0)


def test_zero_does_not_depend_on_order():
    x = np.array([17, -10, 10, 5, -5]) * PS
    y = np.array([2, -30, -5, -10, -22]) * PS
    assert rmf.zero_crossing(x, y)[1] == pytest.approx(15 * PS, rel=1e-6, abs=0)
    assert rmf.zero_crossing(x[::-1], y[::-1])[1] == pytest.approx(15 * PS, rel=1e-6, abs=0)


def test_zero_falling_line():
    slope, zero, bracketed = rmf.zero_crossing([0.0, 2.0], [4.0, -4.0])
    assert (slope, zero, bracketed) == (pytest.approx(-4.0), pytest.approx(1.0), True)


def test_zero_extrapolated_is_flagged():
    slope, zero, bracketed = rmf.zero_crossing([0.0, 1.0, 2.0], [-9.0, -6.0, -4.0])
    assert not bracketed
    assert zero == pytest.approx(4.0)
    assert slope == pytest.approx(2.0)


def test_zero_bad_input_fails():
    with pytest.raises(MeasurementError):
        rmf.zero_crossing([1.0], [1.0])
    with pytest.raises(MeasurementError):
        rmf.zero_crossing([1.0, 1.0], [1.0, -1.0])
    with pytest.raises(MeasurementError):
        rmf.zero_crossing([0.0, 1.0], [np.nan, 1.0])
    with pytest.raises(MeasurementError):
        rmf.zero_crossing([0.0, 1.0, 2.0, 3.0], [-1.0, 1.0, -1.0, 1.0])
    with pytest.raises(MeasurementError):
        rmf.zero_crossing([0.0, 1.0], [2.0, 2.0])


# ------------------------------------------------------------------
# Flip bracket and next offset
# ------------------------------------------------------------------

def test_bracket_is_last_early_and_first_late():
    points = [(-5 * PS, True), (4.8 * PS, False), (4.6 * PS, True), (10 * PS, False)]
    assert rmf.bracket(points) == (pytest.approx(4.6 * PS, rel=1e-6, abs=0), pytest.approx(4.8 * PS, rel=1e-6, abs=0))
    assert rmf.bracket(points[::-1]) == (pytest.approx(4.6 * PS, rel=1e-6, abs=0), pytest.approx(4.8 * PS, rel=1e-6, abs=0))


def test_bracket_needs_both_decisions_in_order():
    with pytest.raises(MeasurementError):
        rmf.bracket([(0.0, True), (1.0, True)])
    with pytest.raises(MeasurementError):
        rmf.bracket([(0.0, False), (1.0, True)])
    with pytest.raises(MeasurementError):
        rmf.bracket([])


def test_next_target_follows_the_proxy():
    # proxy crosses zero at 3 ps on the line through the bracket ends
    points = [(-5 * PS, True, 0.08), (5 * PS, False, -0.02)]
    assert rmf.next_target(points, 0.1 * PS) == pytest.approx(3 * PS, rel=1e-6, abs=0)


def test_next_target_keeps_off_the_ends():
    points = [(0.0, True, 0.001), (5 * PS, False, -1.0)]
    assert rmf.next_target(points, 0.1 * PS) == pytest.approx(0.1 * PS, rel=1e-6, abs=0)
    points = [(0.0, True, 1.0), (5 * PS, False, -0.001)]
    assert rmf.next_target(points, 0.1 * PS) == pytest.approx(4.9 * PS, rel=1e-6, abs=0)


def test_next_target_bisects_a_proxy_of_the_wrong_sign():
    points = [(0.0, True, -0.01), (2 * PS, False, 0.01)]
    assert rmf.next_target(points, 0.1 * PS) == pytest.approx(1 * PS, rel=1e-6, abs=0)


# ------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------

def test_codes_from_gap():
    assert rmf.codes(0.6 * PS) == pytest.approx(1.0)
    assert rmf.codes(-1.5 * PS, t_on=25 * PS) == pytest.approx(-2.0)
    assert rmf.codes(3 * PS, t_on=20 * PS, lsb=0.05) == pytest.approx(3.0)
    assert rmf.codes(-2.6 * PS, step=1.3 * PS) == pytest.approx(-2.0)


def test_codes_bad_on_time_fails():
    with pytest.raises(ValueError):
        rmf.codes(1 * PS, t_on=0.0)


# ------------------------------------------------------------------
# Latch decision
# ------------------------------------------------------------------
# Levels read from the ff deck whose latch decided late: both outputs
# fell to about 0.36 V before outb recovered.

LATE = ([0.735, 0.745, 0.478, 0.364, 0.257, 0.235, 0.234, 0.233],
        [0.735, 0.745, 0.478, 0.368, 0.551, 0.731, 0.733, 0.733])


def test_latch_decision_read_after_both_outputs_dip():
    outa, outb = LATE
    assert rmf.outb_fell(outa, outb, 0.3675) is False
    assert rmf.outb_fell(outb, outa, 0.3675) is True


def test_latch_that_splits_by_less_than_half_did_not_decide():
    assert rmf.outb_fell([0.7, 0.5, 0.45], [0.7, 0.45, 0.3], 0.35) is None
    assert rmf.outb_fell([0.7, 0.7], [0.7, 0.7], 0.35) is None


def test_latch_decision_with_no_samples_or_nan_fails():
    assert rmf.outb_fell([], [], 0.35) is None
    assert rmf.outb_fell([0.7, np.nan], [0.1, 0.1], 0.35) is None
