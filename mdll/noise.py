# ------------------------------------------------------------------
# noise.py  random-jitter estimate from .noise and the ring's ISF
# ------------------------------------------------------------------
"""python3 -m mdll.noise

ngspice has no periodic noise analysis and its devices are silent in transient, so random jitter
is estimated from simulated sensitivities and device noise, never measured on a run. The ring's
impulse sensitivity comes from charge kicks in one transient, the current noise at each node from
.noise with the node held at points of one cycle, and the bias and pump noise from .noise at the
lock point. The reference receiver and the output buffer get .noise at their trip points and the
slopes of their own bench edges. The per-period jitter is then carried through the model's loop,
reference cycle by reference cycle, and integrated over the specification's band.

Times are in seconds, charges in coulombs and spectra one-sided unless a name says otherwise.
"""

import math
import sys
from pathlib import Path

import numpy as np

from mdll import edges, model, spice

BENCHES = spice.ROOT / "benches"
N_RATED = 16
NODES = 3
KICKS = 16
SETTLE = 2
CHARGE = 0.5e-15
WARM = 6e-9
POINTS = 32
BAND = (10e3, 100e6)
FIT_TOP = 100e6
GRID = 512
BIAS_NAMES = ("vbn", "vbp", "sum", "scp")

# Chains of inverters, each from its own bench: the nodes from the driven input to the output,
# and whether the input node's own noise (the source's) counts. The ring node ahead of the
# buffer is the ring's, which the ring's share already holds.
CHAINS = {
    "refrx":  {"nodes": ("in", "xrx.mid", "refck"), "source": "vsrc", "with_input": True},
    "outbuf": {"nodes": ("ring", "xbuf.n1", "xbuf.n2", "xbuf.n3", "ckout"), "source": "vsrc",
               "with_input": False},
}
TRIP_TOLERANCE = 5e-3

NOTE = ("rj_ps is a model estimate, not a simulated jitter. It joins the ring's ISF from charge "
        "kicks in one transient with device noise from .noise at points of the cycle and at the "
        "lock point (BSIM-CMG default noise parameters), carries it through the model's loop and "
        "integrates it from 10 kHz to 100 MHz. The reference receiver and the output buffer come from "
        ".noise at their trip points over their bench edges' slopes; the reference gate and the mux's "
        "reference branch are not in it.")


class NoiseTableError(ValueError):
    pass


# ------------------------------------------------------------------
# Noise tables
# ------------------------------------------------------------------

def _rows(text, prefix, width):
    """Fields of every line that starts with prefix, which must carry exactly width fields."""
    rows = []
    for number, line in enumerate(text.split("\n"), start=1):
        fields = line.split()
        if not fields or fields[0] != prefix:
            continue
        if len(fields) != width + 1:
            raise NoiseTableError(f"line {number}: {prefix} has {len(fields) - 1} fields, {width} expected")
        rows.append((number, fields[1:]))
    return rows


def _number(field, number):
    try:
        value = float(field)
    except ValueError:
        raise NoiseTableError(f"line {number}: not a number: {field!r}") from None
    if not math.isfinite(value):
        raise NoiseTableError(f"line {number}: {field} is not finite")
    return value


def _index(field, number, count):
    value = _number(field, number)
    if value != int(value) or not 0 <= value < count:
        raise NoiseTableError(f"line {number}: index {field} outside 0 to {count - 1}")
    return int(value)


def _single(text, prefix, width):
    rows = _rows(text, prefix, width)
    if len(rows) != 1:
        raise NoiseTableError(f"{len(rows)} {prefix} lines, 1 expected")
    number, fields = rows[0]
    return [_number(field, number) for field in fields]


def _spectra(entries, what):
    """One frequency list shared by every spectrum, strictly increasing, densities positive."""
    reference = None
    for key, pairs in entries.items():
        if not pairs:
            raise NoiseTableError(f"{what} {key}: no spectrum")
        frequencies = np.array([f for f, _ in pairs])
        density = np.array([d for _, d in pairs])
        if frequencies.size < 3 or np.any(np.diff(frequencies) <= 0):
            raise NoiseTableError(f"{what} {key}: frequencies not increasing or fewer than 3")
        if np.any(density <= 0):
            raise NoiseTableError(f"{what} {key}: density not positive")
        if reference is None:
            reference = frequencies
        elif frequencies.shape != reference.shape or not np.allclose(frequencies, reference, rtol=1e-4):
            raise NoiseTableError(f"{what} {key}: frequencies differ from the first spectrum")
    return reference


def read_stage_table(text, points):
    """The noise deck's rows: period, mean bias, cycle points, stage spectra and bias slopes.

    Returns a dict with period, bias (vbn, vbp), volts (points x 3), frequencies, density
    (points x 3 x frequencies, A/sqrt(Hz)) and slopes (points x 3 x 2, A/V for vbn then vbp).
    """
    (period,) = _single(text, "noise_period", 1)
    if not 0 < period < 1e-8:
        raise NoiseTableError(f"ring period {period:g} s out of range")
    bias = _single(text, "noise_bias_point", 2)

    volts = np.full((points, NODES), np.nan)
    for number, fields in _rows(text, "noise_point", 1 + NODES):
        index = _index(fields[0], number, points)
        if not np.all(np.isnan(volts[index])):
            raise NoiseTableError(f"line {number}: point {index} given twice")
        volts[index] = [_number(field, number) for field in fields[1:]]
    if np.any(np.isnan(volts)):
        raise NoiseTableError(f"cycle points missing: {sorted(set(np.flatnonzero(np.isnan(volts[:, 0]))))}")

    entries = {(index, node): [] for index in range(points) for node in range(NODES)}
    for number, fields in _rows(text, "noise_stage", 4):
        index = _index(fields[0], number, points)
        node = _index(fields[1], number, NODES + 1) - 1
        if node < 0:
            raise NoiseTableError(f"line {number}: node 0, nodes count from 1")
        entries[(index, node)].append((_number(fields[2], number), _number(fields[3], number)))
    frequencies = _spectra(entries, "stage point and node")
    density = np.array([[[d for _, d in entries[(index, node)]] for node in range(NODES)]
                        for index in range(points)])

    slopes = np.full((points, NODES, 2), np.nan)
    for number, fields in _rows(text, "noise_slope", 1 + 2 * NODES):
        index = _index(fields[0], number, points)
        values = [_number(field, number) for field in fields[1:]]
        slopes[index, :, 0] = values[:NODES]
        slopes[index, :, 1] = values[NODES:]
    if np.any(np.isnan(slopes)):
        raise NoiseTableError("bias slopes missing for some cycle points")
    return {"period": period, "bias": bias, "volts": volts, "frequencies": frequencies,
            "density": density, "slopes": slopes}


def read_bias_table(text):
    """The bias deck's rows: spectra of vbn, vbp, their sum and the pump current, and the bias gains."""
    entries = {name: [] for name in BIAS_NAMES}
    for number, fields in _rows(text, "noise_bias", 3):
        if fields[0] not in entries:
            raise NoiseTableError(f"line {number}: unknown output {fields[0]!r}")
        entries[fields[0]].append((_number(fields[1], number), _number(fields[2], number)))
    frequencies = _spectra(entries, "bias output")
    density = {name: np.array([d for _, d in pairs]) for name, pairs in entries.items()}
    gains = _single(text, "noise_bias_gain", 2)
    return {"frequencies": frequencies, "density": density, "gains": gains}


def read_chain_log(text, nodes):
    """The chain deck's trip point (V at the source), the held level of every node ahead of the
    output and each node's offset from its level when it alone is free (V). The output's level
    is mid-supply, and its offset is also given as offset."""
    trip, = _single(text, "chain_trip", 1)
    found = {}
    for prefix, wanted in (("chain_bias", nodes[:-1]), ("chain_offset", nodes)):
        values = found[prefix] = {}
        for number, fields in _rows(text, prefix, 2):
            if fields[0] not in wanted:
                raise NoiseTableError(f"line {number}: unknown node {fields[0]!r}")
            if fields[0] in values:
                raise NoiseTableError(f"line {number}: node {fields[0]} given twice")
            values[fields[0]] = _number(fields[1], number)
        if set(values) != set(wanted):
            raise NoiseTableError(f"{prefix} missing for {sorted(set(wanted) - set(values))}")
    offsets = found["chain_offset"]
    for node in nodes:
        if abs(offsets[node]) > TRIP_TOLERANCE:
            raise NoiseTableError(f"{node} sits {offsets[node] * 1e3:.1f} mV from its level at the trip point")
    return {"trip": trip, "offset": offsets[nodes[-1]], "bias": found["chain_bias"], "offsets": offsets}


def read_chain_spectra(folder, stages):
    """Each stage's own input-referred noise (V/sqrt(Hz)) from chain_stage1.txt onwards.

    Returns the frequencies and an array of stages x frequencies.
    """
    entries = {}
    for stage in range(1, stages + 1):
        try:
            frequencies, (density,) = edges.read_wrdata(Path(folder) / f"chain_stage{stage}.txt")
        except (edges.MeasurementError, ValueError) as error:
            raise NoiseTableError(f"stage {stage}: {error}") from None
        entries[stage] = list(zip(frequencies, density))
    frequencies = _spectra(entries, "chain stage")
    for stage, pairs in entries.items():
        if not all(math.isfinite(d) for _, d in pairs):
            raise NoiseTableError(f"chain stage {stage}: density not finite")
    return frequencies, np.array([[d for _, d in entries[stage]] for stage in sorted(entries)])


# ------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------

def white_and_flicker(frequencies, density, top=FIT_TOP):
    """White level W and flicker coefficient F of S = W + F/f fitted to density squared.

    Every point up to top carries the same relative weight.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    use = frequencies <= top
    if use.sum() < 3:
        raise NoiseTableError(f"{use.sum()} spectrum points up to {top:g} Hz, 3 needed")
    f, s = frequencies[use], power[use]
    matrix = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(f.size), rcond=None)
    if flicker < 0:
        white, flicker = 1 / np.mean(1 / s), 0.0
    if white < 0:
        white, flicker = 0.0, 1 / np.mean(1 / (f * s))
    return float(white), float(flicker)


def power_at(frequencies, density, frequency):
    """Power density at one frequency, interpolated in log-log between the table's points."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise NoiseTableError(f"{frequency:g} Hz outside the spectrum's {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    log_power = np.log(np.asarray(density, dtype=float) ** 2)
    return float(np.exp(np.interp(math.log(frequency), np.log(frequencies), log_power)))


def integrate(frequencies, psd, band=BAND):
    """rms of a one-sided PSD over band, trapezoidal in log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    psd = np.asarray(psd, dtype=float)
    low, high = band
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise ValueError(f"PSD covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, band is {low:g} to {high:g}")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise ValueError("PSD negative or not finite")
    use = (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))
    logf = np.log(frequencies[use])
    values = psd[use] * frequencies[use]
    return float(math.sqrt(np.sum((values[1:] + values[:-1]) / 2 * np.diff(logf))))


# ------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------

def kicks_from_currents(time, currents):
    """Centre time and charge of every kick, in time order, with the node each went into.

    A kick is a run of samples above half the largest current, taken out to the samples where
    the current is back at zero. The deck's pulse corners are breakpoints, so trapezoids over the
    samples give each pulse's charge exactly.
    """
    found = []
    for node, current in enumerate(currents):
        current = np.asarray(current, dtype=float)
        peak = current.max()
        if peak <= 0:
            raise edges.MeasurementError(f"node {node + 1}: no kick current")
        above = np.flatnonzero(current > 0.5 * peak)
        quiet = np.flatnonzero(current <= 1e-6 * peak)
        runs = np.split(above, np.flatnonzero(np.diff(above) > 1) + 1)
        for run in runs:
            before, after = quiet[quiet < run[0]], quiet[quiet > run[-1]]
            if not before.size or not after.size:
                raise edges.MeasurementError(f"node {node + 1}: kick at the edge of the run")
            t, i = time[before[-1]:after[0] + 1], current[before[-1]:after[0] + 1]
            charge = float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))
            centre = float(np.sum((t[1:] * i[1:] + t[:-1] * i[:-1]) / 2 * np.diff(t)) / charge)
            found.append((centre, charge, node))
    found.sort()
    return np.array([f[0] for f in found]), np.array([f[1] for f in found]), np.array([f[2] for f in found])


def edge_shifts(rises, kicks, guard=0.5):
    """Net shift of the edge train after each kick, from one least-squares fit of the whole train.

    Each rise is t0 + i T + c i^2 plus the shifts of every kick before it. A rise less than guard
    periods after a kick can still carry the kick's own disturbance, so it is left out. Returns
    the shifts, the phase of each kick after the rise before it (share of T), T and the residual
    rms.
    """
    rises = np.asarray(rises, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if rises.size < 4 or np.sum(rises < kicks[0]) < 2:
        raise edges.MeasurementError("fewer than 2 rising edges before the first kick")
    rough = float(np.median(np.diff(rises)))
    index = np.arange(rises.size) - rises.size / 2
    after = rises[:, None] > kicks[None, :]
    counts = after.sum(axis=1)
    last = np.where(counts > 0, kicks[np.maximum(counts - 1, 0)], -np.inf)
    use = rises - last > guard * rough
    missing = sorted(set(range(1, kicks.size + 1)) - set(counts[use].tolist()))
    if missing:
        raise edges.MeasurementError(f"no settled rise after kick {missing[0]}, so its shift is not measured")
    matrix = np.column_stack([np.ones(rises.size), index, index ** 2, after.astype(float)])[use]
    solution, *_ = np.linalg.lstsq(matrix, rises[use], rcond=None)
    residual = rises[use] - matrix @ solution
    period = solution[1]
    before = np.searchsorted(rises, kicks) - 1
    phases = (kicks - rises[before]) / period
    return solution[3:], phases, float(period), float(np.sqrt(np.mean(residual ** 2)))


def full_swing_rises(time, value, vdd):
    """Rises through mid-supply that follow a fall below a fifth of the supply.

    A kick on fb near its crossing can take it back over mid-supply for a moment, and that
    second crossing is no ring edge.
    """
    rises = edges.crossings(time, value, vdd / 2)
    lows = edges.crossings(time, value, vdd / 5, rising=False)
    kept = [rises[0]]
    for rise in rises[1:]:
        if np.any((lows > kept[-1]) & (lows < rise)):
            kept.append(rise)
    return np.array(kept)


def periodic(phases, values, grid):
    """Periodic linear interpolation over one cycle (phases in [0, 1))."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    p, v = phases[order], np.asarray(values, dtype=float)[order]
    p = np.concatenate([[p[-1] - 1], p, [p[0] + 1]])
    v = np.concatenate([[v[-1]], v, [v[0]]])
    return np.interp(grid, p, v)


def white_variance(period, sensitivity, white):
    """Hajimiri's per-period jitter variance from white noise: half the integral of h^2 W over T.

    sensitivity (s/C) and white (A^2/Hz) are sampled on a uniform grid over one period.
    """
    return 0.5 * period * float(np.mean(np.asarray(sensitivity) ** 2 * np.asarray(white)))


def slow_sensitivity(period, sensitivity, gain):
    """Period change per unit of a slow disturbance whose current at the node is gain (A per unit)."""
    return period * float(np.mean(np.asarray(sensitivity) * np.asarray(gain)))


# ------------------------------------------------------------------
# Inverter chains
# ------------------------------------------------------------------

def chain_deck(bench, source, nodes, with_input):
    """The block's own bench with .noise of every stage at the trip point, after the bench's
    transient.

    The source gets a DC value and an ac input beside its pulse, and every node ahead of the
    output a holder, a source behind 1 Tohm that is brought down to 1 mohm to hold the node. The
    trip levels are found from the output back: each stage's input is swept with every other
    node held, and the level that puts the stage's output at its own level (mid-supply for the
    output) is read between two points of the sweep. The source is swept last, for the first
    node's level. No operating point therefore sees more than one free stage. A whole chain free
    within millivolts of its trip has a gain of 1e6 or more, and such points failed to converge.

    Each stage's own noise, referred to its input, comes from .noise with that input and every
    other node ahead of the output held at their levels. Referred back to the chain's input, a
    later stage's noise sits 1e-12 under the first stage's, below the precision of the output.
    The first stage of a chain with its own input (the pad) is not held, so the source's noise
    stays in. Before each .noise an operating point with the same holders gives the free node's
    offset from its level.
    """
    lines = bench.rstrip().split("\n")
    if any(line.strip().lower().startswith(".control") for line in lines):
        raise ValueError("the bench already has a control block")
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [source]]
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines define {source}, 1 expected")
    fields = lines[found[0]].split()
    positive = fields[1]
    lines[found[0]] = " ".join(fields[:3] + ["dc 0 ac 1"] + fields[3:])
    if lines[-1].strip().lower() != ".end":
        raise ValueError("the bench does not end with .end")
    last = len(nodes) - 1
    holders = "\n".join(f"vhold{index} hold{index} 0 dc 0 ac 1\nrhold{index} {node} hold{index} 1e12 noisy=0"
                         for index, node in enumerate(nodes[:-1]))

    def hold(indices, ohms):
        return [f"alter rhold{index} = {ohms}" for index in indices]

    def crossing(swept, node, level, name):
        # the sweep's points on the first point's side come first, so their count indexes the
        # point past the crossing
        return [f"let error = v({node}) - {level}",
                "let past = mean((error * error[0]) gt 0) * length(error)",
                f"let found = v({swept})[past - 1] - error[past - 1] * (v({swept})[past] - v({swept})[past - 1])"
                " / (error[past] - error[past - 1])",
                f'set {name} = "$&found"', "destroy all"]

    search = [f"alter {source} dc = 0", "op", "let supply = v(vdd)", "let level = 0.5 * v(vdd)",
              'set supply = "$&supply"', f'set level{last} = "$&level"', "destroy all"]
    for stage in range(last, 0, -1):
        held = [stage - 1, *range(stage + 1, last)]
        search += hold(held, "1e-3") + [f"dc vhold{stage - 1} 0 $supply 1m"]
        search += crossing(f"hold{stage - 1}", nodes[stage], f"$level{stage}", f"level{stage - 1}")
        search += hold(held, "1e12") + [f"alter vhold{stage - 1} dc = $level{stage - 1}"]
    search += hold(range(1, last), "1e-3") + [f"dc {source} 0 $supply 1m"]
    search += crossing(positive, nodes[0], "$level0", "trip") + hold(range(1, last), "1e12")
    search += [f"alter {source} dc = $trip", 'echo "chain_trip $trip"'] + [f'echo "chain_bias {node} $level{index}"'
                                                 for index, node in enumerate(nodes[:-1])]

    def offset(index, held):
        return hold(held, "1e-3") + ["op", f"let offset = v({nodes[index]}) - $level{index}",
                                     f'echo "chain_offset {nodes[index]} $&offset"', "destroy all"]

    spectra = offset(0, range(1, last)) + hold(range(1, last), "1e12")
    for stage in range(1, last + 1):
        reference = source if stage == 1 and with_input else f"vhold{stage - 1}"
        held = [index for index in range(last) if index != stage and (index != 0 or reference != source)]
        spectra += offset(stage, held)
        spectra += [f"noise v({nodes[stage]}) {reference} dec 5 1e3 1e11", "setplot previous",
                    f"wrdata chain_stage{stage}.txt inoise_spectrum", "destroy all"]
        spectra += hold(held, "1e12")
    search, spectra = "\n".join(search), "\n".join(spectra)
    probe = f"""
* ------------------------------------------------------------------
* Stage holders, trip levels and spectra (probes)
* ------------------------------------------------------------------
{holders}

* KLU breaks .noise, so this deck takes the default sparse solver.
.option sparse
.control
run
wrdata chain.txt {" ".join(f"v({node})" for node in nodes)}
destroy all

* trip levels from the output back
{search}

* stage spectra
{spectra}
quit
.endc"""
    return "\n".join(lines[:-1]) + "\n" + probe + "\n.end\n"


def chain_edges(time, waves, vdd):
    """Crossing time and slope (V/s) of every node on the edge that makes the output's last rise.

    Each node's crossing is the last one before the next node's, and the directions alternate.
    """
    half = vdd / 2
    output = edges.crossings(time, waves[-1], half, rising=True)
    times, slopes = [float(output[-1])], []
    rising = True
    for index in range(len(waves) - 1, -1, -1):
        value = np.asarray(waves[index])
        if index < len(waves) - 1:
            rising = not rising
            found = edges.crossings(time, value, half, rising=rising)
            found = found[found < times[0]]
            if not found.size:
                raise edges.MeasurementError(f"chain node {index}: no {'rise' if rising else 'fall'} "
                                             "before the next node's crossing")
            times.insert(0, float(found[-1]))
        at = int(np.clip(np.searchsorted(time, times[0]) - 1, 0, time.size - 2))
        slope = (value[at + 1] - value[at]) / (time[at + 1] - time[at])
        if (slope > 0) != rising or slope == 0:
            raise edges.MeasurementError(f"chain node {index}: slope {slope:.3g} V/s against its edge")
        slopes.insert(0, abs(float(slope)))
    return np.array(times), np.array(slopes)


def chain_jitter(frequencies, inoise, times, slopes):
    """White variance per edge (s^2) and flicker coefficient (s^2, PSD = F/f) of a chain's output edge.

    inoise holds each stage's own noise referred to its input (stages x frequencies, V/sqrt(Hz)),
    and times and slopes the crossing and slope of every node from the input on. A slow noise
    voltage at a stage's input moves its threshold, so it shifts the edge by v / slope. White
    noise is averaged over the stage's delay, which its output's crossing integrates, so its
    variance per edge is W / (2 delay slope^2).
    """
    frequencies = np.asarray(frequencies, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    if inoise.shape[0] != len(times) - 1:
        raise NoiseTableError(f"{inoise.shape[0]} stage spectra for {len(times)} edge nodes")
    use = frequencies <= FIT_TOP
    white = flicker = 0.0
    stages = []
    for stage in range(1, len(times)):
        delay = times[stage] - times[stage - 1]
        if delay <= 0:
            raise edges.MeasurementError(f"stage {stage}: delay {delay:.3g} s")
        level, coefficient = white_and_flicker(frequencies[use], inoise[stage - 1][use])
        slope = slopes[stage - 1]
        white += level / (2 * delay * slope ** 2)
        flicker += coefficient / slope ** 2
        stages.append((level, coefficient, delay, slope))
    return {"white": white, "flicker": flicker, "stages": stages}


def sequence_psd(frequencies, chain, rate):
    """One-sided PSD (s^2/Hz) of a chain's edge times sampled at rate: the flicker as it stands,
    the white variance spread evenly up to half the rate."""
    frequencies = np.asarray(frequencies, dtype=float)
    return chain["flicker"] / frequencies + 2 * chain["white"] / rate


def buffer_share(chain, n=N_RATED):
    """rms of the output buffer's edge jitter over the band (s). The buffer's edges reach the output
    without the loop, so this share needs the chain deck alone."""
    frequencies = np.geomspace(BAND[0], BAND[1], 2001)
    return integrate(frequencies, sequence_psd(frequencies, chain, n * model.F_REF))


# ------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------

def _state(n, gain, beta):
    """State (e_k, d_k-1) of the model's map, one step per reference cycle, and its edge outputs.

    e is fb's error at the reference edge and d the period error that the pump has set. Edge k of
    the cycle (the replaced edge is k = 0) sits at (1 - beta) e + k d_k plus the noise since.
    """
    a = np.array([[1 - beta - gain, n], [-gain / n, 1.0]])
    if np.max(np.abs(np.linalg.eigvals(a))) >= 1:
        raise ValueError(f"loop map unstable at G = {gain:.3g}, beta = {beta:.3g}")
    k = np.arange(n)
    c = np.column_stack([(1 - beta) - k * gain / n, k.astype(float)])
    return a, c, k


def edge_psd(frequencies, n, gain, beta, ring_variance=0.0, period_psd=None, pump_psd=None,
             reference_psd=None):
    """Two-sided PSD (s^2/Hz) of the output edges' time error, averaged over the reference cycle.

    ring_variance is the white per-period jitter variance of the ring, which the replaced edge
    clears. period_psd is the one-sided PSD (s^2/Hz) of a slow period error at the given
    frequencies, and pump_psd that of the pump's noise charge over Icp, taken as a slow process
    (pump_sequence). reference_psd is the one-sided PSD of the reference edges' own time error
    r[k]. Every edge of cycle k sits r[k] later, and fb's error at the next reference edge
    gains r[k] - r[k+1]. Returns a dict of arrays, one per source.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    a, c, k = _state(n, gain, beta)
    period = model.T_REF / n
    inputs = {}
    ring_b = np.array([1.0, 0.0])
    if period_psd is not None:
        inputs["period"] = (np.array([n, 0.0]), k.astype(float), model.F_REF * np.asarray(period_psd) / 2)
    if pump_psd is not None:
        inputs["pump"] = (np.array([-gain, -gain / n]), -k * gain / n, model.F_REF * np.asarray(pump_psd) / 2)

    z = np.exp(2j * np.pi * frequencies * model.T_REF)
    if reference_psd is not None:
        inputs["reference"] = ((1 - z, np.zeros(frequencies.size)), np.ones(n),
                               model.F_REF * np.asarray(reference_psd) / 2)
    u = np.exp(-2j * np.pi * np.outer(frequencies, k) * period)
    determinant = (z - a[0, 0]) * (z - a[1, 1]) - a[0, 1] * a[1, 0]

    def through_loop(b):
        first = ((z - a[1, 1]) * b[0] + a[0, 1] * b[1]) / determinant
        second = (a[1, 0] * b[0] + (z - a[0, 0]) * b[1]) / determinant
        return np.outer(first, c[:, 0]) + np.outer(second, c[:, 1])

    result = {}
    if ring_variance:
        common = np.sum(u * through_loop(ring_b), axis=1)
        tails = np.cumsum(u[:, ::-1], axis=1)[:, ::-1]
        # kick m (1..n-1) of the cycle reaches edges m..n-1 directly, kick n only the next cycles
        direct = np.column_stack([tails[:, 1:], np.zeros(frequencies.size)])
        result["ring"] = period / n * ring_variance * np.sum(np.abs(common[:, None] + direct) ** 2, axis=1)
    else:
        result["ring"] = np.zeros(frequencies.size)
    for name, (b, d, sequence) in inputs.items():
        transfer = np.sum(u * (through_loop(b) + d[None, :]), axis=1)
        result[name] = period / n * sequence * np.abs(transfer) ** 2
    return result


def pump_sequence(frequencies, white, flicker, t_on, icp):
    """One-sided PSD (s^2/Hz) of the pump's noise charge per cycle over Icp, as a slow process.

    Both sources are on for t_on in each cycle. White current noise gives a charge variance of
    W t_on / 2 a cycle, spread over 0 to f_ref/2; flicker is sampled as it stands, F t_on^2 / f.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    white_part = white * t_on / 2 / (model.F_REF / 2)
    return (white_part + flicker * t_on ** 2 / frequencies) / icp ** 2


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def run_isf(band, volts, period):
    """ISF of each ring node from the kick deck.

    Returns a dict of (phases, h in s/C) by node, the ring period and the fit's residual rms.
    """
    body = (BENCHES / "isf.sp").read_text()
    _, _, folder = spice.run("isf", body, {"band": band, "vc": f"{volts:.5f}", "per": f"{period:.6g}",
                                           "kicks": KICKS, "settle": SETTLE, "charge": f"{CHARGE:g}",
                                           "warm": f"{WARM:g}"})
    time, (fb, *currents) = edges.read_wrdata(folder / "isf.txt")
    kicks, charges, nodes = kicks_from_currents(time, currents)
    if kicks.size != NODES * KICKS:
        raise edges.MeasurementError(f"isf: {kicks.size} kicks found, {NODES * KICKS} expected")
    if np.any(np.abs(charges / CHARGE - 1) > 0.02):
        raise edges.MeasurementError(f"isf: kick charges {charges.min():.3g} to {charges.max():.3g} C, {CHARGE:g} set")
    rises = full_swing_rises(time, fb, spice.current_corner()["vdd"])
    rises = rises[rises > WARM - 4 * period]
    shifts, phases, measured, residual = edge_shifts(rises, kicks)
    sensitivity = shifts / charges
    table = {node: (phases[nodes == node], sensitivity[nodes == node]) for node in range(NODES)}
    return table, measured, residual


def run_stage_noise(band, volts, period):
    body = (BENCHES / "noise.sp").read_text()
    _, text, _ = spice.run("noise", body, {"band": band, "vc": f"{volts:.5f}", "per": f"{period:.6g}",
                                           "points": POINTS})
    return read_stage_table(text, POINTS)


def run_bias_noise(band, volts):
    body = (BENCHES / "noise_bias.sp").read_text()
    _, text, _ = spice.run("noise_bias", body, {"band": band, "vc": f"{volts:.5f}", "code": model.MID_CODE})
    return read_bias_table(text)


# ------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------

def estimate(fit, band, volts, isf, stage, bias, chains, n=N_RATED):
    """Figures from the decks' results, chains by name as chain_jitter gives them. See random_jitter."""
    table, isf_period, residual = isf
    period = stage["period"]
    grid = np.arange(GRID) / GRID
    points = stage["volts"].shape[0]
    point_phases = np.arange(points) / points

    # Stage noise at each cycle point. The white level is read at the ring frequency. A held
    # node near mid-supply puts its bypass inverter at full DC gain, and that path's noise rolls
    # off from a few hundred MHz, while the running ring passes the point in picoseconds.
    white = np.zeros((points, NODES))
    flicker = np.zeros((points, NODES))
    for index in range(points):
        for node in range(NODES):
            density = stage["density"][index, node]
            white[index, node] = power_at(stage["frequencies"], density, 1 / period)
            flicker[index, node] = white_and_flicker(stage["frequencies"], density)[1]

    # The pull-down and pull-up stacks carry independent flicker, so each node's flicker is
    # summed separately over the points where the node falls and where it rises.
    slope = np.roll(stage["volts"], -1, axis=0) - np.roll(stage["volts"], 1, axis=0)
    ring_variance = 0.0
    flicker_squares = 0.0
    bias_n = bias_p = 0.0
    for node in range(NODES):
        phases, values = table[node]
        h = periodic(phases, values, grid)
        ring_variance += white_variance(period, h, periodic(point_phases, white[:, node], grid))
        root = periodic(point_phases, np.sqrt(flicker[:, node]), grid)
        falling = periodic(point_phases, (slope[:, node] < 0).astype(float), grid) >= 0.5
        for side in (falling, ~falling):
            flicker_squares += slow_sensitivity(period, h, root * side) ** 2
        bias_n += slow_sensitivity(period, h, periodic(point_phases, stage["slopes"][:, node, 0], grid))
        bias_p += slow_sensitivity(period, h, periodic(point_phases, stage["slopes"][:, node, 1], grid))

    # slow period noise
    frequencies = np.geomspace(BAND[0], BAND[1], 2001)
    f_bias = bias["frequencies"]
    power = {name: bias["density"][name] ** 2 for name in BIAS_NAMES}
    cross = (power["sum"] - power["vbn"] - power["vbp"]) / 2
    bias_period = bias_n ** 2 * power["vbn"] + bias_p ** 2 * power["vbp"] + 2 * bias_n * bias_p * cross
    if np.any(bias_period < 0):
        raise NoiseTableError("bias noise: the vbn and vbp spectra and their sum are inconsistent")
    bias_period = np.interp(np.log(frequencies), np.log(f_bias), bias_period)
    flicker_period = flicker_squares / frequencies

    # pump
    pump_white, pump_flicker = white_and_flicker(f_bias, bias["density"]["scp"])
    up, down = fit.currents(volts, model.MID_CODE)
    icp = (up + down) / 2
    pump = pump_sequence(frequencies, pump_white, pump_flicker, fit.t_on, icp)

    # reference edges through the loop, buffer edges straight to the output (buffer_share)
    reference = sequence_psd(frequencies, chains["refrx"], model.F_REF)

    gain = fit.loop_gain(n, band, volts)
    beta = fit.beta
    psd = edge_psd(frequencies, n, gain, beta, ring_variance, flicker_period + bias_period, pump, reference)
    ring_white = integrate(frequencies, 2 * psd["ring"])
    slow = flicker_period + bias_period
    share = np.divide(flicker_period, slow, out=np.zeros(slow.size), where=slow > 0)
    ring_flicker = integrate(frequencies, 2 * psd["period"] * share)
    bias_rms = integrate(frequencies, 2 * psd["period"] * (1 - share))
    pump_rms = integrate(frequencies, 2 * psd["pump"])
    reference_rms = integrate(frequencies, 2 * psd["reference"])
    outbuf_rms = buffer_share(chains["outbuf"], n)
    total = math.sqrt(ring_white ** 2 + ring_flicker ** 2 + bias_rms ** 2 + pump_rms ** 2
                      + reference_rms ** 2 + outbuf_rms ** 2)

    gain_n, gain_p = bias["gains"]
    peak = max(np.max(np.abs(values)) for _, values in table.values())
    return {
        "rj_ps": total * 1e12,
        "rj_ring_white_ps": ring_white * 1e12,
        "rj_ring_flicker_ps": ring_flicker * 1e12,
        "rj_bias_ps": bias_rms * 1e12,
        "rj_pump_ps": pump_rms * 1e12,
        "rj_reference_ps": reference_rms * 1e12,
        "rj_outbuf_ps": outbuf_rms * 1e12,
        "rj_reference_edge_white_fs": math.sqrt(chains["refrx"]["white"]) * 1e15,
        "rj_outbuf_edge_white_fs": math.sqrt(chains["outbuf"]["white"]) * 1e15,
        "rj_period_white_fs": math.sqrt(ring_variance) * 1e15,
        "rj_cycle_white_ps": math.sqrt(n * ring_variance) * 1e12,
        "rj_loop_gain": gain,
        "rj_beta": beta,
        "rj_isf_kicks": sum(len(values) for _, values in table.values()),
        "rj_isf_peak_ps_per_fc": peak * 1e12 * 1e-15,
        "rj_isf_fit_residual_fs": residual * 1e15,
        "rj_isf_period_ps": isf_period * 1e12,
        "rj_kt_isf_ps_per_v": (bias_n * gain_n + bias_p * gain_p) * 1e12,
        "rj_kt_fit_ps_per_v": fit.slope(band, volts) * 1e12,
    }


def chain_from_run(name, text, folder, vdd):
    """chain_jitter of one chain deck's log, spectra and waves."""
    nodes = CHAINS[name]["nodes"]
    read_chain_log(text, nodes)
    frequencies, inoise = read_chain_spectra(folder, len(nodes) - 1)
    time, waves = edges.read_wrdata(Path(folder) / "chain.txt")
    if len(waves) != len(nodes):
        raise edges.MeasurementError(f"{name}: {len(waves)} waves for {len(nodes)} nodes")
    times, slopes = chain_edges(time, waves, vdd)
    return chain_jitter(frequencies, inoise, times, slopes)


def run_chain(name):
    setup = CHAINS[name]
    deck = chain_deck((BENCHES / f"{name}.sp").read_text(), setup["source"], setup["nodes"], setup["with_input"])
    _, text, folder = spice.run(f"{name}_noise", deck)
    return chain_from_run(name, text, folder, spice.current_corner()["vdd"])


def random_jitter(fit, band, volts, n=N_RATED):
    """Random-jitter estimate at the lock point, rj_ps and its contributions, as figures.
    The decks run one after the other."""
    period = fit.period(band, volts)
    isf = run_isf(band, volts, period)
    stage = run_stage_noise(band, volts, period)
    bias = run_bias_noise(band, volts)
    chains = {name: run_chain(name) for name in CHAINS}
    return estimate(fit, band, volts, isf, stage, bias, chains, n)


# ------------------------------------------------------------------
# By hand
# ------------------------------------------------------------------

def main():
    # the fit's own module, which imports no bench
    from mdll import fit as bench

    try:
        chosen = bench.search_band(N_RATED)
        light, reference = bench.ring_sweep(chosen, list(bench.WINDOW))
        pump = bench.pump_figures()
        fit = bench.make_fit(light, pump, bench.pfd_figures(pump), reference)
        band = model.pick_band(fit, N_RATED)
        volts = fit.volts_for(band, model.T_REF / N_RATED)
        figures = random_jitter(fit, band, volts)
    except (spice.SimulationError, edges.MeasurementError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"band = {band}")
    print(f"vctrl_v = {volts:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(NOTE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
