# ------------------------------------------------------------------
# bench.py  command benches blocks and loop
# ------------------------------------------------------------------
"""python3 -m mdll.bench blocks|loop

Each bench runs its own simulations at the corner that signoff sets (tt by hand) and prints its
figures as 'name = value'. Any failed or aborted simulation ends it with a non-zero exit.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mdll import edges, model, noise, rmf, spice
from mdll import pump as pump_decks

BENCHES = spice.ROOT / "benches"
JOBS = int(os.environ.get("MDLL_JOBS", "2"))
WINDOW = (0.20, 0.50)
N_RATED = 16
STEP_ERROR = 20e-12
CYCLES = 48


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def parallel(function, items):
    with ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(function, items))


# ------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------

def ring_period(point, refv=0):
    band, volts = point
    slowest = 0.65 * 7.1e9 / (1 + 0.16 * band)
    guess = 1 / slowest
    body = (BENCHES / "ring.sp").read_text()
    values, text, _ = spice.run(f"ring_b{band}_v{volts:.3f}_r{refv:g}", body,
                                {"band": band, "vc": volts, "refv": refv, "tstop": f"{11 * guess + 0.6e-9:.4g}",
                                 "tmax": f"{min(guess / 60, 3e-12):.3g}"})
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


def search_band(n):
    """MSB-first search at mid window, as the logic does, then the band and its neighbours."""
    centre = sum(WINDOW) / 2
    target = model.T_REF / n
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        period = ring_period((trial, centre))[0]
        if period < target:
            band = trial
    return [b for b in (band, band + 1) if b <= 15]


# ------------------------------------------------------------------
# Other blocks
# ------------------------------------------------------------------

def block(name, wanted, at=None, tag=""):
    deck = BENCHES / f"{name}.sp"
    values, text, _ = spice.run(name + tag, deck.read_text(), at)
    return dict(zip(wanted, spice.require(values, wanted, text, name)))


def retime_margins(band, volts, n):
    """Open and close margins of sel from the fb edges around it, as shares of the ring period."""
    body = (BENCHES / "retime.sp").read_text()
    period = 1 / (model.F_REF * n)
    tstop = 4 * n * period + 3e-9
    _, _, folder = spice.run(f"retime_n{n}", body, {"band": band, "vc": f"{volts:.5f}", "ndiv": n,
                                                     "tstop": f"{tstop:.5g}"})
    time, (fb, sel, refg, ph1) = edges.read_wrdata(folder / "retime.txt")
    half = spice.current_corner()["vdd"] / 2
    opens = edges.crossings(time, sel, half, rising=True)
    closes = edges.crossings(time, sel, half, rising=False)
    fb_rise = edges.crossings(time, fb, half, rising=True)
    fb_fall = edges.crossings(time, fb, half, rising=False)
    ring_period = float(np.median(np.diff(fb_rise)))
    margins = []
    # the cold start opens a window of its own before the divider runs
    for start in opens[opens > 2e-9]:
        stop = closes[closes > start]
        before = fb_fall[fb_fall < start]
        inside = fb_rise[(fb_rise > start) & (fb_rise < (stop[0] if stop.size else start))]
        if not stop.size or not before.size or inside.size != 1:
            raise edges.MeasurementError(f"retime N={n}: window at {start * 1e9:.3f} ns does not hold one fb rise")
        margins.append((start - before[-1], inside[0] - start, stop[0] - inside[0]))
    if not margins:
        raise edges.MeasurementError(f"retime N={n}: no window")
    after_fall, lead, lag = (min(m[k] for m in margins) / ring_period for k in range(3))
    return after_fall, lead, lag, len(margins)


SIMPLE_BLOCKS = {
    "saff": ["saff_offset_ps", "saff_halfdiff_ps", "saff_decisions_right", "saff_decisions",
             "saff_delay_ps", "saff_tau_ps", "saff_decision_ps", "saff_resolve_log10_ps", "saff_power_uw"],
    "refrx": ["refrx_delay_ps", "refrx_rise_ps", "refrx_duty_pct", "refrx_power_uw"],
    "outbuf": ["outbuf_delay_ps", "outbuf_rise_ps", "outbuf_fall_ps", "outbuf_duty_pct", "outbuf_power_uw"],
}


def pump_figures():
    return pump_decks.dc_figures()


def pfd_figures():
    return pump_decks.charge_figures()


# ------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------

def make_fit(bands, pump, pfd, reference):
    """Model parameters at the corner. The pump bench runs from the bias block's own reference,
    which follows vctrl, and reads it, so the pump's current per unit of reference scales the
    reference that the ring runs measure."""
    corner = spice.current_corner()
    cfactor = corner["params"]["cfactor"]
    (low, i_low), (high, i_high) = sorted(reference.items())
    scale = pump["cp_idn_ua"] / pump["cp_iref_ua"]
    middle = sum(WINDOW) / 2
    icp = scale * (i_low + (i_high - i_low) * (middle - low) / (high - low))
    return model.Fit(corner=corner["name"], window=WINDOW, bands=bands,
                     icp=icp, icp_slope=scale * (i_high - i_low) / (high - low),
                     mismatch=pump["cp_iup_ua"] / pump["cp_idn_ua"] - 1,
                     lsb=pump["cp_lsb_pct"] / 100,
                     t_on=(pfd["pfd_on_up_ps"] + pfd["pfd_on_dn_ps"]) / 2 * 1e-12,
                     c_int=400e-15 * cfactor)


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

def divider_check(fclk, n):
    wanted = ["div_period_ratio", "div_high_clk", "div_low_clk", "div_settle_clk", "div_power_uw"]
    values = block("divider", wanted, {"fclk": f"{fclk:.5g}", "ndiv": n}, tag=f"_n{n}")
    works = (abs(values["div_period_ratio"] - n) < 0.01 and values["div_high_clk"] >= 0.99
             and values["div_low_clk"] >= 0.99 and values["div_settle_clk"] < 0.5)
    return values, works


def blocks():
    points = [(band, volts) for band in range(16) for volts in WINDOW]
    jobs = [("ring", point) for point in points] + [("cp", None), ("pfd", None)]
    jobs += [(name, None) for name in SIMPLE_BLOCKS]

    def one(job):
        name, point = job
        if name == "ring":
            return ring_period(point)
        if name == "cp":
            return pump_figures()
        if name == "pfd":
            return pfd_figures()
        return block(name, SIMPLE_BLOCKS[name])

    results = dict(zip([job[0] if job[1] is None else job[1] for job in jobs], parallel(one, jobs)))
    bands = {band: (list(WINDOW), [results[(band, v)][0] for v in WINDOW]) for band in range(16)}
    pump, pfd = results["cp"], results["pfd"]
    fit = make_fit(bands, pump, pfd, pump_reference({p: results[p] for p in points}, WINDOW))
    for name in ["cp", "pfd", *SIMPLE_BLOCKS]:
        for key, value in results[name].items():
            say(key, value)

    fmin, fmax, overlaps = model.range_figures(fit)
    for band in range(16):
        low, high = fit.frequency_span(band)
        say(f"band{band}_fmin_ghz", low / 1e9)
        say(f"band{band}_fmax_ghz", high / 1e9)
    for index, overlap in enumerate(overlaps):
        say(f"overlap_{index}_{index + 1}_pct", overlap)
    say("fmin_ghz", fmin / 1e9)
    say("fmax_ghz", fmax / 1e9)
    say("overlap_pct", min(overlaps))

    band = model.pick_band(fit, N_RATED)
    volts = fit.volts_for(band, model.T_REF / N_RATED)
    gain = fit.loop_gain(N_RATED, band, volts)
    say("band_4ghz", band)
    say("vctrl_4ghz_v", volts)
    say("loop_gain", gain)
    say("bw_mhz", model.bandwidth(gain) / 1e6)

    # window margins and divider speed at both ends of the ratio range
    def second(job):
        kind, n = job
        if kind == "rmf":
            # a diagnostic with no row of its own: its failure is printed and listed, not fatal
            try:
                return rmf.measure(n, volts, t_on=fit.t_on) | {"rmf_done": 1}
            except edges.MeasurementError as error:
                print(f"ring, mux and flop bench failed: {error}", flush=True)
                return {"rmf_done": 0}
        if kind == "bias":
            return block("bias", ["bias_startup_ns", "bias_vbn_v", "bias_vbp_v", "bias_icp_ua", "bias_power_uw"])
        if kind == "delta":
            vdd = spice.current_corner()["vdd"]
            return ring_period((n, volts), vdd)[0] - ring_period((n, volts))[0]
        if kind == "retime":
            chosen = model.pick_band(fit, n)
            return retime_margins(chosen, fit.volts_for(chosen, model.T_REF / n), n)
        if kind == "release":
            return release_check(n, volts)
        return divider_check(1.1 * fmax, n)

    later = [("rmf", band), ("retime", 12), ("retime", 20), ("divider", 12), ("divider", 20), ("delta", band),
             ("bias", 0), ("release", band)]
    for (kind, n), result in zip(later, parallel(second, later)):
        if kind in ("rmf", "bias", "release"):
            for key, value in result.items():
                say(key, value)
            if kind == "rmf" and result.get("rmf_done"):
                say("beta", result["rmf_sum_slope"])
                say("one_cycle_map", 1 - result["rmf_sum_slope"] - gain)
                fit_from_rmf(fit, result, volts)
        elif kind == "delta":
            say("ring_refg_delta_ps", result * 1e12)
        elif kind == "retime":
            after_fall, lead, lag, windows = result
            say(f"retime_open_after_fall_n{n}", after_fall)
            say(f"retime_lead_n{n}", lead)
            say(f"retime_lag_n{n}", lag)
        else:
            values, works = result
            say(f"divider_ratio_n{n}", values["div_period_ratio"])
            say(f"divider_settle_clk_n{n}", values["div_settle_clk"])
            say(f"divider_works_n{n}", int(works))
    say("divider_fclk_ghz", 1.1 * fmax / 1e9)

    # random-jitter estimate, rated at tt alone; its decks run with nothing else beside them
    if spice.current_corner()["name"] == "tt":
        for key, value in noise.random_jitter(fit, band, volts, N_RATED).items():
            say(key, value)
        print(noise.NOTE, flush=True)

    # the fit file for the logic bench, when asked for
    target = os.environ.get("MDLL_FIT_OUT")
    if target:
        corner = spice.current_corner()["name"]
        model.save_fit(fit, target, f"written by 'make fits' from the blocks bench at {corner} (schematic)")

    # cold start to lock, the logic against the model on this fit
    lock_time(fit)


def fit_from_rmf(fit, figures, volts):
    """The realignment, the flop's flip and the pump's balance from the ring, mux and flop bench."""
    fit.beta = figures["rmf_sum_slope"]
    fit.zero = figures["rmf_zero_sum_ps"] * 1e-12
    fit.saff_offset = -figures["rmf_flip_ps"] * 1e-12
    fit.set_balance(figures["rmf_balance_ps"] * 1e-12, figures["rmf_charge_slope_ua"] * 1e-6, volts)


def lock_time(fit):
    """Cold start to lock at N = 12, 16 and 20, the logic's RTL against the model on this fit.
    A ratio that does not lock leaves lock_us out with an error; a simulation that fails ends
    the bench."""
    from mdll import logic

    if not fit.trim_step:
        print("lock time not measured: the fit has no pump balance from the ring, mux and flop bench",
              file=sys.stderr, flush=True)
        return
    try:
        figures = logic.lock_figures(fit)
    except logic.LockError as error:
        print(f"lock time not measured: {error}", file=sys.stderr, flush=True)
        return
    except logic.BenchError as error:
        raise spice.SimulationError(f"lock time: {error}") from error
    for name, value in figures.items():
        say(name, value)


# ------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------
# The run starts with hold set and the reference's first rise at REF_START. Injection starts at
# INJECT, after the divider has left its cold state, so the ring waits in its next window.
# hold clears on refck's fall at RELEASE, and the rise after it (cycle 0) releases ring and
# divider. The whole run, and the in-situ ring runs, take one step of STEP.
REF_START = 0.5e-9
INJECT = 2.5e-9
RELEASE = 6.6e-9
FIRST_EDGE = 8.5e-9
CLOSING = 16
STEP = 2.5e-12
INSITU_SPREAD = 0.015


def release_deck(band, volts, stop, code=model.MID_CODE):
    return {"band": band, "code": code, "ndiv": N_RATED, "vc0": f"{volts:.6f}", "tref": f"{REF_START:g}",
            "tinj": f"{INJECT:g}", "trel": f"{RELEASE:g}", "tstop": f"{stop:.6g}", "tmax": f"{STEP:g}",
            "release": 1}


def release_check(band, volts):
    """Hold, then release on a reference edge: the first window must hold the next reference edge.

    The reference edge is refck plus the gate's delay at the release, where the ring was waiting.
    Returns its lead on sel's rise and its lag to sel's fall, and whether it lay inside.
    """
    _, _, folder = spice.run("release", (BENCHES / "loop.sp").read_text(),
                             release_deck(band, volts, FIRST_EDGE + model.T_REF + 0.3e-9))
    time, waves = edges.read_wrdata(folder / "loop.txt")
    half = spice.current_corner()["vdd"] / 2
    refck = rmf.passes(time, waves[0], half)
    refg = rmf.passes(time, waves[1], half)
    opens = rmf.passes(time, waves[5], half)
    closes = rmf.passes(time, waves[5], half, rising=False)
    refck = refck[refck > FIRST_EDGE - 0.2e-9]
    if refck.size < 2:
        raise edges.MeasurementError(f"release: {refck.size} reference edges after the release, 2 needed")
    gate = refg[(refg > refck[0]) & (refg < refck[0] + 0.5 * model.T_REF)]
    if not gate.size:
        raise edges.MeasurementError("release: the release edge did not pass the reference gate")
    edge = refck[1] + gate[0] - refck[0]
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


def insitu_run(point):
    """Ring with every block attached and injection off, at the loop run's step.

    Returns the mean period over the last N periods, one whole divider cycle as in the loop's
    first error, and the mean control voltage over them, which drifts from its start while the
    pump settles.
    """
    band, volts = point
    params = release_deck(band, volts, 8e-9) | {"inj": 0, "release": 0}
    _, _, folder = spice.run(f"loop_free_b{band}_v{volts:.4f}", (BENCHES / "loop.sp").read_text(), params)
    time, waves = edges.read_wrdata(folder / "loop.txt")
    rises = edges.crossings(time, waves[2], spice.current_corner()["vdd"] / 2)
    if rises.size < N_RATED + 4:
        raise edges.MeasurementError(f"loop ring at band {band}, {volts:.3f} V: {rises.size} edges in 8 ns, "
                                     f"{N_RATED + 4} needed")
    last = rises[-(N_RATED + 1):]
    span = (time >= last[0]) & (time <= last[-1])
    control = np.trapezoid(waves[4][span], time[span]) / (time[span][-1] - time[span][0])
    return float((last[-1] - last[0]) / N_RATED), float(control)


def transistor_loop(band, code, start_volts):
    """One run from the release to the last reference edge. Returns the waves and the power."""
    closing = FIRST_EDGE + (CYCLES - CLOSING - 1) * model.T_REF
    stop = FIRST_EDGE + CYCLES * model.T_REF + 0.3e-9
    params = release_deck(band, start_volts, stop, code) | {"tpower": f"{closing:.6g}"}
    values, text, folder = spice.run("loop", (BENCHES / "loop.sp").read_text(), params)
    (idd,) = spice.require(values, ["loop_idd"], text, "loop")
    return edges.read_wrdata(folder / "loop.txt"), -idd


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


def loop():
    chosen = search_band(N_RATED)
    light, reference = ring_sweep(chosen, list(WINDOW))
    pump, pfd = pump_figures(), pfd_figures()
    bare = make_fit(light, pump, pfd, reference)
    band = model.pick_band(bare, N_RATED)
    guess = bare.volts_for(band, model.T_REF / N_RATED)

    # In-situ ring periods around the lock point. A quadratic through points 40 mV apart missed
    # the period 4 mV from lock by 0.06 ps, 1 ps over N periods, so one run first moves the bare
    # ring's guess onto the in-situ ring and the fit takes three points 15 mV apart around it.
    period, _ = insitu_run((band, guess))
    centre = guess + (model.T_REF / N_RATED - period) / bare.slope(band, guess)
    points = [(band, centre + offset) for offset in (-INSITU_SPREAD, 0.0, INSITU_SPREAD)]
    runs = parallel(insitu_run, points)
    fit = make_fit({band: ([volts for _, volts in runs], [period for period, _ in runs])}, pump, pfd, reference)
    locked_volts = fit.volts_for(band, model.T_REF / N_RATED)
    if locked_volts is None:
        raise ValueError(f"band {band} does not reach 4 GHz in situ")
    start = model.offset_volts(fit, band, locked_volts, STEP_ERROR)
    gain = fit.loop_gain(N_RATED, band, locked_volts)
    say("band", band)
    say("vctrl_lock_v", locked_volts)
    say("vctrl_window_margin_v", min(locked_volts - pump["cp_window_low_v"], pump["cp_window_high_v"] - locked_volts))
    say("vctrl_start_v", start)
    say("loop_gain", gain)

    # realignment at the lock point and the pump's balance, for the model
    align = rmf.realignment(band, locked_volts)
    fit.beta, fit.zero = align["beta"], align["zero_ps"] * 1e-12
    fit.set_balance(align["balance_ps"] * 1e-12, align["charge_slope"], locked_volts)
    up, down = fit.currents(locked_volts, model.MID_CODE)
    code = model.pick_trim(fit, locked_volts)
    say("beta", fit.beta)
    say("zero_ps", align["zero_ps"])
    say("period_zero_ps", align["period_zero_ps"])
    say("pump_balance_ps", align["balance_ps"])
    say("pump_offset_ps", fit.pump_offset * 1e12)
    say("pump_slope_share", abs(align["charge_slope"]) / ((up + down) / 2))
    say("trim_step_ps", fit.trim_step * 1e12)
    say("code", code)
    say("one_cycle_map", model.one_cycle_map(fit, N_RATED, band, locked_volts, code))

    waves, current = transistor_loop(band, code, start)
    vdd = spice.current_corner()["vdd"]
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
    predicted, _ = model.run_loop(fit, N_RATED, band, float(volts_at[0]), code, settling)
    say("start_error_ps", errors[0] * 1e12)
    say("start_intended_ps", predicted[0] * 1e12)
    say("start_offset_ps", abs(errors[0] - predicted[0]) * 1e12)
    say("locked_cycles", edges.locked_cycles(reference[1:], table["fb"], N_RATED))
    say("final_error_ps", errors[-1] * 1e12)
    out = table["ckout"][table["ckout"] < reference[-1] + 0.1 * model.T_REF / N_RATED]
    say("dj_ps", edges.dj_pp(out, N_RATED, CLOSING) * 1e12)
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

    # the first cycle's ring periods against the in-situ fit at the same control voltage
    rises = table["fb"][table["fb"] > refg[0]][:N_RATED]
    print("  period  ring_ps  insitu_ps")
    for index, (begin, end) in enumerate(zip(np.concatenate(([refg[0]], rises[:-1])), rises), start=1):
        volts = float(np.interp(end, waves[0], waves[1][4]))
        print(f"  {index:6d}  {(end - begin) * 1e12:7.3f}  {fit.period(band, volts) * 1e12:9.3f}")


def main():
    benches = {"blocks": blocks, "loop": loop}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        print(f"usage: python3 -m mdll.bench {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        benches[sys.argv[1]]()
    except (spice.SimulationError, edges.MeasurementError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
