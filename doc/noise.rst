==================================
olive-mdll random-jitter estimate
==================================

1. Estimate
===========

The random jitter of the output, integrated from 10 kHz to 100 MHz, is a model figure (rj_ps). It
is an estimate built from simulated sensitivities and device noise, because ngspice has no
periodic noise analysis and its devices are silent in transient. The jitter of a noiseless
transient run is deterministic and is never reported as random jitter.

Five decks give the simulated parts. ``benches/isf.sp`` kicks the free-running ring with small
charges and gives its impulse sensitivity function (ISF) on each ring node. ``benches/noise.sp``
holds a copy of the ring at points of one cycle and gives the current noise into each node there.
``benches/noise_bias.sp`` gives the noise of the shared bias lines and of the charge pump at the
lock point. The reference receiver and the output buffer each run their own bench
(``benches/refrx.sp``, ``benches/outbuf.sp``) with .noise of every stage at the trip point added
after the transient. ``mdll/noise.py`` turns these into a per-period jitter and a per-edge jitter,
carries them through the model's loop and integrates the output's time-error spectrum over the
band.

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
   * - Reference receiver
     - .noise of each stage at the trip point, over the slope of the bench's edge, carried
       through the loop as the reference edge
     - rj_reference_ps
   * - Output buffer
     - .noise of each stage at the trip point, over the slope of the bench's edge, added to
       every output edge
     - rj_outbuf_ps

The reference gate, the mux's reference branch that carries the replaced edge, and the PFD's own
timing noise are not simulated and are not in the estimate.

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

3.4 Reference receiver and output buffer
----------------------------------------

Both blocks are chains of inverters, and each deck is the block's own bench with its loads and
source impedance (the 50 ohm source and pad for the receiver, the weak ring-like driver for the
buffer). The bench's transient runs first and gives the crossing time and the slope of every
node on the edge that makes the output's rising edge.

The trip levels are then found from the output back. Each node ahead of the output has a holder,
a source behind 1 Tohm that is brought down to 1 mohm to hold the node. Each stage's input is
swept in 1 mV steps with every other node held, and the level that puts the stage's output at its
own level (mid-supply for the output) is interpolated between two points of the sweep. The
source is swept last, for the first node's level. No operating point thus sees more than one free
stage. A whole chain free within millivolts of its trip has a gain of 1e6 or more, and such
operating points failed to converge at ff (design failures, section 1.122). Each node's offset
from its level with the other nodes held is printed, and an offset over 5 mV fails the deck.

Each stage's own noise is then referred to its input with .noise, with that input and every other
node ahead of the output held at their levels through 1 mohm. Referring a later stage back to the
chain's input instead would put it about 1e-12 under the first stage's noise, below the precision
of the output. With the earlier stages free at their trip, their noise leaked through the hold
into the stage under test. The receiver's first stage is not held, so the 50 ohm source's and the
pad's noise stay in its share. The buffer's input node belongs to the ring, whose noise is
already counted, so its first stage is held.

A slow noise voltage at a stage's input moves its threshold, and the edge moves by that voltage
over the slope at the input. White noise is averaged over the stage's delay (input crossing to
output crossing), which the output's crossing integrates. With W and F the white level and 1/f
coefficient of a stage's input-referred noise (fitted from 1 kHz to 100 MHz), s the slope at
its input and t_d its delay, the output edge carries

.. code-block:: text

   sigma_edge^2 = sum over stages of W / (2 t_d s^2)          white, per edge
   S_edge(f)    = sum over stages of F / (f s^2)              flicker, one-sided

The white part is independent from edge to edge, so in a sequence of edges at rate f_e it has a
flat one-sided density of 2 sigma_edge^2 / f_e up to f_e / 2. The reference's edges come at
250 MHz and the buffer's rising edges at 4.0 GHz for N = 16.

The following table lists the stage figures at tt from the run of ``python3 -m mdll.noise``
given in section 7 (schematic, BSIM-CMG default noise parameters). Both densities are
referred to the stage's input.

.. list-table::
   :header-rows: 1
   :widths: 28 16 16 14 14

   * - Stage
     - White (nV/rtHz)
     - Flicker at 10 kHz (nV/rtHz)
     - Delay (ps)
     - Slope (mV/ps)
   * - Receiver 1 (pad to mid), with the source
     - 3.44
     - 35
     - 10.3
     - 14.0
   * - Receiver 2 (mid to refck)
     - 1.92
     - 20
     - 6.4
     - 44.5
   * - Buffer 1 (ring to n1)
     - 6.63
     - 69
     - 12.7
     - 11.5
   * - Buffer 2 (n1 to n2)
     - 3.83
     - 40
     - 8.4
     - 35.3
   * - Buffer 3 (n2 to n3)
     - 2.21
     - 23
     - 6.5
     - 55.9
   * - Buffer 4 (n3 to ckout)
     - 1.28
     - 13
     - 7.8
     - 76.3

This gives 55.5 fs of white jitter per reference edge (rj_reference_edge_white_fs) and 118 fs per
output edge (rj_outbuf_edge_white_fs). The first stage of each chain dominates, since it sees the
slowest edge. The decks took 1.7 and 2.5 CPU-s. Buffer 4's row comes from the buffer's chain deck
alone at tt with every other node held (1.0 CPU-s). With only its input held it read 1.50 and 14
nV/rtHz, the leak of the stages ahead, and the per-edge figures were the same.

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
   x[k,n] = r[k] + (1 - beta) e[k] + n (d[k] + s[k]) + c[k,n]     n = 0 .. N-1
   e[k+1] = (1 - beta) e[k] + N (d[k] + s[k]) + c[k,N] + r[k] - r[k+1]

where x[k,n] is the time error of edge n of the cycle (n = 0 is the replaced edge), c[k,n] the
ring's white walk since the replaced edge, which the replacement clears, s[k] the slow period
noise of flicker and bias, p[k] the pump's noise charge over Icp and r[k] the reference edge's
own time error from the receiver. G is the model's loop gain per reference cycle
(Fit.loop_gain) and beta the realignment factor of the fit. With beta = 1 the replaced edge
passes the reference's error to every edge of the cycle, at all offsets. The buffer's per-edge
error is added to x[k,n] outside the map.

The map is linear with a period of N edges, so the spectrum of the output edges' time error,
averaged over the reference cycle, follows from its transfer functions in closed form. It is
integrated from 10 kHz to 100 MHz, and the contributions add in quadrature to rj_ps.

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
   * - Receiver and buffer noise at the DC trip point
     - Quasi-static. During a real edge the stage's gain and noise change as it swings, and a
       stage whose input edge is fast switches partly outside its high-gain region.
   * - White noise averaged over the stage's delay
     - A first-order picture of the integrating output. Twice the window would take the white
       shares down by the square root of 2.
   * - Reference gate, the mux's reference branch and the PFD left out
     - Not simulated. Each is one or two gates on an edge as sharp as the receiver's output,
       where the receiver's second stage gives 12 fs per edge.
   * - BSIM-CMG default noise parameters
     - The kit gives none. Flicker in particular may be far from silicon.

7. Result at tt
===============

The figures below come from the blocks bench at tt, run by hand with one ngspice process at a
time (``MDLL_JOBS=1 python3 -m mdll.bench blocks``). It picks band 6 at 0.3682 V, where the ISF
deck's ring ran at 249.1 ps, and takes beta = 1.171 from the ring, mux and flop bench. A run of
``python3 -m mdll.noise`` on the same circuits, whose fit carries no realignment factor
(beta = 1), gave rj_ps = 0.80 ps, with 0.049 ps from the reference receiver and 0.026 ps from the
output buffer.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - rj_ps
     - 0.714 ps
     - model estimate
   * - rj_ring_white_ps
     - 0.537 ps
     - simulated
   * - rj_ring_flicker_ps
     - 0.031 ps
     - simulated
   * - rj_bias_ps
     - 0.459 ps
     - simulated
   * - rj_pump_ps
     - 0.079 ps
     - simulated
   * - rj_reference_ps
     - 0.054 ps
     - simulated
   * - rj_outbuf_ps
     - 0.026 ps
     - simulated
   * - rj_reference_edge_white_fs (per reference edge)
     - 55.5 fs
     - simulated
   * - rj_outbuf_edge_white_fs (per output edge)
     - 118 fs
     - simulated
   * - rj_period_white_fs (ring, per period)
     - 308 fs
     - simulated
   * - rj_cycle_white_ps (ring, over 16 periods)
     - 1.23 ps
     - simulated
   * - rj_loop_gain
     - 0.178
     - model
   * - rj_isf_peak_ps_per_fc
     - 8.5 ps/fC
     - simulated
   * - rj_kt_isf_ps_per_v
     - -276 ps/V
     - simulated
   * - rj_kt_fit_ps_per_v
     - -218 ps/V
     - model

The reference receiver and the output buffer, which the plan's budget put at 0.5 and 0.3 ps,
give 0.054 and 0.026 ps. The receiver's share is white over the band, since the replaced edge
passes the reference's error to every edge of the cycle, and with beta above 1 it passes it
slightly enlarged. The ring's white noise and the shared bias now make 98% of the variance. The
period slope from the ISF, -276 ps/V, lies above the fit's two-point line (-218 ps/V) because
the ring's gain peaks in mid-window (the ring sweep of ``make tuning`` at tt gives 4.56 GHz/V at
band 6 between 0.35 and 0.40 V against 3.44 GHz/V for the line through the window's ends). The
estimate is 0.71 ps against the specification's 4 ps, and under the 3 ps stretch row.

The noise decks took the following CPU times in that run, of 2204 CPU-s for the whole bench.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Deck
     - CPU (s)
   * - isf (cpu_isf_s)
     - 105.6
   * - noise (cpu_noise_s)
     - 88.8
   * - noise_bias (cpu_noise_bias_s)
     - 6.9
   * - refrx_noise (cpu_refrx_noise_s)
     - 2.3
   * - outbuf_noise (cpu_outbuf_noise_s)
     - 3.4

Each figure is the CPU time of that deck's own ngspice process.

The estimate has been run at tt only. It has not been run at ss or ff, and no transistor run
checks it, since none can.

8. Tests
========

``tests/test_noise.py`` checks the arithmetic on inputs with known answers: white and 1/f² time
error spectra against their integrals, a sinusoidal ISF against its known white variance and slow
sensitivity, the kick fit against a synthetic edge train with known shifts, and the loop's
spectrum against an edge-by-edge run of the same map driven by seeded noise, over the whole band
and over three sub-bands, for the reference's error as for the ring, period and pump. A clean
replacement with no loop gain must pass the reference's variance whole. The chain arithmetic is
checked on synthetic waves with known crossings and slopes and on stage spectra with a known per-edge
variance, where twice the noise power must give twice the variance and twice the slope a quarter.
The chain deck's text is checked for the order of the sweeps, the holders and the spectra. Missing, duplicated,
garbled and truncated noise tables, chain logs and stage spectra must fail.
