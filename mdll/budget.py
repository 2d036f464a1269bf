# ------------------------------------------------------------------
# budget.py  jitter budget tables from a sign-off run
# ------------------------------------------------------------------
"""python3 -m mdll.budget tables RUN [--noise CORNER=LOG ...] [--wire2 STUDY] [--label TEXT]
python3 -m mdll.budget noise RUN
python3 -m mdll.budget buffer LOG

RUN is a sign-off run's folder, with the blocks, loop and mismatch benches under spec/.
'tables' writes doc/budget_tables.rst. STUDY is the wire-load study's folder (build/wires), whose
loop bench at the worst corner is compared with the run's. 'noise' runs the random-jitter decks at the corner that
MDLL_CORNER names, at the lock point that the run's loop bench found there, and prints the figures
in the form that --noise reads. 'buffer' takes a noise log whose output buffer deck failed, runs
that deck again at MDLL_CORNER and prints the log with the buffer's share and the total.
"""

import argparse
import copy
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from mdll import edges, model, spice

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "budget_tables.rst"
N = 16
CLOSING = 16
SEEDS = tuple(range(1, 9))
DJ_CORNERS = ("tt", "ss")
LOOP_CORNERS = ("tt", "ss", "ff")
DJ_CHECK = 0.002e-12

# budgeted shares (ps)
BUDGET_DJ = {"trim": 0.3, "flop": 0.3, "mux": 1.3, "ripple": 1.0, "settling": 0.8, "asymmetry": 0.6}
BUDGET_DJ_TOTAL = 4.3
BUDGET_RJ = {"ring": 2.5, "reference": 0.5, "pump": 0.5}
BUDGET_RJ_TOTAL = 2.7

LINE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
RJ_NAMES = ("rj_ps", "rj_ring_white_ps", "rj_ring_flicker_ps", "rj_bias_ps", "rj_pump_ps",
            "rj_reference_ps", "rj_outbuf_ps")
RJ_SHARES = (("rj_ring_white_ps", "Ring, white noise through its ISF", "ring"),
             ("rj_ring_flicker_ps", "Ring, flicker noise through its ISF", "ring"),
             ("rj_bias_ps", "Bias, vbn and vbp noise through the ring", None),
             ("rj_pump_ps", "Charge pump, current noise over its on-time", "pump"),
             ("rj_reference_ps", "Reference receiver", "reference"),
             ("rj_outbuf_ps", "Output buffer", None))

CHAIN_FIGURES = {"refrx": ("rj_reference_ps", "rj_reference_edge_white_fs"),
                 "outbuf": ("rj_outbuf_ps", "rj_outbuf_edge_white_fs")}


class BudgetError(ValueError):
    pass


# ------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------

def read_log(text, wanted, name="log"):
    """The wanted 'name = value' figures of a command log. Each must be there as one finite number."""
    found = {}
    for number, line in enumerate(text.split("\n"), start=1):
        match = LINE.match(line)
        if not match or match[1] not in wanted:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BudgetError(f"{name}:{number}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise BudgetError(f"{name}:{number}: {match[1]} is {match[2]}")
        if match[1] in found and found[match[1]] != value:
            raise BudgetError(f"{name}:{number}: {match[1]} given twice, {found[match[1]]:g} and {value:g}")
        found[match[1]] = value
    missing = [key for key in wanted if key not in found]
    if missing:
        raise BudgetError(f"{name}: no figure for {', '.join(missing)}")
    return found


def insitu_points(text, name="log"):
    """The in-situ lock-point table (control voltage in V, period in s) that the loop bench prints."""
    lines = text.split("\n")
    headers = [index for index, line in enumerate(lines) if line.split() == ["insitu_vctrl_v", "insitu_period_ps"]]
    if len(headers) != 1:
        raise BudgetError(f"{name}: {len(headers)} in-situ tables, 1 expected")
    points = []
    for line in lines[headers[0] + 1:]:
        fields = line.split()
        if len(fields) != 2 or LINE.match(line):
            break
        try:
            volts, period = float(fields[0]), float(fields[1]) * 1e-12
        except ValueError:
            raise BudgetError(f"{name}: in-situ row {line.strip()!r} is not two numbers") from None
        points.append((volts, period))
    if len(points) < 3:
        raise BudgetError(f"{name}: {len(points)} in-situ points, 3 expected")
    return points


def slope(points):
    """Least-squares slope of period against control voltage (s/V)."""
    volts, periods = np.array(points, dtype=float).T
    if np.ptp(volts) <= 0:
        raise BudgetError("in-situ points share one control voltage")
    return float(np.polyfit(volts, periods, 1)[0])


# ------------------------------------------------------------------
# Closing cycles of the loop run
# ------------------------------------------------------------------

def closing_table(out, n=N, cycles=CLOSING):
    """Periods (s) of the closing cycles, one row a reference cycle, counted back from the last edge
    as edges.dj_pp counts them."""
    window, n, cycles = edges._closing(out, n, cycles)
    return np.diff(window).reshape(cycles, n)


def profile(table):
    """Each position's period less the mean period, averaged over the closing cycles (s)."""
    return table.mean(axis=0) - table.mean()


def settling_residue(table):
    """The worst closing cycle's peak-to-peak period less the last cycle's (s)."""
    spread = table.max(axis=1) - table.min(axis=1)
    return float(spread.max() - spread[-1])


def ripple(time, control, out, k_t, n=N):
    """Peak-to-peak of the mean control voltage over each of the last n output periods, times the
    ring's period slope (s)."""
    last = edges._edges(out, least=n + 1)[-(n + 1):]
    means = []
    for begin, end in zip(last[:-1], last[1:]):
        span = (time >= begin) & (time <= end)
        if np.count_nonzero(span) < 2:
            raise edges.MeasurementError(f"no control samples between {begin:.4g} and {end:.4g} s")
        means.append(np.trapezoid(control[span], time[span]) / (time[span][-1] - time[span][0]))
    return abs(k_t) * float(np.ptp(means))


def loop_waves(folder, gate_delay, vdd, dj_ps):
    """Closing-cycle figures of one loop run's waves. The output edges are cut as the loop bench cuts
    them, and the DJ read here must be the bench's own."""
    time, waves = edges.read_wrdata(Path(folder) / "loop.txt")
    if len(waves) < 5:
        raise BudgetError(f"{folder}: {len(waves)} waves, refck, refg, fb, ckout and vctrl expected")
    refck = edges.crossings(time, waves[0], vdd / 2)
    out = edges.crossings(time, waves[3], vdd / 2)
    out = out[out < refck[-1] + gate_delay + 0.1 * model.T_REF / N]
    table = closing_table(out)
    dj = float(np.max(table.max(axis=1) - table.min(axis=1)))
    if abs(dj - dj_ps * 1e-12) > DJ_CHECK + 5e-4 * dj:
        raise BudgetError(f"{folder}: DJ {dj * 1e12:.4f} ps from the waves, the bench printed {dj_ps:.4g} ps")
    return {"table": table, "time": time, "control": waves[4], "out": out, "dj": dj}


# ------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------

LOOP_NAMES = ("dj_ps", "gate_delay_ps", "beta", "band", "vctrl_lock_v", "final_error_ps", "code")
BLOCK_NAMES = ("cp_trim_step_ps", "ring_refg_delta_ps")
MISMATCH_NAMES = ("nominal_residual_ps", "nominal_dj_ps", "nominal_ripple_dj_ps", "nominal_flip_ps",
                  "nominal_zero_ps", "dj_ps", "beta", "band", "vctrl_v",
                  *[f"s{seed}_{key}" for seed in SEEDS for key in ("flip_ps", "zero_ps", "ripple_dj_ps")])


def worst_seed(figures, key):
    """Seed and value of the largest |figure| over the seeds; on a tie the lower seed."""
    values = [(abs(figures[f"s{seed}_{key}"]), -seed) for seed in SEEDS]
    value, seed = max(values)
    return -seed, value


def dj_shares(blocks, loop, mismatch, waves, k_t):
    """Every DJ share at one corner (ps) with the figures it came from.

    The trim, flop and mux shares are offsets of the replaced edge, which the model's DJ takes beta
    times, so the linear sum applies the loop bench's beta to them. The closed loop's period into
    the last output edge before the reference edge departs from the mean period by a share that
    no block figure holds, so it is added as it stands.
    """
    flop_seed, flop = worst_seed(mismatch, "flip_ps")
    mux_seed, mux = worst_seed(mismatch, "zero_ps")
    ripple_seed, ripple_model = worst_seed(mismatch, "ripple_dj_ps")
    ripple_loop = ripple(waves["time"], waves["control"], waves["out"], k_t) * 1e12
    shares = {
        "trim": abs(blocks["cp_trim_step_ps"]) / 2,
        "trim_model": abs(mismatch["nominal_residual_ps"]),
        "flop": flop, "flop_seed": flop_seed,
        "mux": mux, "mux_seed": mux_seed,
        "ripple_loop": ripple_loop,
        "ripple_model": ripple_model, "ripple_seed": ripple_seed,
        "ripple": max(ripple_loop, ripple_model),
        "settling": settling_residue(waves["table"]) * 1e12,
        "asymmetry": 2 * abs(blocks["ring_refg_delta_ps"]),
        "last": abs(profile(waves["table"])[-1]) * 1e12,
        "beta": loop["beta"],
    }
    offsets = shares["trim"] + shares["flop"] + shares["mux"]
    shares["sum"] = (loop["beta"] * offsets + shares["ripple"] + shares["settling"] + shares["asymmetry"]
                     + shares["last"])
    return shares


def dj_totals(loop, mismatch, waves):
    """The loop's DJ, the model's, and the loop's with the model's increase from the worst seed (ps)."""
    shape = profile(waves["table"]) * 1e12
    totals = {"loop": loop["dj_ps"], "first": shape[0], "second": shape[1], "last": shape[-1],
              "rest": float(np.ptp(shape[2:-1]))}
    if mismatch is not None:
        totals |= {"model_nominal": mismatch["nominal_dj_ps"], "model_worst": mismatch["dj_ps"],
                   "combined": loop["dj_ps"] + mismatch["dj_ps"] - mismatch["nominal_dj_ps"]}
    return totals


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


# ------------------------------------------------------------------
# Gathering
# ------------------------------------------------------------------

def log_text(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    return path.read_text()


def loop_figures(folder, corner):
    """The loop bench's figures, its in-situ slope (s/V) and its closing-cycle waves from one loop
    folder."""
    path = Path(folder) / "command.log"
    text = log_text(path)
    loop = read_log(text, LOOP_NAMES, str(path))
    k_t = slope(insitu_points(text, str(path)))
    vdd = spice.corner_table()[corner]["vdd"]
    waves = loop_waves(Path(folder) / "loop", loop["gate_delay_ps"] * 1e-12, vdd, loop["dj_ps"])
    return loop, k_t, waves


def study_folder(study, bench, corner):
    """A bench's folder in the wire-load study, which keeps signoff's layout under one folder a
    bench and corner."""
    return Path(study) / f"{bench}_{corner}" / "spec" / bench / f"{corner}_wire_2.0"


def gather(run, noise_logs=None, study=None):
    """Figures by corner from the run's spec folder, the random-jitter figures by corner from the
    blocks bench at tt and the noise logs given, and the comparison at the worst DJ corner, with
    the wire-load study's loop bench there when a study is given."""
    run = Path(run) / "spec"
    result = {"dj": {}, "totals": {}, "rj": {}}
    sources = {}
    for corner in LOOP_CORNERS:
        loop, k_t, waves = loop_figures(run / "loop" / corner, corner)
        mismatch = None
        if corner in DJ_CORNERS:
            blocks_path = run / "blocks" / corner / "command.log"
            blocks = read_log(log_text(blocks_path), BLOCK_NAMES, str(blocks_path))
            mismatch_path = run / "mismatch" / corner / "command.log"
            mismatch = read_log(log_text(mismatch_path), MISMATCH_NAMES, str(mismatch_path))
            sources[corner] = (blocks, mismatch)
            result["dj"][corner] = dj_shares(blocks, loop, mismatch, waves, k_t) | {
                "mismatch_band": mismatch["band"], "mismatch_vctrl": mismatch["vctrl_v"],
                "loop_band": loop["band"], "loop_vctrl": loop["vctrl_lock_v"]}
        result["totals"][corner] = dj_totals(loop, mismatch, waves)
    worst = max(result["dj"], key=lambda corner: result["dj"][corner]["sum"])
    result["compare"] = {"corner": worst, "wire": {1: comparison(result["dj"][worst], result["totals"][worst])}}
    if study is not None:
        result["compare"]["wire"][2] = study_comparison(study, worst, *sources[worst])
    blocks_path = run / "blocks" / "tt" / "command.log"
    result["rj"]["tt"] = read_log(log_text(blocks_path), RJ_NAMES, str(blocks_path))
    for corner, path in (noise_logs or {}).items():
        if corner in result["rj"]:
            raise BudgetError(f"random jitter at {corner} given twice")
        result["rj"][corner] = read_noise_log(log_text(path), str(path))
    return result


def comparison(shares, totals):
    """The budget's linear sum against the closed loop's DJ and the model's at one corner (ps)."""
    return {"last": shares["last"], "sum": shares["sum"], "loop": totals["loop"],
            "model_worst": totals.get("model_worst"), "combined": totals.get("combined")}


def study_comparison(study, corner, blocks, mismatch):
    """The comparison at wire = 2 from the study's loop bench. The study's blocks and mismatch
    benches give their shares where it ran them at the corner, else those of the run stand, and
    the result names which."""
    loop, k_t, waves = loop_figures(study_folder(study, "loop", corner), corner)
    own = []
    blocks_path = study_folder(study, "blocks", corner) / "command.log"
    if blocks_path.is_file():
        blocks = read_log(log_text(blocks_path), BLOCK_NAMES, str(blocks_path))
        own.append("blocks")
    mismatch_path = study_folder(study, "mismatch", corner) / "command.log"
    study_mismatch = None
    if mismatch_path.is_file():
        mismatch = study_mismatch = read_log(log_text(mismatch_path), MISMATCH_NAMES, str(mismatch_path))
        own.append("mismatch")
    shares = dj_shares(blocks, loop, mismatch, waves, k_t)
    return comparison(shares, dj_totals(loop, study_mismatch, waves)) | {"own": own}


def read_noise_log(text, name="log"):
    """The figures of a 'noise' run. A chain deck that failed is named on a failed_chain line, and
    its share and the total must then be absent; every other share must be there."""
    failed = []
    for number, line in enumerate(text.split("\n"), start=1):
        fields = line.split()
        if fields[:1] != ["failed_chain"]:
            continue
        if len(fields) != 2 or fields[1] not in CHAIN_FIGURES or fields[1] in failed:
            raise BudgetError(f"{name}:{number}: garbled failed_chain line {line.strip()!r}")
        failed.append(fields[1])
    absent = {key for chain in failed for key in CHAIN_FIGURES[chain]} | ({"rj_ps"} if failed else set())
    wanted = [key for key in RJ_NAMES + ("band", "vctrl_v") if key not in absent]
    figures = read_log(text, wanted, name)
    there = [key for key in absent if any(line.startswith(f"{key} = ") for line in text.split("\n"))]
    if there:
        raise BudgetError(f"{name}: {', '.join(sorted(there))} given beside a failed chain deck")
    return figures | {"failed": failed}


# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

def table(header, rows):
    """A simple reStructuredText table, columns as wide as their widest cell."""
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(f"{str(cell):{width}s}" for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def ps(value, digits=None):
    if digits is None:
        digits = 2 if abs(value) >= 0.1 else 3
    return f"{value:.{digits}f}"


def dj_rows(dj):
    corners = [corner for corner in DJ_CORNERS if corner in dj]
    cells = lambda key, seed=None: [ps(dj[c][key]) + (f" (s{dj[c][seed]})" if seed else "") for c in corners]
    return corners, [
        ["Trim residual, half a step", *cells("trim"), ps(BUDGET_DJ["trim"], 1), "blocks bench, charge deck",
         "schematic"],
        ["Residual after trim, nominal cells", *cells("trim_model"), "", "mismatch bench", "model"],
        ["Sense flop after swapping, worst seed", *cells("flop", "flop_seed"), ps(BUDGET_DJ["flop"], 1),
         "mismatch bench, flop decks", "schematic"],
        ["Mux path skew, worst seed", *cells("mux", "mux_seed"), ps(BUDGET_DJ["mux"], 1),
         "mismatch bench, mux decks", "schematic"],
        ["VCTRL ripple, closed loop", *cells("ripple_loop"), ps(BUDGET_DJ["ripple"], 1), "loop bench, loop run",
         "schematic"],
        ["VCTRL ripple, worst seed", *cells("ripple_model", "ripple_seed"), "", "mismatch bench, pump decks",
         "model"],
        ["Settling residue over the closing cycles", *cells("settling"), ps(BUDGET_DJ["settling"], 1),
         "loop bench, loop run", "schematic"],
        ["Half-cycle asymmetry, twice ring_refg_delta_ps", *cells("asymmetry"), ps(BUDGET_DJ["asymmetry"], 1),
         "blocks bench, ring decks", "schematic"],
        ["Last period before the reference edge", *cells("last"), "none", "loop bench, loop run", "schematic"],
        ["Linear sum, replaced-edge offsets times beta", *cells("sum"), ps(BUDGET_DJ_TOTAL, 1), "this table",
         "schematic and model"],
    ]


def totals_rows(totals):
    def cells(key):
        return [ps(totals[c][key]) if key in totals[c] else "not run" for c in LOOP_CORNERS]
    return [
        ["DJ of the closed loop, nominal cells", *cells("loop"), "loop bench, loop run", "schematic"],
        ["Period into the first output edge after the reference edge", *cells("first"), "loop bench, loop run",
         "schematic"],
        ["The period after it", *cells("second"), "loop bench, loop run", "schematic"],
        ["Period into the last output edge before the reference edge", *cells("last"), "loop bench, loop run",
         "schematic"],
        ["Spread of the other 13 periods", *cells("rest"), "loop bench, loop run", "schematic"],
        ["DJ after trim, nominal cells", *cells("model_nominal"), "mismatch bench", "model"],
        ["DJ after trim, worst of 8 seeds", *cells("model_worst"), "mismatch bench", "model"],
        ["Closed loop plus the worst seed's increase", *cells("combined"), "loop and mismatch benches", "schematic and model"],
    ]


def compare_rows(compare):
    wires = sorted(compare["wire"])
    def cells(key):
        return [ps(compare["wire"][w][key]) if compare["wire"][w][key] is not None else "not run" for w in wires]
    return wires, [
        ["Last period before the reference edge", *cells("last"), "loop bench, loop run", "schematic"],
        ["Linear sum of the shares", *cells("sum"), "section 3's table", "schematic and model"],
        ["DJ of the closed loop, nominal cells", *cells("loop"), "loop bench, loop run", "schematic"],
        ["DJ after trim, worst of 8 seeds", *cells("model_worst"), "mismatch bench", "model"],
        ["Closed loop plus the worst seed's increase", *cells("combined"), "loop and mismatch benches",
         "schematic and model"],
        ["Architecture's total", *[ps(BUDGET_DJ_TOTAL, 1)] * len(wires), "", ""],
    ]


def compare_text(compare):
    corner = compare["corner"]
    text = (f"The table compares the linear sum of section 3 with the DJ of the closed loop and of the model at "
            f"{corner}, the corner with the largest sum, in ps.")
    if 2 not in compare["wire"]:
        return text + " The wire-load study was not given, so the table holds wire = 1 alone."
    own = compare["wire"][2]["own"]
    kept = [name for name in ("blocks", "mismatch") if name not in own]
    text += (" At wire = 2 the last period, the closed loop's ripple and settling and beta come from the wire-load "
             "study's loop bench")
    if own:
        text += f", and the {' and '.join(own)} figures from the study's own {' and '.join(own)} bench" + \
            ("es" if len(own) > 1 else "")
    if kept:
        text += f", while the {' and '.join(kept)} figures are those at wire = 1"
    return text + "."


def rj_rows(rj):
    corners = [corner for corner in ("tt", "ss", "ff") if corner in rj]
    rows, seen = [], set()
    for key, label, share in RJ_SHARES:
        budgeted = "none" if not share else "with the row above" if share in seen else ps(BUDGET_RJ[share], 1)
        seen.add(share)
        rows.append([label, *[ps(rj[c][key], 3) if key in rj[c] else "no figure" for c in corners], budgeted])
    sums = [rss(rj[c][key] for key, _, _ in RJ_SHARES if key in rj[c]) for c in corners]
    rows.append(["Root-sum-square of the shares", *[ps(value, 3) + (" without " + ", ".join(rj[c]["failed"])
                                                                   if rj[c].get("failed") else "")
                                                    for c, value in zip(corners, sums)], ps(BUDGET_RJ_TOTAL, 1)])
    rows.append(["Estimate's total, rj_ps", *[ps(rj[c]["rj_ps"], 3) if "rj_ps" in rj[c] else "no figure"
                                              for c in corners], ""])
    for corner, value in zip(corners, sums):
        if "rj_ps" in rj[corner] and abs(value - rj[corner]["rj_ps"]) > 0.002 + 0.002 * value:
            raise BudgetError(f"{corner}: the shares' root-sum-square {value:.4f} ps is not rj_ps "
                              f"{rj[corner]['rj_ps']:.4f} ps")
    return corners, rows


def render(result, label):
    corners, dj = dj_rows(result["dj"])
    rj_corners, rj = rj_rows(result["rj"])
    wires, compare = compare_rows(result["compare"])
    where = lambda kind: ", ".join(f"band {int(result['dj'][c][kind + '_band'])} at "
                                   f"{result['dj'][c][kind + '_vctrl']:.4f} V at {c}" for c in corners)
    wrap = lambda text: textwrap.fill(text, width=100)
    parts = [
        f".. Generated by mdll/budget.py from {label}. Do not edit.",
        "",
        "3. Deterministic-jitter shares",
        "==============================",
        "",
        wrap("The table gives each share in ps with the bench that made it and the architecture's "
             "budget beside it. A seed is named where the share is the worst of the mismatch bench's 8 seeds. The loop "
             f"bench locked on {where('loop')}. The mismatch bench ran on {where('mismatch')}."),
        "",
        table(["Share", *corners, "Budget", "Bench and run", "Kind"], dj),
        "",
        "4. Deterministic-jitter totals",
        "==============================",
        "",
        wrap("The table gives the totals in ps, and the closed loop's period profile, each position's "
             "period less the mean period averaged over the 16 closing cycles."),
        "",
        table(["Figure", *LOOP_CORNERS, "Bench and run", "Kind"], totals_rows(result["totals"])),
        "",
        wrap(compare_text(result["compare"])),
        "",
        table(["Figure", *[f"wire = {w}" for w in wires], "Bench and run", "Kind"], compare),
        "",
        "5. Random-jitter shares",
        "=======================",
        "",
        wrap("The table gives each share of the random-jitter estimate in ps rms from 10 kHz to 100 MHz. "
             "Every share is a model estimate from .noise and the ring's impulse sensitivity."),
        "",
        table(["Share", *rj_corners, "Budget"], rj),
        "",
    ]
    return "\n".join(parts)


# ------------------------------------------------------------------
# Noise decks at another corner
# ------------------------------------------------------------------

def noise_run(run):
    """The random-jitter decks at the corner that MDLL_CORNER names, at the lock point of the run's
    loop bench there: its band, in-situ points and beta, with the pump, charge and ring decks of
    that band run again for the rest of the fit."""
    from mdll import fit, noise

    corner = spice.current_corner()["name"]
    path = Path(run) / "spec" / "loop" / corner / "command.log"
    text = log_text(path)
    figures = read_log(text, ("band", "beta"), str(path))
    band = int(figures["band"])
    pump = fit.pump_figures()
    pfd = fit.pfd_figures(pump)
    rings = {point: fit.ring_period(point) for point in fit.ring_points(pump, bands=[band])}
    corner_fit = copy.deepcopy(fit.bare_fit(pump, pfd, rings))
    volts = fit.take_insitu(corner_fit, band, insitu_points(text, str(path)))
    corner_fit.beta = figures["beta"]
    print(f"band = {band}")
    print(f"vctrl_v = {volts:.4g}")
    print(f"t_on_ps = {corner_fit.t_on * 1e12:.4g}")

    # the decks of noise.random_jitter; a chain deck that fails leaves its share and the total out
    period = corner_fit.period(band, volts)
    isf = noise.run_isf(band, volts, period)
    stage = noise.run_stage_noise(band, volts, period)
    bias = noise.run_bias_noise(band, volts)
    chains, failed = {}, []
    for name in noise.CHAINS:
        try:
            chains[name] = noise.run_chain(name)
        except (spice.SimulationError, edges.MeasurementError, noise.NoiseTableError) as error:
            print(f"{name} chain deck failed: {error}", file=sys.stderr, flush=True)
            chains[name] = {"white": 0.0, "flicker": 0.0}
            failed.append(name)
    figures = noise.estimate(corner_fit, band, volts, isf, stage, bias, chains, N)
    left_out = {name for chain in failed for name in CHAIN_FIGURES[chain]}
    for key, value in figures.items():
        if key not in left_out and not (failed and key == "rj_ps"):
            print(f"{key} = {value:.4g}", flush=True)
    for chain in failed:
        print(f"failed_chain {chain}", flush=True)
    print(noise.NOTE)
    if failed:
        raise BudgetError(f"no rj_ps: the {', '.join(failed)} chain deck failed")

def buffer_again(path):
    """The noise log at path with its failed output buffer deck run again alone. The buffer's
    edges reach the output without the loop, so its share needs no other deck, and the total is
    the root-sum-square of the shares, as the estimate makes it."""
    from mdll import noise

    text = log_text(path)
    figures = read_noise_log(text, str(path))
    if figures["failed"] != ["outbuf"]:
        raise BudgetError(f"{path}: the output buffer's deck alone must have failed, "
                          f"the log names {', '.join(figures['failed']) or 'no failed deck'}")
    lines = [line for line in text.rstrip("\n").split("\n") if line.split()[:1] != ["failed_chain"]]
    if lines[-1] != noise.NOTE:
        raise BudgetError(f"{path}: the log does not end with the estimate's note")
    for line in lines[:-1]:
        print(line, flush=True)
    print("# the output buffer's chain deck run again alone, rj_ps the root-sum-square of the shares", flush=True)
    chain = noise.run_chain("outbuf")
    buffer = noise.buffer_share(chain) * 1e12
    shares = [figures[key] for key, _, _ in RJ_SHARES if key != "rj_outbuf_ps"] + [buffer]
    print(f"rj_outbuf_ps = {buffer:.4g}")
    print(f"rj_outbuf_edge_white_fs = {math.sqrt(chain['white']) * 1e15:.4g}")
    print(f"rj_ps = {rss(shares):.4g}")
    print(lines[-1])


def main():
    parser = argparse.ArgumentParser(prog="python3 -m mdll.budget")
    parser.add_argument("action", choices=["tables", "noise", "buffer"])
    parser.add_argument("run", help="the sign-off run's folder, or the noise log for 'buffer'")
    parser.add_argument("--noise", action="append", default=[], metavar="CORNER=LOG")
    parser.add_argument("--wire2", default=None, metavar="STUDY")
    parser.add_argument("--label", default=None)
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args()
    try:
        if arguments.action == "noise":
            noise_run(arguments.run)
            return 0
        if arguments.action == "buffer":
            buffer_again(arguments.run)
            return 0
        logs = {}
        for item in arguments.noise:
            corner, _, path = item.partition("=")
            if corner not in LOOP_CORNERS or not path:
                raise BudgetError(f"--noise {item!r}: CORNER=LOG expected")
            logs[corner] = path
        result = gather(arguments.run, logs, arguments.wire2)
        Path(arguments.output).write_text(render(result, arguments.label or f"the run in {arguments.run}"))
    except (BudgetError, edges.MeasurementError, spice.SimulationError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
