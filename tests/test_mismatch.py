# ------------------------------------------------------------------
# test_mismatch.py  seeded shifts, netlist rewrite and worst seed
# ------------------------------------------------------------------
import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mdll import mismatch, model, spice  # noqa: E402
from mdll.edges import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SMALL = {"ring": ("Nkeep1", "Nkeep2"), "pfd": mismatch.EVERY}
CELLS = """\
.subckt ring a y vdd vss
.param ja=7.29e-16 jp=5.4e-8
Nkeep1 y a vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja}   $ 4 fins: listed
Nskip  y a vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja}   $ not listed
Nkeep2 y a vss vss nmos_lvt nfin=16 l=40n
xb1 y vss ringbank
Cw_y y vss {0.15f*wire*cfactor}
.ends ring

.subckt pfd a y vdd vss
.param ja=7.29e-16 jp=5.4e-8
* every device of this cell is shifted
Nall1 y a vdd vdd pmos_lvt nfin=1 l=20n
Nall2 y a vss vss nmos_lvt nfin=9 l=20n   $ nine fins
Rr y vss {1k*rfactor}
.ends pfd

.subckt bias a y vdd vss
Nbias y a vss vss nmos_lvt nfin=8 l=40n
.ends bias

.subckt ringbank node vss
Nbank node vss vss vss nmos_lvt nfin=1 l=20n
.ends ringbank
"""


def shifted_lines(text):
    return {line.split()[0]: line for line in text.split("\n") if "delvtrand=" in line}


# ------------------------------------------------------------------
# Seeded Gaussian
# ------------------------------------------------------------------

def test_fixed_seed_gives_fixed_values():
    first = mismatch.draw(1, [1, 1, 1])
    assert first == pytest.approx([0.0086396, 0.02054045, 0.00826093], abs=1e-8)
    assert np.array_equal(mismatch.draw(1, [1, 1, 1]), first)
    assert not np.allclose(mismatch.draw(2, [1, 1, 1]), first)


def test_sigma_falls_with_root_of_fin_count():
    one = mismatch.draw(5, [1] * 4000)
    four = mismatch.draw(5, [4] * 4000)
    sixteen = mismatch.draw(5, [16] * 4000)
    assert four == pytest.approx(one / 2, rel=1e-12)
    assert sixteen == pytest.approx(one / 4, rel=1e-12)
    assert np.std(mismatch.draw(7, [1] * 40000)) == pytest.approx(0.025, rel=0.02)
    assert np.std(mismatch.draw(7, [25] * 40000)) == pytest.approx(0.005, rel=0.02)


def test_fin_count_below_one_fails():
    with pytest.raises(ValueError):
        mismatch.draw(1, [2, 0])


# ------------------------------------------------------------------
# Netlist rewrite
# ------------------------------------------------------------------

def test_listed_devices_and_only_those_get_a_shift():
    text, rows = mismatch.shift(CELLS, 3, SMALL)
    lines = shifted_lines(text)
    assert sorted(lines) == ["Nall1", "Nall2", "Nkeep1", "Nkeep2"]
    assert [(cell, device, fins) for cell, device, fins, _ in rows] == [
        ("ring", "Nkeep1", 4), ("ring", "Nkeep2", 16), ("pfd", "Nall1", 1), ("pfd", "Nall2", 9)]
    expected = mismatch.draw(3, [4, 16, 1, 9])
    assert [value for *_, value in rows] == pytest.approx(expected, rel=1e-6)
    assert lines["Nkeep1"].endswith("$ 4 fins: listed")
    assert f"delvtrand={expected[0]:.6e}" in lines["Nkeep1"]
    before = [line for line in CELLS.split("\n") if not line.split()[:1] or line.split()[0] not in lines]
    after = [line for line in text.split("\n") if not line.split()[:1] or line.split()[0] not in lines]
    assert before == after


def test_cell_order_does_not_change_the_draws():
    blocks = CELLS.split("\n\n")
    reordered = "\n\n".join([blocks[3], blocks[1], blocks[2], blocks[0]])
    assert reordered.index(".subckt pfd") < reordered.index(".subckt ring ")
    _, rows = mismatch.shift(CELLS, 4, SMALL)
    _, again = mismatch.shift(reordered, 4, SMALL)
    assert rows == again


def test_every_listed_cell_device_of_the_real_netlist():
    text, rows = mismatch.shift(spice.own_netlist(), 1)
    lines = text.split("\n")
    table = mismatch.spans(lines)
    found = {}
    for cell, (start, end) in table.items():
        for line in lines[start + 1:end]:
            if "delvtrand=" in line:
                found.setdefault(cell, set()).add(line.split()[0])
    assert found["ring"] == set(mismatch.STAGE_1 + mismatch.REFERENCE_STAGE)
    assert found["retime"] == set(mismatch.REFERENCE_GATE)
    for cell in ("pfd", "cp", "saff"):
        start, end = table[cell]
        devices = {line.split()[0] for line in lines[start + 1:end] if line[:1] and line[0] in "Nn"}
        assert found[cell] == devices and devices
    assert set(found) == {"ring", "retime", "pfd", "cp", "saff"}
    assert len(rows) == sum(len(names) for names in found.values())


@pytest.mark.parametrize("bad, message", [
    ("Nkeep2 y a vss vss nmos_lvt nfin={fins} l=40n", "nfin"),
    ("Nkeep2 y a vss nmos_lvt nfin=16 l=40n", "not a transistor"),
    ("Nkeep2 y a vss vss nmos_lvt nfin=16 l=40n stray", "unparsed"),
    ("Nkeep2 y a vss vss nmos_lvt nfin=16 l=40n delvtrand=0.01", "already"),
    ("Nkeep2 y a vss vss nmos_lvt nfin=16\n+ l=40n", "continues"),
    ("Nother y a vss vss nmos_lvt nfin=16 l=40n", "no nkeep2"),
])
def test_unparsed_device_line_fails(bad, message):
    text = CELLS.replace("Nkeep2 y a vss vss nmos_lvt nfin=16 l=40n", bad)
    with pytest.raises(mismatch.NetlistError, match=message):
        mismatch.shift(text, 1, SMALL)


def test_instance_inside_a_fully_shifted_cell_fails():
    text = CELLS.replace("Rr y vss {1k*rfactor}", "xinner y vss ringbank")
    with pytest.raises(mismatch.NetlistError, match="instance"):
        mismatch.shift(text, 1, SMALL)


def test_missing_cell_or_broken_subcircuit_fails():
    with pytest.raises(mismatch.NetlistError, match="no subcircuit"):
        mismatch.shift(CELLS, 1, {"saff": mismatch.EVERY})
    with pytest.raises(mismatch.NetlistError, match="no .ends"):
        mismatch.shift(CELLS.replace(".ends ringbank", ""), 1, SMALL)
    with pytest.raises(mismatch.NetlistError, match="inside bias"):
        mismatch.shift(CELLS.replace(".ends bias", ""), 1, SMALL)


def test_copy_takes_the_named_lines_and_the_parameters():
    text, _ = mismatch.shift(CELLS, 2, SMALL)
    sub = mismatch.copy(text, "mm_part", "ring", ("Nkeep1", "xb1"), "a y vdd vss").split("\n")
    assert sub[0] == ".subckt mm_part a y vdd vss"
    assert sub[1].startswith(".param ja=")
    assert [line.split()[0] for line in sub[2:-1]] == ["Nkeep1", "xb1"]
    assert "delvtrand=" in sub[2]
    assert sub[-1] == ".ends mm_part"
    with pytest.raises(mismatch.NetlistError):
        mismatch.copy(text, "mm_part", "ring", ("Nmissing",), "a y vdd vss")


def test_signoff_netlist_is_read_with_its_includes(tmp_path, monkeypatch):
    (tmp_path / "part.spice").write_text(CELLS)
    (tmp_path / "top.spice").write_text("* top\n.include part.spice\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "top.spice"))
    assert ".subckt pfd a y vdd vss" in mismatch.base_netlist()
    (tmp_path / "top.spice").write_text("* top\n.include gone.spice\n")
    with pytest.raises(mismatch.NetlistError):
        mismatch.base_netlist()


# ------------------------------------------------------------------
# Figures from the decks
# ------------------------------------------------------------------

def test_flip_is_the_bracket_midpoint():
    assert mismatch.flip(0.40, 0.60, 502) == pytest.approx(0.50)
    assert mismatch.flip(-2.30, -2.10, 101) == pytest.approx(-2.20)


@pytest.mark.parametrize("low, high, seen", [(0.4, 0.6, 7), (0.4, 0.6, 700), (0.6, 0.4, 502),
                                             (0.0, 1.0, 502), (float("nan"), 0.6, 502)])
def test_flip_without_a_bracket_fails(low, high, seen):
    with pytest.raises(MeasurementError):
        mismatch.flip(low, high, seen)


def test_crossing_of_a_known_line():
    slope, zero = mismatch.crossing([-1.0, 4.0], [2 * (-1.0 - 1.5), 2 * (4.0 - 1.5)], "line")
    assert slope == pytest.approx(2.0)
    assert zero == pytest.approx(1.5)
    slope, zero = mismatch.crossing([4.0, -1.0], [-0.5 * (4.0 + 2.0), -0.5 * (-1.0 + 2.0)], "line")
    assert slope == pytest.approx(-0.5)
    assert zero == pytest.approx(-2.0)
    with pytest.raises(MeasurementError):
        mismatch.crossing([1.0, 1.2], [0.1, 0.3], "line")
    with pytest.raises(MeasurementError):
        mismatch.crossing([1.0, 3.0], [0.5, 0.5], "line")


def mux_values(zero, slope=1.0, ring=45.0, open_ps=80.0, close_ps=40.0):
    values = {"mm_ring_ph1_ps": ring}
    for k, dt in enumerate((-3.0, 3.0)):
        values |= {f"mm_dt_ps_{k}": dt, f"mm_ph1_ps_{k}": ring + slope * (dt - zero),
                   f"mm_open_ps_{k}": open_ps, f"mm_close_ps_{k}": close_ps}
    return values


def test_mux_zero_and_its_sign():
    assert mismatch.mux_zero(mux_values(1.2))[0] == pytest.approx(1.2)
    assert mismatch.mux_zero(mux_values(-2.5, slope=1.1))[0] == pytest.approx(-2.5)
    assert mismatch.mux_zero(mux_values(0.4, slope=1.1))[1] == pytest.approx(1.1)


@pytest.mark.parametrize("values", [mux_values(0.5, slope=2.5), mux_values(0.5, open_ps=10.0),
                                    mux_values(0.5, close_ps=-5.0)])
def test_mux_zero_with_a_bad_run_fails(values):
    with pytest.raises(MeasurementError):
        mismatch.mux_zero(values)


def test_ripple_of_a_steady_ramp():
    period, c_int, k_t, current = 250e-12, 400e-15, -200e-12, 1e-6
    time = np.linspace(0.0, 4.2e-9, 4201)
    ramp = current * time
    spread = mismatch.ripple([time, time], [ramp, 3 * ramp], 0.5, period, 0.0, c_int, k_t)
    means = 2 * current * period * (np.arange(16) + 63 / 128) / c_int
    assert spread == pytest.approx(abs(k_t) * (means[-1] - means[0]), rel=1e-6)
    flat = mismatch.ripple([time, time], [np.full_like(time, 1e-15)] * 2, 0.3, period, 0.0, c_int, k_t)
    assert flat == pytest.approx(0.0, abs=1e-18)


# ------------------------------------------------------------------
# Trim, jitter and the worst seed
# ------------------------------------------------------------------

def case_fit():
    return model.load_fit(CASES / "fit_tt.json")


def block(flip, zero, balance, slope=-22e-6):
    time = np.linspace(0.0, 4.2e-9, 421)
    return {"flip_ps": flip, "zero_ps": zero, "balance_ps": balance, "charge_slope_a": slope, "weight": 0.5,
            "start": 0.0, "times": [time, time], "charges": [np.zeros_like(time)] * 2}


def lock_point(fit):
    band = model.pick_band(fit, 16)
    return band, fit.volts_for(band, model.T_REF / 16)


@pytest.mark.parametrize("offset", [2.0, -2.0])
def test_trim_at_mid_code_leaves_the_mux_error(offset):
    fit = case_fit()
    band, volts = lock_point(fit)
    figures = mismatch.trim_and_jitter(fit, band, volts, block(flip=1.0, zero=1.0 - offset, balance=1.0))
    assert figures["code"] == model.MID_CODE
    assert figures["code_exact"] == pytest.approx(16.0, abs=1e-9)
    assert figures["trim_margin_lsb"] == pytest.approx(15.0, abs=1e-9)
    assert figures["residual_ps"] == pytest.approx(offset, abs=1e-3)
    assert figures["dj_ps"] == pytest.approx(fit.beta * 2.0, abs=1e-3)


def test_trim_code_follows_the_gap_to_the_flip():
    fit = case_fit()
    band, volts = lock_point(fit)
    figures = mismatch.trim_and_jitter(fit, band, volts, block(flip=0.0, zero=0.0, balance=3.0))
    step = figures["trim_step_ps"]
    assert step > 0
    assert figures["code_exact"] == pytest.approx(16 - 3.0 / step, rel=1e-9)
    assert figures["code"] == round(16 - 3.0 / step)
    far = mismatch.trim_and_jitter(fit, band, volts, block(flip=0.0, zero=0.0, balance=40.0))
    assert far["code"] == 0
    assert far["trim_margin_lsb"] < 0


@pytest.mark.parametrize("order", list(itertools.permutations((1, 2, 3))))
def test_worst_seed_in_every_order(order):
    values = {1: {"dj_ps": 2.0, "trim_margin_lsb": 7.5}, 2: {"dj_ps": 5.5, "trim_margin_lsb": 3.25},
              3: {"dj_ps": 4.0, "trim_margin_lsb": 9.0}}
    rows = {seed: values[seed] for seed in order}
    assert mismatch.worst(rows, "dj_ps", larger=True) == (2, 5.5)
    assert mismatch.worst(rows, "trim_margin_lsb", larger=False) == (2, 3.25)


def test_worst_seed_needs_numbers():
    with pytest.raises(ValueError):
        mismatch.worst({}, "dj_ps", larger=True)
    with pytest.raises(ValueError):
        mismatch.worst({1: {"dj_ps": 1.0}, 2: {"dj_ps": float("nan")}}, "dj_ps", larger=True)


def test_pump_waveform_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        mismatch.charge_since(tmp_path, 0, 0.0)
    (tmp_path / "mm_pump_0.txt").write_text((CASES / "garbled_wrdata.txt").read_text())
    with pytest.raises(MeasurementError):
        mismatch.charge_since(tmp_path, 0, 0.0)
    (tmp_path / "mm_pump_2.txt").write_text((CASES / "sine_wrdata.txt").read_text())
    with pytest.raises(MeasurementError):
        mismatch.charge_since(tmp_path, 2, 0.0)
    time = np.linspace(0.0, 1e-9, 50)
    (tmp_path / "mm_pump_1.txt").write_text("".join(f"{t:.6e} 1e-6\n" for t in time))
    with pytest.raises(MeasurementError):
        mismatch.charge_since(tmp_path, 1, 0.0)


def test_pump_charge_of_a_steady_current(tmp_path):
    time = np.linspace(0.0, 4e-9, 401)
    (tmp_path / "mm_pump_0.txt").write_text("".join(f"{t:.9e} 2e-6\n" for t in time))
    kept, charge = mismatch.charge_since(tmp_path, 0, 1e-9)
    assert kept[0] == pytest.approx(1e-9)
    assert charge[-1] == pytest.approx(2e-6 * 3e-9, rel=1e-9)
