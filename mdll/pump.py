# ------------------------------------------------------------------
# pump.py  PFD and charge pump figures from their decks
# ------------------------------------------------------------------
import math
import re

import numpy as np

from mdll import edges, spice

BENCHES = spice.ROOT / "benches"
LOCK_WINDOW = (0.25, 0.45)
MIDDLE = 0.35
MATCH_PCT = 3.0
BALANCE_VOLTS = (0.25, 0.30, 0.35, 0.40, 0.45)
TRIM_CODES = (12, 20)
LONE_OPENS = (0.3e-9, 2.3e-9)
PLATEAU = (250e-12, 350e-12)
SETTLED = 0.95
SLOPE_SPAN = (0.5, 1.5)
ACQ_ERRORS_PS = (-1300, -1000, -700, -400, -200, -100, -50, 50, 100, 200, 400, 700, 1000, 1300)
# At the control window's ends only the charge's sign is judged, so the deck runs fewer errors there.
ACQ_ENDS_PS = (-1300, -400, -50, 50, 400, 1300)


def _number(values, name):
    if name not in values:
        raise edges.MeasurementError(f"no figure {name}")
    value = values[name]
    if not math.isfinite(value):
        raise edges.MeasurementError(f"{name} is not a number")
    return value


def _indexed(values, prefix):
    """Values named prefix_0, prefix_1, ... in index order; the indices must run without a gap."""
    pattern = re.compile(rf"^{re.escape(prefix)}_(\d+)$")
    found = {int(match[1]): value for name, value in values.items() if (match := pattern.match(name))}
    if not found:
        raise edges.MeasurementError(f"no figures {prefix}_k")
    if sorted(found) != list(range(len(found))):
        raise edges.MeasurementError(f"{prefix}_k: indices {sorted(found)} leave a gap")
    return np.array([_number(found, index) for index in range(len(found))])


# ------------------------------------------------------------------
# Matched window
# ------------------------------------------------------------------

def window(volts, mismatch_pct, limit=MATCH_PCT):
    """Widest run of adjacent sweep points where up and down lie within limit percent.

    Every point is tested, in either sweep order. No matching point is an error, never a window.
    """
    volts = np.asarray(volts, dtype=float)
    mismatch_pct = np.asarray(mismatch_pct, dtype=float)
    if volts.ndim != 1 or volts.shape != mismatch_pct.shape or volts.size < 2:
        raise edges.MeasurementError(f"sweep of {volts.shape} volts against {mismatch_pct.shape} mismatches")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(mismatch_pct))):
        raise edges.MeasurementError("sweep holds a point that is not a number")
    order = np.argsort(volts)
    volts, mismatch_pct = volts[order], mismatch_pct[order]
    if np.any(np.diff(volts) <= 0):
        raise edges.MeasurementError("sweep repeats a control voltage")
    best, start = None, None
    for index, inside in enumerate(np.abs(mismatch_pct) <= limit):
        if inside and start is None:
            start = index
        if start is not None and (not inside or index == volts.size - 1):
            stop = index if inside else index - 1
            if best is None or volts[stop] - volts[start] > volts[best[1]] - volts[best[0]]:
                best = (start, stop)
            start = None
    if best is None:
        raise edges.MeasurementError(f"up and down never within {limit:g}% over "
                                     f"{volts[0]:.3f} to {volts[-1]:.3f} V (closest {np.min(np.abs(mismatch_pct)):.2f}%)")
    return float(volts[best[0]]), float(volts[best[1]])


def currents_from_values(values):
    """Pump currents at the middle of the lock window, with no window search.

    cp_lsb_pct spans codes 12 to 20, across the top leg's switch-over; cp_lsb_mid_pct spans
    codes 16 to 20, the step the trim takes away from the middle code.
    """
    volts = _indexed(values, "cp_sweep_v")
    up = _indexed(values, "cp_sweep_up_ua")
    down = _indexed(values, "cp_sweep_dn_ua")
    if not volts.size == up.size == down.size:
        raise edges.MeasurementError(f"sweep of {volts.size} points with {up.size} up and {down.size} down currents")
    if np.any(down <= 0) or np.any(up <= 0):
        raise edges.MeasurementError("a pump current in the sweep is not positive")
    if not volts.min() <= MIDDLE <= volts.max():
        raise edges.MeasurementError(f"sweep misses {MIDDLE} V")
    order = np.argsort(volts)
    idn = float(np.interp(MIDDLE, volts[order], down[order]))
    iup = float(np.interp(MIDDLE, volts[order], up[order]))
    i12, i16, i20, iref = (_number(values, name) for name in ("cp_trim12_ua", "cp_trim16_ua", "cp_trim20_ua",
                                                              "cp_iref_ua"))
    if iref <= 0:
        raise edges.MeasurementError(f"reference current {iref:g} uA is not positive")
    return {"cp_idn_ua": idn, "cp_iup_ua": iup, "cp_iref_ua": iref,
            "cp_mismatch_mid_pct": 100 * (iup - idn) / idn, "cp_lsb_pct": 100 * (i20 - i12) / 8 / idn,
            "cp_lsb_mid_pct": 100 * (i20 - i16) / 4 / idn}


def dc_from_values(values):
    """Pump DC figures from the sweep and the trim points that benches/cp.sp prints."""
    figures = currents_from_values(values)
    volts = _indexed(values, "cp_sweep_v")
    up = _indexed(values, "cp_sweep_up_ua")
    down = _indexed(values, "cp_sweep_dn_ua")
    mismatch = 100 * (up - down) / down
    low, high = window(volts, mismatch)
    inside = (volts >= LOCK_WINDOW[0] - 1e-9) & (volts <= LOCK_WINDOW[1] + 1e-9)
    if not inside.any():
        raise edges.MeasurementError(f"sweep misses the lock window {LOCK_WINDOW}")
    return figures | {"cp_window_low_v": low, "cp_window_high_v": high,
                      "cp_mismatch_pct": float(np.max(np.abs(mismatch[inside]))),
                      "cp_power_uw": _number(values, "cp_power_uw")}


def _dc_values(name):
    values, text, _ = spice.run(name, (BENCHES / "cp.sp").read_text())
    bad = spice.failed_measures(text)
    if bad:
        raise edges.MeasurementError(f"cp: failed measures {', '.join(bad)}")
    return values


def currents(name="cp_currents"):
    """Pump currents and trim step at the middle code, at the current corner, from the DC deck,
    without the matched window: a bench that judges the trim reads these even where up and
    down never match."""
    return currents_from_values(_dc_values(name))


def dc_figures(name="cp"):
    """Pump currents across the sweep at the bias block's own reference, at the current corner.

    name is the run's folder, so that two callers at once do not share one.
    """
    return dc_from_values(_dc_values(name))


# ------------------------------------------------------------------
# Balance, trim step and the current's rise
# ------------------------------------------------------------------

def balances(charges, dt_ps):
    """Balance (ps, positive for a late refg) and slope (uA) of each run.

    Each run gives two window charges, refg with fb and refg dt_ps late. Charges are in aC,
    positive out of vctrl, so one aC per ps is one uA.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size == 0 or charges.size % 2:
        raise edges.MeasurementError(f"{charges.size} window charges, a whole number of pairs needed")
    if not np.all(np.isfinite(charges)):
        raise edges.MeasurementError("a window charge is not a number")
    if not dt_ps > 0:
        raise edges.MeasurementError(f"refg step {dt_ps:g} ps is not positive")
    pairs = charges.reshape(-1, 2)
    slopes = (pairs[:, 1] - pairs[:, 0]) / dt_ps
    if np.any(slopes <= 0):
        raise edges.MeasurementError(f"charge falls as refg comes later (slopes {np.round(slopes, 3)} uA)")
    return -pairs[:, 0] / slopes, slopes


def first_rise(time, wave, level, after, within):
    """First upward crossing of level in (after, after + within), interpolated, or None."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or not np.all(np.isfinite(wave)):
        raise edges.MeasurementError("wave is garbled")
    above = wave >= level
    found = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after) & (time[1:] < after + within))[0]
    if not found.size:
        return None
    k = found[0]
    return float(time[k] + (level - wave[k]) / (wave[k + 1] - wave[k]) * (time[k + 1] - time[k]))


def rise(time, current, start, on_time):
    """Share of the plateau reached on_time after start, and the time after which the current
    stays within 1 - SETTLED of the plateau."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    span = (time >= start + PLATEAU[0]) & (time <= start + PLATEAU[1])
    if span.sum() < 5:
        raise edges.MeasurementError(f"{span.sum()} points on the plateau after {start * 1e9:.3f} ns")
    plateau = float(np.mean(current[span]))
    if abs(plateau) < 1e-6:
        raise edges.MeasurementError(f"plateau of {plateau * 1e6:.3f} uA after {start * 1e9:.3f} ns, no pulse")
    share = float(np.interp(start + on_time, time, current)) / plateau
    early = np.nonzero((time >= start) & (time <= start + PLATEAU[1]))[0]
    outside = np.nonzero(np.abs(current[early] / plateau - 1) > 1 - SETTLED)[0]
    if not outside.size:
        raise edges.MeasurementError(f"current already settled at the pulse's start ({start * 1e9:.3f} ns)")
    last = early[outside[-1]]
    if last + 1 >= time.size or last == early[-1]:
        raise edges.MeasurementError("current never settles")
    # interpolate the final entry into the band, from above or below
    level = plateau * (2 - SETTLED if current[last] > plateau else SETTLED)
    fraction = (level - current[last]) / (current[last + 1] - current[last])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    return share, settled - start, plateau


def charge_from_values(values, time, waves, dc):
    """Figures of the PFD-and-pump deck from its printed charges and its lone-edge waves."""
    charges = _indexed(values, "cp_charge_ac")
    if charges.size != 2 * (len(BALANCE_VOLTS) + len(TRIM_CODES)):
        raise edges.MeasurementError(f"{charges.size} window charges, {2 * (len(BALANCE_VOLTS) + 2)} expected")
    dt_ps = _number(values, "cp_charge_dt_ps")
    vdd = _number(values, "cp_charge_vdd_v")
    on_up, on_dn = _number(values, "pfd_on_up_ps"), _number(values, "pfd_on_dn_ps")
    if not (on_up > 0 and on_dn > 0):
        raise edges.MeasurementError(f"on-times {on_up:g} and {on_dn:g} ps")
    balance, slopes = balances(charges, dt_ps)
    # A late refg that misses its window leaves the down pulse running to the close, which reads
    # as a slope many times the pump current and a balance near zero.
    stray = np.nonzero((slopes < SLOPE_SPAN[0] * dc["cp_idn_ua"]) | (slopes > SLOPE_SPAN[1] * dc["cp_idn_ua"]))[0]
    if stray.size:
        raise edges.MeasurementError(f"charge slope of run {stray[0]} is {slopes[stray[0]]:.1f} uA against a down "
                                     f"current of {dc['cp_idn_ua']:.1f} uA")
    figures = {"pfd_on_up_ps": on_up, "pfd_on_dn_ps": on_dn, "pfd_on_min_ps": min(on_up, on_dn),
               "pfd_end_after_fb_ps": _number(values, "pfd_end_after_fb_ps")}
    for volts, value in zip(BALANCE_VOLTS, balance):
        figures[f"cp_balance_0v{round(volts * 100):02d}_ps"] = float(value)
    middle = BALANCE_VOLTS.index(MIDDLE)
    moves = balance[:len(BALANCE_VOLTS)] - balance[middle]
    figures["cp_balance_move_ps"] = float(moves[np.argmax(np.abs(moves))])
    figures["cp_charge_slope_ua"] = float(slopes[middle])
    step = (balance[-1] - balance[-2]) / (TRIM_CODES[1] - TRIM_CODES[0])
    if step <= 0:
        raise edges.MeasurementError(f"balance moves {step:.3f} ps a code, the trim acts the wrong way or not at all")
    model_step = dc["cp_lsb_pct"] / 100 * dc["cp_idn_ua"] * min(on_up, on_dn) / slopes[middle]
    figures |= {"cp_trim_step_ps": float(step), "cp_trim_step_model_ps": float(model_step),
                "cp_trim_step_error_pct": float(100 * (model_step / step - 1))}

    # lone edges: up in the first window, down in the second
    up_wave, down_wave = waves[1], waves[2]
    for name, wave, opens, sign in (("up", up_wave, LONE_OPENS[0], 1), ("dn", down_wave, LONE_OPENS[1], -1)):
        start = first_rise(time, wave, vdd / 2, opens, 1e-9)
        if start is None:
            raise edges.MeasurementError(f"no lone {name} pulse after {opens * 1e9:.2f} ns")
        share, settle, plateau = rise(time, sign * waves[0], start, min(on_up, on_dn) * 1e-12)
        figures[f"cp_{name}_share_at_on_pct"] = 100 * share
        figures[f"cp_{name}_settle_ps"] = settle * 1e12
        figures[f"cp_{name}_lone_ua"] = plateau * 1e6
    return figures


def charge_figures(dc=None, ring_period=None):
    """PFD and pump on real edges at the current corner: balance, trim step, on-time and rise.

    The model's trim step takes the DC LSB and down current, from dc or from a run of the DC deck.
    ring_period sets fb's high time and the window's width, 250 ps (4.0 GHz) by default.
    """
    name = "cp_charge" if ring_period is None else f"cp_charge_{ring_period * 1e12:.0f}ps"
    params = None if ring_period is None else {"tring": f"{ring_period:.6g}"}
    values, text, folder = spice.run(name, (BENCHES / "cp_charge.sp").read_text(), params)
    bad = spice.failed_measures(text)
    if bad:
        raise edges.MeasurementError(f"cp_charge: failed measures {', '.join(bad)}")
    time, waves = edges.read_wrdata(folder / "cp_charge.txt")
    if len(waves) != 3:
        raise edges.MeasurementError(f"cp_charge: {len(waves)} waves, 3 expected")
    return charge_from_values(values, time, waves, dc or dc_figures("cp_for_charge"))


def on_time_ps(name="cp_on_time"):
    """The PFD's minimum on-time (ps) from the charge deck's run at code 16 and 0.35 V alone, with no
    check on the trim's direction."""
    values, text, _ = spice.run(name, (BENCHES / "cp_charge.sp").read_text(), {"ontime": 1})
    bad = [measure for measure in spice.failed_measures(text) if measure.startswith("pfd_on")]
    if bad:
        raise edges.MeasurementError(f"cp_charge: failed measures {', '.join(bad)}")
    on_up, on_dn = _number(values, "pfd_on_up_ps"), _number(values, "pfd_on_dn_ps")
    if not (on_up > 0 and on_dn > 0):
        raise edges.MeasurementError(f"on-times {on_up:g} and {on_dn:g} ps")
    return min(on_up, on_dn)


# ------------------------------------------------------------------
# Long on-times of acquisition
# ------------------------------------------------------------------

def acq_points_from_values(values, expected=ACQ_ERRORS_PS):
    """(error s, charge into vctrl C) of every acquisition point, and the on-times (ps).

    The error is fb's rise less refg's, positive for a slow ring, and a positive charge raises
    vctrl. Every expected error must be there, in order.
    """
    errors = _indexed(values, "cp_acq_err_ps")
    charges = _indexed(values, "cp_acq_q_fc")
    on_up, on_dn = _indexed(values, "cp_acq_on_up_ps"), _indexed(values, "cp_acq_on_dn_ps")
    if list(errors) != list(expected) or not charges.size == on_up.size == on_dn.size == errors.size:
        raise edges.MeasurementError(f"acquisition points at {list(errors)} ps, {list(expected)} expected")
    return [[float(error) * 1e-12, float(charge) * 1e-15] for error, charge in zip(errors, charges)], on_up, on_dn


def acq_figures(points):
    """Slope (uA) of the charge against the error by least squares, the worst departure from that
    line as a share of the charge at the largest error, and whether every point has its error's
    sign."""
    errors, charges = (np.array(column) for column in zip(*points))
    slope, offset = np.polyfit(errors, charges, 1)
    if not slope > 0:
        raise edges.MeasurementError(f"acquisition charge falls with the error (slope {slope * 1e6:.3f} uA)")
    worst = np.max(np.abs(charges - slope * errors - offset)) / (slope * np.max(np.abs(errors)))
    return {"slope_ua": float(slope * 1e6), "offset_fc": float(offset * 1e15), "worst_pct": float(100 * worst),
            "right_sign": int(np.all(np.sign(charges) == np.sign(errors)))}


def acq_charges(volts, name=None, ends=False):
    """The PFD and pump in acquisition at one control voltage, at the current corner, at every
    error of ACQ_ERRORS_PS, or of ACQ_ENDS_PS with ends set."""
    name = name or f"cp_acq_{volts * 1000:.0f}mv"
    values, text, _ = spice.run(name, (BENCHES / "cp_charge.sp").read_text(),
                                {"acq": 1, "acqends": int(ends), "vc": f"{volts:.5f}"})
    bad = spice.failed_measures(text)
    if bad:
        raise edges.MeasurementError(f"{name}: failed measures {', '.join(bad)}")
    return acq_points_from_values(values, ACQ_ENDS_PS if ends else ACQ_ERRORS_PS)
