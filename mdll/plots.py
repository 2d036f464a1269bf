# ------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run and the fits
# ------------------------------------------------------------------
import argparse
import math
import sys
import tomllib
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from mdll import bench, edges, fit, model, noise
from mdll import tuning as tuning_data
from mdll.sheet import Run, SheetError

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "plots"
FITS = ROOT / "fits"
LIMITS = ROOT / "signoff" / "mdll.limits.toml"
CORNERS = ("tt", "ss", "ff")
N_RATED = 16
PULLIN_CYCLES = 64
LOCK_ERROR_PS = 3.0
TABLE_HEADER = ["cycle", "refg-refck_ps", "refg_interval_ps", "error_ps", "model_ps"]
SOURCES = {"rj_ring_white_ps": "ring, white", "rj_ring_flicker_ps": "ring, flicker",
           "rj_bias_ps": "bias", "rj_pump_ps": "charge pump", "rj_reference_ps": "reference receiver",
           "rj_outbuf_ps": "output buffer"}
DPI = 100


class PlotError(ValueError):
    pass


def caption(figure, run_folder, kind):
    figure.text(0.01, 0.01, f"mdll/plots.py from {run_folder} ({kind})", fontsize=7, color="0.35")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------

def band_ends(run, corner):
    """{band: (fmin, fmax) in GHz} printed by the blocks bench, or {} when the bench printed none."""
    ends = {}
    for band in range(16):
        low = run.figure("blocks", f"band{band}_fmin_ghz", corner)
        high = run.figure("blocks", f"band{band}_fmax_ghz", corner)
        if (low is None) != (high is None):
            raise PlotError(f"{corner}: band {band} has one end printed and not the other")
        if low is not None:
            ends[band] = (low, high)
    return ends


def tuning(run, run_folder, fits, path):
    figure, axes = plt.subplots(2, len(CORNERS), figsize=(10, 6.4), sharex=True, sharey="row")
    for column, corner in enumerate(CORNERS):
        axis, lower = axes[0, column], axes[1, column]
        ends = band_ends(run, corner)
        sweep_path = Path(fits) / f"tuning_{corner}.csv"
        axis.axhspan(3.0, 5.0, color="0.92", zorder=0)
        if sweep_path.exists():
            sweep = tuning_data.read_points(sweep_path)
            for band, (volts, ghz) in sorted(sweep.items()):
                colour = plt.cm.viridis(band / 15)
                grid = np.linspace(volts[0], volts[-1], 61)
                axis.plot(grid, tuning_data.curve(volts, ghz, grid), lw=0.8, color=colour)
                axis.plot(volts, ghz, ".", ms=3, color=colour)
                middle, kvco = tuning_data.gains(volts, ghz)
                lower.plot(middle, kvco, ".-", ms=3, lw=0.8, color=colour)
            source = f"{sweep_path.name}, {len(sweep[0][0])} points a band"
        else:
            corner_fit = model.load_fit(Path(fits) / f"{corner}.json")
            volts = np.linspace(*corner_fit.window, 31)
            for band in sorted(corner_fit.bands):
                ghz = [1e-9 / corner_fit.period(band, v) for v in volts]
                axis.plot(volts, ghz, lw=0.9, ls="--", color=plt.cm.viridis(band / 15))
            lower.text(0.5, 0.5, "no sweep at this corner", ha="center", va="center", transform=lower.transAxes)
            source = f"no sweep, {corner}.json's lines"
        for band, (low, high) in ends.items():
            axis.plot(fit.WINDOW, (low, high), "kx", ms=4)
        lock = run.figure("loop", "vctrl_lock_v", corner)
        if lock is not None:
            axis.plot([lock], [model.F_REF * N_RATED / 1e9], "r*", ms=7)
        missing = "" if ends else ", no band ends"
        axis.set_title(f"{corner}: {source}{missing}", fontsize=8)
        lower.set_xlabel("VCTRL (V)")
        axis.grid(alpha=0.3)
        lower.grid(alpha=0.3)
    axes[0, 0].set_ylabel("output frequency (GHz)")
    axes[1, 0].set_ylabel("Kvco between points (GHz/V)")
    figure.suptitle("Tuning of bands 0 (top) to 15 from the ring bench sweep (schematic): dots measured, "
                    "curves through them;\nx: the run's band ends; star: the loop's in-situ lock point; "
                    "grey: 3.0 to 5.0 GHz", fontsize=9)
    caption(figure, run_folder, "schematic ring bench")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


# ------------------------------------------------------------------
# Lock transient
# ------------------------------------------------------------------

def read_cycle_table(text):
    """The loop bench's cycle table as an array (cycles x 5, NaN for a missing model value),
    or None when the log has no table. A table that breaks off or is out of shape fails."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.split() == TABLE_HEADER]
    if not starts:
        return None
    if len(starts) > 1:
        raise PlotError("the cycle table is printed twice")
    rows = []
    for number, line in enumerate(lines[starts[0] + 1:], start=starts[0] + 2):
        fields = line.split()
        if not fields or not fields[0].isdigit():
            break
        if len(fields) != len(TABLE_HEADER):
            raise PlotError(f"cycle table line {number}: {len(fields)} fields, {len(TABLE_HEADER)} expected")
        try:
            row = [float("nan") if field == "-" else float(field) for field in fields]
        except ValueError:
            raise PlotError(f"cycle table line {number}: {line.strip()!r} is not numbers") from None
        if any(math.isnan(value) for value in row[:4]):
            raise PlotError(f"cycle table line {number}: a measured column is empty")
        if int(row[0]) != len(rows) + 1:
            raise PlotError(f"cycle table line {number}: cycle {int(row[0])}, {len(rows) + 1} expected")
        rows.append(row)
    if not rows:
        raise PlotError("the cycle table has a header and no rows")
    return np.array(rows)


def lock_transient(run, run_folder, fits, path):
    fit = model.load_fit(Path(fits) / "tt.json")
    band = model.pick_band(fit, N_RATED)
    preset = sum(fit.window) / 2
    errors, voltages = model.run_loop(fit, N_RATED, band, preset, model.MID_CODE, PULLIN_CYCLES)
    errors_ps = errors * 1e12
    inside = np.abs(errors_ps) < LOCK_ERROR_PS
    settled = next((index + 1 for index in range(inside.size) if inside[index:].all()), None)

    log = run.log("loop", "tt")
    table = read_cycle_table(log.path.read_text()) if log else None

    figure, axes = plt.subplots(1, 2, figsize=(10, 3.6))
    cycles = np.arange(1, errors.size + 1)
    axis = axes[0]
    axis.plot(cycles, errors_ps, "C0.-", ms=3, label="phase error")
    axis.axhspan(-LOCK_ERROR_PS, LOCK_ERROR_PS, color="0.92", zorder=0)
    axis.set_xlabel("reference cycle after the phase release")
    axis.set_ylabel("fb less reference (ps)")
    twin = axis.twinx()
    twin.plot(cycles, voltages, "C1-", lw=1, label="VCTRL")
    twin.set_ylabel("VCTRL (V)", color="C1")
    note = f"\ninside {LOCK_ERROR_PS:g} ps from cycle {settled}" if settled else ""
    axis.set_title(f"model, fits/tt.json, N = {N_RATED}, band {band}, VCTRL preset {preset:.2f} V{note}",
                   fontsize=8)
    axis.grid(alpha=0.3)

    axis = axes[1]
    if table is None:
        axis.text(0.5, 0.5, "the run's loop bench printed no cycle table", ha="center", va="center",
                  transform=axis.transAxes)
        axis.set_axis_off()
    else:
        axis.plot(table[:, 0], table[:, 3], "C3.-", ms=3, label="schematic (loop bench)")
        axis.plot(table[:, 0], table[:, 4], "C0--", lw=1, label="model from the same start")
        axis.axhspan(-LOCK_ERROR_PS, LOCK_ERROR_PS, color="0.92", zorder=0)
        axis.set_xlabel("reference cycle after the phase release")
        axis.set_ylabel("fb less reference (ps)")
        start = run.figure("loop", "vctrl_start_v", "tt")
        where = f", VCTRL start {start:.4g} V" if start is not None else ""
        axis.set_title(f"schematic loop at tt, whole deck, N = {N_RATED}{where}", fontsize=8)
        axis.legend(fontsize=7)
        axis.grid(alpha=0.3)
    figure.suptitle("Lock transient from the phase release; grey: the 3 ps lock band", fontsize=9)
    caption(figure, run_folder, "model left, schematic right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


# ------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------

def noise_spectra(run, fits):
    """Edge-time PSD of each source from the run's noise decks at tt, and the estimate's figures.

    noise.estimate returns integrals only, so its integrands are caught on the way out and named
    by matching their integrals to the figures it returns.
    """
    folder = run.folder / "spec" / "blocks" / "tt"
    fit = model.load_fit(Path(fits) / "tt.json")
    band = run.figure("blocks", "band_4ghz", "tt")
    logged_volts = run.figure("blocks", "vctrl_4ghz_v", "tt")
    if band is None or logged_volts is None:
        raise PlotError("the blocks bench at tt printed no band_4ghz and vctrl_4ghz_v")
    band = int(band)
    volts = fit.volts_for(band, model.T_REF / N_RATED)
    if volts is None or abs(volts - logged_volts) > 1e-3:
        raise PlotError(f"fits/tt.json puts 4.0 GHz at {volts} V in band {band}, the run at {logged_volts} V")
    period = fit.period(band, volts)

    time, (fb, *currents) = edges.read_wrdata(folder / "isf" / "isf.txt")
    kicks, charges, nodes = noise.kicks_from_currents(time, currents)
    vdd = tt_vdd()
    rises = noise.full_swing_rises(time, fb, vdd)
    rises = rises[rises > noise.WARM - 4 * period]
    shifts, phases, measured, residual = noise.edge_shifts(rises, kicks)
    sensitivity = shifts / charges
    table = {node: (phases[nodes == node], sensitivity[nodes == node]) for node in range(noise.NODES)}
    stage = noise.read_stage_table((folder / "noise" / "run.log").read_text(), noise.POINTS)
    bias = noise.read_bias_table((folder / "noise_bias" / "run.log").read_text())
    chains = {}
    for name in noise.CHAINS:
        deck = folder / f"{name}_noise"
        chains[name] = noise.chain_from_run(name, (deck / "run.log").read_text(), deck, vdd)

    caught = []
    integrate = noise.integrate

    def catching(frequencies, psd, band=noise.BAND):
        caught.append((np.asarray(frequencies), np.asarray(psd)))
        return integrate(frequencies, psd, band)

    noise.integrate = catching
    try:
        figures = noise.estimate(fit, band, volts, (table, measured, residual), stage, bias, chains, N_RATED)
    finally:
        noise.integrate = integrate

    for name, value in figures.items():
        logged = run.figure("blocks", name, "tt")
        if logged is not None and not math.isclose(value, logged, rel_tol=2e-3, abs_tol=1e-3):
            raise PlotError(f"{name}: {value:.4g} from the run's decks and fits/tt.json, {logged:.4g} in the log")
    spectra = {}
    for frequencies, psd in caught:
        rms = integrate(frequencies, psd) * 1e12
        named = [name for name in SOURCES if math.isclose(rms, figures[name], rel_tol=1e-9, abs_tol=1e-15)]
        if len(named) != 1 or named[0] in spectra:
            raise PlotError("a spectrum of the estimate cannot be matched to one source")
        spectra[named[0]] = (frequencies, psd)
    if set(spectra) != set(SOURCES):
        raise PlotError(f"the estimate gave no spectrum for {sorted(set(SOURCES) - set(spectra))}")
    return spectra, figures


def tt_vdd():
    with open(LIMITS, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    return corners["tt"]["vdd"]


def phase_noise(run, run_folder, fits, path):
    spectra, figures = noise_spectra(run, fits)
    carrier = model.F_REF * N_RATED
    figure, axis = plt.subplots(figsize=(7, 4.4))
    total = None
    for name, (frequencies, psd) in spectra.items():
        # one-sided edge-time PSD over 2 gives the SSB phase noise once scaled by (2 pi f0)^2
        level = (2 * math.pi * carrier) ** 2 * psd / 2
        total = level if total is None else total + level
        axis.semilogx(frequencies, 10 * np.log10(np.maximum(level, 1e-30)), lw=1,
                      label=f"{SOURCES[name]}, {figures[name]:.3g} ps rms")
    axis.semilogx(frequencies, 10 * np.log10(total), "k-", lw=1.5, label=f"sum of the {len(spectra)}")
    axis.set_xlabel("offset from 4.0 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(bottom=max(np.min(10 * np.log10(total)) - 40, -200))
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("Phase noise by source at tt, N = 16: an ESTIMATE from .noise, the ring's ISF and the\n"
                   "receiver's and buffer's trip points, not a periodic noise analysis (BSIM-CMG default noise).\n"
                   f"Total {figures['rj_ps']:.3g} ps rms from 10 kHz to 100 MHz", fontsize=8)
    caption(figure, run_folder, "estimate, schematic decks")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

PLOTS = {"tuning.png": tuning, "lock.png": lock_transient, "phase_noise.png": phase_noise}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mdll.plots")
    parser.add_argument("run", help="sign-off output folder, for example build/signoff/mdll")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--fits", default=str(FITS))
    parser.add_argument("--label", help="name of the run in the captions, by default its folder")
    args = parser.parse_args(argv)
    try:
        run = Run(args.run)
    except (SheetError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)

    # a plot that fails is removed, so no picture from an older run is left beside the new ones
    failed = 0
    for name, function in PLOTS.items():
        path = output / name
        try:
            function(run, args.label or args.run, args.fits, path)
            print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)")
        except (PlotError, SheetError, ValueError, OSError, edges.MeasurementError) as error:
            path.unlink(missing_ok=True)
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
