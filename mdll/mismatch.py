# ------------------------------------------------------------------
# mismatch.py  seeded threshold shifts, trim and jitter per seed
# ------------------------------------------------------------------
"""python3 -m mdll.mismatch

An offset dt is the refg rising edge minus the fb (ph3) rising edge at the block pins, so a positive
dt is a late reference, as in the ring, mux and flop bench.
"""

import copy as duplicate
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from multiprocessing import get_context
from pathlib import Path

import numpy as np

from mdll import edges, model, pump, spice
from mdll.bench import NICE_BESIDE_LOOP, say

BENCHES = spice.ROOT / "benches"
# The seeds are independent decks, so this bench takes twice the other benches' workers.
JOBS = int(os.environ.get("MDLL_JOBS", "2")) * 2
SIGMA_ONE_FIN = 0.025
SEEDS = tuple(range(1, 9))
N = 16
MODELS = ("nmos_lvt", "pmos_lvt")
SPAN = 3.0
REACH = 1.5
ATTEMPTS = 4

# ------------------------------------------------------------------
# Shifted devices
# ------------------------------------------------------------------
STAGE_1 = ("Nph2p", "Nph2n", "Nma2", "Nma1", "Nma0", "Nma4", "Nma3", "Nma5", "Nmak", "Nmaj", "Nmp2",
           "Nmp1", "Nmp4", "Nmp3", "Nmi1", "Nmi2", "Np1s", "Np1", "Nn1", "Nn1s")
REFERENCE_STAGE = ("Nqps", "Nqp", "Nqn", "Nqdp", "Nqdn")
REFERENCE_GATE = ("Ne1", "Ne2", "Ne3", "Ne6", "Ne9", "Ne10")
EVERY = None
SHIFTED = {"ring": STAGE_1 + REFERENCE_STAGE, "retime": REFERENCE_GATE,
           "pfd": EVERY, "cp": EVERY, "saff": EVERY}

# ------------------------------------------------------------------
# Copies for the small decks
# ------------------------------------------------------------------
# Each copy is a group of lines of one cell, taken from the seeded
# netlist, so the decks carry the same devices and shifts as the cell.
COPIES = {
    "mm_mux": ("ring", STAGE_1 + ("xk1", "xb1", "Cw_ma1", "Cw_ma2", "Cw_ma0", "Cw_ma3", "Cw_ph2b",
                                  "Cw_mp1", "Cw_mp2", "Cw_mb", "Cw_m", "Cw_vp1", "Cw_vn1"),
               "refg sel selb ph1 ph2 ph3 vbn vbp b0 b1 b2 b3 vdd vss"),
    "mm_stage2": ("ring", ("Np2s", "Np2", "Nn2", "Nn2s", "xk2", "xb2", "Cw_vp2", "Cw_vn2"),
                  "ph1 ph2 vbn vbp b0 b1 b2 b3 vdd vss"),
    "mm_stage3": ("ring", ("Np3s", "Np3", "Nn3", "Nn3s", "xk3", "xb3", "Cw_vp3", "Cw_vn3"),
                  "ph2 ph3 vbn vbp b0 b1 b2 b3 vdd vss"),
    "mm_refstage": ("ring", REFERENCE_STAGE + ("xkq", "xbq", "Cw_vq", "Cw_qd"),
                    "rgb refg vbn vbp b0 b1 b2 b3 vdd vss"),
    "mm_refgate": ("retime", REFERENCE_GATE + ("Cw_e1x", "Cw_e3x"), "rgb eng ref holdb vdd vss"),
}


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

def base_netlist():
    """The cell netlist that the other benches simulate, with every include written out."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        return spice.own_netlist()
    return inline(Path(path))


def inline(path, depth=0):
    if depth > 8:
        raise NetlistError(f"{path}: includes nested deeper than 8")
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    lines = []
    for line in path.read_text().split("\n"):
        fields = line.split()
        if fields and fields[0].lower() in (".include", ".inc") and len(fields) == 2:
            target = Path(fields[1].strip("'\""))
            lines.append(inline(target if target.is_absolute() else path.parent / target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def spans(lines):
    """Subcircuit name -> (index of .subckt, index of .ends)."""
    found, name, start = {}, None, 0
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None or len(fields) < 2:
                raise NetlistError(f"line {index + 1}: .subckt inside {name} or without a name")
            name, start = fields[1].lower(), index
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(f"line {index + 1}: .ends without .subckt")
            if name in found:
                raise NetlistError(f"subcircuit {name} defined twice")
            found[name] = (start, index)
            name = None
    if name is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return found


def device_fins(line):
    """Fin count of one transistor line; anything else on the line that is not key=value fails."""
    code = line.partition("$")[0]
    tokens = code.split()
    if len(tokens) < 7 or tokens[5].lower() not in MODELS:
        raise NetlistError(f"not a transistor line: {line.strip()[:70]!r}")
    params = {}
    for token in tokens[6:]:
        match = re.fullmatch(r"(\w+)=(\S+)", token)
        if not match:
            raise NetlistError(f"unparsed field {token!r} in {tokens[0]}")
        params[match[1].lower()] = match[2]
    if "delvtrand" in params:
        raise NetlistError(f"{tokens[0]} already carries delvtrand")
    fins = params.get("nfin", "")
    if not fins.isdigit() or int(fins) < 1:
        raise NetlistError(f"{tokens[0]}: nfin {fins!r} is not a whole fin count")
    return int(fins)


def cell_lines(lines, table, cell, names):
    """Indices of the wanted element lines of one cell, in netlist order."""
    if cell not in table:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    start, end = table[cell]
    wanted = None if names is None else {name.lower() for name in names}
    chosen, seen = [], set()
    for index in range(start + 1, end):
        fields = lines[index].split()
        if not fields or fields[0][0] in "*+.":
            continue
        name = fields[0].lower()
        if wanted is None and name[0] == "x":
            raise NetlistError(f"{cell}: instance {fields[0]} inside a shifted cell")
        if (wanted is None and name[0] == "n") or (wanted is not None and name in wanted):
            if name in seen:
                raise NetlistError(f"{cell}: {fields[0]} appears twice")
            if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
                raise NetlistError(f"{cell}: {fields[0]} continues on the next line")
            seen.add(name)
            chosen.append(index)
    if wanted is not None and wanted - seen:
        raise NetlistError(f"{cell}: no {', '.join(sorted(wanted - seen))}")
    if not chosen:
        raise NetlistError(f"{cell}: no device")
    return chosen


def draw(seed, fins):
    """Threshold shifts (V) of sigma SIGMA_ONE_FIN / sqrt(nfin), one a device in the given order."""
    fins = np.asarray(fins, dtype=float)
    if fins.ndim != 1 or np.any(fins < 1):
        raise ValueError(f"fin counts must be a list of whole numbers of at least 1, got {fins}")
    return np.random.default_rng(seed).standard_normal(fins.size) * SIGMA_ONE_FIN / np.sqrt(fins)


def shift(text, seed, shifted=SHIFTED):
    """The netlist with delvtrand on every listed device, and a table (cell, device, nfin, volts).

    The draws follow the order of shifted and, inside a cell, the netlist order, so a seed gives the
    same shifts whatever order the cells come in.
    """
    lines = text.split("\n")
    table = spans(lines)
    chosen = []
    for cell, names in shifted.items():
        for index in cell_lines(lines, table, cell, names):
            chosen.append((cell, index, device_fins(lines[index])))
    values = draw(seed, [fins for _, _, fins in chosen])
    rows = []
    for (cell, index, fins), value in zip(chosen, values):
        code, dollar, comment = lines[index].partition("$")
        lines[index] = f"{code.rstrip()} delvtrand={value:.6e}" + (f"   ${comment}" if dollar else "")
        rows.append((cell, lines[index].split()[0], fins, float(value)))
    return "\n".join(lines), rows


def copy(text, name, cell, names, ports):
    """A subcircuit of the named lines of one cell, with the cell's .param lines."""
    lines = text.split("\n")
    table = spans(lines)
    start, end = table.get(cell, (None, None))
    params = [line for line in lines[start + 1:end] if line.split()[:1] == [".param"]] if start is not None else []
    body = [lines[index] for index in cell_lines(lines, table, cell, names)]
    return "\n".join([f".subckt {name} {ports}"] + params + body + [f".ends {name}"])


def copies(text):
    return "\n".join(copy(text, name, cell, names, ports) for name, (cell, names, ports) in COPIES.items())


# ------------------------------------------------------------------
# Figures from the decks
# ------------------------------------------------------------------

def flip(low, high, seen):
    """Flip point from the bisection's last bracket in measured offsets (ps).

    seen counts decisions with refg first in its units and the others in its hundreds, so both
    must be there, or the flip lay outside the searched span.
    """
    if not (np.isfinite(low) and np.isfinite(high)):
        raise edges.MeasurementError("flip bracket is not a number")
    if seen % 100 < 1 or seen < 100:
        raise edges.MeasurementError(f"flop judged one way on every run (seen {seen:g}), no flip in the span")
    if not 0 < high - low <= 0.4:
        raise edges.MeasurementError(f"flip bracket {low:.3f} to {high:.3f} ps is not a bracket of at most 0.4 ps")
    return (low + high) / 2


def crossing(offsets, values, name):
    """Slope and zero of the line through two measured points (offsets in ps)."""
    (dt_a, dt_b), (value_a, value_b) = offsets, values
    if not np.all(np.isfinite([dt_a, dt_b, value_a, value_b])):
        raise edges.MeasurementError(f"{name}: a point is not a number")
    if abs(dt_b - dt_a) < 1:
        raise edges.MeasurementError(f"{name}: points {dt_a:.2f} and {dt_b:.2f} ps lie too close for a slope")
    slope = (value_b - value_a) / (dt_b - dt_a)
    if slope == 0:
        raise edges.MeasurementError(f"{name}: flat line has no zero")
    zero = dt_a - value_a / slope
    return slope, zero


def mux_zero(values):
    """The offset at which the replaced ph1 fall lands on the ring's own, and its slope."""
    ring = values["mm_ring_ph1_ps"]
    offsets = [values["mm_dt_ps_0"], values["mm_dt_ps_1"]]
    slope, zero = crossing(offsets, [values["mm_ph1_ps_0"] - ring, values["mm_ph1_ps_1"] - ring], "mux")
    if not 0.5 < slope < 2:
        raise edges.MeasurementError(f"mux: replaced edge moves {slope:.2f} ps per ps of refg")
    for k in (0, 1):
        if values[f"mm_open_ps_{k}"] < 30 or values[f"mm_close_ps_{k}"] < 10:
            raise edges.MeasurementError(f"mux: window opens {values[f'mm_open_ps_{k}']:.1f} ps before fb and "
                                         f"closes {values[f'mm_close_ps_{k}']:.1f} ps after ph1")
    return zero, slope


def ripple(times, charges, weight, period, start, c_int, k_t, n=N):
    """Peak-to-peak period deviation (s) over one reference cycle from the pump's charge into VCTRL.

    charges are the charges (C) delivered since start at times, for the two runs, and weight puts the
    balance between them. Each of the n ring periods from start takes the mean VCTRL step over it.
    """
    grid = start + np.arange(n * 64 + 1) * period / 64
    first, second = (np.interp(grid, t, q) for t, q in zip(times, charges))
    volts = (first + weight * (second - first)) / c_int
    means = volts[:-1].reshape(n, 64).mean(axis=1)
    return abs(k_t) * float(means.max() - means.min())


def worst(rows, key, larger):
    """Seed and value of the worst row: the largest value when larger, else the smallest."""
    if not rows:
        raise ValueError("no seeds to pick from")
    values = [(row[key], seed) for seed, row in rows.items()]
    if any(not np.isfinite(value) for value, _ in values):
        raise ValueError(f"{key}: a seed has no number")
    value, seed = max(values) if larger else min(values)
    return seed, value


# ------------------------------------------------------------------
# Decks of one seed
# ------------------------------------------------------------------

def run(name, deck, extra, at, wanted):
    lines = (BENCHES / f"{deck}.sp").read_text().split("\n")
    body = "\n".join([lines[0], extra] + lines[1:])
    values, text, folder = spice.run(name, body, at)
    return dict(zip(wanted, spice.require(values, wanted, text, name))), folder


def centred(name, deck, extra, at, centre, wanted, judge):
    """Two points SPAN on either side of centre, and again around the zero while it falls outside."""
    for attempt in range(ATTEMPTS):
        points = {"dta": f"{centre - SPAN:.3f}", "dtb": f"{centre + SPAN:.3f}"}
        values, folder = run(name + ("_again" if attempt else ""), deck, extra, at | points, wanted)
        slope, zero = judge(values)
        low, high = sorted([values["mm_dt_ps_0"], values["mm_dt_ps_1"]])
        if low - REACH <= zero <= high + REACH:
            return values, folder, slope, zero
        centre = zero
    raise edges.MeasurementError(f"{name}: zero at {zero:.2f} ps still outside {low:.2f} to {high:.2f} ps")


def pump_charge(values):
    offsets = [values["mm_dt_ps_0"], values["mm_dt_ps_1"]]
    return crossing(offsets, [values["mm_charge_fc_0"], values["mm_charge_fc_1"]], "pump")


def charge_since(folder, index, start):
    time, vectors = edges.read_wrdata(folder / f"mm_pump_{index}.txt")
    if len(vectors) != 1:
        raise edges.MeasurementError(f"{folder}: {len(vectors)} vectors in the pump current file, 1 expected")
    current = vectors[0]
    keep = time >= start
    time, current = time[keep], current[keep]
    if time.size < 100:
        raise edges.MeasurementError(f"{folder}: {time.size} points after the second window opens")
    charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))])
    return time, charge


def measure_seed(seed, base, band, volts, centres):
    """Block figures of one seed (None for the unshifted cells), in ps and A."""
    tag = "mm_nominal" if seed is None else f"mm_s{seed}"
    folder = spice.run_folder(tag)
    text, rows = (base, []) if seed is None else shift(base, seed)
    netlist = folder / "cells.spice"
    netlist.write_text(text + "\n")
    (folder / "shifts.txt").write_text("".join(f"{cell:7s} {device:12s} {fins:4d} {value * 1e3:8.3f} mV\n"
                                               for cell, device, fins, value in rows))
    # Each seed runs in a process of its own, so this reaches spice.run for this seed alone.
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    extra = copies(text)
    at = {"band": band, "vc": f"{volts:.5f}"}

    wanted = [f"mm_flip_{end}_ps_{k}" for k in (0, 1) for end in ("lo", "hi")]
    wanted += ["mm_flip_seen_0", "mm_flip_seen_1", "mm_flop_undecided"]
    values, _ = run(f"{tag}_flop", "mm_flop", extra, at, wanted)
    if values["mm_flop_undecided"] > 0:
        raise edges.MeasurementError(f"{tag}: flop undecided in {values['mm_flop_undecided']:g} runs")
    straight = flip(values["mm_flip_lo_ps_0"], values["mm_flip_hi_ps_0"], values["mm_flip_seen_0"])
    swapped = flip(values["mm_flip_lo_ps_1"], values["mm_flip_hi_ps_1"], values["mm_flip_seen_1"])

    wanted = ["mm_ring_ph1_ps"] + [f"{key}_{k}" for k in (0, 1)
                                   for key in ("mm_dt_ps", "mm_ph1_ps", "mm_open_ps", "mm_close_ps")]
    _, _, _, zero = centred(f"{tag}_mux", "mm_mux", extra, at, centres["zero"], wanted,
                                    lambda values: mux_zero(values)[::-1])

    wanted = [f"{key}_{k}" for k in (0, 1) for key in ("mm_dt_ps", "mm_charge_fc", "mm_open_ps")]
    values, pump_folder, slope, balance = centred(f"{tag}_pump", "mm_pump", extra, at, centres["balance"],
                                                  wanted, pump_charge)
    start = values["mm_open_ps_0"] * 1e-12
    runs = [charge_since(pump_folder, k, start) for k in (0, 1)]
    weight = (balance - values["mm_dt_ps_0"]) / (values["mm_dt_ps_1"] - values["mm_dt_ps_0"])
    return {"flip_straight_ps": straight, "flip_swapped_ps": swapped, "flip_ps": (straight + swapped) / 2,
            "zero_ps": zero, "balance_ps": balance, "charge_slope_a": slope * 1e-3,
            "weight": weight, "start": start, "times": [t for t, _ in runs], "charges": [q for _, q in runs]}


# ------------------------------------------------------------------
# Trim and jitter in the model
# ------------------------------------------------------------------

def trim_and_jitter(fit, band, volts, block):
    """The trim code the servo reaches, its margin and the deterministic jitter after trim.

    The servo ends at the code whose balance lies nearest the flop's flip. The loop then settles
    where the pump balances, and the replaced edge's error is that offset less the mux stage's
    zero. DJ = beta |error| + |dT/dV| pp(VCTRL step per ring period).
    """
    fit = duplicate.deepcopy(fit)
    fit.saff_offset = -block["flip_ps"] * 1e-12
    fit.move_zero(block["zero_ps"] * 1e-12)
    fit.set_balance(block["balance_ps"] * 1e-12, block["charge_slope_a"], volts)
    if not fit.trim_step:
        raise edges.MeasurementError("the pump's balance does not move with the trim code")
    exact = model.MID_CODE + (fit.saff_offset - fit.balance(volts, model.MID_CODE)) / fit.trim_step
    code = model.pick_trim(fit, volts)
    errors, _ = model.run_loop(fit, N, band, volts, code, model.SETTLE_CYCLES)
    if abs(errors[-1] - errors[-2]) > model.SETTLED:
        raise edges.MeasurementError(f"the model has not settled after {model.SETTLE_CYCLES} cycles at code {code}")
    error = -errors[-1] - fit.zero
    period = model.T_REF / N
    spread = ripple(block["times"], block["charges"], block["weight"], period, block["start"], fit.c_int,
                    fit.slope(band, volts))
    return {"code": code, "code_exact": exact, "trim_margin_lsb": min(exact, model.CODES - 1 - exact),
            "trim_step_ps": -fit.trim_step * 1e12, "residual_ps": error * 1e12,
            "ripple_dj_ps": spread * 1e12, "dj_ps": (fit.beta * abs(error) + spread) * 1e12}


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def setup():
    corner = spice.current_corner()["name"]
    path = Path(os.environ.get("MDLL_FIT", spice.ROOT / "fits" / f"{corner}.json"))
    fit = model.load_fit(path)
    band = model.pick_band(fit, N)
    volts = fit.volts_for(band, model.T_REF / N)
    if volts is None:
        raise ValueError(f"band {band} of {path} does not reach {1 / model.T_REF * N / 1e9:.1f} GHz")
    # nominal figures at tt; a zero that lies outside its two points is measured again around itself
    centres = {"zero": 0.6, "balance": -2.0}
    return fit, band, volts, centres, path


def pump_for_trim(netlist):
    """The fit file may predate the cells, so the pump's LSB, match and on-time come from the
    pump's own decks at this corner. The LSB is the step away from the middle code, where the
    servo starts, and no matched window is asked for: a trim that cannot balance the pump must
    show as a short margin, not stop the bench.

    netlist is the bench's own SIGNOFF_NETLIST, or None, since a pool worker may have run a seed."""
    if netlist is None:
        os.environ.pop("SIGNOFF_NETLIST", None)
    else:
        os.environ["SIGNOFF_NETLIST"] = netlist
    return pump.currents(), pump.on_time_ps()


def bench():
    os.nice(NICE_BESIDE_LOOP)
    fit, band, volts, centres, path = setup()
    base = base_netlist()
    say("band", band)
    say("vctrl_v", volts)
    say("beta", fit.beta)
    say("sigma_one_fin_mv", SIGMA_ONE_FIN * 1e3)
    print("# block figures from schematic decks, trim and jitter from the model", flush=True)
    print(f"# model fit from {path.relative_to(spice.ROOT) if path.is_relative_to(spice.ROOT) else path}",
          flush=True)

    seeds = [None, *SEEDS]
    pool = ProcessPoolExecutor(JOBS, mp_context=get_context("fork"))
    try:
        pump_job = pool.submit(pump_for_trim, os.environ.get("SIGNOFF_NETLIST"))
        jobs = [pool.submit(measure_seed, seed, base, band, volts, centres) for seed in seeds]
        dc, on_time = pump_job.result()
        blocks = [job.result() for job in jobs]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    fit.lsb = dc["cp_lsb_mid_pct"] / 100
    fit.mismatch = dc["cp_iup_ua"] / dc["cp_idn_ua"] - 1
    fit.t_on = on_time * 1e-12
    say("pump_lsb_pct", fit.lsb * 100)
    say("pfd_on_ps", fit.t_on * 1e12)

    rows = {}
    for seed, block in zip(seeds, blocks):
        label = "nominal" if seed is None else f"s{seed}"
        figures = trim_and_jitter(fit, band, volts, block)
        for key in ("flip_straight_ps", "flip_swapped_ps", "flip_ps", "zero_ps", "balance_ps"):
            say(f"{label}_{key}", block[key])
        say(f"{label}_charge_slope_ua", block["charge_slope_a"] * 1e6)
        for key, value in figures.items():
            say(f"{label}_{key}", value)
        if seed is not None:
            rows[seed] = block | figures

    print("# seed  flip_ps  zero_ps  balance_ps  code  margin_lsb  residual_ps  dj_ps", flush=True)
    for seed, row in rows.items():
        print(f"# {seed:4d}  {row['flip_ps']:7.2f}  {row['zero_ps']:7.2f}  {row['balance_ps']:10.2f}"
              f"  {row['code']:4d}  {row['trim_margin_lsb']:10.2f}  {row['residual_ps']:11.2f}"
              f"  {row['dj_ps']:5.2f}", flush=True)
    margin_seed, margin = worst(rows, "trim_margin_lsb", larger=False)
    jitter_seed, jitter = worst(rows, "dj_ps", larger=True)
    say("worst_margin_seed", margin_seed)
    say("worst_dj_seed", jitter_seed)
    children = os.times()
    say("cpu_total_s", children.children_user + children.children_system)
    say("trim_margin_lsb", margin)
    say("dj_ps", jitter)


def main():
    try:
        bench()
    except (spice.SimulationError, edges.MeasurementError, NetlistError, ValueError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
