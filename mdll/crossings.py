# ------------------------------------------------------------------
# crossings.py  every block's shortest bench at one condition
# ------------------------------------------------------------------
"""python3 -m mdll.crossings

Runs each block's own bench once at the current corner, which $MDLL_AT may move, and prints its
figures, whether each block works, and the rows of the sign-off configuration that its figures
meet. Exits non-zero when a block fails to work or a row is missed.
"""

import re
import sys
import tomllib

import numpy as np

from mdll import edges, fit, model, spice
from mdll import pump as pump_decks

CONFIG = spice.ROOT / "signoff" / "mdll.toml"
RATIOS = (12, 20)
TOP_MARGIN = 1.1

# figures that each deck must print, and the test that the block works on them
SIMPLE = {
    "refrx": ["refrx_delay_ps", "refrx_rise_ps", "refrx_fall_ps", "refrx_duty_pct", "refrx_power_uw"],
    "outbuf": ["outbuf_delay_ps", "outbuf_rise_ps", "outbuf_fall_ps", "outbuf_duty_pct", "outbuf_power_uw"],
    "bias": ["bias_settled", "bias_vbn_v", "bias_vbp_v", "bias_icp_ua", "bias_power_uw"],
    "saff": ["saff_offset_ps", "saff_halfdiff_ps", "saff_resolution_ps", "saff_decisions_right",
             "saff_decisions", "saff_delay_ps", "saff_tau_ps", "saff_resolve_log10_ps",
             "saff_close_margin_ps", "saff_hold_ok", "saff_power_uw"],
    "pfd": ["pfd_on_up_ps", "pfd_on_dn_ps", "pfd_diff_early_ps", "pfd_diff_late_ps", "pfd_lone_dn_ps",
            "pfd_lone_end_ps", "pfd_lone_up_v", "pfd_delay_ps", "pfd_gate_up_ps", "pfd_on_t3_up_ps",
            "pfd_on_t3_dn_ps"],
}


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


# ------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------

def simple_works(block, values, vdd):
    """Reasons the block does not work on its deck's figures; none when it works."""
    reasons = []
    if block == "bias":
        if values["bias_settled"] != 1:
            reasons.append("bias does not settle within 1% by the end of the run")
        elif "bias_startup_ns" not in values:
            reasons.append("no start-up time")
    elif block == "saff":
        if values["saff_decisions_right"] != values["saff_decisions"]:
            reasons.append(f"{values['saff_decisions_right']:g} of {values['saff_decisions']:g} decisions right")
        if values["saff_hold_ok"] != 1:
            reasons.append("q does not hold over a reference cycle")
    elif block == "pfd":
        if min(values["pfd_on_up_ps"], values["pfd_on_dn_ps"]) <= 0:
            reasons.append("no on-time")
        if values["pfd_diff_early_ps"] <= 0 or values["pfd_diff_late_ps"] <= 0:
            reasons.append("up and down widths do not follow a 10 ps skew")
        if values["pfd_lone_up_v"] > vdd / 2:
            reasons.append("up pulses with fb alone")
    elif block in ("refrx", "outbuf"):
        duty = values[f"{block}_duty_pct"]
        if block == "refrx" and not 0 < duty < 100:
            reasons.append(f"duty cycle {duty:.1f}%")
    return reasons


def rows(paths=(CONFIG,)):
    """Rows of the sign-off configuration and the files it includes, in order."""
    found = []
    for path in paths:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        if "include" in table:
            found += rows([spice.ROOT / table["include"]])
        found += table.get("spec", [])
    return found


def judge(specs, figures, bench="blocks"):
    """(row, figure, limit text, margin) for each row of the bench that the figures answer.

    Rows bound to named corners or to moved conditions are left out: a crossing is neither.
    A positive margin lies inside the limit.
    """
    verdicts = []
    for row in specs:
        name, _, figure = row["figure"].partition(".")
        if name != bench or figure not in figures or row.get("corners") or row.get("at") or row.get("stretch"):
            continue
        value = figures[figure]
        if not np.isfinite(value):
            raise edges.MeasurementError(f"{figure} is not a number")
        margins, limits = [], []
        if "min" in row:
            margins.append(value - row["min"])
            limits.append(f"at least {row['min']:g}")
        if "max" in row:
            margins.append(row["max"] - value)
            limits.append(f"at most {row['max']:g}")
        if not margins:
            raise edges.MeasurementError(f"row {row['name']} has no limit")
        verdicts.append((row["name"], value, " and ".join(limits), min(margins)))
    return verdicts


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

def simple(block):
    values, text, _ = spice.run(block, (fit.BENCHES / f"{block}.sp").read_text())
    wanted = SIMPLE[block] + (["bias_startup_ns"] if block == "bias" and values.get("bias_settled") == 1 else [])
    return dict(zip(wanted, spice.require(values, wanted, text, block)))


def renamed(block, values):
    """The PFD bench's on-times apart from the charge bench's, which print the same names."""
    if block != "pfd":
        return values
    return {name.replace("pfd_on_", "pfd_bench_on_", 1): value for name, value in values.items()}


def ring_figures(periods, window):
    """Band spans, range and overlap from the bare ring at the window's ends."""
    bands = {band: (list(window), [periods[(band, volts)] for volts in window]) for band in range(16)}
    bare = model.Fit(corner=spice.current_corner()["name"], window=tuple(window), bands=bands)
    figures = {}
    for band in range(16):
        low, high = bare.frequency_span(band)
        if not high > low:
            raise edges.MeasurementError(f"band {band} runs {low / 1e9:.3f} GHz at {window[0]} V and "
                                         f"{high / 1e9:.3f} GHz at {window[1]} V, no rise with vctrl")
        figures[f"band{band}_fmin_ghz"] = low / 1e9
        figures[f"band{band}_fmax_ghz"] = high / 1e9
    fmin, fmax, overlaps = model.range_figures(bare)
    for index, overlap in enumerate(overlaps):
        figures[f"overlap_{index}_{index + 1}_pct"] = overlap
    figures |= {"fmin_ghz": fmin / 1e9, "fmax_ghz": fmax / 1e9, "overlap_pct": min(overlaps),
                "ring_window_low_v": window[0], "ring_window_high_v": window[1]}
    return bare, figures


def loop_estimate(figures, cfactor, n=16):
    """Band, control voltage, loop gain and bandwidth at 4.0 GHz from the bare ring's band ends
    and the pump's down current at 0.35 V (model). The blocks bench takes the ring's slope at
    the in-situ lock point instead, so this is an estimate of its figure."""
    try:
        window = (figures["ring_window_low_v"], figures["ring_window_high_v"])
        bands = {band: (list(window), [1e-9 / figures[f"band{band}_fmin_ghz"], 1e-9 / figures[f"band{band}_fmax_ghz"]])
                 for band in range(16)}
        icp = figures["cp_idn_ua"] * 1e-6
    except KeyError as error:
        raise edges.MeasurementError(f"no figure {error} for the loop estimate") from None
    if not icp > 0:
        raise edges.MeasurementError(f"pump current {icp:g} A")
    fit_bare = model.Fit(corner="", window=window, bands=bands, icp=icp, c_int=640e-15 * cfactor)
    band = model.pick_band(fit_bare, n)
    volts = fit_bare.volts_for(band, model.T_REF / n)
    gain = fit_bare.loop_gain(n, band, volts)
    return {"estimate_band": band, "estimate_vctrl_v": volts,
            "estimate_slope_ps_per_v": abs(fit_bare.slope(band, volts)) * 1e12, "estimate_loop_gain": gain,
            "estimate_bw_mhz": model.bandwidth(gain) / 1e6}


def ring_window(text):
    """The ring runs' control voltages from the CPU lines of a log that did not print them."""
    volts = sorted({int(whole) + int(part) / 1000 for whole, part in
                    re.findall(r"^cpu_ring_b\d+_v(\d+)_(\d+)_r0_s = ", text, re.MULTILINE)})
    if len(volts) != 2:
        raise edges.MeasurementError(f"ring runs at {volts} V, two control voltages needed")
    return {"ring_window_low_v": volts[0], "ring_window_high_v": volts[1]}


def later(job, bare, fmax):
    """Divider at the ring's top, or the retimer's window at the band the search picks."""
    kind, n = job
    if kind == "divider":
        values, works = _divider(TOP_MARGIN * fmax, n)
        return {f"divider_ratio_n{n}": values["div_period_ratio"],
                f"divider_settle_clk_n{n}": values["div_settle_clk"], f"divider_works_n{n}": int(works)}
    from mdll import bench
    band = model.pick_band(bare, n)
    volts = bare.volts_for(band, model.T_REF / n)
    after_fall, lead, lag, windows = bench.retime_margins(band, volts, n)
    return {f"retime_band_n{n}": band, f"retime_vctrl_n{n}_v": volts, f"retime_open_after_fall_n{n}": after_fall,
            f"retime_lead_n{n}": lead, f"retime_lag_n{n}": lag, f"retime_windows_n{n}": windows}


def _divider(fclk, n):
    from mdll import bench
    return bench.divider_check(fclk, n)


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def crossing():
    corner = spice.current_corner()
    print(f"corner {corner['name']}: {corner['process']} devices, {corner['vdd']:g} V, {corner['temp']:g} C, "
          + ", ".join(f"{key} {value:g}" for key, value in corner["params"].items()), flush=True)
    figures, failed = {}, {}

    def guarded(block, function):
        try:
            return function()
        except (spice.SimulationError, edges.MeasurementError, ValueError) as error:
            failed[block] = str(error)
            print(f"{block} does not work: {error}", flush=True)
            return None

    # the pump's matched window sets where the ring runs
    window = None
    pump = guarded("cp", pump_decks.dc_figures)
    if pump:
        figures |= pump
        window = guarded("cp", lambda: fit.matched_window(pump))
    if not window:
        window = fit.CONTROL
        print(f"ring runs at the control range's ends {window} for want of the pump's window", flush=True)

    jobs = ["cp_charge", "saff", "pfd", "bias", "refrx", "outbuf"] + [(b, v) for b in range(16) for v in window]

    def one(job):
        if isinstance(job, tuple):
            return guarded("ring", lambda: fit.ring_period(job)[0])
        if job == "cp_charge":
            return guarded("cp", lambda: pump_decks.charge_figures(pump)) if pump else None
        return guarded(job, lambda: simple(job))

    results = dict(zip(jobs, fit.parallel(one, jobs)))
    vdd = corner["vdd"]
    for block in SIMPLE:
        if results[block] is not None:
            figures |= renamed(block, results[block])
            for reason in simple_works(block, results[block], vdd):
                failed.setdefault(block, reason)
                print(f"{block} does not work: {reason}", flush=True)
    if results["cp_charge"] is not None:
        figures |= results["cp_charge"]

    # range, then the divider at the ring's top and the windows at both ends of the ratio range
    periods = {job: value for job, value in results.items() if isinstance(job, tuple)}
    bare = None
    if all(value is not None for value in periods.values()):
        made = guarded("ring", lambda: ring_figures(periods, window))
        if made:
            bare, ring = made
            figures |= ring
    if bare is not None:
        jobs = [("divider", n) for n in RATIOS] + [("retime", n) for n in RATIOS]
        for (kind, n), result in zip(jobs, fit.parallel(
                lambda job: guarded(job[0], lambda: later(job, bare, figures["fmax_ghz"] * 1e9)), jobs)):
            if result is not None:
                figures |= result
                if kind == "divider" and not result[f"divider_works_n{n}"]:
                    failed.setdefault("divider", f"does not count N = {n} at {TOP_MARGIN:g} times the top")
        figures["divider_fclk_ghz"] = TOP_MARGIN * figures["fmax_ghz"]
        if "cp_idn_ua" in figures:
            figures |= loop_estimate(figures, corner["params"]["cfactor"])
    else:
        for block in ("divider", "retime"):
            failed.setdefault(block, "not run, for want of the ring's range")

    for key, value in figures.items():
        say(key, value)
    missed = 0
    print("  row                         figure      limit               margin")
    for name, value, limit, margin in judge(rows(), figures):
        verdict = "meets" if margin >= 0 else "misses"
        missed += margin < 0
        print(f"  {name:26s}  {value:10.4g}  {limit:18s}  {margin:+10.4g}  {verdict}")
    for block in ["refrx", "bias", "ring", "divider", "retime", "pfd", "cp", "saff", "outbuf"]:
        print(f"block {block}: {'does not work: ' + failed[block] if block in failed else 'works'}")
    say("blocks_failed", len(failed))
    say("rows_missed", missed)
    return 1 if failed or missed else 0


def main():
    try:
        if sys.argv[1:2] == ["--estimate"]:
            # the estimate from a finished run's log, at that run's cfactor
            text = open(sys.argv[2]).read()
            figures = spice.figures(text)
            if "ring_window_low_v" not in figures:
                figures |= ring_window(text)
            for key, value in loop_estimate(figures, float(sys.argv[3])).items():
                say(key, value)
            return 0
        return crossing()
    except (spice.SimulationError, edges.MeasurementError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
