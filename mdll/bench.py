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

from mdll import edges, model, rmf, spice

BENCHES = spice.ROOT / "benches"
JOBS = int(os.environ.get("MDLL_JOBS", "2"))
WINDOW = (0.20, 0.50)
N_RATED = 16
STEP_ERROR = 20e-12
CYCLES = 48
TRANSISTOR_CYCLES = 24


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
                                {"band": band, "vc": volts, "refv": refv, "tstop": f"{10 * guess + 0.6e-9:.4g}"})
    frequency, power = spice.require(values, ["fosc_ghz", "ring_power_uw"], text, "ring")
    return 1 / (frequency * 1e9), power


def ring_sweep(bands, volts_list):
    points = [(band, volts) for band in bands for volts in volts_list]
    results = dict(zip(points, parallel(ring_period, points)))
    table = {band: (list(volts_list), [results[(band, volts)][0] for volts in volts_list]) for band in bands}
    power = {point: result[1] for point, result in results.items()}
    return table, power


def search_band(n):
    """MSB-first search at mid window, as the logic does, then the band and its neighbours."""
    centre = sum(WINDOW) / 2
    target = model.T_REF / n
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        period, _ = ring_period((trial, centre))
        if period < target:
            band = trial
    return [b for b in (band, band + 1) if b <= 15]


# ------------------------------------------------------------------
# Other blocks
# ------------------------------------------------------------------

def block(name, wanted, at=None):
    deck = BENCHES / f"{name}.sp"
    values, text, _ = spice.run(name, deck.read_text(), at)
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
    for start in opens[1:]:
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
             "saff_delay_ps", "saff_power_uw"],
    "refrx": ["refrx_delay_ps", "refrx_rise_ps", "refrx_duty_pct", "refrx_power_uw"],
    "outbuf": ["outbuf_delay_ps", "outbuf_rise_ps", "outbuf_fall_ps", "outbuf_duty_pct", "outbuf_power_uw"],
}


def pump_figures():
    return block("cp", ["cp_idn_ua", "cp_iup_ua", "cp_mismatch_pct", "cp_mismatch_mid_pct", "cp_lsb_pct",
                        "cp_window_low_v", "cp_window_high_v", "cp_power_uw"])


def pfd_figures():
    return block("pfd", ["pfd_on_up_ps", "pfd_on_dn_ps"])


# ------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------

def make_fit(bands, pump, pfd):
    corner = spice.current_corner()
    cfactor = corner["params"]["cfactor"]
    return model.Fit(corner=corner["name"], window=WINDOW, bands=bands,
                     icp=pump["cp_idn_ua"] * 1e-6, mismatch=pump["cp_iup_ua"] / pump["cp_idn_ua"] - 1,
                     lsb=pump["cp_lsb_pct"] / 100,
                     t_on=(pfd["pfd_on_up_ps"] + pfd["pfd_on_dn_ps"]) / 2 * 1e-12,
                     c_int=400e-15 * cfactor)


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

def divider_check(fclk, n):
    wanted = ["div_period_ratio", "div_high_clk", "div_low_clk", "div_settle_clk", "div_power_uw"]
    values = block("divider", wanted, {"fclk": f"{fclk:.5g}", "ndiv": n})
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
    fit = make_fit(bands, pump, pfd)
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
        return divider_check(1.1 * fmax, n)

    later = [("rmf", band), ("retime", 12), ("retime", 20), ("divider", 12), ("divider", 20), ("delta", band),
             ("bias", 0)]
    for (kind, n), result in zip(later, parallel(second, later)):
        if kind in ("rmf", "bias"):
            for key, value in result.items():
                say(key, value)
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


REF_DELAY = 60e-12


def first_window(time, fb, ph2, divout):
    """The fb rise that the first window brackets: the first ph2 rise that samples divout high
    opens en, and sel then brackets the next fb rise."""
    half = spice.current_corner()["vdd"] / 2
    clocks = edges.crossings(time, ph2, half)
    sampled = [t for t in clocks if np.interp(t, time, divout) > half]
    rises = edges.crossings(time, fb, half)
    later = rises[rises > sampled[0]] if sampled else []
    if not len(later):
        raise edges.MeasurementError("no divider pulse before the end of the run")
    return float(later[0])


def insitu_run(point, deck="loop.sp", extra=None):
    """Ring with every block attached and injection off: mean period and the first window."""
    band, volts = point
    name = deck.split(".")[0]
    _, _, folder = spice.run(f"{name}_free_b{band}_v{volts:.4f}", (BENCHES / deck).read_text(),
                             {"band": band, "ndiv": N_RATED, "vc0": f"{volts:.5f}", "inj": 0, "tstop": "8n"}
                             | (extra or {}))
    time, (refg, fb, ckout, vctrl, sel, sign, ph2, divout) = edges.read_wrdata(folder / f"{name}.txt")
    rises = edges.crossings(time, fb, spice.current_corner()["vdd"] / 2)
    if rises.size < 12:
        raise edges.MeasurementError(f"{name} ring at band {band}, {volts:.3f} V: {rises.size} edges in 8 ns")
    return float(np.mean(np.diff(rises[-8:]))), first_window(time, fb, ph2, divout)


def reference_delay(window):
    """Reference start that puts its edge on the first window's fb rise, after the receiver."""
    return window - REF_DELAY


def behavioural(fit, band, kc, volts):
    coefficients = np.polyfit(*fit.bands[band], 2)
    extra = {"kc": f"{kc:.6f}", "tc": f"{coefficients[0]:.6e}", "tb": f"{coefficients[1]:.6e}",
             "ta": f"{coefficients[2]:.6e}"}
    return insitu_run((band, volts), "settle.sp", extra)


def loop_figures(prefix, folder, name, cycles):
    vdd = spice.current_corner()["vdd"]
    time, (refg, fb, ckout, vctrl, sel, sign, ph2, divout) = edges.read_wrdata(folder / name)
    ref_edges = edges.crossings(time, refg, vdd / 2)
    fb_edges = edges.crossings(time, fb, vdd / 2)
    out_edges = edges.crossings(time, ckout, vdd / 2)
    errors = edges.phase_error(ref_edges, fb_edges, N_RATED)
    say(f"{prefix}locked_cycles", edges.locked_cycles(ref_edges, fb_edges, N_RATED))
    say(f"{prefix}final_error_ps", errors[-1] * 1e12)
    say(f"{prefix}dj_ps", edges.dj_pp(out_edges, N_RATED, cycles) * 1e12)
    say(f"{prefix}spur_dbc", edges.spur_dbc(out_edges, N_RATED, cycles))
    return time, vctrl, ref_edges, np.asarray(errors)


def loop():
    chosen = search_band(N_RATED)
    light, _ = ring_sweep(chosen, list(WINDOW))
    pump, pfd = pump_figures(), pfd_figures()
    band = model.pick_band(make_fit(light, pump, pfd), N_RATED)
    guess = make_fit(light, pump, pfd).volts_for(band, model.T_REF / N_RATED)

    # in-situ ring periods around the lock point
    points = [(band, guess - 0.04), (band, guess), (band, guess + 0.04)]
    periods = [period for period, _ in parallel(insitu_run, points)]
    fit = make_fit({band: ([v for _, v in points], periods)}, pump, pfd)
    locked_volts = fit.volts_for(band, model.T_REF / N_RATED)
    if locked_volts is None:
        raise ValueError(f"band {band} does not reach 4 GHz in situ")
    code = model.pick_trim(fit, locked_volts)
    start = model.offset_volts(fit, band, locked_volts, STEP_ERROR)
    gain = fit.loop_gain(N_RATED, band, locked_volts, code)
    say("band", band)
    say("code", code)
    say("vctrl_lock_v", locked_volts)
    say("vctrl_start_v", start)
    say("loop_gain", gain)

    # behavioural ring scaled to the in-situ periods; both runs' first windows
    kc = 1.0
    for _ in range(2):
        kc *= behavioural(fit, band, kc, locked_volts)[0] / (model.T_REF / N_RATED)
    say("settle_kc", kc)
    (_, settle_window), (_, loop_window) = parallel(
        lambda job: job[0](*job[1:]), [(behavioural, fit, band, kc, start), (insitu_run, (band, start))])

    coefficients = np.polyfit(*fit.bands[band], 2)
    settle = {"band": band, "code": code, "ndiv": N_RATED, "vc0": f"{start:.6f}", "kc": f"{kc:.6f}",
              "tref": f"{reference_delay(settle_window):.6g}",
              "tstop": f"{reference_delay(settle_window) + CYCLES * model.T_REF + 1e-9:.6g}",
              "tc": f"{coefficients[0]:.6e}", "tb": f"{coefficients[1]:.6e}", "ta": f"{coefficients[2]:.6e}"}
    transistor = {"band": band, "code": code, "ndiv": N_RATED, "vc0": f"{start:.6f}", "inj": 1,
                  "tref": f"{reference_delay(loop_window):.6g}",
                  "tstop": f"{reference_delay(loop_window) + TRANSISTOR_CYCLES * model.T_REF + 1e-9:.6g}"}
    jobs = [("settle", "settle.sp", settle), ("loop", "loop.sp", transistor)]
    runs = parallel(lambda job: spice.run(job[0], (BENCHES / job[1]).read_text(), job[2]), jobs)
    (settle_values, settle_text, settle_folder), (loop_values, loop_text, loop_folder) = runs

    # settling run: lock, and the response against the model
    time, vctrl, ref_edges, errors = loop_figures("settle_", settle_folder, "settle.txt", 16)
    volts_at = np.interp(ref_edges, time, vctrl)
    predicted, _ = model.run_loop(fit, N_RATED, band, float(volts_at[1]), code, min(32, len(errors) - 1))
    compare = errors[1:1 + len(predicted)]
    gap = np.max(np.abs(predicted[:len(compare)] - compare))
    say("settle_step_error_pct", 100 * gap / STEP_ERROR)

    # transistor run from the same 20 ps error, shorter
    (idd,) = spice.require(loop_values, ["loop_idd"], loop_text, "loop")
    time, vctrl, ref_edges, errors = loop_figures("", loop_folder, "loop.txt", 16)
    say("power_mw", -idd * spice.current_corner()["vdd"] * 1e3)
    volts_at = np.interp(ref_edges, time, vctrl)
    predicted, _ = model.run_loop(fit, N_RATED, band, float(volts_at[1]), code, len(errors) - 1)
    gap = np.max(np.abs(predicted - errors[1:1 + len(predicted)]))
    say("step_error_pct", 100 * gap / STEP_ERROR)
    for index, (seen, expected) in enumerate(zip(errors[1:], predicted)):
        print(f"  cycle {index + 1:2d}  transistors {seen * 1e12:8.3f} ps  model {expected * 1e12:8.3f} ps")


def main():
    benches = {"blocks": blocks, "loop": loop}
    if len(sys.argv) == 2 and sys.argv[1] in ("mismatch", "logic"):
        print(f"Error: the {sys.argv[1]} bench is not built yet (signoff/pending)", file=sys.stderr)
        return 1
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
