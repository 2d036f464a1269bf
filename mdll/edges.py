# ------------------------------------------------------------------
# edges.py  edge times, jitter, spur and lock from waveforms
# ------------------------------------------------------------------
"""Edge extraction and the clock figures judged on them.

Times are in seconds. An edge train is a strictly increasing 1-D array of crossing times. The
reference cycle holds n output periods, and the figures that group periods by their place in the
reference cycle count that place from the end of the train, so the last period has position n-1.
Every function raises MeasurementError on input it cannot judge and never returns a filler value.
"""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

def _edges(edges, least=2, name="edges"):
    try:
        array = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected one dimension, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: NaN or infinite value at index {int(np.flatnonzero(~np.isfinite(array))[0])}")
    if array.size < least:
        raise MeasurementError(f"{name}: {array.size} edges, at least {least} needed")
    steps = np.diff(array)
    if np.any(steps <= 0):
        raise MeasurementError(f"{name}: not strictly increasing at index {int(np.flatnonzero(steps <= 0)[0]) + 1}")
    return array


def _count(value, least, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise MeasurementError(f"{name} must be an integer of at least {least}, got {value!r}")
    return int(value)


# ------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------

def read_wrdata(path):
    """Read an ngspice wrdata file written with k vectors (columns t v1 t v2 ...).

    Returns (time, [v1, ..., vk]). Blank lines are skipped. A header line of vector names
    (wr_vecnames) is not accepted, so it must stay unset in the bench.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    width = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not numeric: {line.strip()[:60]!r}") from None
        if width is None:
            width = len(row)
            if width % 2:
                raise MeasurementError(f"{path}:{number}: {width} columns, expected time and value pairs")
        elif len(row) != width:
            raise MeasurementError(f"{path}:{number}: {len(row)} columns where line 1 of the data has {width}")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: no data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise MeasurementError(f"{path}: NaN or infinite value in data row {row + 1}, column {column + 1}")
    time = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], time):
            raise MeasurementError(f"{path}: time column {column + 1} differs from column 1")
    if time.size < 2:
        raise MeasurementError(f"{path}: one sample only")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise MeasurementError(f"{path}: time not increasing at data row {int(np.flatnonzero(steps <= 0)[0]) + 2}")
    return time, [table[:, column] for column in range(1, width, 2)]


def crossings(time, value, level, rising=True):
    """Times where value crosses level upward (rising) or downward, interpolated linearly.

    A sample exactly on the level counts as the end of the crossing into it.
    """
    time = _edges(time, least=2, name="time")
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape:
        raise MeasurementError(f"value has shape {value.shape}, time {time.shape}")
    if not np.all(np.isfinite(value)):
        raise MeasurementError("value: NaN or infinite sample")
    if not math.isfinite(level):
        raise MeasurementError(f"level must be finite, got {level!r}")

    before, after = value[:-1], value[1:]
    if rising:
        found = np.flatnonzero((before < level) & (after >= level))
    else:
        found = np.flatnonzero((before > level) & (after <= level))
    if found.size < 2:
        kind = "rising" if rising else "falling"
        raise MeasurementError(f"{found.size} {kind} crossings of {level:g}, at least 2 needed")
    fraction = (level - value[found]) / (value[found + 1] - value[found])
    return time[found] + fraction * (time[found + 1] - time[found])


# ------------------------------------------------------------------
# Periods and time interval error
# ------------------------------------------------------------------

def periods(edges):
    return np.diff(_edges(edges))


def tie(edges, period=None):
    """Time interval error of each edge against the least-squares line through the train.

    With period given, the slope is that period and only the offset is fitted, so the result
    has zero mean either way. Positive means late.
    """
    edges = _edges(edges, least=3 if period is None else 2)
    index = np.arange(edges.size) - (edges.size - 1) / 2
    centred = edges - edges.mean()
    if period is None:
        slope = np.dot(index, centred) / np.dot(index, index)
    else:
        if not (math.isfinite(period) and period > 0):
            raise MeasurementError(f"period must be positive and finite, got {period!r}")
        slope = period
    return centred - slope * index


# ------------------------------------------------------------------
# Deterministic jitter and spur
# ------------------------------------------------------------------

def _closing(edges, n, cycles):
    n = _count(n, 2, "n")
    cycles = _count(cycles, 1, "cycles")
    edges = _edges(edges)
    if edges.size - 1 < cycles * n:
        raise MeasurementError(f"{edges.size - 1} periods, {cycles} cycles of {n} need {cycles * n}")
    return edges[-(cycles * n + 1):], n, cycles


def dj_pp(edges, n, cycles=16):
    """Deterministic jitter: the worst, over the closing cycles, of each cycle's peak-to-peak period.

    The last cycles*n periods are cut into reference cycles of n periods, counted back from the
    last edge. In a noiseless run every period deviation is deterministic, so each cycle's largest
    period less its smallest is taken as it is, with no averaging over cycles that would hide a
    loop that rings from one cycle to the next.
    """
    window, n, cycles = _closing(edges, n, cycles)
    table = np.diff(window).reshape(cycles, n)
    return float(np.max(table.max(axis=1) - table.min(axis=1)))


def spur_all(edges, n, cycles=16):
    """Spurs in dBc at k times the reference frequency, k = 1 .. n//2, from the last cycles*n periods.

    The line through the first and last edge of the window is removed, which leaves a TIE that
    repeats exactly over the window, so no window function is needed. The DFT bin of each
    harmonic gives its peak amplitude A, and narrowband PM gives 20*log10(pi*f0*A) with f0 the
    mean output frequency. At k = n/2 (even n) the component is at Nyquist and its phase is lost,
    so that entry is a lower bound.
    """
    window, n, cycles = _closing(edges, n, cycles)
    count = cycles * n
    period = (window[-1] - window[0]) / count
    index = np.arange(count)
    error = window[:count] - window[0] - period * index

    spurs = []
    for harmonic in range(1, n // 2 + 1):
        phasor = np.exp(-2j * np.pi * harmonic * cycles * index / count)
        scale = 1.0 if 2 * harmonic == n else 2.0
        amplitude = scale * abs(np.dot(error, phasor)) / count
        if amplitude == 0.0:
            spurs.append(-math.inf)
        else:
            spurs.append(20 * math.log10(math.pi * amplitude / period))
    return spurs


def spur_dbc(edges, n, cycles=16):
    """Reference spur in dBc: the fundamental of spur_all, at the reference frequency offset."""
    return spur_all(edges, n, cycles)[0]


def subharmonic_dbc(edges, n, cycles=16):
    """Largest spur below the reference frequency, in dBc, and its offset as a share of f_ref.

    The closing cycles give lines at j * f_ref / cycles. A loop that alternates from cycle to cycle
    puts its energy at f_ref / 2 (j = cycles / 2) and none at f_ref. Lines are scaled as in spur_all.
    """
    window, n, cycles = _closing(edges, n, cycles)
    if cycles < 2:
        raise MeasurementError(f"subharmonics need at least 2 cycles, got {cycles}")
    count = cycles * n
    period = (window[-1] - window[0]) / count
    index = np.arange(count)
    error = window[:count] - window[0] - period * index
    best = (-math.inf, 0.0)
    for line in range(1, cycles):
        amplitude = 2.0 * abs(np.dot(error, np.exp(-2j * np.pi * line * index / count))) / count
        level = 20 * math.log10(math.pi * amplitude / period) if amplitude > 0 else -math.inf
        if level > best[0]:
            best = (level, line / cycles)
    return best


# ------------------------------------------------------------------
# Phase error and lock
# ------------------------------------------------------------------

def _nearest(ref_edges, out_edges, n):
    """Judged reference edges, the index of the nearest output edge to each, and out minus ref.

    A reference edge is judged when it lies within half a nominal output period (reference
    period over 2n) of the output train's span.
    """
    n = _count(n, 2, "n")
    ref = _edges(ref_edges, name="ref_edges")
    out = _edges(out_edges, name="out_edges")
    margin = np.median(np.diff(ref)) / (2 * n)
    judged = ref[(ref >= out[0] - margin) & (ref <= out[-1] + margin)]
    if judged.size < 2:
        raise MeasurementError(f"{judged.size} reference edges within the output edges, at least 2 needed")

    after = np.clip(np.searchsorted(out, judged), 1, out.size - 1)
    before = after - 1
    nearest = np.where(out[after] - judged < judged - out[before], after, before)
    return judged, nearest, out[nearest] - judged


def phase_error(ref_edges, out_edges, n):
    """Out minus ref for each reference edge, to the nearest output edge (late output is positive).

    Reference edges more than half a nominal output period outside the output train are
    skipped, so the result belongs to the contiguous run of reference edges that remain.
    """
    return _nearest(ref_edges, out_edges, n)[2]


def locked_cycles(ref_edges, out_edges, n, tolerance=3e-12):
    """Number of consecutive locked reference cycles that close the run.

    A cycle runs between two successive judged reference edges. It is locked when the output
    edges nearest its two ends are exactly n edges apart and the phase error at both ends is
    under tolerance in magnitude. Counting starts at the last complete cycle and stops at the
    first cycle that is not locked, so 0 means the last cycle is not locked.
    """
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise MeasurementError(f"tolerance must be positive and finite, got {tolerance!r}")
    _, nearest, error = _nearest(ref_edges, out_edges, n)
    good_edge = np.abs(error) < tolerance
    good = (np.diff(nearest) == n) & good_edge[:-1] & good_edge[1:]
    bad = np.flatnonzero(~good)
    return int(good.size if bad.size == 0 else good.size - 1 - bad[-1])
