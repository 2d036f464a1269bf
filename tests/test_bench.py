# ------------------------------------------------------------------
# test_bench.py  reference cycles of the loop bench on known edges
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mdll import bench  # noqa: E402
from mdll.edges import MeasurementError  # noqa: E402

PS = 1e-12
T_REF = 4e-9


def table(delays, start=8.54e-9, cycles=4):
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
    assert refck[0] == pytest.approx(8.54e-9)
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
