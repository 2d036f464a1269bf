# ------------------------------------------------------------------
# model.py  edge-by-edge model of the multiplying DLL
# ------------------------------------------------------------------
"""One step per reference cycle.

The ring runs N periods of T(band, V). Its phase error at reference edge k is e[k], fb's rise less
the reference edge (positive: the ring is slow). A reference edge dt = -e after fb moves every later
ring edge by beta * (dt - zero), where zero is the offset at which the replaced edge lands exactly
where the ring's own edge would have, so

    e[k+1] = (1 - beta) e[k] - beta zero + N T(band, V[k+1]) - T_ref

With beta = 1 the phase is fully reset by the replacement and errors do not accumulate. Far from lock
an early reference moves the ring by the measured far shifts instead (Fit.realign). Inside the
window the PFD turns the error into a pump pulse; outside it the edge is forced at the window edge
and the pulse is bounded by the window. The pump charge moves V:

    Q[k] = I_up * max(e', 0) - I_dn * max(-e', 0),   e' = e - b(code)
    V[k+1] = V[k] + Q[k] / C

where b is the balance of PFD and pump, the error at which they deliver no net charge. It is the
static offset of the current mismatch, t_on (I_dn / I_up - 1), plus what the ring, mux and flop
bench measures beyond it, and it moves with the trim code by the measured step.

The window around fb bounds what the reference can do. Its lead and lag on fb's rise come from the
retime bench at N = 12 and 20 (window_margins). A reference before the window opens finds its gate
already high, so the window acts as if the reference came at its opening; a reference after the
window closes is never seen, so the ring's edge waits for the deadline and the PFD's DN runs to
the close. In both cases the error itself carries on into the next cycle, and the cycle is flagged
(window_cycle).

Near lock this is the map e[k+1] = (1 - beta - G) e[k] + e[k] - (1 - beta) e[k-1] with
G = N * |dT/dV| * I_cp / C. Its two roots are 0 and 1 - G when beta = 1; the review's one-cycle map
1 - beta - G is the root that rings when beta is large. The bandwidth is f_ref * ln(1 / (1 - G)) /
(2 pi).
"""

import json
import math
from dataclasses import asdict, dataclass, field, replace

import numpy as np

F_REF = 250e6
T_REF = 1 / F_REF
CODES = 32
MID_CODE = 16
TRIM_LSB = 0.03
NEAR_REACH = 5e-12
MARGIN_RATIOS = (12, 20)
# the specification's own window rows, as a share of the ring period
ROW_MARGIN = 1 / 6


@dataclass
class Fit:
    """Block figures at one corner, from the block benches."""
    corner: str
    window: tuple                     # control window (V low, V high)
    bands: dict                       # band -> (volts list, period list in s)
    icp_per_ua_ring: float = 0.0
    icp: float = 20e-6                # down current at mid window (A)
    icp_slope: float = 0.0            # dIcp/dV (A/V)
    mismatch: float = 0.0             # (I_up - I_dn) / I_dn at code 16, mid window
    lsb: float = TRIM_LSB             # up current step per code, share of I_dn
    t_on: float = 20e-12              # PFD on-time for coincident edges
    c_int: float = 640e-15            # integrating capacitor
    saff_offset: float = 0.0          # phase error at the flop's flip, fb minus refg (s)
    flop_offset: float = 0.0          # straight flip less the flip, changes sign with swap (s)
    pump_offset: float = 0.0          # balance of PFD and pump beyond the current mismatch (s)
    trim_step: float = 0.0            # measured move of the balance per trim code (s), 0 for none
    beta: float = 1.0                 # later ring edges' shift per unit of reference delay
    zero: float = 0.0                 # reference delay after fb that leaves the ring unmoved (s)
    kick: float = 0.0                 # release cycle's excess over N periods less the zero (s)
    far_shifts: list = field(default_factory=list)   # (reference delay, shift) of early references (s)
    extra: dict = field(default_factory=dict)

    # ------------------------------------------------------------------
    # Ring
    # ------------------------------------------------------------------

    def period(self, band, volts):
        """Through the band's measured points, clamped to the window: a quadratic through three
        or fewer, a monotone cubic through more (the in-situ points near lock and the ends)."""
        xs, ys = self.bands[band]
        volts = min(max(volts, self.window[0] - 0.05), self.window[1] + 0.05)
        if len(xs) > 3:
            return monotone_cubic(xs, ys, volts)
        coefficients = np.polyfit(xs, ys, min(2, len(xs) - 1))
        return float(np.polyval(coefficients, volts))

    def slope(self, band, volts):
        step = 1e-3
        return (self.period(band, volts + step) - self.period(band, volts - step)) / (2 * step)

    def frequency_span(self, band):
        low, high = self.window
        return 1 / self.period(band, low), 1 / self.period(band, high)

    def volts_for(self, band, period):
        """The control voltage that gives the period, by bisection; None outside the window."""
        low, high = self.window
        if not (self.period(band, high) <= period <= self.period(band, low)):
            return None
        for _ in range(60):
            middle = (low + high) / 2
            if self.period(band, middle) > period:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def realign(self, error):
        """Shift of every later ring edge when the reference replaces fb's edge at this error.

        Near lock it is beta (dt - zero), with dt = -error the reference's delay after fb. Beyond
        the near decks, an early reference that comes soon after ph2's fall finds the mux's
        reference side still waiting for ph2, so there the shift follows the far decks' points,
        joined to the near line at -NEAR_REACH and carried past the last point on its last segment.
        """
        delay = -error
        near = self.beta * (delay - self.zero)
        if not self.far_shifts or delay >= -NEAR_REACH:
            return near
        points = sorted((float(x), float(y)) for x, y in self.far_shifts)
        if not all(math.isfinite(x) and math.isfinite(y) and x < -NEAR_REACH for x, y in points):
            raise ValueError(f"far shifts {self.far_shifts!r} must be finite and earlier than the near decks")
        xs = [x for x, _ in points] + [-NEAR_REACH]
        ys = [y for _, y in points] + [self.beta * (-NEAR_REACH - self.zero)]
        if len(set(xs)) < len(xs):
            raise ValueError(f"far shifts {self.far_shifts!r} repeat a reference delay")
        if delay < xs[0]:
            return ys[0] + (ys[1] - ys[0]) / (xs[1] - xs[0]) * (delay - xs[0])
        return float(np.interp(delay, xs, ys))

    def move_zero(self, zero):
        """Take another replaced edge's zero, carrying the far decks' points along in reference
        delay, so that they keep their place against the near line. Those points were measured
        on the cells whose zero the fit holds, and left in place a zero some 20 ps away put a
        step of 30 ps into realign at its join and a limit cycle into run_loop."""
        shift = zero - self.zero
        self.far_shifts = [[x + shift, y] for x, y in self.far_shifts]
        self.zero = zero

    def flip(self, swap):
        """Phase error at which the flop turns, with the swap undone. The flip is the midpoint of
        the straight and swapped ones, and only the flop's own offset changes sign with swap."""
        return self.saff_offset - self.flop_offset if swap else self.saff_offset + self.flop_offset

    # ------------------------------------------------------------------
    # Pump
    # ------------------------------------------------------------------

    def currents(self, volts, code):
        down = self.icp + self.icp_slope * (volts - sum(self.window) / 2)
        up = down * (1 + self.mismatch + self.lsb * (code - MID_CODE))
        return up, down

    def static_offset(self, volts, code):
        """Phase error that makes the net pump charge zero: I_up (e + t_on) = I_dn t_on."""
        up, down = self.currents(volts, code)
        return self.t_on * (down / up - 1)

    def balance(self, volts, code):
        """Phase error at which PFD and pump deliver no net charge."""
        if self.trim_step:
            return self.static_offset(volts, MID_CODE) + self.pump_offset + self.trim_step * (code - MID_CODE)
        return self.static_offset(volts, code) + self.pump_offset

    def set_balance(self, balance, charge_slope, volts):
        """Pump offset and trim step from a measured balance (reference delay, s) and the slope of
        the pump's charge against it (A). A code adds its charge to every window, and near lock
        that charge moves the balance by the measured slope, not by the full pump current."""
        self.pump_offset = -balance - self.static_offset(volts, MID_CODE)
        _, down = self.currents(volts, MID_CODE)
        self.trim_step = -down * self.lsb * self.t_on / abs(charge_slope)

    def charge(self, error, volts, code):
        """Net pump charge of a window whose reference comes at this error (C)."""
        up, down = self.currents(volts, code)
        seen = error - self.balance(volts, code)
        return up * max(seen, 0) - down * max(-seen, 0)

    def acquire_charge(self, error, volts, code):
        """Net pump charge of an acquisition cycle with the reference this error ahead of fb (C).

        From the charge bench's points with acq high (extra["acq_points"], error and charge pairs),
        straight between them and along the end segments beyond; without them, the DC currents and
        the PFD's on-time of the balance equation, as in a window.
        """
        points = self.extra.get("acq_points")
        if points is None:
            return self.charge(error, volts, code)
        pairs = sorted((float(x), float(y)) for x, y in points)
        xs = [x for x, _ in pairs]
        ys = [y for _, y in pairs]
        if len(pairs) < 2 or len(set(xs)) < len(xs) or not all(map(math.isfinite, xs + ys)):
            raise ValueError(f"acquisition charge points {points!r} need two distinct finite errors or more")
        if error < xs[0]:
            return ys[0] + (ys[1] - ys[0]) / (xs[1] - xs[0]) * (error - xs[0])
        if error > xs[-1]:
            return ys[-1] + (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]) * (error - xs[-1])
        return float(np.interp(error, xs, ys))

    # ------------------------------------------------------------------
    # Window
    # ------------------------------------------------------------------

    def window_margins(self, n, period):
        """Lead and lag of the window on fb's rise (s) for ring period and ratio n, or None when
        the fit holds no retime margins.

        The retime bench gives them at the lock point of N = 12 and 20. They are taken as shares of
        that lock period, straight between the two ratios and held beyond them, times the period.
        """
        return self.margins("window", n, period)

    def flag_margins(self, n, period):
        """Where the flag's bounds lie in acquisition (s), as window_margins: the reference gate's
        opening ahead of fb's rise and the PFD window's shutting after it, or None."""
        return self.margins("flag", n, period)

    def margins(self, kind, n, period):
        names = [f"{kind}_{side}_n{ratio}_s" for side in ("lead", "lag") for ratio in MARGIN_RATIOS]
        if not all(name in self.extra for name in names):
            return None
        values = [float(self.extra[name]) for name in names]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ValueError(f"{kind} margins {dict(zip(names, values))} must be positive numbers")
        low, high = MARGIN_RATIOS
        position = min(max((n - low) / (high - low), 0.0), 1.0)
        shares = []
        for first, last in (values[:2], values[2:]):
            first, last = first * low * F_REF, last * high * F_REF
            shares.append(first + (last - first) * position)
        return shares[0] * period, shares[1] * period

    def loop_gain(self, n, band, volts, code=MID_CODE):
        up, down = self.currents(volts, code)
        return n * abs(self.slope(band, volts)) * (up + down) / 2 / self.c_int


def monotone_cubic(xs, ys, x):
    """Hermite cubic through the points, straight beyond the outer ones.

    Each point's slope is that of the parabola through it and its neighbours, so a quadratic comes
    back exactly however unevenly the points lie, as the in-situ points near lock and the window's
    ends do. Slopes are then limited to three times the neighbouring secants (Fritsch and
    Carlson), which keeps monotone points monotone between them.
    """
    order = np.argsort(xs)
    xs, ys = np.asarray(xs, float)[order], np.asarray(ys, float)[order]
    steps = np.diff(xs)
    if xs.size < 3 or np.any(steps <= 0):
        raise ValueError("the cubic needs three distinct points or more")
    secants = np.diff(ys) / steps

    # parabolic slopes
    slopes = np.empty_like(xs)
    slopes[1:-1] = (steps[1:] * secants[:-1] + steps[:-1] * secants[1:]) / (steps[:-1] + steps[1:])
    slopes[0] = ((2 * steps[0] + steps[1]) * secants[0] - steps[0] * secants[1]) / (steps[0] + steps[1])
    slopes[-1] = ((2 * steps[-1] + steps[-2]) * secants[-1] - steps[-1] * secants[-2]) / (steps[-1] + steps[-2])

    # monotone limit
    left = np.concatenate(([secants[0]], secants))
    right = np.concatenate((secants, [secants[-1]]))
    bound = 3 * np.minimum(np.abs(left), np.abs(right))
    same = (left * right > 0) & (slopes * left > 0)
    slopes = np.where(same, np.sign(slopes) * np.minimum(np.abs(slopes), bound), 0.0)

    if x <= xs[0]:
        return float(ys[0] + slopes[0] * (x - xs[0]))
    if x >= xs[-1]:
        return float(ys[-1] + slopes[-1] * (x - xs[-1]))
    index = int(np.searchsorted(xs, x) - 1)
    h = steps[index]
    t = (x - xs[index]) / h
    return float((2 * t**3 - 3 * t**2 + 1) * ys[index] + (t**3 - 2 * t**2 + t) * h * slopes[index]
                 + (-2 * t**3 + 3 * t**2) * ys[index + 1] + (t**3 - t**2) * h * slopes[index + 1])


def bandwidth(gain):
    if not 0 < gain < 1:
        return float("nan")
    return F_REF * math.log(1 / (1 - gain)) / (2 * math.pi)


# ------------------------------------------------------------------
# Range
# ------------------------------------------------------------------

def range_figures(fit):
    spans = [fit.frequency_span(band) for band in sorted(fit.bands)]
    fmin = min(low for low, _ in spans)
    fmax = max(high for _, high in spans)
    overlaps = []
    ordered = sorted(spans)
    for (low_a, high_a), (low_b, high_b) in zip(ordered, ordered[1:]):
        shared = high_a - low_b
        narrower = min(high_a - low_a, high_b - low_b)
        overlaps.append(100 * shared / narrower)
    return fmin, fmax, overlaps


# ------------------------------------------------------------------
# Calibration and loop
# ------------------------------------------------------------------

def pick_band(fit, n):
    """Band whose window centre lies nearest the target period, as the search ends."""
    target = T_REF / n
    centre = sum(fit.window) / 2
    usable = [band for band in fit.bands if fit.volts_for(band, target) is not None]
    if not usable:
        raise ValueError(f"no band reaches {1 / target / 1e9:.3f} GHz at {fit.corner}")
    return min(usable, key=lambda band: abs(fit.volts_for(band, target) - centre))


def pick_trim(fit, volts):
    """Code whose balance lies nearest the flop's flip, where the trim servo ends."""
    return min(range(CODES), key=lambda code: abs(fit.balance(volts, code) - fit.saff_offset))


def window_cycle(fit, n, period, error):
    """What the window does with fb's edge at this error after the reference (s).

    Returns whether the cycle is flagged, the error that the PFD and the mux act on, and the shift
    of every later ring edge. Inside the window that is the error and realign(error). A reference
    ahead of the opening is taken as though it came at the opening, on the far shifts' line. A
    reference after the close is not seen, and the ring's edge waits for the deadline, taken as the
    window's lag, so later edges move by the lag and the DN runs to it.

    A fit without window margins is judged on the specification's own window rows (a sixth of the
    ring period either side); an error beyond that raises ValueError.
    """
    margins = fit.window_margins(n, period)
    if margins is None:
        if abs(error) < ROW_MARGIN * period:
            return False, error, fit.realign(error)
        raise ValueError(f"an error of {error * 1e12:.1f} ps needs the window's margins, which the fit "
                         f"at {fit.corner} does not hold")
    lead, lag = margins
    if error >= lead:
        return True, lead, fit.realign(lead)
    if error < -lag:
        return True, -lag, lag
    return False, error, fit.realign(error)


def run_window(fit, n, band, volts, code, cycles):
    """Errors e[k], the errors that the window acted on, the flags and the control voltages V[k],
    one per reference cycle, from the phase release.

    The release edge meets a ring that waits in its window, so the first error is the frequency
    error of N periods at the start voltage, less the replaced edge's zero, plus the release's
    kick. The kick is there because the waiting ring's nodes sit at their rails, where a running
    ring's are still finishing their last swing. Each cycle then goes through window_cycle, with
    one window a cycle, which holds while the error stays inside half a reference period.
    """
    errors, acted_errors, flags, voltages = [], [], [], []
    error = n * fit.period(band, volts) - T_REF - fit.zero + fit.kick
    for _ in range(cycles):
        flag, acted, shift = window_cycle(fit, n, fit.period(band, volts), error)
        errors.append(error)
        acted_errors.append(acted)
        flags.append(flag)
        voltages.append(volts)
        volts += fit.charge(acted, volts, code) / fit.c_int
        error = error + shift + n * fit.period(band, volts) - T_REF
    return np.array(errors), np.array(acted_errors), np.array(flags), np.array(voltages)


def run_loop(fit, n, band, volts, code, cycles):
    """Errors e[k] and control voltages V[k] of run_window."""
    errors, _, _, voltages = run_window(fit, n, band, volts, code, cycles)
    return errors, voltages


def preset_band(fit, n):
    """Band whose ring at the preset, mid window, runs nearest the target period, as the search's
    pair step keeps it."""
    middle = sum(fit.window) / 2
    return min(fit.bands, key=lambda band: abs(n * fit.period(band, middle) / T_REF - 1))


def preset_residual(fit, n, band):
    """Period error of N ring periods at the preset against the reference period, as a share
    (positive: the ring is slow)."""
    return n * fit.period(band, sum(fit.window) / 2) / T_REF - 1


def residual_worst(residuals):
    """The residual of largest size over {N: (residual, band)}, as (residual, N, band)."""
    if not residuals:
        raise ValueError("no residual to pick from")
    for n, (residual, _) in residuals.items():
        if not math.isfinite(residual):
            raise ValueError(f"N = {n}: the residual is not a number")
    n = max(residuals, key=lambda ratio: abs(residuals[ratio][0]))
    return residuals[n][0], n, residuals[n][1]


def one_cycle_map(fit, n, band, volts, code=MID_CODE):
    """The review's map 1 - beta - G at the lock point."""
    return 1 - fit.beta - fit.loop_gain(n, band, volts, code)


# ------------------------------------------------------------------
# Every ratio
# ------------------------------------------------------------------

RATIOS = tuple(range(12, 21))
SETTLE_CYCLES = 400
SETTLED = 0.01e-12


def ratio_point(fit, n, band=None, code=None, cycles=SETTLE_CYCLES):
    """Lock point, loop gain, bandwidth and deterministic jitter at ratio n.

    band and code default to pick_band and pick_trim. The loop runs from the lock voltage at that
    code until it settles, and the replaced edge's error is the settled error less the zero. The
    DJ is beta times its size, as in the mismatch bench without the control voltage's ripple.
    ValueError for a band that does not reach the ratio, a code out of range, a gain outside 0 to
    1 or a loop that does not settle.
    """
    band = pick_band(fit, n) if band is None else band
    if band not in fit.bands:
        raise ValueError(f"no band {band} in the fit at {fit.corner}")
    start = fit.volts_for(band, T_REF / n)
    if start is None:
        raise ValueError(f"band {band} does not reach {n * F_REF / 1e9:.3f} GHz at {fit.corner}")
    code = pick_trim(fit, start) if code is None else code
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0 to {CODES - 1}")

    errors, voltages = run_loop(fit, n, band, start, code, cycles)
    if not (np.all(np.isfinite(errors)) and abs(errors[-1] - errors[-2]) <= SETTLED):
        raise ValueError(f"the model has not settled after {cycles} cycles at N = {n}, {fit.corner}")
    volts = float(voltages[-1])
    gain = fit.loop_gain(n, band, volts, code)
    if not 0 < gain < 1:
        raise ValueError(f"loop gain {gain:.3f} at N = {n}, {fit.corner}, has no bandwidth")
    residual = -errors[-1] - fit.zero
    return {"band": band, "vctrl_v": volts, "code": code, "loop_gain": gain, "bw_mhz": bandwidth(gain) / 1e6,
            "one_cycle_map": 1 - fit.beta - gain, "residual_ps": float(residual) * 1e12,
            "dj_ps": fit.beta * abs(float(residual)) * 1e12}


def insitu_bands(fit, lock_band, bare):
    """A copy of the fit whose bands follow the bare ring's points, scaled onto the in-situ ring.

    bare maps each band to the bare ring's (volts, periods), the lock band's included. The scale is
    the in-situ period over the bare one at the lock band's lock voltage. The lock band keeps its
    in-situ points and takes the scaled bare points more than 20 mV from them in place of the
    window's ends, which the fit scaled by the straight line between them.
    """
    if lock_band not in fit.bands or lock_band not in bare:
        raise ValueError(f"lock band {lock_band} missing from the fit or the bare ring's points")
    for band, (xs, ys) in bare.items():
        if band not in fit.bands or len(xs) != len(ys) or len(xs) < 2:
            raise ValueError(f"band {band}: {len(xs)} voltages and {len(ys)} periods from the bare ring")
        if not np.all(np.isfinite(ys)) or min(ys) <= 0:
            raise ValueError(f"band {band}: a bare period is not a positive number")
    volts = fit.extra.get("lock_vctrl_v")
    if volts is None:
        raise ValueError("the fit holds no lock voltage")
    lone = Fit(corner=fit.corner, window=fit.window, bands={lock_band: bare[lock_band]})
    scale = fit.period(lock_band, volts) / lone.period(lock_band, volts)
    merged = replace(fit, bands=dict(fit.bands), extra=dict(fit.extra, insitu_scale=scale))
    for band, (xs, ys) in bare.items():
        if band != lock_band:
            merged.bands[band] = (list(xs), [scale * y for y in ys])

    # lock band
    inside = [(x, y) for x, y in zip(*fit.bands[lock_band]) if x not in fit.window]
    if not inside:
        raise ValueError(f"lock band {lock_band} holds no in-situ point")
    outside = [(x, scale * y) for x, y in zip(*bare[lock_band])
               if min(abs(x - v) for v, _ in inside) > 0.02]
    points = sorted(inside + outside)
    merged.bands[lock_band] = ([x for x, _ in points], [y for _, y in points])
    return merged


def ratio_worst(points):
    """Least and greatest bandwidth and the largest DJ over the ratios, each as (value, N)."""
    if not points:
        raise ValueError("no ratio to pick from")
    for n, point in points.items():
        if not all(math.isfinite(point[key]) for key in ("bw_mhz", "dj_ps")):
            raise ValueError(f"N = {n}: bandwidth or DJ is not a number")
    bandwidths = [(point["bw_mhz"], n) for n, point in points.items()]
    return {"bw_ratio_min_mhz": min(bandwidths), "bw_ratio_max_mhz": max(bandwidths),
            "dj_ratio_max_ps": max((point["dj_ps"], n) for n, point in points.items())}


def offset_volts(fit, band, volts, error):
    """Control voltage that puts a repeating error of the given size on each reference cycle."""
    n_periods = T_REF / fit.period(band, volts)
    slope = fit.slope(band, volts)
    return volts + error / (n_periods * slope)


# ------------------------------------------------------------------
# Fit files
# ------------------------------------------------------------------

def save_fit(fit, path, note):
    """Write the fit as JSON. note says which run made it."""
    data = asdict(fit)
    data["bands"] = {str(band): [list(xs), list(ys)] for band, (xs, ys) in fit.bands.items()}
    data["window"] = list(fit.window)
    with open(path, "w") as handle:
        json.dump({"note": note, "fit": data}, handle, indent=1, sort_keys=True)
        handle.write("\n")


def load_fit(path):
    """Read a fit written by save_fit. A missing key or an unknown one is an error."""
    with open(path) as handle:
        data = json.load(handle)["fit"]
    known = set(Fit.__dataclass_fields__)
    if set(data) - known:
        raise ValueError(f"{path}: unknown fit keys {sorted(set(data) - known)}")
    if known - set(data):
        raise ValueError(f"{path}: missing fit keys {sorted(known - set(data))}")
    data["bands"] = {int(band): (list(xs), list(ys)) for band, (xs, ys) in data["bands"].items()}
    data["window"] = tuple(data["window"])
    return Fit(**data)

