# ------------------------------------------------------------------
# rmf.py  flop flip point against zero replaced-edge error
# ------------------------------------------------------------------
"""python3 -m mdll.rmf [band volts] [condition=value ...]

An offset dt is the refg rising edge minus the fb (ph3) rising edge at the mux and flop pins, in
the window where the reference replaces a ring edge, so a positive dt is a late reference. The
loop's static phase offset e (fb minus refg) is -dt. The PFD and pump hang on refg, fb and the
window with their output held at vctrl as loads. measure() takes no pump balance from them: these
decks start cold, before the pump's up servo has settled, so the blocks and loop benches take the
balance from the PFD-and-pump charge bench at the same control voltage.

Every deck after the cold start restarts from one saved state of it, taken a few ring periods
before its first window, so the decks agree edge for edge until their reference edge arrives.
The run from that state with injection held off is the free-running reference: a cycle's period
error is its period minus the same cycle's period there, and the net shift of an edge is its time
minus the same edge's time there. The shift two cycles after the replaced edge is final, so it is
the error of the sum of N periods. Only the first window of a deck sees the chosen dt. With the
reference period exactly N free periods, the next window lands at dt minus that shift, which the
natural deck checks.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mdll import edges, spice

DECK = spice.ROOT / "benches" / "rmf.sp"
N = 16
LSB = 0.03
T_ON = 20e-12
SPAN = 5e-12
REACH = 25e-12
FAR = (-12.5e-12, -25e-12)
BRACKET = 0.25e-12
STEP = 0.1e-12
DECKS_PER_SIDE = 6
AFTER = 2
PERIOD_TOLERANCE = 0.002
COLUMNS = ["ph1", "ph3", "refg", "sel", "q", "outa", "outb", "rampa", "rampb", "clk", "divout", "pump"]


def say(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


# ------------------------------------------------------------------
# Saved state
# ------------------------------------------------------------------

def read_raw(path):
    """Names and data (points x variables) of an ngspice binary raw file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise edges.MeasurementError(f"{path}: no such file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise edges.MeasurementError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", errors="replace").split("\n")
    fields = {line.split(":")[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise edges.MeasurementError(f"{path}: no variable or point count in the header") from None
    if fields.get("Flags", "").lower() != "real":
        raise edges.MeasurementError(f"{path}: flags {fields.get('Flags')!r}, real vectors expected")
    start = next((index for index, line in enumerate(header) if line.startswith("Variables:")), None)
    if start is None or len(header) < start + 1 + count:
        raise edges.MeasurementError(f"{path}: variable list shorter than {count}")
    names = [line.split()[1] for line in header[start + 1:start + 1 + count]]
    data = np.frombuffer(blob[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != count * points:
        raise edges.MeasurementError(f"{path}: {data.size} values where {count} x {points} were declared")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise edges.MeasurementError(f"{path}: NaN or infinite value")
    return names, data


def driven_nodes(body):
    """Nodes that a voltage source in the bench holds against ground."""
    nodes = set()
    for line in body.split("\n"):
        fields = line.split()
        if len(fields) > 3 and fields[0].lower().startswith("v") and fields[2] == "0":
            nodes.add(fields[1].lower())
    return nodes


def node_state(names, row, skip):
    """Voltage of every circuit node. Device-internal nodes (with a '#') follow their terminals."""
    state = {}
    for name, value in zip(names, row):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in match[1] and match[1] not in skip:
            state[match[1]] = float(value)
    if not state:
        raise edges.MeasurementError("saved state holds no node voltage")
    return state


def passes(time, value, level, rising=True):
    """Crossing times like edges.crossings, but a window deck may hold a single one, or none."""
    before, after = value[:-1], value[1:]
    found = np.flatnonzero((before < level) & (after >= level) if rising else (before > level) & (after <= level))
    fraction = (level - value[found]) / (value[found + 1] - value[found])
    return time[found] + fraction * (time[found + 1] - time[found])


# ------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------

def outb_fell(outa, outb, half):
    """True if the latch decided with outb low, False with outa low, None if it did not decide.

    Both outputs fall together while the latch regenerates, and near the flip both can pass half
    the supply before one recovers, so the decision is read where the two lie furthest apart and
    counts only if they are then more than half the supply apart.
    """
    split = np.asarray(outa, float) - np.asarray(outb, float)
    if not split.size or not np.all(np.isfinite(split)):
        return None
    widest = split[np.argmax(np.abs(split))]
    return None if abs(widest) < half else bool(widest > 0)


def zero_crossing(x, y):
    """Local slope and zero of y(x), from the neighbours that straddle the sign change.

    Without a sign change the two points of smallest |y| are extrapolated, and bracketed is False.
    Returns (slope, zero, bracketed). More than one sign change is an error.
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or np.unique(x).size < 2:
        raise edges.MeasurementError(f"need two distinct points for a zero, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise edges.MeasurementError("NaN or infinite point")
    order = np.argsort(x)
    x, y = x[order], y[order]
    changes = np.flatnonzero(np.sign(y[:-1]) * np.sign(y[1:]) < 0)
    exact = np.flatnonzero(y == 0)
    if changes.size + exact.size > 1:
        raise edges.MeasurementError(f"{changes.size + exact.size} sign changes, one expected")
    if exact.size:
        index = min(int(exact[0]), x.size - 2)
        pair = [index, index + 1]
    elif changes.size:
        pair = [int(changes[0]), int(changes[0]) + 1]
    else:
        pair = sorted(np.argsort(np.abs(y))[:2])
        if x[pair[0]] == x[pair[1]]:
            raise edges.MeasurementError("the two nearest points share one x")
    (x0, x1), (y0, y1) = x[pair], y[pair]
    slope = (y1 - y0) / (x1 - x0)
    if slope == 0:
        raise edges.MeasurementError("flat line has no zero")
    return float(slope), float(x0 - y0 / slope), bool(changes.size or exact.size)


def bracket(points):
    """Last dt where refg was judged first and first dt where it was not.

    points are (dt, refg_first) pairs. Raises when the decisions are not monotonic in dt or do not
    change sign, since a flip point is then not defined.
    """
    if not points:
        raise edges.MeasurementError("no decisions")
    early = [dt for dt, first in points if first]
    late = [dt for dt, first in points if not first]
    if not early or not late:
        side = "first" if early else "second"
        raise edges.MeasurementError(f"refg judged {side} at every dt, no flip inside the points")
    low, high = max(early), min(late)
    if low >= high:
        raise edges.MeasurementError(f"decisions not monotonic: refg first at {low * 1e12:.3f} ps, "
                                     f"second at {high * 1e12:.3f} ps")
    return low, high


def next_target(points, step):
    """The next dt to try: the proxy's zero inside the bracket, at least step from both ends.

    points are (dt, refg_first, proxy) with a proxy that is positive when refg is first.
    """
    low, high = bracket([(dt, first) for dt, first, _ in points])
    proxy = {dt: value for dt, _, value in points}
    at_low, at_high = proxy[low], proxy[high]
    if at_low > 0 > at_high:
        guess = low + (high - low) * at_low / (at_low - at_high)
    else:
        guess = (low + high) / 2
    margin = min(step, (high - low) / 2)
    return min(max(guess, low + margin), high - margin)


def codes(gap, t_on=T_ON, lsb=LSB, step=None):
    """Trim codes that move the static offset by gap: one code moves it by step, the measured move
    of the balance per code, or else by lsb * t_on."""
    if step is not None:
        if not step > 0:
            raise ValueError(f"step must be positive, got {step!r}")
        return gap / step
    if not (t_on > 0 and lsb > 0):
        raise ValueError(f"t_on and lsb must be positive, got {t_on!r} and {lsb!r}")
    return gap / (lsb * t_on)


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

class Bench:
    def __init__(self, band, volts, at=None):
        self.band, self.volts = band, volts
        self.at = dict(at or {})
        self.vdd = float(self.at.get("vdd", spice.current_corner()["vdd"]))
        self.half = self.vdd / 2
        self.body = DECK.read_text()
        self.state = None
        conditions = "".join(f"_{key}{value}" for key, value in sorted(self.at.items()))
        self.tag = f"rmf_b{band}_v{volts:.4f}{conditions}"

    def run(self, name, cold=False, **params):
        at = self.at | {"band": self.band, "vc": f"{self.volts:.5f}", "ndiv": N} | params
        body = self.body
        if self.state is not None and not cold:
            lines = body.split("\n")
            index = next(i for i, line in enumerate(lines) if line.lower().startswith(".ic "))
            ics = [f".ic v({node})={value:.10g}" for node, value in self.state.items()]
            body = "\n".join(lines[:index] + ics + lines[index + 1:])
        _, _, folder = spice.run(f"{self.tag}_{name}", body, at)
        time, values = edges.read_wrdata(folder / "rmf.txt")
        if len(values) != len(COLUMNS):
            raise edges.MeasurementError(f"{folder}: {len(values)} vectors, {len(COLUMNS)} expected")
        return folder, time, dict(zip(COLUMNS, values))

    # ------------------------------------------------------------------
    # Cold start and free run
    # ------------------------------------------------------------------

    def warm(self):
        """Cold start, stopped as the first window opens. Keeps the state ahead of that window."""
        folder, time, wave = self.run("warm", warm=1, tstop="25n")
        opens = passes(time, wave["sel"], self.half)
        opens = opens[opens > 4e-9]
        if not opens.size:
            raise edges.MeasurementError(f"{folder}: no window opened in the cold start")
        fb = edges.crossings(time, wave["ph3"], self.half)
        fb = fb[fb < opens[0]]
        divout = edges.crossings(time, wave["divout"], self.half)
        launch = divout[(divout > 3e-9) & (divout < opens[0])]
        if fb.size < 10 or not launch.size:
            raise edges.MeasurementError(f"{folder}: {fb.size} fb edges and no divider edge before the window")
        # The period comes from the cold start, whose fb edges run clean for many periods before
        # the window. The restarted runs have too few, and the first of them carries the restart.
        period = float(np.mean(np.diff(fb[-8:-3])))

        # The state is taken three periods ahead of the fb edge in the window, and ahead of the
        # divider edge that launches the window.
        expected = fb[-1] + period
        moment = min(expected - 3 * period, launch[0] - 0.5 * period)
        names, data = read_raw(folder / "rmf.raw")
        times = data[:, names.index("time")]
        row = int(np.argmin(np.abs(times - moment)))
        self.state = node_state(names, data[row], driven_nodes(self.body))
        self.start = float(times[row])
        self.window = expected - self.start
        self.period = period
        self.lead = expected - opens[0]

    def free(self):
        """Injection held off from the saved state: the free-running edges."""
        self.tstop = self.window + (AFTER + 0.5) * self.period
        folder, time, wave = self.run("free", warm=0, inj=0, tstop=f"{self.tstop:.6g}")
        self.free_ph1 = edges.crossings(time, wave["ph1"], self.half, rising=False)
        fb = edges.crossings(time, wave["ph3"], self.half)
        nearest = fb[np.argmin(np.abs(fb - self.window))]
        if abs(nearest - self.window) > 0.3 * self.period:
            raise edges.MeasurementError(f"{folder}: no fb edge near the expected window")
        self.window = float(nearest)
        # source to refg: receiver, gate and the starved reference stage
        self.delay = 0.32 * self.period

    # ------------------------------------------------------------------
    # One replaced edge
    # ------------------------------------------------------------------

    def place(self, dt, points):
        """Source edge time for an offset dt, from the decks of the same kind run so far.

        The offset does not follow the source edge one to one, because an early refg pulls fb
        through the mux and the flop, so the two decks nearest in dt set a local line. Without
        decks the delay is a guess.
        """
        if not points:
            return self.window + dt - self.delay
        nearest = sorted(points, key=lambda p: abs(p["dt"] - dt))
        first = nearest[0]
        slope = 1.0
        for other in nearest[1:]:
            if abs(other["tref"] - first["tref"]) > 0.05e-12:
                slope = (other["dt"] - first["dt"]) / (other["tref"] - first["tref"])
                break
        slope = slope if 0.5 < slope < 2 else 1.0
        return first["tref"] + (dt - first["dt"]) / slope

    def replaced(self, name, dt, swap, windows=1, points=()):
        """One deck with the reference placed dt after the window's fb edge; one result a window."""
        tref = self.place(dt, points)
        tstop = self.tstop + (windows - 1) * N * self.period
        folder, time, wave = self.run(name, warm=0, inj=1, swapv=swap, tref=f"{tref:.9g}",
                                      refper=f"{N * self.period:.9g}", tstop=f"{tstop:.9g}")
        half = self.half
        opens = passes(time, wave["sel"], half)
        closes = passes(time, wave["sel"], half, rising=False)
        trains = {key: passes(time, wave[key], half) for key in ("ph3", "refg", "clk")}
        ph1 = edges.crossings(time, wave["ph1"], half, rising=False)
        opens = opens[opens > 0.5 * self.period]
        if opens.size < windows:
            raise edges.MeasurementError(f"{folder}: {opens.size} windows, {windows} expected")

        results = []
        for index, start in enumerate(opens[:windows]):
            stop = closes[closes > start]
            if not stop.size:
                raise edges.MeasurementError(f"{folder}: window {index + 1} does not close")
            stop = stop[0]
            inside = {key: train[(train > start) & (train < stop)] for key, train in trains.items()}
            if any(train.size != 1 for train in inside.values()):
                counts = ", ".join(f"{train.size} {key}" for key, train in inside.items())
                raise edges.MeasurementError(f"{folder}: window {index + 1} holds {counts} edges")
            fb, refg, clock = inside["ph3"][0], inside["refg"][0], inside["clk"][0]

            # q rises when outb falls; it must have followed within half a period of the close
            span = (time > start) & (time < stop + 0.5 * self.period)
            fell_b = outb_fell(wave["outa"][span], wave["outb"][span], half)
            if fell_b is None:
                raise edges.MeasurementError(f"{folder}: window {index + 1}: latch did not decide one way")
            q = float(np.interp(stop + 0.5 * self.period, time, wave["q"])) > half
            if q != fell_b:
                raise edges.MeasurementError(f"{folder}: window {index + 1}: q does not follow the latch")
            ramps = float(np.interp(clock, time, wave["rampb"]) - np.interp(clock, time, wave["rampa"]))
            results.append({"dt": refg - fb, "q": int(q), "refg_first": bool(q) != bool(swap),
                            "proxy": ramps if not swap else -ramps, "refg": refg, "tref": tref})

        # period error of the replaced cycle and the net shift left AFTER cycles later
        first = results[0]
        later = np.flatnonzero(ph1 > first["refg"])
        if not later.size:
            raise edges.MeasurementError(f"{folder}: no ph1 fall after the reference edge")
        replaced = int(later[0])
        if replaced < 1 or replaced + AFTER >= min(ph1.size, self.free_ph1.size):
            raise edges.MeasurementError(f"{folder}: too few ph1 edges around the replaced one")
        if np.max(np.abs(ph1[:replaced] - self.free_ph1[:replaced])) > 0.05 * self.period and not swap:
            raise edges.MeasurementError(f"{folder}: ph1 edges ahead of the window differ from the free run")
        # A swapped deck restarts with the flop's switches flipped against the saved state, which
        # moves the ring by about a ps, so only straight decks are compared with the free run.
        free = self.free_ph1
        if not swap:
            first["period_error"] = (ph1[replaced] - ph1[replaced - 1]) - (free[replaced] - free[replaced - 1])
            first["shift"] = ph1[replaced + AFTER] - free[replaced + AFTER]
        first["delay"] = first["refg"] - tref
        return results

    def far(self, points):
        """Straight decks with the reference FAR ahead of fb, two at a time, as the loop's first
        errors after the release put it. Each must land more than a ps beyond -SPAN."""
        earliest = -(self.lead - 3e-12)
        targets = [dt for dt in FAR if dt >= earliest]
        if len(targets) < len(FAR):
            raise edges.MeasurementError(f"far decks: the window opens {self.lead * 1e12:.1f} ps ahead of fb")
        with ThreadPoolExecutor(1) as pool:
            jobs = [pool.submit(self.replaced, f"far_{index}", dt, 0, points=points)
                    for index, dt in enumerate(targets[1:], start=1)]
            results = [self.replaced("far_0", targets[0], 0, points=points)[0]]
            results += [job.result()[0] for job in jobs]
        for result in results:
            if not result["dt"] < -SPAN - 1e-12:
                raise edges.MeasurementError(f"far deck at {result['dt'] * 1e12:.2f} ps lies inside the near decks")
        return results

    def search(self, swap):
        """Decks at -SPAN and +SPAN, widened until the flop's sign flips, then closed in on the flip.

        With swap low the search goes on to the offsets where the replaced period error and the
        net shift cross zero, so that both are interpolated rather than extrapolated.
        """
        name = "swap" if swap else "straight"
        earliest = -(self.lead - 3e-12)
        points, targets, step = [], [SPAN, max(-SPAN, earliest)], STEP
        while len(points) < DECKS_PER_SIDE:
            if targets:
                target = targets.pop(0)
            else:
                decided = [(p["dt"], p["refg_first"]) for p in points]
                if all(early for _, early in decided):
                    target = max(dt for dt, _ in decided) + 2 * SPAN
                elif not any(early for _, early in decided):
                    target = max(min(dt for dt, _ in decided) - 2 * SPAN, earliest)
                else:
                    low, high = bracket(decided)
                    if high - low <= BRACKET:
                        break
                    target = next_target([(p["dt"], p["refg_first"], p["proxy"]) for p in points], step)
                if not earliest <= target <= REACH:
                    raise edges.MeasurementError(f"{name}: no flip between {earliest * 1e12:.1f} and "
                                                 f"{REACH * 1e12:.1f} ps")
            result = self.replaced(f"{name}_{len(points)}", target, swap, points=points)[0]
            refining = len(points) >= 2
            same_side = refining and result["refg_first"] == points[-1]["refg_first"]
            step = 2 * step if same_side else STEP
            points.append(result)
        low, high = bracket([(p["dt"], p["refg_first"]) for p in points])
        if high - low > BRACKET:
            raise edges.MeasurementError(f"{name}: flip bracket still {(high - low) * 1e12:.2f} ps "
                                         f"after {len(points)} decks")

        if not swap:
            for key in ("period_error", "shift"):
                for _ in range(2):
                    _, zero, bracketed = zero_crossing([p["dt"] for p in points], [p[key] for p in points])
                    if bracketed and min(abs(p["dt"] - zero) for p in points) < 1.5e-12:
                        break
                    if not earliest <= zero <= REACH:
                        raise edges.MeasurementError(f"{key} crosses zero at {zero * 1e12:.1f} ps, "
                                                     "outside the window")
                    result = self.replaced(f"{name}_{key}_{len(points)}", zero, swap, points=points)[0]
                    points.append(result)
        return points


# ------------------------------------------------------------------
# Measure
# ------------------------------------------------------------------

def measure(band, volts, at=None, t_on=T_ON, decks=None, period=None, slope=None, step=None):
    """Flip points, zero-error offsets and their gap at one band and control voltage.

    Returns the figures by name. A list given as decks receives (swap, first window) for every
    deck with a reference edge. Given a period and the ring's slope against vctrl (s/V), the
    control voltage is moved until the cold start's period lies within PERIOD_TOLERANCE of it.
    Gaps are counted in codes of step, the trim's measured move per code, when it is given.
    """
    before = os.times()
    bench = settle(band, volts, at, period, slope)
    bench.free()

    # Two decks at a time: the straight search beside the natural deck and the swapped search.
    # The natural deck runs on to a second window, one exact reference period later.
    with ThreadPoolExecutor(1) as pool:
        straight_job = pool.submit(bench.search, 0)
        natural = bench.replaced("natural", 0.0, 0, windows=2)
        swapped = bench.search(1)
        straight = straight_job.result() + [natural[0]]

    # early references far from lock, placed from the straight decks
    far = bench.far(straight)

    flips = {}
    for name, points in (("straight", straight), ("swapped", swapped)):
        low, high = bracket([(p["dt"], p["refg_first"]) for p in points])
        flips[name] = ((low + high) / 2, high - low)
    offsets = [p["dt"] for p in straight]
    slope, zero, bracketed = zero_crossing(offsets, [p["period_error"] for p in straight])
    sum_slope, sum_zero, sum_bracketed = zero_crossing(offsets, [p["shift"] for p in straight])
    if not (bracketed and sum_bracketed):
        raise edges.MeasurementError("the decks do not straddle the zero of the period error and the shift")
    flip = (flips["straight"][0] + flips["swapped"][0]) / 2
    gap = zero - flip
    predicted = natural[0]["dt"] - natural[0]["shift"]
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)

    figures = {
        "rmf_vctrl_v": bench.volts,
        "rmf_period_ps": bench.period * 1e12,
        "rmf_freq_ghz": 1 / bench.period / 1e9,
        "rmf_window_lead_ps": bench.lead * 1e12,
        "rmf_flip_straight_ps": flips["straight"][0] * 1e12,
        "rmf_flip_swapped_ps": flips["swapped"][0] * 1e12,
        "rmf_flip_ps": flip * 1e12,
        "rmf_flop_offset_ps": (flips["straight"][0] - flips["swapped"][0]) / 2 * 1e12,
        "rmf_flip_bracket_ps": max(flips["straight"][1], flips["swapped"][1]) * 1e12,
        "rmf_zero_ps": zero * 1e12,
        "rmf_period_slope": slope,
        "rmf_zero_sum_ps": sum_zero * 1e12,
        "rmf_sum_slope": sum_slope,
        "rmf_natural_ps": natural[1]["dt"] * 1e12,
        "rmf_natural_check_ps": (natural[1]["dt"] - predicted) * 1e12,
        "rmf_natural_refg_first": int(natural[1]["refg_first"]),
        "rmf_gap_ps": gap * 1e12,
        "rmf_gap_sum_ps": (sum_zero - flip) * 1e12,
        "rmf_code_ps": (step or LSB * t_on) * 1e12,
        "rmf_gap_codes": codes(gap, t_on, step=step),
        "rmf_decks": 3 + len(straight) - 1 + len(swapped) + len(far),
        "rmf_cpu_s": cpu,
    }
    for index, point in enumerate(far, start=1):
        figures[f"rmf_far{index}_dt_ps"] = point["dt"] * 1e12
        figures[f"rmf_far{index}_shift_ps"] = point["shift"] * 1e12
    if decks is not None:
        decks.extend([(0, p) for p in straight] + [(1, p) for p in swapped])
    return figures


def settle(band, volts, at=None, period=None, slope=None, tries=3):
    """A warmed bench, moved along vctrl by the slope until its period is within tolerance.

    The bench's loads differ a little from the IP's, so a control voltage found on the top-level
    deck can leave this ring a few tenths of a percent off. A bench still off after the tries is
    returned as it is, for its period figure to show.
    """
    bench = Bench(band, volts, at)
    bench.warm()
    if period is None:
        return bench
    if not (slope and slope < 0 and period > 0):
        raise ValueError(f"period {period!r} and a falling slope {slope!r} are needed to settle")
    for _ in range(tries):
        if abs(bench.period / period - 1) <= PERIOD_TOLERANCE:
            break
        moved = bench.volts + (period - bench.period) / slope
        bench = Bench(band, moved, at)
        bench.warm()
    return bench


def main():
    arguments = sys.argv[1:]
    numbers = [a for a in arguments if "=" not in a]
    band = int(numbers[0]) if numbers else 6
    volts = float(numbers[1]) if len(numbers) > 1 else 0.36
    at = {key: float(value) for key, value in (a.split("=") for a in arguments if "=" in a)}
    t_on = at.pop("t_on_ps", T_ON * 1e12) * 1e-12
    table = []
    figures = measure(band, volts, at or None, t_on, table)
    print("# swap     dt_ps  q  refg_first  proxy_mv  period_error_ps  shift_ps")
    for swap, p in sorted(table, key=lambda row: (row[0], row[1]["dt"])):
        errors = (f"  {p['period_error'] * 1e12:15.3f}  {p['shift'] * 1e12:8.3f}" if "shift" in p else "")
        print(f"# {swap:4d} {p['dt'] * 1e12:9.3f}  {p['q']}  {int(p['refg_first']):10d}"
              f"  {p['proxy'] * 1e3:8.2f}{errors}")
    for name, value in figures.items():
        say(name, value)


if __name__ == "__main__":
    main()
