===================
Loop at every ratio
===================

1. Figures
==========

The specification rates the loop bandwidth and the deterministic jitter at N = 16. The blocks bench
also gives them at every integer N from 12 to 20, together with the lock time, from the fit that it
has just made at its corner. Each ratio first runs the logic's cold start (the RTL in Icarus against
the model, ``logic.cold_starts``), and the band and trim code that the cold start ends on set the
model's lock point at that ratio. A ratio that does not lock takes the band of ``model.pick_band``
and the code of ``model.pick_trim`` instead, and the bench's table marks it model. The bench prints
the following figures for each ratio N.

=====================  ==========================================================================
Figure                 Meaning
=====================  ==========================================================================
``band_nN``            band that the cold start ended on
``code_nN``            trim code that the cold start ended on, the midpoint of the two passes
``vctrl_nN_v``         control voltage where the model's loop settles at that band and code
``loop_gain_nN``       G = N \|dT/dV\| (I\ :sub:`up` + I\ :sub:`dn`) / 2C at that voltage and code
``bw_mhz_nN``          f\ :sub:`ref` ln(1 / (1 − G)) / 2π
``dj_ps_nN``           the model's deterministic jitter (section 2)
``lock_us_nN``         cold start from the enable write to lock
=====================  ==========================================================================

The worst figures are ``bw_ratio_min_mhz``, ``bw_ratio_max_mhz``, ``dj_ratio_max_ps`` and
``lock_us_ratio_max``, each followed by its ratio (``bw_ratio_min_mhz_n`` and so on). A ratio that
has no figure, because the cold start did not lock or because the model cannot reach or settle at
it, is printed as an error and leaves out each worst figure that covers it, so the rows that read
them fail. The own rows hold the least bandwidth at 4 MHz or more, the greatest at 20 MHz or less
and the largest DJ at 6 ps or less, at every corner. ``python3 -m mdll.bench ratios FIT.json`` runs
the same steps on a fit file.

2. Model's jitter
=================

The model's loop runs 400 reference cycles from the lock voltage at the ratio's band and code, and
must settle to within 0.01 ps a cycle. It settles where the pump balances, so the replaced edge's
error e is the settled error less the replaced edge's zero, and the DJ is β |e|. This is the mismatch
bench's figure without its ripple term (Mismatch, section 4). It holds the trim's residual (the
code's balance less the flop's flip), the flip itself and the zero.

It leaves out the following:

- The control voltage's ripple within a cycle. The mismatch bench gave 0.1 ps or less at N = 16 at
  tt (Mismatch, section 4). At another ratio that term would scale with the ring's \|dT/dV\| at its
  band and voltage, and no pump charge waveform is in the fit to scale.
- Any move of β, the zero, the flip and the pump's balance with N. All four are measured at the
  N = 16 lock point, and the model's balance does not depend on the control voltage, so the DJ is
  the same at every ratio that ends on the same code.
- Noise, the settling residue and the half-cycle asymmetry of the reference level.
- The PFD's pulse against ph3's fall at 5.0 GHz, which was not run in the ring.

The fit that the blocks bench saves holds in-situ periods for the N = 16 lock band alone, and every
other band carries the bare ring's periods at the two ends of the control window. The bare ring's
period falls about three times faster near 0.2 V than near 0.5 V, so a straight line between the
ends misplaces the lock voltage by up to 50 mV and gives a slope up to twice too large near the top
of the window (section 3). For the figures at every ratio the bench therefore runs the bare ring
at 0.275, 0.35 and 0.425 V on every band whose periods at the window's ends come within 10% of
200 to 333 ps (``fit.ratio_fit``). Each such band then follows a monotone cubic through five bare
points, and every band other than the lock band is scaled by the in-situ period over the bare one
at the N = 16 lock point (``ratio_insitu_scale``), the only band where both are known. That scale
is assumed to hold for every band. These points are used for the figures at every ratio alone, and
the fit file and the N = 16 figures keep the window's ends.

3. Results
==========

RESULTS

4. Cost
=======

COST
