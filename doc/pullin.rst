=======================
olive-mdll pull-in
=======================

1. Design
=========

After the band search the sequencer presets VCTRL to the middle of the control window, holds the
ring in its next window and releases ring and divider together on a reference edge. The ring then
runs at its band's frequency at the preset, which lies a few per cent off N times the reference,
and the loop must pull it in. At N = 16 a 5% frequency error is about 200 ps of phase a reference
cycle, more than the window around fb can hold, so the first cycles are set by the window and the
PFD at their limits rather than by the error.

The window (sel) opens on fbr's rise and closes once the replaced edge has left the mux, or at the
deadline fbr2 when no reference edge comes. The reference reaches the mux, the PFD and the flop
as refg, which the gate's enable (en) lets through from about 140 ps ahead of fb's rise. The
following table gives the window's edges against fb's rise (the divided ring edge), read from the
pull-in runs of section 4 (schematic).

==========================================  ==========  ==========  ==========
Edge, from fb's rise (ps)                   tt          ss          ff
==========================================  ==========  ==========  ==========
sel opens                                   -66 to -58  -61 to -53  FF_OPEN
sel closes, reference replaced the edge     71 to 91    90 to 116   FF_CLOSE_REF
sel closes, deadline (no reference edge)    113 to 117  124 to 128  FF_CLOSE_DEAD
PFD's on-time at saturation, UP net         62.5        55          FF_UP
PFD's on-time at saturation, DN             180         222 to 228  FF_DN
==========================================  ==========  ==========  ==========

Outside the window the two sides behave differently, and neither brings the ring edge to the
reference.

- Ring slow (reference early). The reference has risen before en opens, so refg rises with en, on
  the ring's own timing. refg is already high when sel opens, so the mux takes it as soon as ph2
  has fallen and the PFD sets UP at the window's opening. The replaced edge moves by a fixed 29 to
  53 ps whatever the error, and the pump gets a fixed UP on-time equal to the window's lead on fb.
  The phase error therefore keeps growing by the ring's frequency error less that fixed shift,
  cycle after cycle, until the frequency error has been pumped out.
- Ring fast (reference late). The reference comes after sel has closed, or after en has closed, so
  no refg edge arrives in the window. The ring waits for the deadline, which holds its edge for
  about 96 to 111 ps, and the PFD's DN runs from fb until the window closes and the reset has
  passed. The error again keeps most of its size from cycle to cycle.

The model (``model.run_loop``) clips the error to half a ring period (125 ps) and moves the ring
as though the reference had come at the clip, e[k+1] = (1 - beta) clip(e[k]) - beta zero + N T(V)
- T_ref, with a pump charge of the clipped error times the pump current. Section 5 compares both
with the transistors.

2. Run
======

``make pullin`` runs ``python3 -m mdll.pullin fits/CORNER.json`` at tt, ss and ff in turn, with
its log in ``build/pullin-CORNER.log``. At each corner it takes the fit's in-situ lock point (band
and VCTRL for 4.0 GHz at N = 16) and the trim code that the logic's calibration reaches on that fit
(``logic.calibrate``, the RTL against the model). It then starts the whole loop deck
(``benches/loop.sp``, every block on transistors, 2.5 ps step) from the phase release at the
control voltage where the fit's ring runs 5% slow, and again where it runs 5% fast, and runs ten
reference cycles and half of an eleventh, so that the last cycle's charge has reached VCTRL. The
model runs from the same start voltage and code. The two starts run at once, one ngspice each, and
take 465 to 483 CPU-s each at tt and ss, so a corner costs about 16 CPU-minutes.

The deck also writes the PFD's window (selp) and its outputs (up, dn). Each cycle gives the
figures below.

==================  ====================================================================
Figure              Reading
==================  ====================================================================
Error               fb's first rise after the window opens, less the reference edge
                    (refck plus the gate's delay at the release); positive is a slow ring
VCTRL               control voltage half a reference period ahead of the reference edge,
                    between windows, so before that cycle's charge
UP, DN              time each PFD output is high within half a reference period of the edge
Inside              the reference edge comes while sel is high and its refg is its own
                    (within 5 ps of refck plus the release's gate delay)
Frequency error     N T(V) - T_ref on the fit's in-situ ring, at the cycle's VCTRL
==================  ====================================================================

The gate's delay moves with VCTRL, because the reference's output stage runs on the ring's bias
(41.2 ps at 337 mV and 44.5 ps at 289 mV, tt), so a refg within 5 ps of the reference edge counts
as its own. A refg made by en on a reference already high comes 40 ps or more late.

3. Judgement
============

A start passes when both of the following hold.

- Every one of the ten cycles moves VCTRL the right way. A cycle is right when its charge leaves
  the ring's frequency error smaller in size than before. A cycle that starts within 3 ps a cycle
  of zero frequency error (the lock test's tolerance) is frequency-locked, and it is right when it
  stays within 3 ps.
- The cycle from which every later cycle is inside the window agrees with the model's to within
  one cycle. The model's cycle is the first from which its error before the clip stays within
  125 ps.

The tolerance of one cycle is the count's own resolution. The model matched the locked transistor
loop to 9 to 24% (the loop bench's step response), and at the 4 to 5 mV a cycle of a saturated
pump a 20% error in charge moves the crossing of a 15 to 30 mV pull-in by about one cycle.

4. Results
==========

4.1 Summary
-----------

The following table gives each start's figures from the runs of ``make pullin`` on the fits that
``make fits`` wrote on the present circuits (schematic runs, model alongside). Slow is the start
5% under 4.0 GHz.

=======  =====  =====  ========  ==========  ==========  ==========  ==========  ========
Corner   Start  Code   Start     Frequency   Window      Window      Wrong-way   Verdict
                       VCTRL     error       cycle       cycle       cycles
                       (mV)      (ps/cycle)  (schematic) (model)     (schematic)
=======  =====  =====  ========  ==========  ==========  ==========  ==========  ========
tt       slow   17     288.82    210.5       none        3           0           miss
tt       fast   17     336.81    -190.5      5           3           1           miss
ss       slow   17     271.62    210.5       none        4           0           miss
ss       fast   17     350.89    -190.5      5           3           0           miss
ff       slow   FFC    FF_SV     210.5       FF_SW       FF_SWM      FF_SX       FF_SVD
ff       fast   FFC    FF_FV     -190.5      FF_FW       FF_FWM      FF_FX       FF_FVD
=======  =====  =====  ========  ==========  ==========  ==========  ==========  ========

The model moves VCTRL the right way in every cycle of every start.

4.2 tt
------

The logic's calibration on the tt fit ends on band 7 at code 17 (straight 16, swapped 17), and the
fit's lock point is 312.97 mV. The following table gives the slow start, from 288.82 mV.

TT_SLOW

The following table gives the fast start, from 336.81 mV. VCTRL passes the lock point in cycle 5
with the phase error still at -87 ps, and the DN charge of that cycle carries it 2.5 mV past, where
the ring runs 22.7 ps a cycle slow. This is the wrong-way cycle of the summary.

TT_FAST

4.3 ss
------

The logic's calibration on the ss fit ends on band 4 at code 17, and the fit's lock point is
312.10 mV. The following table gives the slow start, from 271.62 mV.

SS_SLOW

The following table gives the fast start, from 350.89 mV.

SS_FAST

4.4 ff
------

FF_TEXT

5. The model's window
=====================

The window adds a phase shift to the ring in each cycle, s[k] = e[k+1] - e[k] - (N T(V[k+1]) -
T_ref), which is -e[k] for a replacement that brings the edge onto the reference and 0 for a ring
left alone. The following table compares it and the saturated charge with the model over the
cycles outside the window (``make pullin`` runs, schematic, and model).

========================================  ===========  ===========  ===========  =============
Saturated figure                          tt           ss           ff           Model
========================================  ===========  ===========  ===========  =============
Shift a cycle, slow (ps)                  -53 to -50   -39 to -29   FF_SHS       -243 to -174
Shift a cycle, fast (ps)                  +96 to +99   +110 to +111 FF_SHF       +160 to +223
Net UP on-time, slow (ps)                 62.5         55           FF_NU        125
Net DN on-time, fast (ps)                 180          222 to 228   FF_ND        125
========================================  ===========  ===========  ===========  =============

The model's clip is wrong in both respects. The window is placed on fb, not on the reference, so
outside it the ring is shifted by a fixed amount and carries the rest of its error into the next
cycle, where the model resets it to the clip. On the slow side the error grows, by 141 ps in the
first tt cycle against the model's fall of 61 ps. The saturated charge is not half a ring period
either: the UP side gives only the window's lead on fb, half the model's, and the DN side gives the
window's close plus the PFD's reset, 1.4 to 1.8 times the model's. A model that carries the
window on fb needs, for each corner, the two fixed shifts and the two saturated on-times of the
table above, and the reference's walk against its own high half (section 6).

6. Misses
=========

MISSES
