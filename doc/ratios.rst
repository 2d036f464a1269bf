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
and the code of ``model.pick_trim`` instead, and the bench's table marks it model. The
specification's loop_bandwidth row reads ``bw_mhz_n16`` (printed again as ``bw_mhz``), the
bandwidth where the logic's calibration at N = 16 ends, which is where the loop bench's run
starts. The bench prints the following figures for each ratio N.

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
error e is the settled error less the replaced edge's zero, and the DJ is β times the size of e.
This is the mismatch bench's figure without its ripple term (Mismatch, section 4). It holds the
trim's residual (the code's balance less the flop's flip), the flip itself and the zero.

It leaves out the following:

- The control voltage's ripple within a cycle. The mismatch bench gave 0.1 ps or less at N = 16 at
  tt (Mismatch, section 4). At another ratio that term would scale with the ring's \|dT/dV\| at its
  band and voltage, and no pump charge waveform is in the fit to scale.
- Any move of β, the zero, the flip and the pump's balance with N. All four are measured at the
  N = 16 lock point, and the model's balance does not depend on the control voltage, so the DJ is
  the same at every ratio that ends on the same code. The charge bench at a 200 ps ring period
  moved the balance by 0.43 ps at ss (Design failures, section 1.74), which the DJ at N = 20 does
  not carry.
- Noise, the settling residue and the half-cycle asymmetry of the reference level.

The fit that the blocks bench saves holds in-situ periods for the N = 16 lock band alone, and every
other band carries the bare ring's periods at the two ends of the control window. The bare ring's
period falls up to three times faster in the lower half of the window than near 0.5 V, so a straight
line between the ends misplaces the lock voltage by up to 78 mV and its slope lies between 0.7 and
2.6 times the curve's (Design failures, section 1.68). For the figures at every ratio the bench
therefore runs the bare ring at 0.275, 0.35 and 0.425 V on every band whose periods at the window's
ends come within 10% of 200 to 333 ps (``fit.ratio_fit``). Each such band then follows a monotone
cubic through five bare points, and every band other than the lock band is scaled by the in-situ
period over the bare one at the N = 16 lock point (``ratio_insitu_scale``), the only band where both
are known. That scale is assumed to hold for every band. The lock band keeps its in-situ points and
takes the scaled bare points more than 20 mV from them. These points are used for the figures at
every ratio alone, and the fit file and the N = 16 figures keep the window's ends.

3. Results
==========

The figures below come from the blocks bench at each corner in the sign-off run of ef88658
(schematic block figures, model at every ratio). Its decks are those of 'make fits', which wrote
the committed fits. The bare ring ran at the window's ends on every band and at 0.275, 0.35 and
0.425 V on every band in reach, and the cold starts and the model ran as ``bench.every_ratio``
runs them, on the bands scaled onto the in-situ ring at the lock band.

Every ratio locked at every corner, in 4.836 to 4.908 us from the enable write, and every figure
lies inside its row. The least bandwidth is 6.12 MHz (ss, N = 19), the greatest 19.46 MHz (ff,
N = 14) and the largest DJ 1.34 ps (ss). The following table gives the figures at tt.

==  ====  ====  =========  =====  ========  =======  =========
N   Band  Code  VCTRL (V)  G      BW (MHz)  DJ (ps)  Lock (us)
==  ====  ====  =========  =====  ========  =======  =========
12  12    18    0.3395     0.279  13.00     1.28     4.836
13  11    18    0.3490     0.253  11.58     1.28     4.836
14  10    18    0.3553     0.243  11.09     1.28     4.836
15  9     18    0.3562     0.241  10.95     1.28     4.836
16  8     18    0.3530     0.248  11.34     1.28     4.836
17  7     18    0.3428     0.260  11.97     1.28     4.836
18  6     18    0.3311     0.276  12.83     1.28     4.884
19  6     18    0.3592     0.228  10.30     1.28     4.848
20  5     18    0.3391     0.258  11.85     1.28     4.860
==  ====  ====  =========  =====  ========  =======  =========

The following table gives the figures at ss.

==  ====  ====  =========  =====  ========  =======  =========
N   Band  Code  VCTRL (V)  G      BW (MHz)  DJ (ps)  Lock (us)
==  ====  ====  =========  =====  ========  =======  =========
12  8     18    0.3721     0.157  6.79      1.34     4.836
13  7     18    0.3686     0.159  6.87      1.34     4.836
14  6     18    0.3583     0.165  7.18      1.34     4.836
15  5     18    0.3376     0.187  8.25      1.34     4.836
16  4     18    0.3118     0.192  8.46      1.34     4.908
17  4     18    0.3607     0.160  6.92      1.34     4.836
18  3     18    0.3187     0.186  8.17      1.34     4.896
19  3     18    0.3666     0.143  6.12      1.34     4.884
20  2     18    0.3182     0.171  7.45      1.34     4.908
==  ====  ====  =========  =====  ========  =======  =========

The following table gives the figures at ff.

==  ====  ====  =========  =====  ========  =======  =========
N   Band  Code  VCTRL (V)  G      BW (MHz)  DJ (ps)  Lock (us)
==  ====  ====  =========  =====  ========  =======  =========
12  15    17    0.2782     0.264  12.18     1.31     4.908
13  15    17    0.3099     0.386  19.37     1.31     4.884
14  15    17    0.3347     0.387  19.46     1.31     4.860
15  15    17    0.3608     0.326  15.68     1.31     4.848
16  13    17    0.3475     0.351  17.22     1.31     4.836
17  12    17    0.3507     0.329  15.86     1.31     4.836
18  11    17    0.3508     0.326  15.69     1.31     4.836
19  10    17    0.3491     0.328  15.84     1.31     4.836
20  9     17    0.3444     0.346  16.87     1.31     4.836
==  ====  ====  =========  =====  ========  =======  =========

The DJ is the same at every ratio of a corner, because every cold start ended on the same code
(section 2). The bandwidth follows the ring's slope at the band and voltage where each ratio locks.
At ff N = 13 and 14 lock on band 15 at 0.31 and 0.33 V, where its period falls fastest, and come
within 0.6 MHz of the row's 20 MHz.

On the fit's straight lines between the window's ends alone, the same cold starts ended on other
bands at 19 of the 27 points, the lock voltage on the same band moved by up to 78 mV (ss, N = 15)
and the bandwidth came out 0.6 to 8.6 MHz lower away from the lock band (Design failures, section
1.68). At N = 16 the cold start on the bare ring's curve ends on band 8 at tt and band 13 at ff,
where the blocks and loop benches lock on bands 7 and 12 (Design failures, section 1.69).

4. Cost
=======

The cold starts at nine ratios took 47 to 50 CPU-s a corner (``cpu_lock_s``, two at a time, on a
machine shared with other runs), where the three ratios before took about 15 CPU-s. The bare ring
ran 33 decks at ss and ff and 42 at tt for ``fit.ratio_fit``, 7 to 12 CPU-s each on that machine,
250 to 400 CPU-s a corner, or 2 to 4 minutes on two workers. Together they add about 5 to 7
CPU-minutes to the blocks bench at each corner, against about 32 CPU-minutes before. The model's
runs take under a second.
