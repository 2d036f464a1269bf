# ------------------------------------------------------------------
# pullin.py  pull-in from a frequency offset, transistors and model
# ------------------------------------------------------------------
"""python3 -m mdll.pullin FIT.json [--offset PCT ...] [--cycles K] [--waves RUN_FOLDER]

A failed simulation or measurement, or a start that does not pull in, ends it with a non-zero exit.
"""

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

from mdll import bench, edges, fit, model, spice
from mdll.edges import MeasurementError

N_RATED = fit.N_RATED
CYCLES = 10
OFFSETS = (-0.05, 0.05)
COUNT_TOLERANCE = 1
LOCK_BAND = 3e-12

# The gate's output stage runs on the ring's bias, so its delay moves with vctrl (41.2 ps at 337 mV
# and 44.5 ps at 289 mV, tt) and the release's delay is only good to a few ps later on.
OWN_EDGE = 5e-12

# loop.sp's wrdata columns, with the PFD's window and outputs added after them
COLUMNS = {"refck": 0, "refg": 1, "fb": 2, "vctrl": 4, "sel": 5, "selp": 11, "up": 12, "dn": 13}
WRDATA_END = "v(hold) v(oow)\n"
WRDATA_MORE = " v(xdut.selp) v(xdut.up) v(xdut.dn)"


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


# ------------------------------------------------------------------
# Start and model
# ------------------------------------------------------------------

def frequency_error(corner_fit, band, volts, n=N_RATED):
    """N ring periods less the reference period at the control voltage (positive: ring slow)."""
    return n * corner_fit.period(band, volts) - model.T_REF


def start_volts(corner_fit, band, offset, n=N_RATED):
    """Control voltage where the ring runs offset (a share, negative: slow) off n times f_ref."""
    if not (isinstance(offset, (int, float)) and math.isfinite(offset) and -0.5 < offset < 0.5 and offset):
        raise ValueError(f"frequency offset {offset!r} is no share between -0.5 and 0.5")
    period = model.T_REF / n / (1 + offset)
    volts = corner_fit.volts_for(band, period)
    if volts is None:
        raise MeasurementError(f"band {band} does not reach {1e-9 / period:.3f} GHz inside the window "
                               f"{corner_fit.window[0]:.3f} to {corner_fit.window[1]:.3f} V")
    return volts


def preset_offset(corner_fit, n):
    """Band and frequency offset at the release of a cold start: the band whose ring at the
    preset, mid window, runs nearest n times f_ref, as the search's pair step keeps it."""
    centre = sum(corner_fit.window) / 2
    target = model.T_REF / n
    offsets = {band: target / corner_fit.period(band, centre) - 1 for band in corner_fit.bands}
    band = min(offsets, key=lambda band: abs(offsets[band]))
    return band, offsets[band]


def model_pullin(corner_fit, n, band, volts, code, cycles):
    """The model's error at each reference edge, the error that its window acted on, and the
    control voltage before that edge's pump charge, with one more after the last charge. The
    error itself is carried from cycle to cycle (model.run_window):

        e[k+1] = e[k] + shift(e[k]) + N T(V[k+1]) - T_ref
    """
    raw, clipped, _, voltages = model.run_window(corner_fit, n, band, volts, code, cycles)
    after = voltages[-1] + corner_fit.charge(clipped[-1], voltages[-1], code) / corner_fit.c_int
    return raw, clipped, np.append(voltages, after)


def window_shift(errors, frequency_errors):
    """Phase that the window added to the ring in each cycle but the last:

        s[k] = e[k+1] - e[k] - (N T(V[k+1]) - T_ref)

    A replacement that resets the error to zero gives -e[k]; a ring that the window leaves alone
    gives 0. frequency_errors holds N T(V) - T_ref before each cycle's charge and after the last.
    """
    errors = np.asarray(errors, float)
    frequency_errors = np.asarray(frequency_errors, float)
    if errors.ndim != 1 or errors.size < 2 or frequency_errors.shape != (errors.size + 1,):
        raise MeasurementError(f"{errors.size} errors need {errors.size + 1} frequency errors, got {frequency_errors.size}")
    return errors[1:] - errors[:-1] - frequency_errors[1:-1]


def model_inside(raw, n=N_RATED):
    """Cycles whose error lies inside the model's window, half a ring period either side."""
    return np.abs(np.asarray(raw, float)) <= model.T_REF / n / 2


# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------

def window_count(inside):
    """First cycle (from 1) from which every later cycle lies inside the window; None if the
    last one does not."""
    inside = np.asarray(inside)
    if inside.ndim != 1 or not inside.size or inside.dtype != bool:
        raise MeasurementError(f"window flags must be a non-empty row of booleans, got {inside!r}")
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    return int(outside[-1] + 2) if outside.size else 1


def right_way(frequency_errors, band=LOCK_BAND):
    """For each cycle, whether its pump charge shrank the ring's frequency error.

    frequency_errors holds the error before each cycle's charge and the one after the last. A
    cycle that starts within band of zero is frequency-locked and its charge tracks phase, so it
    passes when it stays within band.
    """
    errors = np.asarray(frequency_errors, float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasurementError(f"frequency errors must be a finite row of two or more, got {frequency_errors!r}")
    before, after = np.abs(errors[:-1]), np.abs(errors[1:])
    return np.where(before <= band, after <= band, after < before)


def verdict(moves, count_transistor, count_model, tolerance=COUNT_TOLERANCE):
    """Pass when every cycle moved the right way and both counts exist within tolerance."""
    if count_transistor is None or count_model is None:
        return False
    return bool(np.all(moves)) and abs(count_transistor - count_model) <= tolerance


# ------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------

def deck_text(body=None):
    body = (bench.BENCHES / "loop.sp").read_text() if body is None else body
    if body.count(WRDATA_END) != 1:
        raise MeasurementError("loop.sp's wrdata line does not end with v(hold) v(oow)")
    return body.replace(WRDATA_END, WRDATA_END[:-1] + WRDATA_MORE + "\n")


def transistor_run(band, code, volts, cycles, name, waves_from=None):
    """The loop deck from the release for the given cycles and half a cycle more, so that the
    last charge has reached vctrl. With waves_from, the waves of an earlier run in that folder
    are read instead, and its deck must be exactly the one that this run would write."""
    stop = fit.FIRST_EDGE + (cycles + 0.6) * model.T_REF
    params = fit.release_deck(band, volts, stop, code, step=fit.ACQUISITION_STEP)
    if waves_from is None:
        _, _, folder = spice.run(name, deck_text(), params)
        return edges.read_wrdata(folder / "loop.txt")
    folder = Path(waves_from) / name
    lines = deck_text().split("\n")
    wanted = lines[0] + "\n" + spice.compose("\n".join(lines[1:]), params)
    try:
        written = (folder / "deck.sp").read_text()
    except OSError as error:
        raise MeasurementError(f"no earlier run in {folder}: {error}") from error
    if written != wanted:
        raise MeasurementError(f"the deck in {folder} is not the one this run would write")
    return edges.read_wrdata(folder / "loop.txt")


def high_time(time, value, level, start, stop):
    """Time the wave spends above level between start and stop."""
    span = (time >= start) & (time <= stop)
    if np.count_nonzero(span) < 2:
        raise MeasurementError(f"no samples from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    high = (value[span] > level).astype(float)
    return float(np.trapezoid(high, time[span]))


def transistor_cycles(time, waves, vdd, cycles):
    """One row a reference cycle from the release on.

    Each cycle's fb is the first ring rise after its window (sel) opens, the divided edge. The
    reference edge is refck plus the gate's delay at the release. A refg within 5 ps of it is the
    reference's own; one made later by the gate's enable opening on a reference already high is
    not. The cycle is inside when the reference edge comes while sel is high and its refg is its
    own. The control voltage is read half a reference period ahead of the edge, between windows.
    """
    if len(waves) <= max(COLUMNS.values()):
        raise MeasurementError(f"{len(waves)} waves, the pull-in run writes {max(COLUMNS.values()) + 1}")
    half = vdd / 2
    wave = {name: waves[column] for name, column in COLUMNS.items()}
    table = {name: edges.crossings(time, wave[name], half) for name in ("refck", "refg")}
    refck, refg, delay = bench.reference_cycles(table, cycles)
    reference = refck + delay
    if reference[-1] + model.T_REF / 2 > time[-1]:
        raise MeasurementError(f"the run ends at {time[-1] * 1e9:.3f} ns, before the last cycle's charge")
    opens = edges.crossings(time, wave["sel"], half)
    closes = edges.crossings(time, wave["sel"], half, rising=False)
    fb = edges.crossings(time, wave["fb"], half)

    rows = []
    for index in range(1, cycles + 1):
        edge = reference[index]
        near = opens[np.abs(opens - edge) < model.T_REF / 2]
        if near.size != 1:
            raise MeasurementError(f"cycle {index}: {near.size} windows within half a reference period of its edge")
        shut = closes[closes > near[0]]
        rise = fb[fb > near[0]]
        if not shut.size or not rise.size:
            raise MeasurementError(f"cycle {index}: the window at {near[0] * 1e9:.3f} ns has no close or no fb after it")
        gated = refg[index]
        own = bool(np.isfinite(gated) and abs(gated - refck[index] - delay) < OWN_EDGE)
        start, stop = edge - model.T_REF / 2, edge + model.T_REF / 2
        rows.append({
            "cycle": index,
            "error": rise[0] - edge,
            "volts": float(np.interp(start, time, wave["vctrl"])),
            "open": near[0] - rise[0],
            "close": shut[0] - rise[0],
            "refg": gated - rise[0] if np.isfinite(gated) else math.nan,
            "own": own,
            "inside": own and near[0] < edge < shut[0],
            "up": high_time(time, wave["up"], half, start, stop),
            "down": high_time(time, wave["dn"], half, start, stop),
        })
    after = float(np.interp(reference[-1] + model.T_REF / 2, time, wave["vctrl"]))
    return rows, after, delay


# ------------------------------------------------------------------
# One start
# ------------------------------------------------------------------

def pull_in(corner_fit, band, code, offset, cycles=CYCLES, n=N_RATED, waves_from=None):
    """The transistor run and the model from the same start. Returns its figures."""
    volts = start_volts(corner_fit, band, offset, n)
    sign = "slow" if offset < 0 else "fast"
    name = f"pullin_{sign}_{abs(offset) * 100:g}pct"
    started = time.time()
    waves_time, waves = transistor_run(band, code, volts, cycles, name, waves_from)
    rows, after, delay = transistor_cycles(waves_time, waves, spice.current_corner()["vdd"], cycles)
    raw, clipped, predicted = model_pullin(corner_fit, n, band, volts, code, cycles)

    volts_run = np.array([row["volts"] for row in rows] + [after])
    slip = [frequency_error(corner_fit, band, v, n) for v in volts_run]
    slip_model = [frequency_error(corner_fit, band, v, n) for v in predicted]
    moves = right_way(slip)
    moves_model = right_way(slip_model)
    shift = window_shift([row["error"] for row in rows], slip)
    shift_model = window_shift(raw, slip_model)
    count = window_count(np.array([row["inside"] for row in rows]))
    count_model = window_count(model_inside(raw, n))
    net_model = [error - corner_fit.balance(v, code) for error, v in zip(clipped, predicted)]
    return {"sign": sign, "offset": offset, "volts": volts, "rows": rows, "after": after, "delay": delay,
            "raw": raw, "clipped": clipped, "predicted": predicted, "moves": moves,
            "moves_model": moves_model, "net_model": net_model, "slip": slip, "shift": shift,
            "shift_model": shift_model, "count": count, "count_model": count_model,
            "pass": verdict(moves, count, count_model), "wall": time.time() - started}


def report(result, corner_fit, band, n=N_RATED):
    tag = result["sign"]
    rows = result["rows"]
    say(f"{tag}_offset_pct", 100 * result["offset"])
    say(f"{tag}_vctrl_start_v", result["volts"], 5)
    say(f"{tag}_frequency_error_ps", frequency_error(corner_fit, band, result["volts"], n) * 1e12)
    say(f"{tag}_gate_delay_ps", result["delay"] * 1e12)
    say(f"{tag}_first_error_ps", rows[0]["error"] * 1e12)
    say(f"{tag}_first_error_model_ps", result["raw"][0] * 1e12)
    print(f"  {tag}: cycle  error_ps  model_ps  clip_ps  vctrl_mv  model_mv  slip_ps  open_ps  close_ps"
          "  refg_ps  own  inside  up_ps  dn_ps  model_net_ps  shift_ps  model_shift_ps  right  model_right")
    for index, row in enumerate(rows):
        seen = result["net_model"][index]
        refg = f"{row['refg'] * 1e12:7.1f}" if np.isfinite(row["refg"]) else "      -"
        last = index == len(rows) - 1
        shift = "       -" if last else f"{result['shift'][index] * 1e12:8.1f}"
        shift_model = "             -" if last else f"{result['shift_model'][index] * 1e12:14.1f}"
        print(f"  {tag}: {row['cycle']:5d}  {row['error'] * 1e12:8.1f}  {result['raw'][index] * 1e12:8.1f}"
              f"  {result['clipped'][index] * 1e12:7.1f}  {row['volts'] * 1e3:8.2f}"
              f"  {result['predicted'][index] * 1e3:8.2f}  {result['slip'][index] * 1e12:7.1f}"
              f"  {row['open'] * 1e12:7.1f}  {row['close'] * 1e12:8.1f}"
              f"  {refg}  {int(row['own']):3d}  {int(row['inside']):6d}  {row['up'] * 1e12:5.1f}"
              f"  {row['down'] * 1e12:5.1f}  {seen * 1e12:12.1f}  {shift}  {shift_model}"
              f"  {int(result['moves'][index]):5d}  {int(result['moves_model'][index]):11d}")
    print(f"  {tag}: after  {'':8s}  {'':8s}  {'':7s}  {result['after'] * 1e3:8.2f}"
          f"  {result['predicted'][-1] * 1e3:8.2f}")
    say(f"{tag}_vctrl_end_v", result["after"], 5)
    say(f"{tag}_vctrl_end_model_v", result["predicted"][-1], 5)
    say(f"{tag}_wrong_way_cycles", int(np.count_nonzero(~result["moves"])))
    say(f"{tag}_wrong_way_cycles_model", int(np.count_nonzero(~result["moves_model"])))
    say(f"{tag}_window_cycle", math.nan if result["count"] is None else result["count"])
    say(f"{tag}_window_cycle_model", math.nan if result["count_model"] is None else result["count_model"])
    say(f"{tag}_pullin_pass", int(result["pass"]))
    say(f"{tag}_wall_s", result["wall"])


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def load(path):
    """The fit and its lock point. A fit without one, or of another corner, fails."""
    try:
        corner_fit = model.load_fit(path)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"fit {path}: {error}") from error
    corner = spice.current_corner()["name"]
    if corner_fit.corner != corner:
        raise MeasurementError(f"fit {path} is for {corner_fit.corner}, the run is at {corner}")
    band, volts = corner_fit.extra.get("lock_band"), corner_fit.extra.get("lock_vctrl_v")
    if not isinstance(band, int) or band not in corner_fit.bands or not isinstance(volts, float):
        raise MeasurementError(f"fit {path} holds no in-situ lock point (lock_band {band!r}, lock_vctrl_v {volts!r})")
    return corner_fit, band, volts


def calibration(corner_fit, band, volts):
    """Band, lock voltage and code that the logic's calibration reaches on the fit. A band other
    than the fit's gets its own in-situ lock point, as the loop bench does. A calibration that
    fails ends the run."""
    calibrated, code = bench.calibrate(corner_fit)
    if calibrated != band:
        print(f"calibration ends on band {calibrated}, the fit's lock point is on band {band}", flush=True)
        runs = fit.lock_point(corner_fit, calibrated, N_RATED)
        volts = fit.take_insitu(corner_fit, calibrated, runs, N_RATED)
        for run_volts, period in sorted(runs):
            print(f"  insitu {run_volts:.5f} V  {period * 1e12:.3f} ps")
    return calibrated, volts, code


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mdll.pullin")
    parser.add_argument("fit")
    parser.add_argument("--offset", type=float, action="append", help="frequency offset in %%, negative: slow")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--waves", help="judge the waves of an earlier run in this folder instead of running")
    options = parser.parse_args(arguments)
    offsets = [value / 100 for value in options.offset] if options.offset else list(OFFSETS)
    try:
        if options.cycles < 2:
            raise MeasurementError(f"{options.cycles} cycles, 2 or more needed")
        corner_fit, band, volts = load(options.fit)
        say("fit_band", band)
        say("fit_vctrl_lock_v", volts, 5)
        band, volts, code = calibration(corner_fit, band, volts)
        say("band", band)
        say("vctrl_lock_v", volts, 5)
        say("code", code)
        say("loop_gain", corner_fit.loop_gain(N_RATED, band, volts, code))
        say("beta", corner_fit.beta)
        centre = sum(corner_fit.window) / 2
        say("preset_frequency_offset_pct", 100 * (model.T_REF / N_RATED / corner_fit.period(band, centre) - 1))
        print("  cold start at the preset:  n  band  offset_pct")
        for ratio in range(12, 21):
            chosen, offset = preset_offset(corner_fit, ratio)
            print(f"  cold start at the preset: {ratio:2d}  {chosen:4d}  {100 * offset:10.2f}")
        for offset in offsets:
            start_volts(corner_fit, band, offset)
        results = fit.parallel(lambda offset: pull_in(corner_fit, band, code, offset, options.cycles,
                                                      waves_from=options.waves), offsets)
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for result in results:
        report(result, corner_fit, band)
    passed = all(result["pass"] for result in results)
    say("pullin_pass", int(passed))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
