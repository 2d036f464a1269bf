# ------------------------------------------------------------------
# bench.py  command benches blocks, loop and balance
# ------------------------------------------------------------------
"""python3 -m mdll.bench blocks|loop|balance
python3 -m mdll.bench ratios FIT.json

Each bench runs its own simulations at the corner that signoff sets (tt by hand) and prints its
figures as 'name = value'. Any failed or aborted simulation ends it with a non-zero exit. ratios
runs the blocks bench's cold starts and model figures at every ratio on a fit file.
"""

import copy
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from mdll import acquire, edges, fit, model, noise, pump, rmf, spice

BENCHES = spice.ROOT / "benches"
N_RATED = fit.N_RATED
FIRST_EDGE = fit.FIRST_EDGE
STEP_ERROR = 20e-12
CYCLES = 48
CLOSING = 16
FLOOR_CYCLES = 2
FLOOR_START = 4e-9
NICE_BESIDE_LOOP = 5
LOOP_JOBS = 3
BLOCKS_JOBS = fit.JOBS + 1
LATE_POINTS = 12
LATE_TRIES = 3
LATE_SPAN = 0.35
LATE_BEYOND = 0.03
LATE_HIGH = 1e-9
LATE_READ = 0.5


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


# ------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------

def retime_run(name, band, volts, n, acq=0):
    """The retime deck over four divided cycles at the band and control voltage. Returns the time
    axis, the written waves and the half-supply level."""
    body = (BENCHES / "retime.sp").read_text()
    tstop = 4 * n / (model.F_REF * n) + 3e-9
    params = {"band": band, "vc": f"{volts:.5f}", "ndiv": n, "tstop": f"{tstop:.5g}"}
    _, _, folder = spice.run(name, body, params | ({"acq": acq} if acq else {}))
    time, waves = edges.read_wrdata(folder / "retime.txt")
    return time, waves, spice.current_corner()["vdd"] / 2


def windows(opens, closes, fb_rise, label):
    """(opening, shutting, fb rise inside) of each window after the cold start's own, which opens
    before the divider runs. A window that does not hold exactly one fb rise ends the run."""
    spans = []
    for start in opens[opens > 2e-9]:
        stop = closes[closes > start]
        inside = fb_rise[(fb_rise > start) & (fb_rise < (stop[0] if stop.size else start))]
        if not stop.size or inside.size != 1:
            raise edges.MeasurementError(f"{label}: window at {start * 1e9:.3f} ns does not hold one fb rise")
        spans.append((start, stop[0], inside[0]))
    if not spans:
        raise edges.MeasurementError(f"{label}: no window")
    return spans


def retime_margins(band, volts, n):
    """Open and close margins of sel from the fb edges around it, as shares of the ring period."""
    time, (fb, sel, *_), half = retime_run(f"retime_n{n}", band, volts, n)
    fb_rise = edges.crossings(time, fb, half, rising=True)
    fb_fall = edges.crossings(time, fb, half, rising=False)
    ring_period = float(np.median(np.diff(fb_rise)))
    label = f"retime N={n}"
    margins = []
    for start, stop, edge in windows(edges.crossings(time, sel, half, rising=True),
                                     edges.crossings(time, sel, half, rising=False), fb_rise, label):
        before = fb_fall[fb_fall < start]
        if not before.size:
            raise edges.MeasurementError(f"{label}: window at {start * 1e9:.3f} ns opens before any fb fall")
        margins.append((start - before[-1], edge - start, stop - edge))
    after_fall, lead, lag = (min(m[k] for m in margins) / ring_period for k in range(3))
    return after_fall, lead, lag, len(margins)


def flag_margins(band, volts, n):
    """The flag's bounds in acquisition as errors (fb less refg), shares of the ring period.

    A reference is flagged early when refd rises before the enable has reached armed. The retime
    bench's reference comes just after fb, so armed rises from en while the reference is low, and
    the lead is the median over the run's windows of fb - armed + (refd - refg). The late bound is
    where the flag flips on a reference swept later against fb (flag_lag), which holds the setup
    of the flag's master. The sweep starts from selp's fall - fb + (refg - miss's fall), the bound
    without that setup.
    """
    time, (fb, _, refg, _, window, ref, armed, refd, miss), half = retime_run(f"retime_acq_n{n}", band, volts, n, acq=1)

    def rises(wave):
        return edges.crossings(time, wave, half, rising=True)

    fb_rise, refg_rise, armed_rise, refd_rise, ref_rise = rises(fb), rises(refg), rises(armed), rises(refd), rises(ref)
    miss_fall = edges.crossings(time, miss, half, rising=False)
    ring_period = float(np.median(np.diff(fb_rise)))
    label = f"retime N={n}, acq"
    bounds, centres, chains = [], [], []
    for _, stop, edge in windows(rises(window), edges.crossings(time, window, half, rising=False), fb_rise, label):
        armed_before = armed_rise[(armed_rise < edge) & (armed_rise > edge - ring_period)]
        refg_after = refg_rise[refg_rise > edge - 0.2 * ring_period]
        if not armed_before.size or not refg_after.size:
            raise edges.MeasurementError(f"{label}: no armed rise or reference around fb at {edge * 1e9:.3f} ns")
        reference = refg_after[0]
        refd_near = refd_rise[np.abs(refd_rise - reference) < 0.5 * ring_period]
        miss_near = miss_fall[np.abs(miss_fall - reference) < 0.5 * ring_period]
        ref_before = ref_rise[(ref_rise <= reference) & (ref_rise > reference - 0.5 * ring_period)]
        if not refd_near.size or not miss_near.size or not ref_before.size:
            raise edges.MeasurementError(f"{label}: no refd rise or miss fall by the reference at {reference * 1e9:.3f} ns")
        bounds.append((edge - armed_before[-1] + refd_near[0] - reference, stop - edge + reference - miss_near[0]))
        centres.append(edge)
        chains.append(reference - ref_before[-1])
    lead, unset = (float(np.median([bound[k] for bound in bounds])) for k in range(2))
    divided = float(np.median(np.diff(centres))) if len(centres) > 1 else n * ring_period
    lag = flag_lag(band, volts, n, centres[0], divided, ring_period, unset, float(np.median(chains)), -lead / 2)
    return lead / ring_period, lag / ring_period, len(bounds)


def sweep_delays(unset, ring_period, count=LATE_POINTS, span=LATE_SPAN):
    """Reference delays after fb for the late sweep (s), from just past the bound without the
    master's setup inwards by span ring periods."""
    return unset + LATE_BEYOND * ring_period - np.linspace(0, span * ring_period, count)


def flag_threshold(errors, flags):
    """The late bound from swept windows: the mean of the latest error with the flag low and the
    earliest with it high, as a positive delay (s). The flag must change once along the sweep."""
    order = np.argsort(errors)[::-1]
    errors, flags = np.asarray(errors, dtype=float)[order], np.asarray(flags, dtype=int)[order]
    changes = np.flatnonzero(np.diff(flags))
    if flags[0] != 0 or flags[-1] != 1 or changes.size != 1:
        raise edges.MeasurementError(f"flag sweep: flags {flags.tolist()} at errors "
                                     f"{[round(e * 1e12, 1) for e in errors]} ps do not change once from low to high")
    return -(errors[changes[0]] + errors[changes[0] + 1]) / 2


def flag_lag(band, volts, n, first_fb, divided, ring_period, unset, chain, clean):
    """The flag's late bound (s) on the retime bench with one reference edge a divided cycle,
    each later against fb than the one before. first_fb and divided place fb's rises, as the
    acquisition run of the same deck gave them, chain is the delay from ref to refg, and clean is
    a delay after fb that leaves the flag low, half the early bound ahead of fb. A sweep whose
    flags do not change is followed by one a span earlier (all high) or later (all low)."""
    errors, flags, shift = [], [], 0.0
    for attempt in range(LATE_TRIES):
        delays = sweep_delays(unset, ring_period)[::-1] - shift
        name = f"flag_late_n{n}" + (f"_{attempt}" if attempt else "")
        more_errors, more_flags = flag_sweep(band, volts, n, first_fb, divided, ring_period, delays, chain, clean,
                                             name)
        errors += more_errors
        flags += more_flags
        if 0 < sum(more_flags) < len(more_flags):
            break
        shift += (1 if more_flags[0] else -1) * LATE_SPAN * ring_period
    return flag_threshold(errors, flags)


def flag_sweep(band, volts, n, first_fb, divided, ring_period, delays, chain, clean, name):
    """One sweep deck with a reference edge delays after fb in successive divided cycles: the
    measured errors and the flag after each window.

    The flag keeps a late reference flagged that it would not have flagged from low, so a first
    reference at clean clears the flag that the cold start's window left, and each swept edge then
    meets the flag as a clean cycle leaves it until the sweep's own edges set it."""
    vdd = spice.current_corner()["vdd"]
    delays = np.concatenate(([clean], delays))
    fb_times = first_fb + divided * np.arange(1, delays.size + 1)
    steps = []
    for fb_time, delay in zip(fb_times, delays):
        # the source is inverted by its gate, so the reference rises as the source falls
        when = fb_time + delay - chain - acquire.RAMP / 2
        steps += [(when, 0), (when + LATE_HIGH, 1)]
    lines = [f"vsweep refs 0 {acquire.pwl(steps, vdd, 1)}" if line.startswith("vsweep ") else line
             for line in (BENCHES / "flag_late.sp").read_text().split("\n")]
    tstop = fb_times[-1] + 0.5 * divided
    _, _, folder = spice.run(name, "\n".join(lines),
                             {"band": band, "vc": f"{volts:.5f}", "ndiv": n, "tstop": f"{tstop:.5g}"})
    time, (fb, refg, window, flag, *_) = edges.read_wrdata(folder / "flag_late.txt")
    half = vdd / 2
    fb_rise = edges.crossings(time, fb, half, rising=True)
    refg_rise = edges.crossings(time, refg, half, rising=True)
    closes = edges.crossings(time, window, half, rising=False)
    # each swept edge is paired with the window nearest its intended fb, since the free ring
    # drifts from the acquisition run's period over the twelve divided cycles
    spans = windows(edges.crossings(time, window, half, rising=True), closes, fb_rise, f"flag sweep N={n}")
    centres = np.array([edge for _, _, edge in spans])
    errors, flags = [], []
    for fb_time in fb_times:
        _, stop, edge = spans[int(np.argmin(np.abs(centres - fb_time)))]
        reference = refg_rise[(refg_rise > edge - 0.5 * ring_period) & (refg_rise < edge + 0.5 * divided)]
        if abs(edge - fb_time) > 0.5 * divided or not reference.size:
            raise edges.MeasurementError(f"flag sweep N={n}: no window or reference near {fb_time * 1e9:.3f} ns")
        errors.append(edge - reference[0])
        flags.append(int(np.interp(stop + LATE_READ * ring_period, time, flag) > half))
        print(f"  flag sweep N={n}  error {errors[-1] * 1e12:7.1f} ps  flag {flags[-1]}", flush=True)
    if flags[0]:
        raise edges.MeasurementError(f"flag sweep N={n}: the clean reference at {errors[0] * 1e12:.1f} ps left the flag high")
    return errors[1:], flags[1:]


def take_flag_margins(corner_fit, n, lead, lag):
    """The flag's bounds in acquisition at ratio n, shares of the lock period, into the fit in s."""
    corner_fit.extra[f"flag_lead_n{n}_s"] = lead * model.T_REF / n
    corner_fit.extra[f"flag_lag_n{n}_s"] = lag * model.T_REF / n


def take_margins(corner_fit, n, lead, lag):
    """The window's lead and lag at ratio n, shares of the lock period, into the fit's extra in s."""
    corner_fit.extra[f"window_lead_n{n}_s"] = lead * model.T_REF / n
    corner_fit.extra[f"window_lag_n{n}_s"] = lag * model.T_REF / n


def at_ratio_lock(corner_fit, measure, n):
    """A retime measurement at the band and control voltage where ratio n locks on the fit."""
    chosen = model.pick_band(corner_fit, n)
    return measure(chosen, corner_fit.volts_for(chosen, model.T_REF / n), n)


SIMPLE_BLOCKS = {
    "saff": ["saff_offset_ps", "saff_halfdiff_ps", "saff_decisions_right", "saff_decisions",
             "saff_delay_ps", "saff_tau_ps", "saff_decision_ps", "saff_resolve_log10_ps", "saff_power_uw"],
    "refrx": ["refrx_delay_ps", "refrx_rise_ps", "refrx_duty_pct", "refrx_power_uw"],
    "outbuf": ["outbuf_delay_ps", "outbuf_rise_ps", "outbuf_fall_ps", "outbuf_duty_pct", "outbuf_power_uw"],
    "bias": ["bias_startup_ns", "bias_vbn_v", "bias_vbp_v", "bias_icp_ua", "bias_power_uw"],
}


def divider_check(fclk, n):
    """The divider's figures at ratio n and clock fclk, and whether it counts there. A divider
    whose output never rises gives no figures and does not count."""
    wanted = ["div_period_ratio", "div_high_clk", "div_low_clk", "div_settle_clk", "div_power_uw"]
    try:
        values = fit.block("divider", wanted, {"fclk": f"{fclk:.5g}", "ndiv": n}, tag=f"_n{n}")
    except spice.SimulationError as error:
        text = (spice.run_folder(f"divider_n{n}") / "run.log").read_text()
        if "tr1" not in spice.failed_measures(text):
            raise
        print(f"divider at N = {n} and {fclk / 1e9:.4g} GHz: its output never rose ({error})", flush=True)
        return {}, False
    works = (abs(values["div_period_ratio"] - n) < 0.01 and values["div_high_clk"] >= 0.99
             and values["div_low_clk"] >= 0.99 and values["div_settle_clk"] < 0.5)
    return values, works


def blocks():
    started, before = time.time(), os.times()
    # The loop bench's one long transient sets the sign-off's wall time, so this bench and its
    # decks give way to it on a loaded machine. The extra worker takes the cores that free up
    # near the run's end.
    os.nice(NICE_BESIDE_LOOP)
    fit.JOBS = BLOCKS_JOBS

    # the pump first, since its matched window sets where the rings run; the longest runs lead
    pump = fit.pump_figures()
    names = ["saff", "pfd", "pfd_5ghz", *[name for name in SIMPLE_BLOCKS if name != "saff"]]
    rings = fit.ring_points(pump)
    results = dict(zip(names + rings, fit.parallel(lambda job: one_block(job, pump), names + rings)))
    results["cp"] = pump
    for name in ["cp", *names]:
        for key, value in results[name].items():
            say(at_5ghz(key) if name == "pfd_5ghz" else key, value)

    # range over the pump's matched window, on the bare ring
    bare = fit.bare_fit(pump, results["pfd"], {point: results[point] for point in rings})
    fmin, fmax, overlaps = model.range_figures(bare)
    for band in range(16):
        low, high = bare.frequency_span(band)
        say(f"band{band}_fmin_ghz", low / 1e9)
        say(f"band{band}_fmax_ghz", high / 1e9)
    for index, overlap in enumerate(overlaps):
        say(f"overlap_{index}_{index + 1}_pct", overlap)
    say("fmin_ghz", fmin / 1e9)
    say("fmax_ghz", fmax / 1e9)
    say("overlap_pct", min(overlaps))

    # lock point on the top-level deck, and the ring, mux and flop bench there
    band = model.pick_band(bare, N_RATED)
    corner_fit = copy.deepcopy(bare)
    volts, figures = lock_figures(corner_fit, bare, band, results["pfd"])
    gain = corner_fit.loop_gain(N_RATED, band, volts)
    say("band_4ghz", band)
    say("vctrl_4ghz_v", volts)
    say("loop_gain", gain)
    for key, value in figures.items():
        say(key, value)
    if figures["rmf_done"]:
        say("beta", corner_fit.beta)
        say("one_cycle_map", 1 - corner_fit.beta - gain)

    # window margins and divider speed at both ends of the ratio range, release at the lock point
    def second(job):
        kind, n = job
        if kind == "delta":
            vdd = spice.current_corner()["vdd"]
            return fit.ring_period((n, volts), vdd)[0] - fit.ring_period((n, volts))[0]
        if kind in ("retime", "flag_bounds"):
            return at_ratio_lock(corner_fit, retime_margins if kind == "retime" else flag_margins, n)
        if kind == "release":
            return release_check(corner_fit, n, volts)
        if kind == "acq":
            return acq_charges(n, ends=n != volts)
        if kind == "flag":
            # the rows read the flag up to the moved edge's own cycle, so the run stops there
            return acquire.flag_run(band, volts, model.MID_CODE, n * acquire.MOVE,
                                    cycles=acquire.MOVED_EDGE)
        return divider_check(1.1 * fmax, n)

    # the long on-times at the control window's ends and at lock, and the flag on a reference
    # edge moved 1 ns early (-1) and late (+1) from the lock point
    ends = dict(zip(("low", "lock", "high"), (corner_fit.window[0], volts, corner_fit.window[1])))
    sweeps = own_flag_bounds()
    later = [("release", band), ("retime", 12), ("retime", 20),
             *[("flag_bounds", n) for n in (12, 20) if sweeps],
             ("divider", 12), ("divider", 20), ("delta", band),
             *[("acq", where) for where in ends.values()], ("flag", -1), ("flag", 1)]
    if not sweeps:
        committed_flag_bounds(corner_fit)
    for (kind, n), result in zip(later, fit.parallel(second, later)):
        if kind == "release":
            for key, value in result.items():
                say(key, value)
            corner_fit.kick = result["release_kick_ps"] * 1e-12
        elif kind == "delta":
            say("ring_refg_delta_ps", result * 1e12)
        elif kind == "acq":
            where = next(name for name, at in ends.items() if at == n)
            line = acq_report(where, n, *result)
            if where == "lock":
                corner_fit.extra["acq_points"] = result[0]
                say("acq_slope_share", line["slope_ua"] / ((results["cp"]["cp_iup_ua"] + results["cp"]["cp_idn_ua"]) / 2))
        elif kind == "flag":
            flag_report("early" if n < 0 else "late", result)
        elif kind == "retime":
            after_fall, lead, lag, windows = result
            say(f"retime_open_after_fall_n{n}", after_fall)
            say(f"retime_lead_n{n}", lead)
            say(f"retime_lag_n{n}", lag)
            take_margins(corner_fit, n, lead, lag)
        elif kind == "flag_bounds":
            lead, lag, windows = result
            say(f"flag_lead_n{n}", lead)
            say(f"flag_lag_n{n}", lag)
            take_flag_margins(corner_fit, n, lead, lag)
        else:
            values, works = result
            if values:
                say(f"divider_ratio_n{n}", values["div_period_ratio"])
                say(f"divider_settle_clk_n{n}", values["div_settle_clk"])
            say(f"divider_works_n{n}", int(works))
    say("divider_fclk_ghz", 1.1 * fmax / 1e9)

    # random-jitter estimate, rated at tt alone; its decks run with nothing else beside them
    if spice.current_corner()["name"] == "tt":
        for key, value in noise.random_jitter(corner_fit, band, volts, N_RATED).items():
            say(key, value)
        print(noise.NOTE, flush=True)

    # cold start, bandwidth and jitter at every ratio, the logic against the model on this fit
    # with the bare ring's curve inside the window, scaled onto the in-situ ring; the fit file
    # for the logic and acquire benches, when asked for, is this one
    ratios = fit.ratio_fit(corner_fit, bare, band) if corner_fit.trim_step else corner_fit
    for key, value in against_committed(ratios).items():
        say(key, value)
    target = os.environ.get("MDLL_FIT_OUT")
    if target:
        corner = spice.current_corner()["name"]
        model.save_fit(ratios, target, f"written by 'make fits' from the blocks bench at {corner} (schematic), "
                                       "every band scaled onto the in-situ ring at the lock band")
    # the bandwidth row at N = 16 where the loop runs: the band, code and control voltage that the
    # logic's cold start ends on, which may be another band than the lock point above
    points = every_ratio(ratios)
    if N_RATED in points:
        say("bw_mhz", points[N_RATED]["bw_mhz"])
    spent(started, before)


# The logic, acquire, mismatch and window benches run on the corner's committed fit, and the loop
# bench on the fit that 'make fits' writes beside it from the committed one (with the lock point
# moved where the logic's calibration ends on another band, which this comparison does not see).
# This bench's own fit must give the committed lock point and lock-point figures: the same band,
# the control voltage within COMMITTED_VOLTS, the replaced edge's zero, the flop's flip and the
# pump's offset within COMMITTED_CODES of a trim step, and beta within COMMITTED_BETA.
COMMITTED_VOLTS = 1e-3
COMMITTED_CODES = 0.1
COMMITTED_BETA = 0.01


def moved_conditions():
    """Whether the corner's conditions are moved from its own (wire = 2 and the like), which no
    committed fit is for."""
    corner = spice.current_corner()
    return corner != spice.corner_table()[corner["name"]]


def committed_fit():
    """The corner's committed fit, fits/<corner>.json."""
    return model.load_fit(spice.ROOT / "fits" / f"{spice.current_corner()['name']}.json")


def against_committed(own):
    """Gaps between the bench's own fit and the corner's committed fit, and committed_fit_current,
    1 when every gap is inside its bound. A corner with moved conditions has no committed fit, and
    the figures are left out."""
    if moved_conditions():
        print("no committed fit for moved conditions, so the fit is not compared", flush=True)
        return {}
    committed = committed_fit()
    step = abs(own.trim_step) if own.trim_step else float("nan")
    gaps = {
        "committed_band_gap": abs(own.extra.get("lock_band", -1) - committed.extra.get("lock_band", -2)),
        "committed_vctrl_gap_mv": 1e3 * abs(own.extra.get("lock_vctrl_v", np.nan)
                                           - committed.extra.get("lock_vctrl_v", np.nan)),
        "committed_zero_gap_codes": abs(own.zero - committed.zero) / step,
        "committed_flip_gap_codes": abs(own.saff_offset - committed.saff_offset) / step,
        "committed_pump_gap_codes": abs(own.pump_offset - committed.pump_offset) / step,
        "committed_beta_gap": abs(own.beta - committed.beta),
    }
    bounds = {"committed_band_gap": 0, "committed_vctrl_gap_mv": 1e3 * COMMITTED_VOLTS,
              "committed_zero_gap_codes": COMMITTED_CODES, "committed_flip_gap_codes": COMMITTED_CODES,
              "committed_pump_gap_codes": COMMITTED_CODES, "committed_beta_gap": COMMITTED_BETA}
    current = all(np.isfinite(gaps[key]) and gaps[key] <= bound for key, bound in bounds.items())
    return gaps | {"committed_fit_current": int(current)}


def own_flag_bounds():
    """Whether the blocks bench sweeps the flag's bounds itself: when it writes a fit
    ($MDLL_FIT_OUT) or runs at moved conditions, which have no committed fit. In the sign-off at
    the corners' own conditions it takes them from the committed fit, which 'make fits' swept, and
    the sweeps of the whole ring (about 1400 CPU-s a corner) are not run again."""
    return bool(os.environ.get("MDLL_FIT_OUT")) or moved_conditions()


def committed_flag_bounds(corner_fit):
    """The flag's bounds in acquisition at both ends of the ratio range from the committed fit."""
    committed = committed_fit()
    for n in model.MARGIN_RATIOS:
        for side in ("lead", "lag"):
            key = f"flag_{side}_n{n}_s"
            if key not in committed.extra:
                raise ValueError(f"the committed {committed.corner} fit holds no {key}")
            corner_fit.extra[key] = committed.extra[key]
    print("flag's bounds in acquisition from the committed fit, not swept here", flush=True)


# blocks() keeps its pump figures in a local named pump, which hides the module there
def acq_charges(volts, ends=False):
    return pump.acq_charges(volts, ends=ends)


def acq_report(where, volts, points, on_up, on_dn):
    """The charge of every long on-time at one control voltage, and its line."""
    print(f"  acquisition charge at {where} ({volts:.4f} V)")
    print("  error_ps  charge_fc  up_ps  dn_ps")
    for (error, charge), up, down in zip(points, on_up, on_dn):
        print(f"  {error * 1e12:8.0f}  {charge * 1e15:9.3f}  {up:5.0f}  {down:5.0f}")
    line = pump.acq_figures(points)
    for key, value in line.items():
        say(f"acq_{key.replace('_', '_' + where + '_', 1)}" if key != "right_sign" else f"acq_sign_{where}", value)
    return line


def flag_report(tag, flags):
    """oow at refck's fall after each edge from the release on, with the moved edge's own."""
    print(f"  oow with edge {acquire.MOVED_EDGE} {tag}: {' '.join(str(flag) for flag in flags)}")
    say(f"flag_{tag}_before", int(flags[:acquire.MOVED_EDGE].sum()))
    say(f"flag_{tag}_moved", int(flags[acquire.MOVED_EDGE]))


def one_block(job, pump):
    """A ring point, the PFD and pump's charge bench on the pump's DC figures, or a simple block."""
    if isinstance(job, tuple):
        return fit.ring_period(job)
    if job == "pfd":
        return fit.pfd_figures(pump)
    if job == "pfd_5ghz":
        return fit.pfd_figures(pump, ring_period=200e-12)
    return fit.block(job, SIMPLE_BLOCKS[job])


def at_5ghz(name):
    """cp_balance_move_ps -> cp_balance_move_5ghz_ps: a charge-bench figure with fb and the window at 5.0 GHz."""
    head, unit = name.rsplit("_", 1)
    return f"{head}_5ghz_{unit}"


def lock_figures(corner_fit, bare, band, charge):
    """In-situ lock point of the band and the ring, mux and flop bench there, taken into the fit.

    The fit keeps the bare ring's trim figures when the ring, mux and flop bench fails; its
    failure is printed and rmf_done reads 0. Returns the lock's control voltage and the figures.
    """
    runs = fit.lock_point(bare, band, N_RATED)
    volts = fit.take_insitu(corner_fit, band, runs, N_RATED)
    print("  insitu_vctrl_v  insitu_period_ps")
    for run_volts, period in sorted(runs):
        print(f"  {run_volts:14.5f}  {period * 1e12:16.3f}")
    say("vctrl_bare_v", bare.volts_for(band, model.T_REF / N_RATED))
    try:
        figures = fit.measure_lock(corner_fit, band, volts, charge, N_RATED) | {"rmf_done": 1}
    except edges.MeasurementError as error:
        print(f"ring, mux and flop bench failed: {error}", flush=True)
        figures = {"rmf_done": 0}
    return volts, figures


def spent(started, before):
    after = os.times()
    say("bench_wall_s", time.time() - started)
    say("bench_cpu_s", (after.children_user - before.children_user) + (after.children_system - before.children_system))


def every_ratio(fit, ratios=model.RATIOS):
    """Cold start through the logic at every ratio, 12 to 20 by default, then the model's lock
    point, bandwidth and DJ at the band and code that the logic ends on. A ratio that does not
    lock takes the model's own band and code. Each worst figure is left out when a ratio has none.
    A simulation that fails ends the bench. Returns the model's figures by ratio."""
    from mdll import logic

    if not fit.trim_step:
        print("lock time and ratio figures not measured: the fit has no pump balance from the ring, mux and "
              "flop bench", file=sys.stderr, flush=True)
        return {}
    try:
        locked, misses, cpu = logic.cold_starts(fit, ratios)
    except logic.LockError as error:
        print(f"lock time not measured: {error}", file=sys.stderr, flush=True)
        locked, misses, cpu = {}, {}, 0.0
    except logic.BenchError as error:
        raise spice.SimulationError(f"lock time: {error}") from error
    for reason in misses.values():
        print(f"lock time not measured: {reason}", file=sys.stderr, flush=True)
    for name, value in logic.ratio_lock_figures({n: cycles for n, (cycles, _, _) in locked.items()}, ratios).items():
        say(name, value)
    say("cpu_lock_s", cpu)

    # the search's residual at the preset, on the band that each cold start ends on
    residuals = {}
    for n in ratios:
        band = locked[n][1] if n in locked else model.preset_band(fit, n)
        residuals[n] = (model.preset_residual(fit, n, band), band)
    print("  n  band  residual_pct", flush=True)
    for n, (residual, band) in residuals.items():
        print(f"  {n:2d}  {band:4d}  {100 * residual:+12.3f}", flush=True)
    residual, n, band = model.residual_worst(residuals)
    say("residual_worst_pct", 100 * residual)
    say("residual_worst_n", n)
    say("residual_worst_band", band)
    if "insitu_scale" in fit.extra:
        say("ratio_insitu_scale", fit.extra["insitu_scale"])

    # model at each ratio
    points = {}
    for n in ratios:
        band, code = locked[n][1:] if n in locked else (None, None)
        try:
            points[n] = model.ratio_point(fit, n, band, code)
        except ValueError as error:
            print(f"no model figures at N = {n}: {error}", file=sys.stderr, flush=True)
            continue
        point = points[n]
        say(f"band_n{n}", point["band"])
        say(f"code_n{n}", point["code"])
        say(f"vctrl_n{n}_v", point["vctrl_v"])
        say(f"loop_gain_n{n}", point["loop_gain"])
        say(f"bw_mhz_n{n}", point["bw_mhz"])
        say(f"dj_ps_n{n}", point["dj_ps"])

    print("  n  band  code  search  vctrl_v  loop_gain  bw_mhz  residual_ps  dj_ps  lock_us", flush=True)
    for n, point in points.items():
        lock = f"{locked[n][0] * model.T_REF * 1e6:7.3f}" if n in locked else "      -"
        print(f"  {n:2d}  {point['band']:4d}  {point['code']:4d}  {'logic' if n in locked else 'model':>6}"
              f"  {point['vctrl_v']:7.4f}  {point['loop_gain']:9.4f}  {point['bw_mhz']:6.2f}"
              f"  {point['residual_ps']:11.3f}  {point['dj_ps']:5.2f}  {lock}", flush=True)
    if len(points) == len(ratios):
        for name, (value, n) in model.ratio_worst(points).items():
            say(name, value)
            say(f"{name}_n", n)
    return points


# ------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------

def release_check(corner_fit, band, volts):
    """Hold, then release on a reference edge: the first window must hold the next reference edge.

    The reference edge is refck plus the gate's delay at the release, where the ring was waiting.
    Returns its lead on sel's rise and its lag to sel's fall, whether it lay inside, and the
    release's kick against the fit.
    """
    time, waves = release_run(band, volts)
    half = spice.current_corner()["vdd"] / 2
    kick = release_kick(time, waves, half, corner_fit.period(band, volts), corner_fit.zero)
    return release_window(time, waves, half) | {"release_kick_ps": kick * 1e12}


def release_run(band, volts):
    """The loop deck from hold through the release's first reference cycle."""
    _, _, folder = spice.run("release", (BENCHES / "loop.sp").read_text(),
                             fit.release_deck(band, volts, FIRST_EDGE + model.T_REF + 0.3e-9))
    return edges.read_wrdata(folder / "loop.txt")


def release_edges(time, waves, half, what):
    """The release edge as it passed the reference gate, and the next reference edge plus the
    gate's delay at the release, where the ring was waiting. what names the check in errors."""
    refck = rmf.passes(time, waves[0], half)
    refck = refck[refck > FIRST_EDGE - 0.2e-9]
    if refck.size < 2:
        raise edges.MeasurementError(f"{what}: {refck.size} reference edges after the release, 2 needed")
    refg = rmf.passes(time, waves[1], half)
    gate = refg[(refg > refck[0]) & (refg < refck[0] + 0.5 * model.T_REF)]
    if not gate.size:
        raise edges.MeasurementError(f"{what}: the release edge did not pass the reference gate")
    return gate[0], refck[1] + gate[0] - refck[0]


def release_kick(time, waves, half, period, zero, n=N_RATED):
    """First error after the release less the model's without a kick, N periods less the zero.

    The error is taken as the loop bench takes it, from fb's edge nearest the second reference
    edge, and that edge must be the ring's Nth rise after the release edge.
    """
    gate, reference = release_edges(time, waves, half, "release kick")
    rises = rmf.passes(time, waves[2], half)
    rises = rises[rises > gate]
    if rises.size < n:
        raise edges.MeasurementError(f"release kick: {rises.size} fb rises after the release, {n} needed")
    nearest = rises[np.argmin(np.abs(rises - reference))]
    if nearest != rises[n - 1]:
        raise edges.MeasurementError(f"release kick: fb's edge nearest the reference is not its rise {n}")
    return float(nearest - reference - (n * period - model.T_REF - zero))


def release_window(time, waves, half):
    """The first window after the release against the reference edge it must hold."""
    _, edge = release_edges(time, waves, half, "release")
    opens = rmf.passes(time, waves[5], half)
    closes = rmf.passes(time, waves[5], half, rising=False)
    before, after, shut = opens[opens < edge], closes[closes > edge], closes[closes < edge]
    if not before.size:
        raise edges.MeasurementError(f"release: no window opened before the reference edge at {edge * 1e9:.3f} ns")
    # a first window that shut before the edge is a miss, with its close as a negative lag
    inside = int(not shut.size or shut[-1] < before[-1])
    if inside and not after.size:
        raise edges.MeasurementError(f"release: the window before the reference edge at {edge * 1e9:.3f} ns "
                                     "does not close")
    close = after[0] if inside else shut[-1]
    return {"release_lead_ps": (edge - before[-1]) * 1e12, "release_lag_ps": (close - edge) * 1e12,
            "release_bracketed": inside}


def transistor_loop(params, name="loop"):
    """One run from the release to the last reference edge (loop_deck's parameters). Returns the
    waves and the power."""
    values, text, folder = spice.run(name, (BENCHES / "loop.sp").read_text(), params)
    (idd,) = spice.require(values, ["loop_idd"], text, "loop")
    return edges.read_wrdata(folder / "loop.txt"), -idd


def step_floor(band, volts):
    """DJ of the free ring at the loop run's step, with injection off and vctrl clamped.

    Nothing moves the ring then but the step, so the figure is the part of the loop's DJ that
    the step alone makes. Returns the figure in s.
    """
    stop = FLOOR_START + FLOOR_CYCLES * model.T_REF
    params = fit.release_deck(band, volts, stop) | {"inj": 0, "release": 0, "clamp": 1}
    _, _, folder = spice.run(f"step_floor_b{band}", (BENCHES / "loop.sp").read_text(), params)
    time, waves = edges.read_wrdata(folder / "loop.txt")
    out = edges.crossings(time, waves[3], spice.current_corner()["vdd"] / 2)
    return edges.dj_pp(out, N_RATED, FLOOR_CYCLES)


def loop_table(waves, vdd):
    """Edges of refck, refg, fb and ckout."""
    return {name: edges.crossings(waves[0], waves[1][index], vdd / 2)
            for index, name in enumerate(["refck", "refg", "fb", "ckout"])}


def reference_cycles(table, count):
    """Reference edges from the release on, the refg that each let through, and the gate delay.

    The delay of the release edge, which met a ring already waiting, is the gate's own delay.
    A later refg more than 1 ps off it was made by the ring, not by the reference.
    """
    refck = table["refck"][table["refck"] > FIRST_EDGE - 0.2e-9][:count + 1]
    if refck.size < count + 1:
        raise edges.MeasurementError(f"{refck.size} reference edges after the release, {count + 1} needed")
    refg = []
    for edge in refck:
        after = table["refg"][(table["refg"] > edge) & (table["refg"] < edge + 0.5 * model.T_REF)]
        refg.append(after[0] if after.size else np.nan)
    refg = np.array(refg)
    if np.isnan(refg[0]):
        raise edges.MeasurementError("the release edge did not pass the reference gate")
    return refck, refg, float(refg[0] - refck[0])


def flop_signs(time, sign, refck, half, count):
    """The flop's pin where the logic takes it, on refck's fall after each of the first count
    reference edges from the release on."""
    rises = rmf.passes(time, refck, half)
    rises = rises[rises > FIRST_EDGE - 0.2e-9][:count]
    if rises.size < count:
        raise edges.MeasurementError(f"{rises.size} reference edges after the release, {count} needed")
    falls = rmf.passes(time, refck, half, rising=False)
    taken = []
    for edge in rises:
        after = falls[(falls > edge) & (falls < edge + model.T_REF)]
        if not after.size:
            raise edges.MeasurementError(f"no refck fall after the reference edge at {edge * 1e9:.3f} ns")
        taken.append(int(np.interp(after[0], time, sign) > half))
    return np.array(taken)


def model_signs(fit, errors):
    """The model flop's pin for each error with swap low, as the loop run holds it: 1 when fb is
    late past the straight flip."""
    return (np.asarray(errors) - fit.flip(0) > 0).astype(int)


def calibrate(corner_fit):
    """Band and code that the logic's calibration reaches on the fit. A calibration that fails
    ends the bench, and so does a logic simulation that cannot run."""
    from mdll import logic

    try:
        reached = logic.calibrate(corner_fit, n=N_RATED)
    except logic.LockError as error:
        raise edges.MeasurementError(f"calibration on the {corner_fit.corner} fit fails: {error}") from error
    except logic.BenchError as error:
        raise spice.SimulationError(f"calibration: {error}") from error
    for key in ("code_straight", "code_swapped", "code_tracked", "lock_us"):
        if key in reached:
            say(f"calibration_{key}", reached[key])
    for miss in reached.get("misses", []):
        print(f"calibration case missed: {miss}", flush=True)
    return int(reached["band"]), int(reached["code"])


def loop_deck(band, code, start_volts):
    """Parameters of the loop run from the release to the last reference edge."""
    closing = FIRST_EDGE + (CYCLES - CLOSING - 1) * model.T_REF
    stop = FIRST_EDGE + CYCLES * model.T_REF + 0.3e-9
    return fit.release_deck(band, start_volts, stop, code) | {"tpower": f"{closing:.6g}"}


def loop_fit_file(path):
    """The loop bench's fit beside a corner fit: fits/tt_loop.json beside fits/tt.json."""
    return path.with_name(f"{path.stem}_loop.json")


def loop_fit():
    """The fit that the loop bench's model runs on, with the loop run's parameters, which 'make
    fits' writes beside the corner's committed fit (or beside $MDLL_FIT, a study's own fit). A
    corner with moved conditions needs a study's fit, since the committed one is for the corner's
    own."""
    corner = spice.current_corner()
    if "MDLL_FIT" not in os.environ and moved_conditions():
        raise ValueError("the committed fit is for the corner's own conditions: name a fit for these in $MDLL_FIT")
    path = loop_fit_file(acquire.corner_fit_file())
    corner_fit = model.load_fit(path)
    if corner_fit.corner != corner["name"]:
        raise ValueError(f"{path} is a {corner_fit.corner} fit, the corner is {corner['name']}")
    params = corner_fit.extra.get("loop_deck")
    if not params:
        raise ValueError(f"{path} holds no loop run parameters ('make fits' writes them)")
    if float(params["tmax"]) != fit.STEP or int(params["band"]) != corner_fit.extra.get("lock_band"):
        raise ValueError(f"{path}: the loop run's step {params['tmax']} and band {params['band']} are not the "
                         f"bench's {fit.STEP:g} and the fit's lock band {corner_fit.extra.get('lock_band')}")
    return corner_fit, path, params


def move_lock(written, band):
    """The fit with its lock point moved to another band: the pump's and charge bench's figures,
    the bare ring at that band, the in-situ lock point, the ring, mux and flop bench and the
    release there, as the blocks bench runs them at its own lock band."""
    pump_dc = fit.pump_figures()
    charge = fit.pfd_figures(pump_dc)
    points = fit.ring_points(pump_dc, bands=[band])
    bare = fit.bare_fit(pump_dc, charge, dict(zip(points, fit.parallel(fit.ring_period, points))))
    moved = copy.deepcopy(written)
    volts, figures = lock_figures(moved, bare, band, charge)
    if not figures["rmf_done"]:
        raise edges.MeasurementError(f"no lock-point figures on band {band}")
    moved.kick = release_check(moved, band, volts)["release_kick_ps"] * 1e-12
    for key, value in figures.items():
        say(key, value)
    say("release_kick_ps", moved.kick * 1e12)
    return moved


def loop_start():
    """'make fits': the logic's calibration at N = 16 on the fit that the blocks bench wrote
    ($MDLL_FIT_OUT), and the loop bench's fit beside it (loop_fit_file) with the loop run's
    parameters: the band and code that the logic ends on, and a start STEP_ERROR off the lock point
    on that band. Where the logic ends on another band than the blocks bench's lock point, the
    lock point and its figures are measured again on that band, and the calibration on the moved
    fit must end there."""
    fit.JOBS = LOOP_JOBS
    target = Path(os.environ["MDLL_FIT_OUT"])
    with open(target) as handle:
        note = json.load(handle)["note"]
    written = model.load_fit(target)
    band, code = calibrate(written)
    if band != written.extra["lock_band"]:
        print(f"calibration ends on band {band}, the blocks bench's lock point is on band "
              f"{written.extra['lock_band']}, so the lock point is measured again on band {band}", flush=True)
        note += (f"; for the loop bench, 'make fits' moved the lock point from band {written.extra['lock_band']} "
                 f"to band {band}, where the logic's calibration ends, and measured it there")
        written = move_lock(written, band)
        again, code = calibrate(written)
        if again != band:
            raise edges.MeasurementError(f"calibration moves between bands {band} and {again}")
    start = model.offset_volts(written, band, written.extra["lock_vctrl_v"], STEP_ERROR)
    written.extra["loop_deck"] = {key: str(value) for key, value in loop_deck(band, code, start).items()}
    model.save_fit(written, loop_fit_file(target), f"{note}; the loop run's parameters from the logic's calibration "
                                                   "on this fit (loop-start)")
    for key, value in written.extra["loop_deck"].items():
        print(f"  loop deck {key} = {value}")


def loop():
    """The closed loop on transistors at the corner, from the release with a STEP_ERROR start, at
    the band and code that the logic's calibration reached on the corner's fit. The model beside it
    runs on the same fit, whose release kick the release run at its lock point in 'make fits' gave,
    at the loop run's step."""
    started, before = time.time(), os.times()
    # the loop run is the longest deck of the sign-off, so every deck of this bench starts at once
    fit.JOBS = LOOP_JOBS
    corner_fit, path, params = loop_fit()
    band, code, start = int(params["band"]), int(params["code"]), float(params["vc0"])
    locked_volts = corner_fit.extra["lock_vctrl_v"]
    print(f"# model and loop run parameters from {path}", flush=True)
    # the fit's in-situ points of the lock band, which 'make fits' ran at this step
    xs, ys = corner_fit.bands[band]
    print("  insitu_vctrl_v  insitu_period_ps")
    for volts, period in zip(xs, ys):
        if not any(np.isclose(volts, known) for known in (*corner_fit.window, *fit.INTERIOR)):
            print(f"  {volts:14.5f}  {period * 1e12:16.3f}")
    gain = corner_fit.loop_gain(N_RATED, band, locked_volts)
    say("band", band)
    say("vctrl_lock_v", locked_volts)
    say("vctrl_start_v", start)
    say("loop_gain", gain)
    say("bw_mhz", model.bandwidth(gain) / 1e6)
    say("beta", corner_fit.beta)
    say("zero_ps", corner_fit.zero * 1e12)
    say("flip_ps", -corner_fit.saff_offset * 1e12)
    say("pump_offset_ps", corner_fit.pump_offset * 1e12)
    say("trim_step_ps", corner_fit.trim_step * 1e12)
    say("code_model", model.pick_trim(corner_fit, locked_volts))
    say("code", code)
    say("one_cycle_map", model.one_cycle_map(corner_fit, N_RATED, band, locked_volts, code))

    # the loop run, with the free ring's step floor and the pump's matched window beside it
    def run(kind):
        if kind == "loop":
            return transistor_loop(params)
        if kind == "pump":
            return fit.matched_window(fit.pump_figures())
        return step_floor(band, locked_volts)

    (waves, current), floor, (low, high) = fit.parallel(run, ["loop", "floor", "pump"])
    say("vctrl_window_margin_v", min(locked_volts - low, high - locked_volts))
    vdd = spice.current_corner()["vdd"]
    say("kick_ps", corner_fit.kick * 1e12)
    say("power_mw", current * vdd * 1e3)
    table = loop_table(waves, vdd)
    refck, refg, delay = reference_cycles(table, CYCLES)
    say("gate_delay_ps", delay * 1e12)

    # every figure is judged against refck plus the gate's own delay, never against refg
    reference = refck + delay
    errors = edges.phase_error(reference[1:], table["fb"], N_RATED)
    if errors.size != CYCLES:
        raise edges.MeasurementError(f"{errors.size} phase errors for {CYCLES} cycles")
    volts_at = np.interp(reference[1:], waves[0], waves[1][4])
    settling = CYCLES - CLOSING
    predicted, _ = model.run_loop(corner_fit, N_RATED, band, float(volts_at[0]), code, settling)
    say("start_error_ps", errors[0] * 1e12)
    say("start_intended_ps", predicted[0] * 1e12)
    say("start_offset_ps", abs(errors[0] - predicted[0]) * 1e12)
    say("locked_cycles", edges.locked_cycles(reference[1:], table["fb"], N_RATED))
    say("final_error_ps", errors[-1] * 1e12)
    out = table["ckout"][table["ckout"] < reference[-1] + 0.1 * model.T_REF / N_RATED]
    say("dj_ps", edges.dj_pp(out, N_RATED, CLOSING) * 1e12)
    say("dj_floor_ps", floor * 1e12)
    say("spur_dbc", edges.spur_dbc(out, N_RATED, CLOSING))
    level, line = edges.subharmonic_dbc(out, N_RATED, CLOSING)
    say("subharmonic_dbc", level)
    say("subharmonic_fref", line)
    gap = np.max(np.abs(predicted - errors[:settling]))
    say("step_error_pct", 100 * gap / STEP_ERROR)

    print("  cycle  refg-refck_ps  refg_interval_ps  error_ps  model_ps")
    for index in range(1, CYCLES + 1):
        interval = (refg[index] - refg[index - 1]) * 1e12
        model_ps = f"{predicted[index - 1] * 1e12:8.3f}" if index <= settling else "       -"
        print(f"  {index:5d}  {(refg[index] - refck[index]) * 1e12:13.3f}  {interval:16.3f}"
              f"  {errors[index - 1] * 1e12:8.3f}  {model_ps}")

    # the flop's pin in the closing cycles against the model's flop at the same error; the run
    # stops before the last cycle's pin is taken
    signs = flop_signs(waves[0], waves[1][6], waves[1][0], vdd / 2, CYCLES)[1:]
    expected = model_signs(corner_fit, errors)
    print("  cycle  error_ps  sign  model_sign")
    differ = []
    for index in range(settling + 1, CYCLES):
        mark = "  differs" if signs[index - 1] != expected[index - 1] else ""
        if mark:
            differ.append(index)
        print(f"  {index:5d}  {errors[index - 1] * 1e12:8.3f}  {signs[index - 1]:4d}  {expected[index - 1]:10d}{mark}")
    say("sign_differs", len(differ))
    print(f"sign differs from the model's in closing cycles: {', '.join(map(str, differ)) or 'none'}")

    # the out-of-window flag where the logic takes it, in the release's first cycle and over the
    # closing cycles
    flags = flop_signs(waves[0], waves[1][10], waves[1][0], vdd / 2, CYCLES)
    flagged = [index for index in range(CYCLES) if flags[index]]
    say("flag_release", int(flags[0]))
    say("flag_closing", int(flags[settling + 1:].sum()))
    print(f"flagged cycles: {', '.join(map(str, flagged)) or 'none'}")

    # the first cycle's ring periods against the in-situ fit at the same control voltage
    rises = table["fb"][table["fb"] > refg[0]][:N_RATED]
    print("  period  ring_ps  insitu_ps")
    for index, (begin, end) in enumerate(zip(np.concatenate(([refg[0]], rises[:-1])), rises), start=1):
        volts = float(np.interp(end, waves[0], waves[1][4]))
        print(f"  {index:6d}  {(end - begin) * 1e12:7.3f}  {corner_fit.period(band, volts) * 1e12:9.3f}")
    spent(started, before)


# ------------------------------------------------------------------
# Balance
# ------------------------------------------------------------------

def balance_figures(charge, tag=""):
    """The balance bench's names for one charge run: balance_0v25_ps ... and balance_move_ps,
    with tag after the head (balance_move_5ghz_ps)."""
    names = {f"balance{tag}_0v{round(volts * 100):02d}_ps": f"cp_balance_0v{round(volts * 100):02d}_ps"
             for volts in pump.BALANCE_VOLTS}
    names |= {f"balance_move{tag}_ps": "cp_balance_move_ps", f"charge_slope{tag}_ua": "cp_charge_slope_ua",
              f"on_min{tag}_ps": "pfd_on_min_ps"}
    missing = [old for old in names.values() if old not in charge]
    if missing:
        raise edges.MeasurementError(f"charge run lacks {', '.join(missing)}")
    return {new: charge[old] for new, old in names.items()}


def balance():
    """The blocks bench's charge decks alone, at 4.0 and 5.0 GHz, for rows at one corner and
    condition."""
    started, before = time.time(), os.times()
    dc = pump.dc_figures("cp_for_balance")
    for tag, period in (("", None), ("_5ghz", 200e-12)):
        for name, value in balance_figures(pump.charge_figures(dc, period), tag).items():
            say(name, value)
    spent(started, before)


def ratios(path):
    """every_ratio on a fit file, as the blocks bench runs it on its own fit."""
    started, before = time.time(), os.times()
    print(f"# model from {path}", flush=True)
    every_ratio(model.load_fit(path))
    spent(started, before)


def main():
    benches = {"blocks": blocks, "loop": loop, "balance": balance, "loop-start": loop_start}
    if sys.argv[1:2] == ["ratios"] and len(sys.argv) == 3:
        benches["ratios"] = lambda: ratios(sys.argv[2])
    elif len(sys.argv) != 2 or sys.argv[1] not in benches:
        print(f"usage: python3 -m mdll.bench {'|'.join(benches)}\n       python3 -m mdll.bench ratios FIT.json",
              file=sys.stderr)
        return 2
    try:
        benches[sys.argv[1]]()
    except (spice.SimulationError, edges.MeasurementError, ValueError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
