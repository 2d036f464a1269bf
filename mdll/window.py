# ------------------------------------------------------------------
# window.py  select window margins at moved conditions
# ------------------------------------------------------------------
"""python3 -m mdll.window

The retime deck at N = 20, at the band and control voltage where the ring runs at 5.0 GHz under the
run's conditions. The corner's committed fit is kept at its own conditions, so its periods are
scaled by the bare ring's slow-down first. Prints 'name = value' and exits non-zero on any failure.
"""

import copy
import math
import sys

from mdll import bench, edges, fit, model, spice

FITS = spice.ROOT / "fits"
RATIO = 20


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


# ------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------

def nominal_conditions(corner):
    """The locked corner's own conditions, as spice.run takes them."""
    row = spice.corner_table()[corner["name"]]
    return {"temp": row["temp"], "vdd": row["vdd"], **row["params"]}


def moved(corner):
    """Whether the run's conditions differ from the locked corner's own."""
    here = {"temp": corner["temp"], "vdd": corner["vdd"], **corner["params"]}
    return any(not math.isclose(here[key], value) for key, value in nominal_conditions(corner).items())


def slow_down(point, ring_period=fit.ring_period):
    """Bare ring period at the run's conditions over the same at the corner's own."""
    corner = spice.current_corner()
    if not moved(corner):
        return 1.0
    here = ring_period(point)[0]
    own = ring_period(point, at=nominal_conditions(corner), tag="_own")[0]
    ratio = here / own
    if not (math.isfinite(ratio) and 0.5 < ratio < 2):
        raise edges.MeasurementError(f"ring slow-down {ratio:.4g} from {here:.4g} s over {own:.4g} s")
    return ratio


def scaled(corner_fit, ratio):
    """A copy of the fit with every band's periods multiplied by ratio."""
    result = copy.deepcopy(corner_fit)
    result.bands = {band: (list(volts), [period * ratio for period in periods])
                    for band, (volts, periods) in corner_fit.bands.items()}
    return result


def operating_point(corner_fit, ratio, n=RATIO):
    """Band and control voltage where the scaled fit runs at the reference period over n."""
    moved_fit = scaled(corner_fit, ratio)
    band = model.pick_band(moved_fit, n)
    return band, moved_fit.volts_for(band, model.T_REF / n)


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def window():
    corner = spice.current_corner()
    corner_fit = model.load_fit(FITS / f"{corner['name']}.json")

    own_band = model.pick_band(corner_fit, RATIO)
    ratio = slow_down((own_band, corner_fit.volts_for(own_band, model.T_REF / RATIO)))
    band, volts = operating_point(corner_fit, ratio)
    say("ring_slow_down", ratio)
    say("band", band)
    say("vctrl_v", volts)

    result = bench.retime_margins(band, volts, RATIO)
    say(f"open_after_fall_n{RATIO}", result[0])
    say(f"lead_n{RATIO}", result[1])
    say(f"lag_n{RATIO}", result[2])
    say("windows", result[3])


def main():
    if len(sys.argv) != 1:
        print("usage: python3 -m mdll.window", file=sys.stderr)
        return 2
    try:
        window()
    except (spice.SimulationError, edges.MeasurementError, ValueError, KeyError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
