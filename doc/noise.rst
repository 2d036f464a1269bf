==================================
olive-mdll random-jitter estimate
==================================

1. Estimate
===========

The random jitter of the output, integrated from 10 kHz to 100 MHz, is a model figure (rj_ps). It
is an estimate built from simulated sensitivities and device noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The jitter of a noiseless
transient run is deterministic and is never reported as random jitter.

Three decks give the simulated parts. ``benches/isf.sp`` kicks the free-running ring with small
charges and gives its impulse sensitivity function (ISF) on each ring node. ``benches/noise.sp``
holds a copy of the ring at points of one cycle and gives the current noise into each node there.
``benches/noise_bias.sp`` gives the noise of the shared bias lines and of the charge pump at the
lock point. ``mdll/noise.py`` turns these into a per-period jitter, carries it through the
model's loop and integrates the output's time-error spectrum over the band. The reference path
and the output buffer are not simulated and enter as budget shares.

The following table lists the sources and how each is obtained.

.. list-table::
   :header-rows: 1
   :widths: 24 52 24

   * - Source
     - Obtained from
     - Figure
   * - Ring stages, white
     - .noise at 32 points of the cycle, read at the ring frequency, and the ISF
     - rj_ring_white_ps
   * - Ring stages, flicker
     - .noise at the same points, 1/f part, and the ISF's slow sensitivity
     - rj_ring_flicker_ps
   * - Shared bias (vbn, vbp)
     - .noise of both lines and of their sum, and the ISF with each stage's bias slope
     - rj_bias_ps
   * - Charge pump
     - .noise of the pump current with up and down on, over the PFD's on-time
     - rj_pump_ps
   * - Reference path
     - budget share of 0.5 ps rms, not simulated
     - rj_reference_budget_ps
   * - Output buffer
     - budget share of 0.3 ps rms, not simulated
     - rj_outbuf_budget_ps

The budget shares are the plan's (olive-mdll architecture, sections 2 and 4). They are added in
quadrature as they stand, without the loop's shaping. The reference path covers the receiver,
the reference gate, the reference stage and the mux path of the replaced edge. The PFD's own
timing noise is not simulated either and is taken as part of that share.

2. Impulse sensitivity
======================

The ring runs free on its bench bias and loads at the band and control voltage of the lock point.
After 6 ns, which the ring needs before its period settles within 0.01 ps, each ring node in turn
takes 16 triangular kicks of 0.5 fC. The kicks come every 2 + 1/16 periods, so successive kicks
step through the cycle, and the exact phase of each kick is taken from the waveform afterwards.

One least-squares fit of all of fb's rise times gives the period, a slow drift and the net shift
of the train after each kick. A rise that comes less than half a period after a kick is left out,
since it can still carry the kick's own disturbance. A rise counts only after fb has fallen below
a fifth of the supply, because a kick on fb near its crossing can take it back over mid-supply for
a moment. The ISF of a node at the kick's phase is the shift over the charge, positive when a
charge into the node delays the ring. Phases count from fb's rise through mid-supply.

At tt the residual of the fit is 2.3 fs rms against shifts of up to 3.4 ps. With kicks of 0.25 fC
instead of 0.5 fC (a run by hand at the same point) the rms of each node's ISF changed by at most
3%.

3. Device noise
===============

3.1 Ring stages
---------------

The noise deck first runs a free ring for 2.5 ns and samples its three nodes at 32 points over one
period. A second ring, on ideal vbn and vbp at the free ring's mean bias, then has each node held
by a voltage source at each sampled point. The current noise into each holding source from 1 kHz
to 10 GHz is what that stage's switching current carries at that point of the cycle. One ac run at
1 kHz, with vbn driven in phase and vbp in quadrature, gives each held current's slope to vbn and
to vbp.

The model cards set no noise parameters, so the flicker and thermal noise are BSIM-CMG's defaults.
The free ring is switched off before the held points are run, because a ring has no stable DC
point and every operating point then took seconds of gmin stepping.

The white level at each point is read at the ring frequency. A node held near mid-supply puts its
bypass inverter at full DC gain, and that path's noise, several hundred times the usual level
below 100 MHz, rolls off from a few hundred MHz. The running ring passes that point in picoseconds, so
only the part of the noise that is present at the ring frequency acts as white noise. The flicker
coefficient comes from a fit of W + F/f to each spectrum from 1 kHz to 100 MHz.

3.2 Bias
--------

The bias block drives the gates of a held ring, so vbn and vbp carry their noise through the
starve devices' own load. The spectra of vbn, vbp and their sum give the correlation of the two
lines, which move in opposite directions for a change of the bias current. An ac run gives the
lines' gain from vctrl.

3.3 Charge pump
---------------

The pump runs on its own copy of the bias with up and down both on and its output held at vctrl,
as for coincident edges at lock. Its output current noise acts for the PFD's on-time in each
cycle. This counts the full current on both sides for the whole on-time. In fact the pump's
current builds up during the pulse, and its cascode nodes drain into vctrl for about 2 ns after it
(design failures, sections 1.25 and 1.26), so the pump's share is a rough figure.

4. Per-period jitter
====================

With h(t) the ISF of a node in s/C and S(t) the current noise density there in A²/Hz, the white
noise of one stage gives a period jitter variance of

.. code-block:: text

   sigma_w^2 = 1/2 * integral over one period of h(t)^2 * W(t) dt

and the three nodes add. The flicker noise moves the period slowly. The pull-down and pull-up
stacks carry independent flicker, so for each node the slow sensitivity is summed separately over
the points where the node falls and where it rises:

.. code-block:: text

   S_T(f) = sum over nodes and sides of ( integral of h(t) * sqrt(F(t)) dt )^2 / f

The shared bias moves every stage at once. Its period sensitivities are

.. code-block:: text

   a = sum over nodes of integral of h(t) * di/dvbn(t) dt
   b = sum over nodes of integral of h(t) * di/dvbp(t) dt

and the bias adds a slow period noise a² S_vbn + b² S_vbp + 2ab Re S_vbn,vbp. The sum a·dvbn/dvctrl
+ b·dvbp/dvctrl is the ring's period slope against vctrl as the ISF sees it (rj_kt_isf_ps_per_v),
which checks the ISF's scale and the held points' slopes against the ring bench.

5. Loop and band
================

The loop is the model's map, one step per reference cycle. With e the error of fb at the
reference edge and d the period error that the pump has set,

.. code-block:: text

   d[k]   = d[k-1] - (G / N) (e[k] + p[k])
   x[k,n] = (1 - beta) e[k] + n (d[k] + s[k]) + c[k,n]            n = 0 .. N-1
   e[k+1] = (1 - beta) e[k] + N (d[k] + s[k]) + c[k,N]

where x[k,n] is the time error of edge n of the cycle (n = 0 is the replaced edge), c[k,n] the
ring's white walk since the replaced edge, which the replacement clears, s[k] the slow period
noise of flicker and bias, and p[k] the pump's noise charge over Icp. G is the model's loop gain
per reference cycle (Fit.loop_gain) and beta the realignment factor of the fit.

The map is linear with a period of N edges, so the spectrum of the output edges' time error,
averaged over the reference cycle, follows from its transfer functions in closed form. It is
integrated from 10 kHz to 100 MHz, and the simulated contributions and the budget shares add in
quadrature to rj_ps.

6. Assumptions
==============

The estimate rests on the following assumptions. Each is a place where the figure could be wrong.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Assumption
     - Effect
   * - Noise at a held point stands for the noise at that point of the running cycle
     - Quasi-static. Paths through slow internal nodes are cut by reading the white level at the
       ring frequency, but the flicker part keeps their DC gain.
   * - 32 points over the cycle
     - A point that falls close to a bypass inverter's trip point raises the white level there.
       A run of the noise deck by hand with 64 points gave a ring white share of 0.70 ps
       against 0.79 ps at the same lock point.
   * - Linear interpolation of the ISF between 16 kicks a node
     - Each lobe of the ISF is about 0.15 of a period wide at half height and carries two to
       three kicks.
   * - Slow noise constant over each reference cycle
     - Exact for flicker. The bias noise is white to about 300 MHz, and for white noise the
       approximation keeps the per-cycle variance.
   * - Pump noise over the whole on-time at full current
     - Rough, since the pump's current is neither full nor confined to the on-time (section 3.3).
   * - Reference path and output buffer at their budget shares
     - Not simulated. They are 0.58 ps of the total at tt.
   * - BSIM-CMG default noise parameters
     - The kit gives none. Flicker in particular may be far from silicon.

7. Result at tt
===============

The figures below come from ``python3 -m mdll.noise`` at tt, which builds the fit from the ring
runs of the band search and the bands beside it, the pump and the PFD. It picks band 6 at
0.3787 V, where the ISF deck's ring ran at 248.5 ps (the fit's two-point line gives 250 ps there).
The fit carries no realignment factor, so beta is 1 in this run. With the blocks bench's value at
tt, beta = 1.19 (design failures, section 1.12), the same deck results give rj_ps = 1.02 ps,
worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - rj_ps
     - 1.10 ps
     - model estimate
   * - rj_ring_white_ps
     - 0.79 ps
     - simulated
   * - rj_ring_flicker_ps
     - 0.077 ps
     - simulated
   * - rj_bias_ps
     - 0.48 ps
     - simulated
   * - rj_pump_ps
     - 0.095 ps
     - simulated
   * - rj_reference_budget_ps
     - 0.5 ps
     - budget
   * - rj_outbuf_budget_ps
     - 0.3 ps
     - budget
   * - rj_period_white_fs (ring, per period)
     - 408 fs
     - simulated
   * - rj_cycle_white_ps (ring, over 16 periods)
     - 1.63 ps
     - simulated
   * - rj_loop_gain
     - 0.260
     - model
   * - rj_isf_peak_ps_per_fc
     - 6.7 ps/fC
     - simulated
   * - rj_kt_isf_ps_per_v
     - -261 ps/V
     - simulated
   * - rj_kt_fit_ps_per_v
     - -215 ps/V
     - model

The period slope from the ISF, -261 ps/V, lies within 5% of the ring bench's slope between 0.36 V
and 0.40 V at band 6 (-274 ps/V, two runs by hand). The fit's slope, -215 ps/V, is the line
through the ends of the control window and is lower at the lock point. The estimate is 1.1 ps
against the specification's 4 ps, and under the 3 ps stretch row.

The decks took the following CPU times in that run. An earlier run of the same decks, on a
machine busy with other runs, took about twice as long.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Deck
     - CPU (s)
     - Busy machine (s)
   * - isf (cpu_isf_s)
     - 53.1
     - 107.9
   * - noise (cpu_noise_s)
     - 53.6
     - 95.9
   * - noise_bias (cpu_noise_bias_s)
     - 2.6
     - 3.7

The three decks run one after the other. The runner's CPU figure counts every ngspice run that
ends while a deck runs, so decks run side by side would each show the other's time.

The estimate has been run at tt only. It has not been run at ss or ff, and no transistor run
checks it, since none can.

8. Tests
========

``tests/test_noise.py`` checks the arithmetic on inputs with known answers: white and 1/f² time
error spectra against their integrals, a sinusoidal ISF against its known white variance and slow
sensitivity, the kick fit against a synthetic edge train with known shifts, and the loop's
spectrum against an edge-by-edge run of the same map driven by seeded noise, over the whole band
and over three sub-bands. Missing, duplicated, garbled and truncated noise tables must fail.
