# ------------------------------------------------------------------
# test_window.py  operating point of the window bench
# ------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mdll import model, spice, window  # noqa: E402
from mdll.edges import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def corner_fit():
    return model.load_fit(CASES / "fit_ss.json")


def at_corner(monkeypatch, moves):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("MDLL_CORNER", "ss")
    monkeypatch.setenv("MDLL_AT", moves)


# ------------------------------------------------------------------
# Slow-down
# ------------------------------------------------------------------

def test_slow_down_is_moved_over_own(monkeypatch):
    at_corner(monkeypatch, "wire=2")
    calls = []

    def ring(point, at=None, tag=""):
        calls.append(at)
        return (230e-12 if at is None else 200e-12), 1.0, 10e-6

    assert window.slow_down((2, 0.35), ring) == pytest.approx(1.15)
    assert calls[0] is None and calls[1]["wire"] == 1


def test_own_conditions_need_no_ring_run(monkeypatch):
    at_corner(monkeypatch, "wire=1")

    def ring(point, at=None, tag=""):
        raise AssertionError("ran the ring at the corner's own conditions")

    assert window.slow_down((2, 0.35), ring) == 1.0


@pytest.mark.parametrize("moved_period", [float("nan"), 0.0, 450e-12])
def test_garbled_slow_down_fails(monkeypatch, moved_period):
    at_corner(monkeypatch, "wire=2")

    def ring(point, at=None, tag=""):
        return (moved_period if at is None else 200e-12), 1.0, 10e-6

    with pytest.raises(MeasurementError):
        window.slow_down((2, 0.35), ring)


# ------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------

def test_scaled_fit_multiplies_every_period():
    original = corner_fit()
    slower = window.scaled(original, 1.15)
    for band, (volts, periods) in original.bands.items():
        assert slower.bands[band][0] == volts
        assert slower.bands[band][1] == pytest.approx([1.15 * period for period in periods])
    assert original.bands == corner_fit().bands


def test_slower_ring_runs_at_the_target_on_a_faster_setting():
    original = corner_fit()
    target = model.T_REF / window.RATIO
    band, volts = window.operating_point(original, 1.0)
    assert (band, volts) == (model.pick_band(original, window.RATIO),
                             original.volts_for(model.pick_band(original, window.RATIO), target))
    slow_band, slow_volts = window.operating_point(original, 1.10)
    assert original.period(slow_band, slow_volts) * 1.10 == pytest.approx(target, rel=1e-6)
    assert original.period(slow_band, slow_volts) < target


def test_missing_fit_fails(monkeypatch, tmp_path):
    at_corner(monkeypatch, "wire=2")
    monkeypatch.setattr(window, "FITS", tmp_path)
    monkeypatch.setattr(sys, "argv", ["window"])
    assert window.main() == 1


def test_garbled_fit_fails(monkeypatch, tmp_path):
    at_corner(monkeypatch, "wire=2")
    (tmp_path / "ss.json").write_text(json.dumps({"fit": {"corner": "ss"}}))
    monkeypatch.setattr(window, "FITS", tmp_path)
    monkeypatch.setattr(sys, "argv", ["window"])
    assert window.main() == 1
