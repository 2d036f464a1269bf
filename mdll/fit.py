# ------------------------------------------------------------------
# fit.py  model fit from block runs at the lock point
# ------------------------------------------------------------------
"""The model's fit at the corner, from its own simulations.

The pump bench sets the control window. The bare ring runs at its ends for every band. The lock
point is then found on the top-level deck with injection off, and the ring, mux and flop bench
runs there for beta, the replaced edge's zero and the flop's flip; the pump's balance there comes
from the charge bench. The command benches build on these functions and share no results.
"""

import math
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mdll import edges, model, rmf, spice
from mdll import pump as pump_decks

BENCHES = spice.ROOT / "benches"
JOBS = int(os.environ.get("MDLL_JOBS", "2"))
WINDOW = (0.20, 0.50)
CONTROL = WINDOW
N_RATED = 16
INSITU_SPREAD = 0.015


def parallel(function, items):
    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(function, items))


# ------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------

def block(name, wanted, at=None, tag=""):
    deck = BENCHES / f"{name}.sp"
    values, text, _ = spice.run(name + tag, deck.read_text(), at)
    return dict(zip(wanted, spice.require(values, wanted, text, name)))


def pump_figures():
    """The pump's DC figures at the bias block's own reference, with its matched window."""
    return pump_decks.dc_figures()


def pfd_figures(dc=None, ring_period=None):
    """The PFD-and-pump charge figures: on-time, balance over vctrl, trim step and settling."""
    return pump_decks.charge_figures(dc, ring_period)


def matched_window(pump):
    """The control window where the loop may lock: where the pump's up and down currents match,
    from the pump bench, inside the control range that the bias and the band search are designed
    for. The pump now matches past both ends of that range at every corner, and a ring tuned
    outside it is not a lock point the IP aims at."""
    low, high = pump["cp_window_low_v"], pump["cp_window_high_v"]
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high < spice.current_corner()["vdd"]):
        raise edges.MeasurementError(f"pump window {low!r} to {high!r} V is no window")
    low, high = max(float(low), CONTROL[0]), min(float(high), CONTROL[1])
    if not low < high:
        raise edges.MeasurementError(f"pump window {pump['cp_window_low_v']:g} to {pump['cp_window_high_v']:g} V "
                                     f"lies outside the control range")
    return low, high


# ------------------------------------------------------------------
# Bare ring
# ------------------------------------------------------------------

def ring_period(point, refv=0, at=None, tag=""):
    """Period, power and pump reference current of the bare ring; at moves the run's conditions."""
    band, volts = point
    slowest = 0.65 * 7.1e9 / (1 + 0.16 * band)
    guess = 1 / slowest
    body = (BENCHES / "ring.sp").read_text()
    values, text, _ = spice.run(f"ring_b{band}_v{volts:.3f}_r{refv:g}{tag}", body,
                                {"band": band, "vc": volts, "refv": refv, "tstop": f"{11 * guess + 0.6e-9:.4g}",
                                 "tmax": f"{min(guess / 60, 3e-12):.3g}"} | (at or {}))
    frequency, power, icp = spice.require(values, ["fosc_ghz", "ring_power_uw", "icp_ua"], text, "ring")
    return 1 / (frequency * 1e9), power, abs(icp) * 1e-6


def pump_reference(results, volts_list):
    """The bias block's pump reference current against vctrl, from the ring runs of any band."""
    return {volts: float(np.mean([result[2] for (band, v), result in results.items() if v == volts]))
            for volts in volts_list}


def ring_sweep(bands, volts_list):
    points = [(band, volts) for band in bands for volts in volts_list]
    results = dict(zip(points, parallel(ring_period, points)))
    table = {band: (list(volts_list), [results[(band, volts)][0] for volts in volts_list]) for band in bands}
    return table, pump_reference(results, volts_list)


def search_band(n, window=WINDOW):
    """MSB-first search at mid window, as the logic does, then the band and its neighbours."""
    centre = sum(window) / 2
    target = model.T_REF / n
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        period = ring_period((trial, centre))[0]
        if period < target:
            band = trial
    return [b for b in (band, band + 1) if b <= 15]


def make_fit(bands, pump, pfd, reference, window=WINDOW):
    """Model parameters at the corner. The pump bench runs from the bias block's own reference,
    which follows vctrl, and prints it, so the pump's current per unit of reference scales the
    reference that the ring runs read."""
    corner = spice.current_corner()
    cfactor = corner["params"]["cfactor"]
    (low, i_low), (high, i_high) = sorted(reference.items())
    scale = pump["cp_idn_ua"] / pump["cp_iref_ua"]
    middle = sum(window) / 2
    icp = scale * (i_low + (i_high - i_low) * (middle - low) / (high - low))
    return model.Fit(corner=corner["name"], window=tuple(window), bands=bands,
                     icp=icp, icp_slope=scale * (i_high - i_low) / (high - low),
                     mismatch=pump["cp_iup_ua"] / pump["cp_idn_ua"] - 1,
                     lsb=pump["cp_lsb_pct"] / 100,
                     t_on=(pfd["pfd_on_up_ps"] + pfd["pfd_on_dn_ps"]) / 2 * 1e-12,
                     c_int=640e-15 * cfactor)


def fit_volts(pump):
    """Both ends of the pump's matched window and its middle. The logic's band search holds the
    control voltage at the middle, and a line through the ends alone put its period up to 2%
    off there, enough to pick another band than the search on the ring does."""
    low, high = matched_window(pump)
    return low, (low + high) / 2, high


def ring_points(pump, bands=range(16)):
    """Every band at fit_volts."""
    return [(band, volts) for band in bands for volts in fit_volts(pump)]


def bare_fit(pump, pfd, rings):
    """The fit on the bare ring, from the runs at ring_points (point -> ring_period's result)."""
    window = matched_window(pump)
    volts_list = fit_volts(pump)
    bands = sorted({band for band, _ in rings})
    table = {band: (list(volts_list), [rings[(band, volts)][0] for volts in volts_list]) for band in bands}
    return make_fit(table, pump, pfd, pump_reference(rings, window), window)


# ------------------------------------------------------------------
# Top-level deck
# ------------------------------------------------------------------
# The run starts with hold set and the reference's first rise at REF_START. Injection starts on
# refck's fall at INJECT, after the divider has left its cold state, so the ring waits in its
# next window. hold clears on the fall HOLD_CYCLES later, as in the sequencer's release state,
# and the rise after it (cycle 0) releases ring and divider. The ring thus waits about 16 ns as
# on the chip, since a shorter wait hides the leakage of the divider's and retimer's dynamic
# nodes. The loop run, the release run and the in-situ ring runs that place the lock point take
# one step of STEP, 200 steps a ring period at 4.0 GHz, the rule for jitter: at tt the in-situ
# ring's period at the lock point came out 250.014 ps at 2.5 ps and 249.832 ps at 1.25 ps, 2.9 ps
# over 16 periods. Acquisition and the flag's runs are judged in whole ring periods and take
# ACQUISITION_STEP, 100 steps a ring period.
REF_START = 0.5e-9
HOLD_CYCLES = 4
INJECT = 2.6e-9
RELEASE = INJECT + HOLD_CYCLES * model.T_REF
FIRST_EDGE = REF_START + (HOLD_CYCLES + 1) * model.T_REF
STEP = 1.25e-12
ACQUISITION_STEP = 2.5e-12


def release_deck(band, volts, stop, code=model.MID_CODE, n=N_RATED, step=STEP):
    return {"band": band, "code": code, "ndiv": n, "vc0": f"{volts:.6f}", "tref": f"{REF_START:g}",
            "tinj": f"{INJECT:g}", "trel": f"{RELEASE:g}", "tstop": f"{stop:.6g}", "tmax": f"{step:g}",
            "release": 1}


def insitu_run(point, n=N_RATED):
    """Ring with every block attached and injection off, at the loop run's step.

    Returns the mean period over the last N periods, one whole divider cycle as in the loop's
    first error, and the mean control voltage over them, which drifts from its start while the
    pump settles.
    """
    band, volts = point
    params = release_deck(band, volts, 8e-9, n=n) | {"inj": 0, "release": 0}
    _, _, folder = spice.run(f"loop_free_b{band}_v{volts:.4f}", (BENCHES / "loop.sp").read_text(), params)
    time, waves = edges.read_wrdata(folder / "loop.txt")
    return insitu_period(time, waves[2], waves[4], n, f"loop ring at band {band}, {volts:.3f} V")


def insitu_period(time, fb, control, n, name):
    """Mean period of the last n fb periods and the mean control voltage over them."""
    rises = edges.crossings(time, fb, spice.current_corner()["vdd"] / 2)
    if rises.size < n + 4:
        raise edges.MeasurementError(f"{name}: {rises.size} edges, {n + 4} needed")
    last = rises[-(n + 1):]
    span = (time >= last[0]) & (time <= last[-1])
    if np.count_nonzero(span) < 2:
        raise edges.MeasurementError(f"{name}: no samples over the last {n} periods")
    mean = np.trapezoid(control[span], time[span]) / (time[span][-1] - time[span][0])
    return float((last[-1] - last[0]) / n), float(mean)


# ------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------

def lock_point(bare, band, n=N_RATED):
    """In-situ ring periods around the control voltage where N periods make one reference period.

    A quadratic through points 40 mV apart missed the period 4 mV from lock by 0.06 ps, 1 ps over
    N periods, so one run first moves the bare ring's guess onto the in-situ ring and three more
    runs sit 15 mV apart around it. Returns the (volts, period) pairs.
    """
    target = model.T_REF / n
    guess = bare.volts_for(band, target)
    if guess is None:
        raise ValueError(f"band {band} does not reach {1 / target / 1e9:.3f} GHz in the bare ring")
    period, _ = insitu_run((band, guess), n)
    centre = guess + (target - period) / bare.slope(band, guess)
    points = [(band, centre + offset) for offset in (-INSITU_SPREAD, 0.0, INSITU_SPREAD)]
    return [(volts, period) for period, volts in parallel(lambda point: insitu_run(point, n), points)]


def take_insitu(fit, band, runs, n=N_RATED):
    """The band's periods near lock from the in-situ runs, and the window's ends from the bare ring
    scaled onto the in-situ ring at lock. Returns the lock's control voltage."""
    volts, periods = zip(*sorted(runs))
    local = model.Fit(corner=fit.corner, window=fit.window, bands={band: (list(volts), list(periods))})
    locked = local.volts_for(band, model.T_REF / n)
    if locked is None:
        raise ValueError(f"band {band} does not reach {n * model.F_REF / 1e9:.3f} GHz in situ")
    scale = local.period(band, locked) / fit.period(band, locked)
    ends = [(end, scale * fit.period(band, end)) for end in fit.window if min(volts) - end > 0.02
            or end - max(volts) > 0.02]
    points = sorted(ends + list(zip(volts, periods)))
    fit.bands[band] = ([v for v, _ in points], [p for _, p in points])
    locked = fit.volts_for(band, model.T_REF / n)
    fit.extra["lock_band"] = band
    fit.extra["lock_vctrl_v"] = locked
    return locked


def measure_lock(fit, band, volts, charge, n=N_RATED):
    """The ring, mux and flop bench at the lock point, taken into the fit with the pump's balance
    and trim step from the charge bench. Runs two decks at once."""
    step = abs(charge["cp_trim_step_ps"]) * 1e-12
    figures = rmf.measure(band, volts, t_on=fit.t_on, period=model.T_REF / n, slope=fit.slope(band, volts),
                          step=step)
    balance = balance_at(charge, figures["rmf_vctrl_v"])
    figures |= {"rmf_balance_ps": balance * 1e12, "rmf_charge_slope_ua": charge["cp_charge_slope_ua"],
                "rmf_balance_gap_codes": rmf.codes(balance - figures["rmf_flip_ps"] * 1e-12, step=step)}
    fit_from_rmf(fit, figures)
    take_trim_step(fit, charge)
    return figures


def balance_at(charge, volts):
    """The PFD and pump's balance (reference delay, s) at a control voltage, from the charge
    bench's points over the lock window.

    The ring, mux and flop decks start from a cold state, in which the pump's up servo and dummy
    follower have not settled (the servo's gate takes about 10 ns), so their pump charge gave
    balances of 56 and 106 ps at tt and ss. The charge bench starts each point from its operating
    point, and the balance moves by less than a ps over the window.
    """
    points = sorted((float(name[len("cp_balance_0v"):-len("_ps")]) / 100, value)
                    for name, value in charge.items()
                    if name.startswith("cp_balance_0v") and name.endswith("_ps"))
    if len(points) < 2:
        raise edges.MeasurementError(f"{len(points)} balance points from the charge bench, 2 or more needed")
    grid, values = zip(*points)
    if not (np.all(np.isfinite(values)) and grid[0] - 0.02 <= volts <= grid[-1] + 0.02):
        raise edges.MeasurementError(f"balance at {volts:.3f} V from points over {grid[0]:.2f} to {grid[-1]:.2f} V")
    return float(np.interp(volts, grid, values)) * 1e-12


def fit_from_rmf(fit, figures):
    """The realignment, the flop's flip and the pump's balance at the lock point."""
    fit.beta = figures["rmf_sum_slope"]
    fit.zero = figures["rmf_zero_sum_ps"] * 1e-12
    fit.saff_offset = -figures["rmf_flip_ps"] * 1e-12
    fit.flop_offset = -figures["rmf_flop_offset_ps"] * 1e-12
    fit.far_shifts = far_shifts(figures)
    fit.set_balance(figures["rmf_balance_ps"] * 1e-12, figures["rmf_charge_slope_ua"] * 1e-6,
                    figures["rmf_vctrl_v"])
    for name in ("rmf_flip_straight_ps", "rmf_flip_swapped_ps", "rmf_period_ps", "rmf_vctrl_v"):
        fit.extra[name] = figures[name]


def far_shifts(figures):
    """The far decks' (reference delay, shift) pairs in s, which must all be there and be early."""
    pairs = []
    for index in range(1, len(rmf.FAR) + 1):
        try:
            pair = (figures[f"rmf_far{index}_dt_ps"] * 1e-12, figures[f"rmf_far{index}_shift_ps"] * 1e-12)
        except KeyError as missing:
            raise edges.MeasurementError(f"no far deck figure {missing}") from None
        if not (np.all(np.isfinite(pair)) and pair[0] < -model.NEAR_REACH):
            raise edges.MeasurementError(f"far deck {index}: {pair[0] * 1e12:.3g} ps, {pair[1] * 1e12:.3g} ps")
        pairs.append([float(pair[0]), float(pair[1])])
    return pairs


def far_at_lock(corner_fit, n=N_RATED):
    """The far decks alone at the fit's lock point, for a fit written before they were run.

    One replaced deck near zero places them, as the straight decks do in the full bench.
    Returns the far figures by name.
    """
    band, volts = corner_fit.extra["lock_band"], corner_fit.extra["rmf_vctrl_v"]
    bench = rmf.settle(band, volts, period=model.T_REF / n, slope=corner_fit.slope(band, volts))
    bench.free()
    near = bench.replaced("near", 0.0, 0)[0]
    figures = {}
    for index, point in enumerate(bench.far([near]), start=1):
        figures[f"rmf_far{index}_dt_ps"] = point["dt"] * 1e12
        figures[f"rmf_far{index}_shift_ps"] = point["shift"] * 1e12
    return figures


def main():
    """python3 -m mdll.fit far FIT.json: far decks at the fit's lock point, written into the fit."""
    import json
    import sys

    if len(sys.argv) != 3 or sys.argv[1] != "far":
        print("usage: python3 -m mdll.fit far FIT.json", file=sys.stderr)
        return 2
    path = sys.argv[2]
    corner_fit = model.load_fit(path)
    if corner_fit.corner != spice.current_corner()["name"]:
        print(f"{path} is a {corner_fit.corner} fit, the corner is {spice.current_corner()['name']}", file=sys.stderr)
        return 2
    try:
        figures = far_at_lock(corner_fit)
        corner_fit.far_shifts = far_shifts(figures)
    except (spice.SimulationError, edges.MeasurementError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    with open(path) as handle:
        note = json.load(handle)["note"]
    shown = ", ".join(f"{dt * 1e12:.2f} ps to {shift * 1e12:.2f} ps" for dt, shift in corner_fit.far_shifts)
    model.save_fit(corner_fit, path, f"{note} The far decks ({shown}) were then added by "
                                     f"'python3 -m mdll.fit far' at the fit's lock point (schematic).")
    return 0


# ------------------------------------------------------------------
# Every ratio
# ------------------------------------------------------------------
# The bare ring's period falls three times faster near 0.2 V than near
# 0.5 V, so the window's two ends give a poor slope between them.

INTERIOR = (0.275, 0.35, 0.425)
REACH_MARGIN = 0.1


def ratio_fit(corner_fit, bare, lock_band):
    """The corner's fit for the figures at every ratio: each band that may reach a ratio from 12
    to 20 gets the bare ring at INTERIOR as well as at the window's ends, scaled onto the in-situ
    ring at the lock band (model.insitu_bands). Every other band keeps its ends, scaled alike."""
    targets = [model.T_REF / n for n in model.RATIOS]
    low, high = 1 - REACH_MARGIN, 1 + REACH_MARGIN

    def reaches(band):
        fast, slow = bare.period(band, bare.window[1]), bare.period(band, bare.window[0])
        return any(low * fast <= target <= high * slow for target in targets)

    bands = sorted({band for band in bare.bands if reaches(band)} | {lock_band})
    points = [(band, volts) for band in bands for volts in INTERIOR
              if not any(math.isclose(volts, known, abs_tol=1e-6) for known in bare.bands[band][0])]
    periods = dict(zip(points, (result[0] for result in parallel(ring_period, points))))
    table = {}
    for band, (xs, ys) in bare.bands.items():
        pairs = sorted(list(zip(xs, ys)) + [(volts, periods[(band, volts)]) for volts in INTERIOR
                                            if (band, volts) in periods])
        table[band] = ([volts for volts, _ in pairs], [period for _, period in pairs])
    return model.insitu_bands(corner_fit, lock_band, table)


# ------------------------------------------------------------------
# Trim step
# ------------------------------------------------------------------
# set_balance derives the step from the pump's LSB, on-time and charge slope at the lock point;
# the step that the charge bench measures from two codes replaces it.

def take_trim_step(fit, charge):
    """The balance's move per trim code from the charge bench, measured from codes 12 and 20.

    cp_trim_step_ps is the move of the balance as a reference delay (refg after fb), which a
    higher code raises. The model counts the balance as an error (fb minus refg), so its step is
    the negative of that figure.
    """
    step = charge["cp_trim_step_ps"] * 1e-12
    if not np.isfinite(step) or step <= 0 or step > 20e-12:
        raise edges.MeasurementError(f"trim step {charge['cp_trim_step_ps']!r} ps a code")
    fit.trim_step = -float(step)


if __name__ == "__main__":
    raise SystemExit(main())
