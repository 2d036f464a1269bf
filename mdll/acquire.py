# ------------------------------------------------------------------
# acquire.py  acquisition and the out-of-window flag on transistors
# ------------------------------------------------------------------
"""python3 -m mdll.acquire bench
python3 -m mdll.acquire BAND VOLTS N [M] [CODE]
python3 -m mdll.acquire flag

bench runs acquisition on transistors from the corner's worst residual over N = 12 to 20, with the
band that the logic's search keeps and the preset. The deck's own flops hand over by the logic's
rule on the transistors' flags, and the run stops four injected cycles later. The second
form does the same from a given start by hand. flag runs the loop deck from the release at the
lock point of the corner's fit with one reference edge moved 1 ns early and one 1 ns late.
"""

import os
import sys
from pathlib import Path

import numpy as np

from mdll import cycle, edges, fit, model, rmf, spice

BENCHES = spice.ROOT / "benches"
T_REF = model.T_REF
REF_START = 0.5e-9
LOGIC_DELAY = 0.1e-9
RAMP = 20e-12
PRESET = 4
WAIT = 4
M_DEFAULT = 3
CONFIRM_BURSTS = 2
INJECTED = 4
ACQUIRE_CYCLES = 100
CLEAR_LEAD = 10e-12
MOVE = 1e-9
MOVED_EDGE = 3
FLAG_CYCLES = 7


# ------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------

def edge_time(k):
    """Rise of reference edge k of the source, edge 0 being its first."""
    return REF_START + k * T_REF


def fall_time(k):
    """Where the logic's outputs change after edge k, on refck's fall."""
    return edge_time(k) + T_REF / 2 + LOGIC_DELAY


def first_release():
    return PRESET + WAIT


def schedule(m, bursts, handover=None):
    """Logic outputs for a run of the given number of bursts.

    handover is the burst after whose hold acq clears, so that the next release is injected.
    Returns the injen, hold and acq steps as (time, level) lists, the release edges and the
    pumped edges of each burst.
    """
    if m < 3:
        raise ValueError(f"re-release period {m} leaves no pumped cycle")
    injen = [(fall_time(PRESET - 1), 1)]
    hold = [(fall_time(first_release() - 1), 0)]
    acq = [(fall_time(PRESET - 1), 1)]
    releases, pumped = [first_release()], []
    for burst in range(bursts):
        if handover is not None and burst > handover:
            break
        start = releases[-1]
        pumped.append(list(range(start + 1, start + m - 1)))
        hold += [(fall_time(start + m - 2), 1), (fall_time(start + m - 1), 0)]
        if handover is not None and burst == handover:
            acq.append((fall_time(start + m - 1), 0))
        releases.append(start + m)
    return injen, hold, acq, releases, pumped


def pwl(steps, vdd, initial):
    points = [f"0 {initial * vdd:g}"]
    level = initial
    for when, new in steps:
        points.append(f"{when:.6g} {level * vdd:g} {when + RAMP:.6g} {new * vdd:g}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def pulses(times, vdd, width=0.5e-9):
    """A train of pulses rising at the given times."""
    steps = []
    for when in times:
        steps += [(when, 1), (when + width, 0)]
    return pwl(steps, vdd, 0) if steps else "0"


def deck(injen, hold, acq, vdd, strobes=(), releases=()):
    """The acquisition deck with the schedule's sources in place of the first release's. strobes
    are the times where the deck's hand-over takes oow, releases those just ahead of each hold's
    clearing where it may clear acq; with none the schedule runs as given."""
    lines = []
    for line in (BENCHES / "acquire.sp").read_text().split("\n"):
        name = line.split()[0].lower() if line.split() else ""
        if name == "vinj":
            line = f"vinj injen 0 {pwl(injen, vdd, 0)}"
        elif name == "vholds":
            line = f"vholds holds 0 {pwl(hold, vdd, 1)}"
        elif name == "vacqs":
            line = f"vacqs acqs 0 {pwl(acq, vdd, 0)}"
        elif name == "vstrobe":
            line = f"vstrobe strobe 0 {pulses(strobes, vdd)}"
        elif name == "vrelease":
            line = f"vrelease release 0 {pulses(releases, vdd)}"
        lines.append(line)
    return "\n".join(lines)


# ------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------

def pulse_widths(time, wave, half, start, stop):
    """Widths of the pulses of wave that rise in (start, stop)."""
    rises = rmf.passes(time, wave, half)
    falls = rmf.passes(time, wave, half, rising=False)
    widths = []
    for rise in rises[(rises > start) & (rises < stop)]:
        after = falls[falls > rise]
        widths.append(float(after[0] - rise) if after.size else np.nan)
    return widths


def cycles(time, waves, vdd, first, count):
    """Per reference edge from edge first on: refck's rise, the refg it let through, the fb rise
    inside the PFD's fb window (selp), the error fb less refg, the on-times of up and down, and
    vctrl and oow at refck's fall."""
    refck, refg, fb, control, sel, flag, up, down, _, _, _, selp = waves
    half = vdd / 2
    rises = rmf.passes(time, refck, half)
    rises = rises[rises > edge_time(first) - 0.2e-9]
    falls = rmf.passes(time, refck, half, rising=False)
    refg_rises = rmf.passes(time, refg, half)
    fb_rises = rmf.passes(time, fb, half)
    opens = rmf.passes(time, selp, half)
    rows = []
    for index, edge in enumerate(rises[:count]):
        after = falls[falls > edge]
        if not after.size:
            break
        sample = after[0]
        gate = refg_rises[(refg_rises > edge) & (refg_rises < edge + T_REF / 2)]
        near = fb_rises[np.abs(fb_rises - edge) < T_REF / 2]
        windowed = [t for t in near if np.interp(t, time, selp) > half]
        opening = opens[np.abs(opens - edge) < T_REF / 2]
        reference = gate[0] if gate.size else np.nan
        # with the wire loads doubled selp can open just after fb's rise, so fb is then the rise
        # nearest the window's opening
        if windowed:
            fb_edge = windowed[0]
        elif near.size and opening.size:
            fb_edge = near[np.argmin(np.abs(near - opening[0]))]
        else:
            fb_edge = near[np.argmin(np.abs(near - reference))] if near.size and gate.size else np.nan
        span = (edge - T_REF / 2, edge + T_REF / 2)
        rows.append({"edge": first + index, "refck": edge, "refg": reference, "fb": fb_edge,
                     "error": fb_edge - reference, "fb_windowed": bool(windowed),
                     "on_up": pulse_widths(time, up, half, *span), "on_dn": pulse_widths(time, down, half, *span),
                     "vctrl": float(np.interp(sample, time, control)),
                     "oow": int(np.interp(sample, time, flag) > half),
                     "sel": int(np.interp(reference, time, sel) > half) if gate.size else 0})
    return rows


def handover_burst(rows, pumped):
    """The burst whose hold clearing also clears acq, by the logic's rule, or None."""
    flags = {row["edge"]: row["oow"] for row in rows}
    clean = []
    for burst, edges_of_burst in enumerate(pumped):
        if any(edge not in flags for edge in edges_of_burst):
            break
        clean.append(all(flags[edge] == 0 for edge in edges_of_burst))
        if len(clean) >= CONFIRM_BURSTS and all(clean[-CONFIRM_BURSTS:]):
            return burst
    return None


def deck_params(band, volts, n, code, stop, step=None):
    return {"band": band, "code": code, "ndiv": n, "vc0": f"{volts:.6f}", "tref": f"{REF_START:g}",
            "tstop": f"{stop:.6g}", "tmax": f"{step or fit.ACQUISITION_STEP:.4g}"}


def run(band, volts, n, m=M_DEFAULT, code=model.MID_CODE, bursts=None, handover=None, name="acquire", step=None):
    vdd = spice.current_corner()["vdd"]
    if bursts is None:
        bursts = (ACQUIRE_CYCLES + m - 1) // m
    injen, hold, acq, releases, pumped = schedule(m, bursts, handover)
    last = releases[-1] + (INJECTED + 1 if handover is not None else m)
    stop = fall_time(last) + 0.1e-9
    _, _, folder = spice.run(name, deck(injen, hold, acq, vdd), deck_params(band, volts, n, code, stop, step))
    time_axis, waves = edges.read_wrdata(folder / "acquire.txt")
    rows = cycles(time_axis, waves, vdd, first_release(), last - first_release() + 1)
    return rows, releases, pumped


def run_closed(band, volts, n, code=model.MID_CODE, name="acquire", step=None):
    """Acquisition that hands over inside the deck by the logic's rule, from the transistors' own
    flags, with one pumped cycle a burst (M = 3), and stops four injected cycles later.

    Returns the rows from the first release, the releases up to the injected one and the pumped
    edges of each burst up to the hand-over.
    """
    m = M_DEFAULT
    vdd = spice.current_corner()["vdd"]
    injen, hold, acq, releases, pumped = schedule(m, (ACQUIRE_CYCLES + m - 1) // m)
    strobes = [fall_time(edge) for burst in pumped for edge in burst]
    clearings = [fall_time(release - 1) - CLEAR_LEAD for release in releases[1:]]
    stop = fall_time(releases[-1] + INJECTED + 1) + 0.1e-9
    _, _, folder = spice.run(name, deck(injen, hold, acq, vdd, strobes, clearings),
                             deck_params(band, volts, n, code, stop, step))
    time_axis, waves = edges.read_wrdata(folder / "acquire.txt")
    acq_falls = rmf.passes(time_axis, waves[9], vdd / 2, rising=False)
    burst = next((index for index, release in enumerate(releases[1:])
                  if acq_falls.size and abs(acq_falls[0] - fall_time(release - 1)) < 0.2e-9), None)
    if burst is None:
        raise edges.MeasurementError(f"no hand-over within {ACQUIRE_CYCLES} cycles")
    releases, pumped = releases[:burst + 2], pumped[:burst + 1]
    count = releases[-1] + INJECTED + 1 - first_release() + 1
    rows = cycles(time_axis, waves, vdd, first_release(), count)
    # the flags as cycles() reads them must give the deck's own hand-over
    found = handover_burst(rows, pumped)
    if found != burst:
        raise edges.MeasurementError(f"the deck handed over after burst {burst}, its flags at refck's fall give {found}")
    return rows, releases, pumped


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def acquisition(band, volts, n, m=M_DEFAULT, code=model.MID_CODE):
    """Acquisition by the logic's rule by hand. With M = 3 the deck hands over itself; with a
    longer period a first run finds the hand-over and a second hands over there."""
    if m == M_DEFAULT:
        rows, releases, pumped = run_closed(band, volts, n, code)
        say("acquire_m", m)
        for key, value in judge(rows, releases, pumped).items():
            say(f"acquire_{key}", value)
        return
    rows, releases, pumped = run(band, volts, n, m, code, name="acquire_search")
    burst = handover_burst(rows, pumped)
    if burst is None:
        print_rows(rows, {edge for burst in pumped for edge in burst}, set())
        raise edges.MeasurementError(f"no hand-over within {ACQUIRE_CYCLES} cycles")
    rows, releases, pumped = run(band, volts, n, m, code, bursts=burst + 2, handover=burst, name="acquire_handover")
    say("acquire_m", m)
    for key, value in judge(rows, releases, pumped).items():
        say(f"acquire_{key}", value)


def rows_before(rows, row):
    """The cycle before row, whose vctrl at refck's fall is where row's pumping starts. A positive
    error (a slow ring) must raise vctrl."""
    return next(earlier for earlier in rows if earlier["edge"] == row["edge"] - 1)


def print_rows(rows, pumped, injected, predicted=None):
    """The transistors' cycles, with the model's error, VCTRL and flag beside each pumped one."""
    predicted = predicted or {}
    print(f"{'edge':>5} {'kind':>8} {'error ps':>9} {'vctrl V':>8} {'up ps':>14} {'dn ps':>14} {'oow':>4}"
          f" {'model ps':>9} {'model V':>8} {'model oow':>9}")
    for row in rows:
        kind = "pumped" if row["edge"] in pumped else "injected" if row["edge"] in injected else ""
        up = " ".join(f"{w * 1e12:.0f}" for w in row["on_up"])
        down = " ".join(f"{w * 1e12:.0f}" for w in row["on_dn"])
        error = f"{row['error'] * 1e12:9.1f}" if kind else f"{'-':>9}"
        line = (f"{row['edge'] - first_release():>5} {kind:>8} {error} {row['vctrl']:8.4f} "
                f"{up:>14} {down:>14} {row['oow']:>4}")
        if row["edge"] in predicted:
            other = predicted[row["edge"]]
            line += f" {other['error'] * 1e12:9.1f} {other['vctrl']:8.4f} {other['oow']:>9}"
        print(line, flush=True)


# ------------------------------------------------------------------
# Flag on a moved reference edge
# ------------------------------------------------------------------

def flag_run(band, volts, code, move, n=fit.N_RATED, cycles=FLAG_CYCLES):
    """The loop deck from the release at the lock point with reference edge MOVED_EDGE after the
    release moved by move, to the last of cycles reference cycles after the release edge. Returns
    oow at refck's fall after each edge from the release on."""
    stop = fit.FIRST_EDGE + (cycles + 1) * T_REF
    params = fit.release_deck(band, volts, stop, code, n, fit.ACQUISITION_STEP) | {"kmove": MOVED_EDGE,
                                                                                  "dmove": f"{move:.4g}"}
    tag = "early" if move < 0 else "late"
    _, _, folder = spice.run(f"flag_{tag}", (BENCHES / "loop.sp").read_text(), params)
    time_axis, waves = edges.read_wrdata(folder / "loop.txt")
    return flags_at_falls(time_axis, waves[0], waves[-1], spice.current_corner()["vdd"] / 2, cycles + 1)


def flags_at_falls(time_axis, refck, flag, half, count):
    """oow where the logic takes it, on refck's fall after each of the first count edges from
    the release on."""
    rises = rmf.passes(time_axis, refck, half)
    rises = rises[rises > fit.FIRST_EDGE - 0.2e-9][:count]
    if rises.size < count:
        raise edges.MeasurementError(f"{rises.size} reference edges after the release, {count} needed")
    falls = rmf.passes(time_axis, refck, half, rising=False)
    taken = []
    for edge in rises:
        after = falls[(falls > edge) & (falls < edge + T_REF)]
        if not after.size:
            raise edges.MeasurementError(f"no refck fall after the reference edge at {edge * 1e9:.3f} ns")
        taken.append(int(np.interp(after[0], time_axis, flag) > half))
    return np.array(taken)


def flag_figures(band, volts, code, n=fit.N_RATED):
    """The flag in both moved-edge runs: on the moved edge, before it and after it."""
    figures = {}
    for move, tag in ((-MOVE, "early"), (MOVE, "late")):
        flags = flag_run(band, volts, code, move, n)
        figures[f"flag_{tag}_before"] = int(flags[:MOVED_EDGE].sum())
        figures[f"flag_{tag}_moved"] = int(flags[MOVED_EDGE])
        figures[f"flag_{tag}_after"] = int(flags[MOVED_EDGE + 1:].sum())
        print(f"  oow with edge {MOVED_EDGE} {tag}: {' '.join(str(flag) for flag in flags)}", flush=True)
    return figures


# ------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------

def worst_start(corner_fit, ratios=model.RATIOS):
    """The ratio whose band, as the logic's search leaves it, runs furthest off at the preset.
    Returns (n, band, residual as a share of the reference period) and the preset."""
    from mdll import logic
    preset = sum(corner_fit.window) / 2
    worst = None
    for n in ratios:
        band = logic.calibrate(corner_fit, n)["band"]
        residual = n * corner_fit.period(band, preset) / T_REF - 1
        print(f"  N = {n:2d}  band {band:2d}  residual {100 * residual:+6.2f}%", flush=True)
        if worst is None or abs(residual) > abs(worst[2]):
            worst = (n, band, residual)
    return worst, preset


def model_rows(corner_fit, band, volts, n, m=M_DEFAULT, code=model.MID_CODE, bursts=None):
    """The cycle model of the logic bench stepped through the same schedule from the same start.
    Returns rows of edge, error and flag for the pumped cycles, as cycles() gives them, and the
    pumped edges of each burst."""
    if bursts is None:
        bursts = (ACQUIRE_CYCLES + m - 1) // m
    _, _, _, releases, pumped = schedule(m, bursts)
    pumped_edges = {edge for burst in pumped for edge in burst}
    blocked = {release - 1 for release in releases[1:]}
    loop = cycle.Loop(corner_fit, n)
    loop.volts = volts
    loop.mode = "waiting"
    rows = []
    for edge in range(first_release(), releases[-1]):
        divided, _ = loop.step(band, code, 0, injen=1, hold=edge in blocked, pre=0, acq=1)
        if edge in pumped_edges:
            rows.append({"edge": edge, "error": divided[0], "vctrl": loop.volts, "oow": loop.flag})
    return rows, pumped


def corner_fit_file():
    """The corner's committed fit, or $MDLL_FIT (a study's own fit, such as the wire study's)."""
    corner = spice.current_corner()["name"]
    return Path(os.environ.get("MDLL_FIT", spice.ROOT / "fits" / f"{corner}.json"))


def bench():
    """Acquisition on transistors from the corner's worst residual, handed over in the deck by the
    logic's rule, with the cycle model's figures from the same start beside them."""
    before = os.times()
    corner_fit = model.load_fit(corner_fit_file())
    (n, band, residual), preset = worst_start(corner_fit)
    say("acquire_n", n)
    say("acquire_band", band)
    say("acquire_residual_pct", 100 * residual)
    predicted, model_pumped = model_rows(corner_fit, band, preset, n)
    model_burst = handover_burst(predicted, model_pumped)
    rows, releases, pumped = run_closed(band, preset, n)
    figures = judge(rows, releases, pumped, {row["edge"]: row for row in predicted})
    for key, value in figures.items():
        say(f"acquire_{key}", value)
    after = os.times()
    say("acquire_cpu_s", after.children_user - before.children_user + after.children_system - before.children_system)
    if model_burst is None:
        raise edges.MeasurementError("the model does not hand over within the acquisition time")
    model_cycle = (model_burst + 1) * M_DEFAULT
    say("acquire_model_handover_cycle", model_cycle)
    say("acquire_model_gap_cycles", model_cycle - figures["handover_cycle"])


def judge(rows, releases, pumped, predicted=None):
    """Figures of a run that handed over at its last release. predicted holds the model's pumped
    cycles by edge, printed beside the transistors'."""
    injected_from = releases[-1]
    pumped_edges = {edge for burst in pumped for edge in burst}
    print_rows(rows, pumped_edges, {injected_from + k for k in range(1, INJECTED + 1)}, predicted or {})
    pumped_rows = [row for row in rows if row["edge"] in pumped_edges]
    right_way = [np.sign(row["vctrl"] - rows_before(rows, row)["vctrl"]) == np.sign(row["error"])
                 for row in pumped_rows]
    first = next(row for row in rows if row["edge"] == injected_from + 1)
    injected = [row for row in rows if injected_from < row["edge"] <= injected_from + INJECTED]
    return {"handover_cycle": injected_from - first_release(), "pumped_right_way": int(all(right_way)),
            "worst_error_ps": max(abs(row["error"]) for row in pumped_rows) * 1e12,
            "first_injected_error_ps": first["error"] * 1e12, "first_injected_in_window": first["sel"],
            "injected_flags": sum(row["oow"] for row in injected)}


def main():
    if sys.argv[1:2] == ["bench"]:
        bench()
        return
    if sys.argv[1:2] == ["flag"]:
        corner_fit = model.load_fit(corner_fit_file())
        band, volts = corner_fit.extra["lock_band"], corner_fit.extra["lock_vctrl_v"]
        for key, value in flag_figures(band, volts, model.MID_CODE).items():
            print(f"{key} = {value}", flush=True)
        return
    band, volts, n = int(sys.argv[1]), float(sys.argv[2]), int(sys.argv[3])
    m = int(sys.argv[4]) if len(sys.argv) > 4 else M_DEFAULT
    code = int(sys.argv[5]) if len(sys.argv) > 5 else model.MID_CODE
    acquisition(band, volts, n, m, code)


if __name__ == "__main__":
    main()
