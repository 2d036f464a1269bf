==========================
olive-mdll design failures
==========================

1. Failures and fixes
=====================

Each entry gives what was seen, its cause and the fix. Figures are schematic runs at the corner
named, by hand with ``python3 -m mdll.spice`` unless another run is named.

1.1 Ring did not oscillate
--------------------------

The first ring bench at tt showed every phase drifting near 0.2 V with no oscillation. The
disable pmos in the bias block had its gate on the inverted enable, so it was on while enabled and
held vbp near the supply against the diode. Its gate now takes en directly.

1.2 Fastest band too slow
-------------------------

With 8-fin starve devices and a 1.5 kOhm fixed-current resistor, band 0 reached 6.1 to 6.5 GHz
at tt across the control window against the 7.2 GHz needed for 5.0 GHz at ss. The starve devices
went to 12 fins and the bias current was raised, which gave 6.4 to 8.0 GHz.

1.3 Control voltage tuned too little
------------------------------------

With 4-fin inner devices the ring frequency moved only +-4% over 0.2 to 0.5 V, because the inner
devices and not the starve devices limited the stage current, so frequency followed the current
only as its 0.2 power. The inner devices went to 8 fins (12 in the mux's stacked pull-down), the
tuning device to 8 fins with 1 kOhm degeneration and the fixed-current resistor to 4 kOhm. Band 0
then tuned +-11% and band 15 +-14% at tt.

1.4 Bank too small for the range
--------------------------------

With 0.6 fF unit loads band 15 ran at 2.9 GHz mid-window at tt, against about 2.2 GHz needed for
3.0 GHz at ff. The unit went to 1 fF with a 1-fin switch each, which gave 1.8 to 2.5 GHz for
band 15 at tt and 2.6 to 3.7 GHz at ff.

1.5 Ring stalled inside the window
----------------------------------

The first closed-loop runs at tt (band 6, 0.36 V, 30 ns, schematic) held the pump up for nanoseconds
and pushed VCTRL from 0.35 V to 0.49 V in one cycle. The window opened on the replica stage's rise,
about T/6 after fb fell. A reference that was already high at that moment drove the mux input high
while the ring's own wave was still rising through stage 1, so the wave died, fb never rose, the
replica held sel open and ph2 stopped clocking the retimer. The ring waited for the reference to
fall. A first fix opened the window on ph2's fall instead, but the inverter, NAND3 and driver
between ph2 and sel took about 30 ps, so at 5.7 GHz (band 2, tt) sel opened 6 ps after fb rose.
The window now opens on the replica's rise as before, and the reference is gated by ph2 low as
well as by en, so an early reference reaches the mux only once stage 1 has finished its rise. The
retime bench then gave a lead of 0.26 and 0.23 of a period before fb's rise and a lag of 0.20 and
0.25 after it, at N = 12 and 20 (tt, schematic).

1.6 Windows without a reference edge pulled the wrong way
---------------------------------------------------------

The first full runs at tt (band 5, 20 ps error, schematic) never locked: the divider started in an
arbitrary state, so the first windows fell in the reference's low half, gave lone DN pulses and
moved VCTRL 27 mV down before any reference edge arrived, and later windows walked through the
reference's high half with bounded UP pulses only. The plan's pull-in needs a start aligned to the
reference. The loop bench now runs the top level with injection off at the start voltage first,
finds the ring edge that the first window will bracket and starts the reference so that its edge
lands there. Pull-in from an arbitrary phase is left to the logic and the model (pending).

1.7 Every deck ran twice
------------------------

ngspice in batch mode runs the deck's own .tran again after a .control block that has its own
run. Every bench with a .control block now ends it with quit, which halved those benches' CPU
time.

1.8 Ring slower in the loop than on its bench
---------------------------------------------

In the closed loop at tt the ring at band 6 and 0.35 V ran about 6% slower than the ring bench
predicted, because the bench loaded the phases with single gates while the sense flop's switched
inputs alone present about 1.6 fF on fb. The ring bench now carries gate loads for every block on
each phase, and the loop bench measures the ring in the top-level deck with injection off at three
control voltages before it picks the start voltage.

1.9 Loop settles 17 ps off and rings every other cycle
------------------------------------------------------

The transistor run at tt (band 5, code 16, 24 reference cycles from a 20 ps error, schematic,
``make loop``) held 16 ring periods per reference cycle from its eighth cycle on with VCTRL within
0.2 mV of 0.3511 V, so it is locked in frequency. It is not locked by the specification's test.
The reference edge at the mux settled 10 to 24 ps after fb's own rise, alternating from cycle to
cycle, and the period that holds the replaced edge alternated between 255 and 266 ps against
249.2 ps for the others (deterministic jitter 21.4 ps, spur -21.4 dBc). The settling run with the
behavioural ring and divider settled at -16.5 ps too, without the alternation, so the static part
comes from the transistor PFD, pump and gates, which balance their charge when refg lags fb by
about 17 ps: fb reaches the PFD with the ring's slow edge and refg with a sharp one. The 5-bit trim
moves the balance point by about 0.6 ps a code (3% of the pump current over a 20 ps on-time), so
it cannot remove 17 ps. The alternation is not explained yet. Its size, about 0.4 mV a cycle on
VCTRL, is close to what the pump gives for the observed error, while the plain periods moved by
less than 0.1 ps, so the replaced edge's own timing depends on how late the reference arrives.
In the sign-off run the alternation at tt spanned -4 to -24 ps, at ss -13 to -21 ps, and at ff
it grew from cycle to cycle (4 ps to -55 ps) while the count slipped between 15 and 17, so the loop
is unstable at ff. The ring, mux and flop bench later showed the cause of the memory: the replaced
edge moves the following cycle by 1.96 (tt) to 2.22 (ss) times its own offset, so the error maps to
about -1 to -1.2 times itself from one cycle to the next. Both were taken up in the redesign of
sections 1.12 to 1.19.

1.10 Ring, mux and flop bench stops at ff
-----------------------------------------

In the sign-off run at ff (band 9, schematic) the ring, mux and flop bench stopped because in one
deck neither or both of the latch's outputs fell within half a period of the window's close. The
blocks bench now prints rmf_done = 0 with the message and goes on, and the case is on the pending
list. It has not been looked into yet.

1.11 Pump match over the window at ss
-------------------------------------

The pump bench (code 16, schematic, by hand) held up and down within 3% from 0.1375 to 0.5375 V
at tt and 0.1125 to 0.60 V at ff. At ss the window shrank to 0.175 to 0.45 V (6.85% at 0.50 V), at
ss -40 C no part of 0.25 to 0.50 V met 3%, and at ff 125 C 0.665 V it met 3% only up to 0.40 V. At
ss the stack of source and cascode runs out of headroom at the window's top. Plain 40 nm sources,
a resistor cascode bias and switches after the cascode were tried first and were worse. The
residual charge of PFD and pump together for coincident edges also changes with VCTRL, from about
+0.20 fC at 0.25 V to -0.26 fC at 0.50 V at ss. Both stay open on the pending list.

1.12 Replaced edge moved the ring by twice its delay
----------------------------------------------------

The ring, mux and flop deck restarted from one saved state (tt, band 6, 0.36 V, schematic, three
to four decks a point, by hand) moved every later ring edge by beta = 2.57 ps for each ps of
reference delay between -12 and +3 ps. The causes were taken out one at a time, each measured the
same way:

- The AOI22 mux held its shared pull-up node at the supply inside the window and emptied it into
  ph1 when the window closed. Two clocked inverters on ph1 took beta to 1.95.
- The band capacitors sat behind an nmos switch on the node side, which cannot pass the upper half
  of the swing, so every edge had a slow tail. With ideal loads beta was 1.47. Each capacitor now
  hangs from the node with its switch below it, source on ground.
- The stages never settled. ph3 peaked at 0.61 to 0.66 V and every node was still moving when the
  reference came. Each stage now shorts its own starve device once its output has crossed
  mid-supply (ringbypass), which with 16-fin inner devices gave beta = 1.23.
- With 32-fin mux devices on ph1, beta was 1.03 for a reference 30 ps late but 1.62 near zero
  delay, where the loop locks: fb's rise coupled into ph1 through the ring side's gate overlap
  whenever fb and the reference came together. The mux now drives a small node (mb) ahead of a
  starved inverter, which gave 1.10, and 100 fF on each bias line took the reference stage's
  kick off the ring (1.04).

The final arrangement of section 1.17 gives 1.19 at 4.04 GHz (blocks bench at tt, schematic).

1.13 Window closed after ph3 had begun to fall
----------------------------------------------

With the window closing on ph2's rise through four gates, sel fell only 10 ps before ph3 did at
3.97 GHz (tt, by hand), and the first ring rise after the window came 4.5 ps late. The window now
closes on ph1's fall through one inverter, since the mux closes cleanly on a falling ph1, with fbr2
still as the deadline.

1.14 Slow fall of refg stretched the next period
------------------------------------------------

refg's starved stage fell as slowly as it rose and ran into ph1's next rise, which then came 2.2
ps late (tt, by hand). Only the rise needs fb's slope, so the stage's fall is not starved.

1.15 The reference level moved the ring period
----------------------------------------------

With the mux's data devices next to mb, the unselected side showed mb the load of its internal
node only while refg was high, and the ring ran 2% (5 ps a period) slower with refg high
(ring_refg_delta_ps in the blocks bench at tt). With the select devices next to mb the difference
is below 0.01 ps. An earlier version loaded ph1 with the reference gate directly, and ph1 ran
0.4% slower while the reference was high. ph1 now reaches the gate through an inverter.

1.16 Flop and mux disagreed by 3 ps
-----------------------------------

With the data devices next to mb the replaced period's zero sat 2.6 to 2.8 ps after the flop's
flip (4.8 codes, blocks bench at tt). It came from the period after the replaced one, which the
unselected side loaded differently from the free run. With the select devices next to mb the
flip and the zero agree within 0.2 ps at tt.

1.17 The loop locked to itself when the ring was slow
-----------------------------------------------------

refg's rise waited for ph1 to be high, so that an early reference could not turn ph1 back and stop
the ring. A ring more than about 15 ps slow then made refg itself, about 1.5 ps before fb, the PFD
saw almost no error and the control voltage moved 0.2 mV a cycle against a 30 to 50 ps error (first
release runs, tt). The reference now reaches refg gated by en alone, so the PFD sees it as it is,
and only the mux waits, through a series device on ph2 low in its reference side. The next run
moved the control voltage 5 mV a cycle from the same start.

1.18 First window after the release came two periods late
---------------------------------------------------------

The first loop runs held the ring from the cold start, so the divider had never run when it was
released, and the first window came two ring periods after the reference edge. Injection now
starts 2.5 ns after the cold start, so the divider has run before the ring waits in a window.

1.19 A capacitor on a supply node broke the restarts
----------------------------------------------------

With the bias decoupling connected to vdd, decks restarted from a saved state under uic began from
values other than the saved ones and the ring stopped for 700 ps. The decoupling goes to ground.

1.20 Ring bench too slow for the blocks bench
---------------------------------------------

With 28 separate gate loads and 1 ps steps one ring run took 70 to 250 CPU-s at tt. The loads are
lumped into one inverter a node and the step is a sixtieth of the expected period, which changed
the frequency by 0.07% and took a run to about 4 CPU-s.

1.21 Range after the redesign
-----------------------------

With 18-fin starve devices the fastest band reached 5.10 GHz at ss (ring bench, by hand), under the
5.4 GHz asked for, and the larger mux stacks of section 1.15 cost another 7%. 24 fins and 1.4 fF
band units give 5.47 GHz at ss and 2.80 GHz for the slowest band at ff (ring bench, by hand).

1.22 Restart from a saved state glitched the loop
-------------------------------------------------

The loop run was first split into a settling part at 5 ps steps and a restart from every saved
node voltage at 1.25 ps. At tt the restart began from values other than the saved ones, fb's phase
jumped by 22 ps and the pump's down side did not recover, so the error then drifted by 4 ps a
cycle. Under uic the devices' internal nodes start from zero and cannot be given initial values.
The loop now runs once, and a pulse source whose corners fall every 1.25 ps from the start of the
closing cycles holds the step there.

1.23 PFD and pump balanced off the flop's flip
----------------------------------------------

At code 16 the loop settled with fb 5.3 ps ahead of the reference (tt, loop bench, earlier sizing).
The pump bench's up and down currents match within 0.3%, so the offset is the PFD's and the pump's
own charge with the ring's slow edges. A separate bench with ring-like drivers put it at -3.8 ps,
3 ps from what the loop then did at code 10, so it was dropped. The ring, mux and flop bench now
carries the PFD and the pump with the output held at vctrl, and the loop bench finds the balance
from two of its decks (1.6 ps of reference delay at code 16 at tt). Those two decks run from the
cold start, because a restart upset the pump's bias for nanoseconds (section 1.22).

1.24 Model's loop gain used the bench's pump reference
------------------------------------------------------

The pump bench runs from an ideal 10 uA reference, while in the IP the pump's reference is the bias
block's icp, 14 uA at tt and 11 uA at ss. The model's gain was low by that ratio. The fit now scales
the pump current by icp as the ring bench measures it at each end of the control window.

1.25 Pump balance taken from the window alone
---------------------------------------------

The pump's balance was the charge inside the window of one cold-start deck. At ss the loop then
settled 14.5 ps from where the model put it (loop bench by hand, code 24). A deck run 4 ns past the
window showed why: after the window closes, the pump's cascode sources keep draining into VCTRL for
about 2 ns, 217 aC at ss, about 11 ps of pump current. The sum now runs over a whole reference cycle.

1.26 Pump balance of the first window after a cold start
--------------------------------------------------------

With the whole cycle summed, the loop still settled 2.5 to 3.5 ps from the model's balance at tt and
ss (loop bench by hand, codes 13, 14 and 7). Three-window decks by hand at tt showed that the first
window after a cold start balanced 2 to 3 ps away from the second and third, which is where the
loop runs, and that near lock the charge moves by 0.6 to 0.75 of the pump current per ps of error.
The bench now takes the balance from the second window of two cold-start decks whose reference
periods put it on either side of the balance, and the model's trim step is the charge of one code
over that measured slope. The pump alone and the PFD with the pump, driven by bench inverters with
the same error in every cycle or alternating by 4 ps, delivered the same charge for the same error
within 0.3 aC, so neither carries memory from one window to the next (pulse decks by hand at tt,
13 aC per ps with the PFD). The pump's output current starts 40 to 60 ps after fb and peaks at about
6 uA of its 28 uA inside the 19 ps on-time, which is why the slope is below the pump current.

1.27 Two-cycle limit cycle when fb is late
------------------------------------------

At tt the loop rests without ringing when it settles with fb early (-2.7 ps at code 13, -3.0 ps at
code 14), but with fb late it alternates between two errors every cycle (0.9 and 2.9 ps at code 11,
0.6 and 3.5 ps at code 10; loop bench by hand). No code puts it between -2.7 and +0.9 ps. The
realignment is smooth across zero (beta 1.26 at -10 ps falling to 1.14 at +6 ps, ring, mux and
flop decks by hand at tt), and the PFD with the pump is smooth and has no memory on its own (section
1.26). Both of those benches hold VCTRL with a source, while in the loop the pump's pulses move
VCTRL, the bias and the pump's own reference during the window. In the sign-off run at tt (code 11)
the 16 periods after a window with 0.8 ps of error lengthened steadily from 250.08 to 250.38 ps,
while after the next window (3.5 ps) they stayed at 250.05 ps, and VCTRL itself changed by only
0.1 mV between the two. Something slower than the pump's pulse, with a memory of one cycle, thus
moves the ring's periods. A lag of 0.5 to 2 ns between VCTRL and the ring's bias does not explain
it: in the model's linear map with beta 1.17 and G 0.26 such a lag leaves every root inside 0.8.
Two loop decks by hand with 10 kOhm and 100 fF added at the bias input diverged, but that new node
started at 0 V under uic, so those runs say nothing. The limit cycle gives the subharmonic at
f_ref/2 that the loop bench prints.

Loop decks by hand at tt, code 11, that wrote every node of stage 1 found a floating node in the
mux. Between windows ma2, the node between the reference side's select device Nma4 and its data
device Nma3, has both devices off. It was kicked to -147 mV as sel and refg fell and crept back to
-41 mV over the cycle. The loop's own slope, read from the two alternating cycles, was beta + G = 2:
the 16 periods after the window with fb 0.9 ps late summed 1.6 ps longer than after the one with
2.9 ps, of which the realignment (beta 1.17) and the pump (0.14 ps) give 0.5 ps. The rest grew
through the cycle, period by period. The ring, mux and flop decks, which place one reference edge
and hold VCTRL with a source, showed nothing of it: from -3.2 to +5.8 ps the later edges moved by
1.13 to 1.20 times the offset and stayed put from the fourth edge to the sixteenth.

Three keepers were tried in the same loop deck. A pmos holding ma2 at vdd between windows gave a
static 2.63 ps (DJ 1.24 ps, spur -47.7 dBc), but it moved the replaced edge's zero 1.8 ps early
(flip-to-zero gap -3.4 codes in the blocks bench). An nmos holding ma2 at vdd less a threshold left
a four-cycle pattern between -1.1 and 3.2 ps. An nmos holding ma2 at ground kept the old limit
cycle (2.88 and 0.58 ps) and the old zero. The floating level is thus not the whole cause. What
matters is the state that the mux's internal nodes start the window in. With the pmos keeper and a
second one that holds the ring side's ma1 at vdd while ph3 is low, the two sides discharge alike
and the gap is -0.57 codes (ring, mux and flop bench at tt). At code 11 that loop deck settled to a
static 1.4 ps, 38 cycles locked, DJ 0.85 ps and a spur of -56.7 dBc. At code 14, with fb early,
it still drifted to between -1 and -5 ps with periods that shrank period by period towards the end
of the cycle, while stage 1's pmos starve node swung less each period. So the loop still has a
region, now on the early side, where a disturbance grows through the cycle, and its mechanism is
not found (schematic, loop decks by hand at tt, no rshunt).

1.28 Loop deck aborted at ff
----------------------------

At ff with code 12 the loop deck stopped with "timestep too small" 130 ps after a reference edge,
as refg and fb rose together, while the step was at its 5 ps limit. More Newton iterations (itl4 =
100), gmin = 1e-14 and rshunt = 1e12 stopped at the same instant; Gear integration and trap with
xmu = 0.4 stopped at later reference edges, and a 4 ps limit on the step at 48.6 ns. With 1 GOhm from
every node to ground (rshunt) the deck ran past all of these, so some node floats there at -40 C,
most likely a pump switch node between windows. The loop deck now carries rshunt = 1e9 so that the
solver completes at every corner. It is not neutral: at tt it moved the loop's rest from -2.7 ps to
an alternation between 2.4 and 1.4 ps at code 13, and from 0.9 and 2.9 ps to 0.9 and 3.3 ps at code
11 (loop decks by hand), so small currents decide which side of the dead band of section 1.27 the
loop takes. The floating node is to be found and driven.

With the keepers of section 1.27 on the mux's internal nodes, three loop decks by hand at ff
without rshunt ran to the end (schematic), so the floating node was most likely ma2 of the mux. One
of them had the present mux and the earlier pump. The loop deck keeps rshunt until a run with the
present pump confirms it.

1.29 Loop gain spread over the corners
--------------------------------------

At 4.0 GHz the loop gain per reference cycle is 0.09 at ss (band 2), 0.26 at tt (band 6) and 0.49
at ff (band 11), from the blocks bench fits, so the bandwidth runs from 3.9 to 27 MHz against 4 to
20 MHz, and the one-cycle map reaches -0.64 at ff. The pump current is mirrored from the ring's
bias, so it grows with the ring current that a heavily loaded band needs at ff, and the ring's
gain at a fixed frequency grows with the bias device's transconductance. A bias whose
transconductance is set by a resistor would hold the product near constant.

The pump reference now comes from a beta multiplier in the bias block (K = 8, 12 kOhm), 10.4 uA at
tt, 12.3 uA at ss and 9.7 uA at ff, flat against VCTRL (bias deck by hand). In the earlier bias the
loop gain was in effect the tuning device's transconductance, since the pump current was a fixed
share of the ring's current. With the multiplier the ring's gm/I and the reference's kT/q cancel in
part. The ring sweep, pump and PFD benches with the new bias give a loop gain of 0.145 at ss (band 3),
0.178 at tt (band 6) and 0.225 at ff (band 11) at 4.0 GHz, so the bandwidth is 6.2, 7.8 and 10.1 MHz
(model on those fits, scratch runs of the blocks bench's first part), and over N = 12 to 20 it lies
between 4.3 MHz (ss, N = 20, band 0) and 10.8 MHz (ff, N = 16, band 12).

1.30 Latch decision read from a dip at ff
-----------------------------------------

At ff the blocks bench stopped in the ring, mux and flop bench, since one swapped deck of the flop's
search reported that the latch did not decide. Its waveforms showed a late but clean decision: both
outputs fell together to about 0.36 V, just under half the supply, before outb recovered to 0.73 V
and outa went to 0.23 V. The bench took any dip under half the supply as a fall, so it saw both
outputs fall. It now reads the decision where the two outputs lie furthest apart, and counts it only
if they are then more than half the supply apart. The ring, mux and flop bench then completed at ff
(band 11, 0.357 V): beta 1.143, flip-to-zero gap -0.38 codes and pump balance -0.37 ps (schematic,
bench by hand, 944 CPU-s).

1.31 Pump balance that moved with VCTRL
---------------------------------------

The pump steers each source through a switch into one of two cascodes. Between pulses the off
cascode's source drifts to VCTRL, and at the next pulse it is charged back to its on-level, 0.53 to
0.60 V for up and 0.10 to 0.12 V for down, so the charge per cycle at zero error moves by about 0.7
fC a volt. With the PFD in front and ideal edges (benches/cp_charge.sp and decks by hand), the
balance runs from +5.8 to -9.3 ps over 0.25 to 0.45 V at tt and from +8.6 to -21.7 ps at ss. The DC
bench shows a further -3 to -4% at ss, where the nmos mirror's cascode has 49 mV across it.

A pump whose cascode gates switch, so that each source feeds an always-connected pair of cascodes
and no node follows VCTRL, held the balance within 0.87 ps over 0.25 to 0.45 V at tt, 1.15 ps at ss
and 0.94 ps at ff, and its DC window at ss reached 0.225 to 0.4875 V. It was not adopted, because
the trim then hardly moved the balance: codes 12, 16 and 20 gave -0.54, 0.04 and 0.47 ps at tt, 0.11
to 0.14 ps a code, where the steered pump gives -5.11, -0.76 and 3.40 ps, 1.04 to 1.09 ps a code, in
the same deck. Its on path is kept weak so that the leaving branch turns off first, and within the
PFD's 19 ps pulse the charge into VCTRL is then set by the gate's turn-on and the source node's
level, not by the source current that the trim sets. A longer PFD pulse, in which the cascode
carries the full source current for most of its width, is the next step. Variants that failed on
the way: an 8-fin single-device on path left +7.5 ps at ss and -4 to -5.7 ps at ff, since its drive
is vdd less cas_p on one side and cas_n on the other. Strong pass gates that turned the new branch
on before the old one was off let both cascodes share the current by their drain voltages, and the
balance moved 4.4 to 6 ps with VCTRL. A stacked diode at a quarter of the cascodes' density put 40
mV between the drains of mirror and source and gave +6.3% at ss.

1.32 Loop run's time step and its first cycle
---------------------------------------------

At ff the loop bench's first replaced edge came 9.75 ps from the model's. Loop decks by hand at ff
from the same start traced most of it to the 5 ps step. At that step single ring periods came out
up to 1.4 ps off, unevenly, as the edges beat against the steps (249.86 and 251.74 ps in turn where
finer steps give 250.3 ps), and the in-situ runs that the model was fitted on read 0.76 to 1.03 ps
long while the loop's first cycle read about 0.4 ps long. The first error then moved from 12.99 ps
at 5 ps to 8.00, 5.72 and 5.09 ps at 2.5, 1.25 and 0.625 ps. The finer step for the closing cycles
had never acted either: vtick was a pulse of zero width, which sets no breakpoint after its first
corner, so the closing cycles also ran at 5 ps. The loop run and the in-situ runs now share one
step of 2.5 ps, 100 steps a ring period, so that the period's error at that step cancels in the
comparison, and the closing cycles are judged at that step, not at the 200 steps a period that
jitter would want (a whole run at 1.25 ps costs about 47 CPU-minutes for the transistor deck alone).
A quadratic through in-situ points 40 mV apart missed the period 4 mV from lock by 0.06 ps, 1 ps over
N periods, so a first in-situ run now moves the bare ring's guess onto the in-situ ring and the fit
takes three points 15 mV apart around it.

What remains is the ring's bias. During the hold vbn and vbp sit at their running levels, and at
the release they move by about 0.6 mV for 0.5 ns as the starve devices' drains return to their
swing. With vbn and vbp held by ideal sources the first period came back to the free period, and
the first cycle moved by 2.2 ps at ff and 1.9 ps at tt (decks by hand at a 1.25 ps step). The model
has no term for that kick.

1.33 Trim step taken from the pump's DC current
-----------------------------------------------

The model takes the balance's move per trim code as the DC step of the up current (2.55% of Icp)
times the PFD's on-time over the measured charge slope, 0.76 ps a code at tt (loop bench). The PFD
and pump deck with ideal edges at 0.35 V, run by hand at codes 12, 16 and 20 on the steered pump,
gives -5.11, -0.76 and 3.40 ps, which is 1.04 to 1.09 ps a code, about 1.4 times the model's step.
At ss the model therefore puts the balance (-11.3 ps) 15 codes from the flop's flip, beyond the
trim's reach in the logic bench and the cold start, where the measured step would put it nearer
11 codes. The step is to be measured per corner, from decks at two codes, and taken into the fit.

1.34 PFD pulse shorter than the pump's turn-on
----------------------------------------------

The PFD's state was the gated clock and the arm node together, so the window's close cleared it,
and its 19 ps on-time ended before the pump's current had started (design failures 1.26). Each side
now holds its state in a latch set by the gated clock's rise. The reset follows both states, or
either state once the window has closed (a majority gate on the two states and the closed window),
and it empties the arm nodes so that a clock still high cannot set the state again. A pair of edges
therefore gives a pulse of the minimum on-time whatever the window does, and a lone edge ends one
reset delay after the window closes.

The pulse must also end before ph3, the PFD's fb, falls about 125 ps after its rise at 4 GHz. The
following table gives the variants run (charge bench or decks by hand, coincident edges). The end
is counted from fb's rise to dn's fall.

.. list-table::
   :header-rows: 1

   * - Reset loop
     - On-time ss, tt, ff (ps)
     - End after fb at ss (ps)
   * - SR latch of two NAND gates, cleared through the arm node, 24 kohm and 2 fF
     - 152, not run, not run
     - not measured
   * - the same, 9 kohm
     - 116, 90, 68
     - not measured
   * - the same, 5 kohm
     - 106, 83, 62
     - not measured
   * - state gate with the reset in series and in parallel, 5 kohm
     - 78, 67, 52
     - 143
   * - the same with the set pull-up and reset driver doubled, 1 kohm and 1 fF
     - 65, 54, 41
     - 123
   * - the same with the majority gate's closed-window branch weakened (kept)
     - 66, 52, 39
     - 125

The kept loop is three gates, the majority gate, the reset inverter and the state gate, which the
reset pulls down directly. Its gates set the on-time, and the RC is left as a trim point. At ss the
pulse ends at ph3's nominal fall at 4 GHz, 124.7 ps after fb's rise, with no margin. At tt and ff it
ends 95 and 72 ps after fb's rise. At 5 GHz ph3 is high for about 100 ps, so there the ss pulse ends
after ph3 falls. That case was not run in the ring.

The window's close still shortens the pulse when it comes soon after the edges, though it never
ends it. The closed-window term of the majority gate adds pull-down to the reset while both states
are set, so a close near the set speeds the reset. In the PFD bench (schematic, decks by hand) the
on-time at ss was 76 ps with the window closing about 100 ps after coincident edges and 59 ps with
it closing about 40 ps after them, against 65 ps in the charge bench (close 75 ps after fb). With
that branch at one fin of twice minimum length the same cases gave 72, 62 and 66 ps, and a lone
edge now ends 156 ps after the close at ss (97 ps before). The on-time in the loop still follows
the retimer's lag by up to 10 ps at ss. Gating the branch with exactly one state set would remove
the rest and was not done.

1.35 Pump switches moved to the branch outputs
----------------------------------------------

The steering switches sat between each source and its cascodes, so the off cascode's source
drifted to VCTRL between windows and each pulse first had to charge it back. The switches now sit
at the output end of each branch, and the idle branch goes to the dummy node, which a follower holds
at VCTRL, so the switched node stays at one voltage. At ss a lone up pulse reached 25 of its 25.3
uA within 20 ps of up's rise (deck by hand), where the old pump's current started 40 to 60 ps after
fb.

The dummy's error reaches VCTRL at every pulse, about 0.6 ps of balance a mV at tt, since the
switched nodes carry about 12 fF. The follower went through these variants (decks by hand at
0.35 V unless named).

- Five devices, nmos input, 6 uA. It sat 1.5 mV low at tt and 4 mV low at ss at code 16. At code
  12 it had to source the 1.5 uA by which the idle down current then exceeds the idle up current,
  and it sat 12.5 mV low at ss. The charge from code 16 to 12 grew by 317 aC where the DC current
  change times the on-time gives 167 aC, so the trim step came out about twice the model's.
- The same at four times the current left 3.6 mV and 20% excess.
- Two stages with an nmos output sat 15 mV low at every code, because the first stage's loads then
  ran at different drain voltages.
- Two stages with a pmos output at the loads' current density and a Miller capacitor, 16-fin input
  pair and 4-fin loads. It sat within 0.1 mV of VCTRL at code 16 and moved 0.3 mV at code 12, and
  the charge from code 16 to 12 came to 164 aC against 167 aC from the DC current at ss. The
  mismatch bench at tt (schematic, 1.5% LSB) then failed at seeds 3 and 5, whose balances were
  -22.1 and -21.3 ps against a trim range of about 20 ps either side. Seed 3 had the input pair at
  +10.6 and -13.1 mV, about 24 mV of offset, and seed 5 a load 24 mV off.
- The kept follower has 128-fin pair and loads at four times minimum length and 4 uA a side, so its
  offset sigma is about a quarter of the 16-fin one's, and a 256-fin output stage.

1.36 Up current servoed to the down current
-------------------------------------------

With the bias block's own reference (12.4 uA at ss, 10.4 uA at tt) the cascoded up source matched
the down source within 3% only from 0.15 to 0.35 V at ss, and reached -6.1% at 0.45 V (pump DC
bench, code 16). At the top of the window at ss the up source, its cascode and the switch share
0.215 V. In a charge deck the balance then followed that mismatch times the 98 ps on-time then in
use, from -5.1 ps at 0.25 V to -14.8 ps at 0.45 V at ss.

The up cascode is gone. A replica of the code-16 up source feeds a replica of the down branch, and
an amplifier moves the up sources' common gate until the replica node sits at VCTRL, so up and down
match at the voltage that the output switches see. The trim legs share that gate but not the
replica, so the trim still sets the imbalance, and a trim change does not disturb the servo. In the
pump DC bench up and down now match within 0.27% from 0.10 to 0.56 V at ss and from 0.10 to 0.60 V
(the sweep's ends) at tt and ff.

The first servo (1 uA amplifier tail, 1 pF on the gate) rang for about 10 ns after a 50 mV step of
VCTRL, with the replica node 15 mV past its final value, since the loop crossed near the replica
node's own pole. The amplifier's tail is now 0.25 uA and the gate capacitor 2 pF. The replica node
then follows a 50 mV step without overshoot, to within 0.2 mV in 10 ns at tt and 8 mV at ss (deck by
hand), and in the IP VCTRL moves by a few mV a cycle. The operating point of the pump's benches at
ff did not converge after a trim change without a 1 Tohm shunt on every node (``.option rshunt``),
and with the kept PFD it also needed the PFD's states set to cleared as a starting guess
(``.nodeset``). The loop, ring, mux and flop and release decks were not rerun with the new PFD and
pump, and carry neither.

1.37 On-time, trim LSB and source sizing
----------------------------------------

A longer on-time turns the same current mismatch into a larger offset and grows the trim step in
the same proportion, so the trim's coverage of current mismatch in codes depends on the LSB alone,
and the half step in ps on the LSB times the on-time. An offset fixed in ps, such as the follower's
or the PFD's, costs more codes the shorter the on-time. The sources run in weak inversion, where a
threshold shift costs the most current. Single devices at 0.2 V drain bias gave gm/I of 33 to 38
per volt at tt at 0.05 to 0.2 uA a fin and 24 per volt at 1 uA a fin (deck by hand). With sigma 25
mV over the square root of the fins, a source taken to 1 uA a fin is 2.9 times worse than at 0.05 uA
a fin, so the sources stay wide. One pmos fin is 0.5% of Icp (200 fins at code 16, 0.1 uA a fin)
and the down source keeps 400 fins at 0.05 uA a fin. The servo adds the replica's mismatch to the
sources', about 10% sigma for the up to down ratio (estimate from the gm/I above, four devices).

The LSB was 1.5% first (legs of 3 to 48 fins, range 24% either side), which failed the mismatch
bench at two seeds (design failures 1.35). It is now 2% (legs of 4 to 64 fins, range 32% either
side). The measured step is 0.68, 0.87 and 1.24 ps a code at ff, tt and ss, and half a step is 0.34
to 0.62 ps, above the 0.3 ps share of the DJ budget. A 0.3 ps half step at ss needs an LSB of 0.90%
at the ss on-time, whose range of 14.5% holds 1.78 sigma of current mismatch only for a sigma of 8%
or less with no other offset, about 1.5 times the fins in every source and replica now, and more
once the PFD's and follower's offsets are counted. The pump's current stays within 5% of its DC
value from 12 to 37 ps after its switch edge (lone pulses, up overshooting by up to 30%), so the
on-time is set by the PFD's reset loop and by ph3's fall.

The mismatch bench at tt with the kept cells (8 seeds, schematic decks, trim and DJ from the model)
gave a worst trim margin of 8.13 LSB (seed 8) and a worst DJ of 2.62 ps (seed 2), with the balances
at code 16 between −0.54 and 7.05 ps and the flips between 0.04 and 0.61 ps. The largest gap of 6.9
ps would still leave a code to spare at a step of 0.49 ps at tt, an LSB of about 1.1%, whose half
step is 0.25 ps at tt and about 0.36 ps at ss. The same bench run by hand at ss (same seeds and
sigma, fit of ss, with the PFD before its majority gate's closed-window branch was weakened) gave a
worst margin of 10.57 LSB (seed 8) and a worst DJ of 3.06 ps (seed 2), with a largest gap of 6.5 ps,
which that LSB would cover there with about five codes to spare. That LSB was not tried, and 8 seeds
give a thin base for a one-code margin.

Icp is unchanged within 4% (20.98 uA at tt, 25.98 uA at ss and 19.50 uA at ff at 0.35 V against
20.44, 25.88 and 18.91 uA in the fits), so the loop gain stays as fitted. The trim's current spread
is now 0.68 to 1.30 of Icp at codes 0 and 31, narrower than the 0.52 to 1.45 before. The pump
draws 92 to 98 uW (pump DC bench, idle), against the 0.10 mW share.

1.38 Charge bench form
----------------------

The charge bench first ran all seven conditions in one 60 ns transient, two settling windows and
two measured windows for each, at 157 CPU-s at ss. Its VCTRL steps disturbed the servo, and the
code-12 and code-20 points gave slopes of 8 to 27 uA and a step five times the model's. Under
trapezoidal integration the current into the held VCTRL also alternated by about 4 uA from step to
step for 70 ps after each switch edge, so windows 4 ps apart gave slopes from 14 to 27 uA at tt.
Each condition now runs from its own operating point with three windows (the first only settles
the pump), under Gear integration, with refg 10 ps late in the third. The deck takes 99 to 112
CPU-s a corner, and the DC deck it runs for the LSB 5 to 12 CPU-s.

1.39 PFD and pump at the three corners
--------------------------------------

The following table gives the PFD and pump figures from the charge bench (codes 12, 16 and 20) and
the pump DC bench, schematic, run through ``mdll.pump`` by hand. The current's share and settling
come from lone pulses in 500 ps windows, the plateau taken 250 to 350 ps after the switch edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - tt
     - ff
   * - Minimum on-time (ps)
     - 66.4
     - 52.2
     - 39.5
   * - Pulse's end after fb's rise (ps)
     - 124.7
     - 95.0
     - 71.5
   * - Current at the on-time, up and down (% of plateau)
     - 98.9, 98.4
     - 98.7, 100.6
     - 98.7, 97.3
   * - Settled within 5% of the plateau, up and down (ps)
     - 37.0, 20.6
     - 30.1, 14.9
     - 24.0, 11.8
   * - Balance at 0.25, 0.30, 0.35, 0.40, 0.45 V (ps)
     - -2.28, -1.91, -1.78, -1.68, -1.49
     - -1.03, -0.80, -0.80, -0.90, -0.90
     - 0.52, 0.50, 0.86, 0.44, 0.12
   * - Largest move from 0.35 V (ps)
     - -0.50
     - -0.22
     - -0.74
   * - Trim step measured, model (ps a code)
     - 1.241, 1.258
     - 0.870, 0.898
     - 0.675, 0.683
   * - Charge slope at 0.35 V, code 16 (uA)
     - 26.8
     - 24.1
     - 22.3
   * - Matched window within 3% (V)
     - 0.10 to 0.56
     - 0.10 to 0.60
     - 0.10 to 0.60
   * - Up less down at 0.35 V (%)
     - +0.01
     - -0.16
     - -0.16
   * - DC LSB (% of Icp)
     - 1.96
     - 1.97
     - 1.97
   * - Pump power, idle (uW)
     - 97.7
     - 92.2
     - 98.2

The charge slope runs 3 to 15% above the DC down current, which the model's step takes in.

1.40 Band 0 under the range row with doubled wires
--------------------------------------------------

With 24-fin starve devices, 1.4 fF band units and the first bias (4 kOhm fixed part, 8-fin tuning
device on 1 kOhm), band 0 reached 4.81 GHz at 0.45 V at ss with wire = 2, under the 5.3 GHz that
the doubled-wire study asks for. Over the pump's matched window of 0.25 to 0.45 V the ss corner
also tuned too little: band 0 moved only +-5.3%, and bands 0 and 1 overlapped by 8.6% of the
narrower, under the 10% row. Band 15 at ff ran at 2.85 GHz at 0.25 V. The variants below were
run on the ring bench by hand (schematic), at ss with wire = 2 for band 0 and at ff for band 15.

The following table lists the variants. The overlap is that of bands 0 and 1 at ss over 0.25 to
0.45 V.

======================================================  ==============  ==============  =======
Variant                                                 Band 0, ss,     Band 15, ff,    Overlap
                                                        wire 2 (GHz)    0.25 V (GHz)    (%)
======================================================  ==============  ==============  =======
First cut                                               4.81            2.85            8.6
24-fin inner devices                                    4.49            2.75            32.9
32-fin starve devices                                   5.45            3.61            2.7
Bias: 16-fin tuning device on 500 Ohm, 6 kOhm fixed     4.90            2.43            42.2
Bias as above with a 24-fin tuning device on 333 Ohm    5.00            2.47            43.5
6 kOhm bias, 28-fin starve devices                      5.24            2.77            40.9
6 kOhm bias, 32-fin starve devices, 1.5 fF unit         5.52            2.97            38.0
6 kOhm bias, 32-fin starve devices, 1.6 fF unit         5.52            2.85            37.5
7 kOhm bias, 32-fin starve devices, 1.5 fF unit         5.49            2.77            44.3
7 kOhm bias, 34-fin starve devices, 1.6 fF unit         5.61            2.79            43.0
======================================================  ==============  ==============  =======

Larger inner devices slowed band 0, since their gates load the phases more than they add drive
where the starve devices set the current. Wider starve devices alone raised band 15 more than
band 0, because band 0 is partly limited by its inner devices, and they narrowed the tuning. A
smaller fixed part and a stronger tuning device widened the tuning at every corner and slowed
band 15 at 0.25 V, which left room for wider starve devices and a larger unit. The last variant
was kept: 34-fin starve devices in every stage, the replica stages and the reference output
stage, a 1.6 fF unit, and the bias with a 7 kOhm fixed part and a 16-fin tuning device on
500 Ohm.

The following table gives the kept design against the first cut, from ring bench sweeps of all
16 bands at 0.20, 0.25, 0.45 and 0.50 V at each corner (by hand, schematic, wire = 1).

======  ==========================  ==========================  ===========================
Corner  fmin, 0.25-0.45 V (GHz)     fmax, 0.25-0.45 V (GHz)     least overlap, 0.25-0.45 V
======  ==========================  ==========================  ===========================
tt      2.05 before, 2.09 after     7.43 before, 8.72 after     38.0% before, 64.2% after
ss      1.50 before, 1.61 after     5.53 before, 6.41 after     8.6% before, 42.5% after
ff      2.85 before, 2.79 after     9.66 before, 11.44 after    55.0% before, 74.9% after
======  ==========================  ==========================  ===========================

Band 0 at ss with wire = 2 now reaches 5.61 GHz at 0.45 V (5.62 GHz from the ring_top deck under
signoff). Band 0 tunes +-7.2% at ss, +-11.1% at tt and +-14.4% at ff over the window, so the
ring's gain per volt at 4.0 GHz at tt is about 1.6 times the first cut's (6.6 against 4.0 GHz/V
over 0.25 to 0.45 V, band 8 against band 6), and the pump current that holds the loop gain drops
by that factor. The ring bench's supply power at tt at 4.0 GHz, bias block included, rose from
0.29 mW (band 6, 0.368 V) to 0.33 mW (band 8, 0.372 V). The top of the
range at ff over 0.20 to 0.50 V is 11.86 GHz, and the divider bench counts N = 12 and 20 at
13.1 GHz at ff, 1.1 times that.

1.41 Release kick from the ring's bias lines
--------------------------------------------

While the ring waits for the release, every starve device sits at zero drain voltage and carries
no current. Once released, the devices return to their swing and take gate charge from vbn and
vbp, and the bias block restores the lines over about 0.5 ns. The ring runs fast meanwhile, so
the first cycle after the release is shorter than a later one, which the model does not carry.
It was measured with the release deck (the loop deck with hold and release, at a 1.25 ps step,
by hand, schematic) at the lock point's band and a fixed start voltage, against the same deck
with vbn and vbp held by ideal sources at their free-running levels. The kick is the first
cycle's length (from the release edge through 16 fb rises) less 16 free periods, less the same
figure of the held deck.

A dummy pair was placed in the retimer, on the ring's bias lines. An nmos and a pmos of the
starve devices' length conduct while the ring waits, with their drains held near the far rail,
and stop as ph2 answers the release, when the wait latch clears. Their gate charge then rises by
about what the ring's starve devices give up. The following table gives the runs. The bias
figures are the mean moves of vbn and vbp over the first ring period after the release.

=============================  ======  ==========  ==========  ===============  ==========
Circuit                        Corner  vbn (mV)    vbp (mV)    First period     Kick (ps)
                                                               less held (ps)
=============================  ======  ==========  ==========  ===============  ==========
First ring, band 6, 0.375 V    tt      +0.79       -0.57       -0.83            -1.48
Present ring, no dummy         tt      +1.00       -0.79       -0.89            -1.76
Present ring, no dummy         ff      +1.29       -0.76       -1.47            -2.65
8-fin dummy, 2-fin switches    tt      +0.77       -0.52       -0.67            -0.99
16-fin dummy, 2-fin switches   tt      +0.80       -0.52       -0.67            -1.00
8-fin dummy, 8-fin switches    tt      +0.74       -0.50       -0.60            -0.74
16-fin dummy, 12-fin switches  tt      +0.51       -0.23       -0.31            +0.29
14-fin dummy, 12-fin switches  tt      +0.57       -0.30       -0.38            +0.05
14-fin dummy, 12-fin switches  ff      +0.69       -0.25       -0.59            -0.25
=============================  ======  ==========  ==========  ===============  ==========

The present ring ran at band 8, 0.385 V at tt and band 13, 0.365 V at ff. With 2-fin switches
the dummy's drain stayed within 85 mV of its source, so the dummy never left the linear region,
and its size made no difference. The 14-fin dummy with 12-fin switches was kept. It takes the
kick over the first cycle from -1.76 to +0.05 ps at tt and from -2.65 to -0.25 ps at ff. The
dummy stops about 110 ps after the release edge, while the ring draws at once, so the first period
still runs 0.4 to 0.6 ps short and the next ones slightly long. The held decks themselves ran
2.4 to 4.1 ps long over their first cycle, from the replaced edge alone.

1.42 Dummy stopped on the release edge
--------------------------------------

A variant stopped the pmos dummy through a second series switch on rgb, which falls with the
release edge itself, and the nmos dummy's switch from the pmos dummy's drain. With 14 fins it
brought the first period to within 0.02 ps of the held deck's at tt, but left the next three
periods 0.3 ps short in sum (kick -0.13 ps). It was dropped, because its 12-fin switch loads
rgb, whose edge sets refg and so the replaced edge and the flop, and the ring, mux and flop bench
was not rerun on it.

1.43 Lock-point figures after the range and bias changes
--------------------------------------------------------

The ring, mux and flop bench was rerun at tt on the present circuits, at band 8 and 0.35 V, where
its ring ran at 251.31 ps (by hand, schematic, 15 decks, 1000 CPU-s in all). It gave beta 1.219
(1.17 on the first ring), a replaced-cycle zero of -1.34 ps (-1.72 ps before), a flip of 0.01 ps, a
flip-to-zero gap of -0.78 codes and a pump balance of -1.23 ps. Beta stays inside its row, closer
to the 1.3 limit, and with the ring's larger gain per volt the loop gain must be held low enough
that 1 - beta - G stays inside +-0.7.

The following table gives the other block checks that the changes touch, run with the blocks
bench's functions by hand (schematic). The window margins are shares of the ring period, and the
release figures are the reference edge's lead on the first window's opening and its lag to the
window's close.

======  ==============================  ==============================  ========================
Corner  Window lead and lag, N = 12     Window lead and lag, N = 20     Release lead and lag
======  ==============================  ==============================  ========================
tt      0.257, 0.395 (band 11)          0.222, 0.498 (band 4)           37.8, 102.8 ps (band 8)
ss      0.237, 0.465 (band 7)           0.184, 0.558 (band 2)           78.0, 103.6 ps (band 4)
ff      0.280, 0.337 (band 15)          0.247, 0.443 (band 8)           71.7, 85.1 ps (band 13)
======  ==============================  ==============================  ========================

The bias bench settles in 1.83 ns at tt. The releases ran at 0.35 V at tt, 0.317 V at ss and
0.348 V at ff, near 4.0 GHz in situ. At ff and 0.34 V the ring ran 2% slow and the first window
shut 13 ps before the next reference edge, and at ss and 0.342 V it ran fast and the window shut
15 ps before the edge. These are off-lock misses, not faults of the release, since the figure
belongs to the lock point.

1.44 Search restarted forever at the trim's range end
-----------------------------------------------------

On the ss fit the pump's balance crosses the flop's flip at code 30.4 (11.30 ps at code 16, 0.78 ps
a code). Both trim passes ended at code 30, lock was declared at cycle 1043, and the first tracking
step onto code 31 at cycle 1107 flagged loss of lock and started the search again. The pair's end
cleared the retry each time, so the failure rule (retry spent and trim at its edge) was never met
and the IP searched again about every 4 us, with the ring free-running at each trial band in
between (logic bench, model, RTL in Icarus).

The retry now stays spent through a search restarted by loss of lock. A tracking step onto code 0
or 31 ends the attempt like a trim at its edge: the first time it brings the retry with the other
band, after the retry it flags the calibration failure in a new held state that keeps band, code
and injection, so the clock runs on. Lock also needs the midpoint within codes 2 to 29. On the ss
fit the cold starts now end at cycle 1615 in the held state at code 30, after one retry. The case
balance_off_14 (tt fit, balance 14.5 codes above the flip) was run against both sequencers: the
earlier one searched 4 times in 4000 cycles, locking at code 30 and dropping it at code 31 each
time, with no failure flagged, and the present one flags the failure at cycle 1615 after one
search and one retry and never asserts lock.

1.45 Flop's flip swapped along with its own offset
--------------------------------------------------

The reference-cycle model turned the flop at the fit's flip with swap low and at its negative with
swap high, so the midpoint of the two trim passes always fell on zero error. The ring, mux and flop
bench gives the flip as the midpoint of the straight and swapped flips (rmf_flip_ps), which does
not move with swap, and the flop's own offset (rmf_flop_offset_ps) as the part that does. The
logic bench's expected codes followed the same rule, so no case caught it, and on the committed
fits, whose flips lie within 0.05 ps of zero, it made no difference. On the tt fit with the flip
at +3 ps and a flop offset of +2 ps the earlier rule gives passes at codes 9 and 24 and a midpoint
of 17, near zero error, where the flop's midpoint lies at code 12.8. The model now turns at the
flip plus the flop's own offset with swap low and at the flip less it with swap high, and the fit
carries that offset as flop_offset. With it, flip_offset_plus and flip_offset_minus lock at code
12 with passes at 9 and 15 (logic bench, model, RTL in Icarus). The blocks bench's fit still takes
the flip alone, so the committed fits hold a flop offset of 0.

1.46 Buffer noise referred to the chain's input
-----------------------------------------------

The first chain deck for the output buffer found the trip point by bisection on the source's DC
value and took each stage's own noise from the output noise of successive nodes, referred to the
source. Two variants failed at tt (schematic). The bisection stopped 6.4 mV from mid-supply,
because the operating point of the driver and four inverters (about 27 each) failed to converge
within microvolts of the trip, and a failed point left the previous gap in place. The stage
spectra came out as zero or negative below 100 MHz for stages 2 to 4: the driver's flicker,
amplified to 0.19 V/rtHz at n3 at 1 kHz, sits about 1e-12 over the last stage's own noise, below
the 11 digits of the output. The deck now uses a servo in series with the source for the
operating point (after a coarse bisection of 20 steps) and holds each stage's input at its
trip-point level for its own .noise run. The receiver's second stage gave 1.9 nV/rtHz both ways,
the one stage where the subtraction still had the precision.

1.47 PFD and pump joined to the new ring and bias
-------------------------------------------------

The PFD and pump were designed on the bias block and ring before the range change of section
1.40, and the ring's gain per volt had grown 1.6 times there. Joined, the blocks bench (schematic,
run by hand at the three corners) showed four faults.

- The pump DC bench's first sweep did not converge at ff from 0.1 V, where the servo's input pair
  is off, and returned no up currents. Both sweeps now run down from 0.6 V, each point starting
  from the one before, and the bench gives 0.10 to 0.60 V within 3% at ff.
- The loop gain at the in-situ lock point came to 0.42 at tt (22 MHz, over the specification's 20
  MHz) and 0.30 at ss. The integrating capacitor went from 400 fF to 640 fF.
- The ring, mux and flop bench's pump decks gave a balance of 56 ps at tt and 106 ps at ss, with a
  charge slope of 157 to 365 uA. Those decks start under uic, and the up servo's 2 pF gate and
  the dummy follower take about 10 ns to settle, so the charge came from the servo's settling.
  The lock point's balance now comes from the charge bench, whose points start from their
  operating points, interpolated at the lock's control voltage. The balance moves by 0.2 to 0.7
  ps over 0.25 to 0.45 V there, so the interpolation costs little, but the edges in the charge
  bench come from kit inverters, not from the ring and its reference stage.
- Under uic the loop deck's control voltage also stepped by 5 mV in its first 0.5 ns at tt, as the
  servo settled. The loop deck now starts from an operating point with the ring's phases and the
  control voltage held, and the in-situ run at band 7 and 0.31 V then held its control voltage
  within 0.02 mV over 8 ns at tt, ss and ff (decks run at each corner).

1.48 Long first period after the release at ss
----------------------------------------------

In the sign-off run of f104512 the loop bench at ss put its first replaced edge 25.3 ps late, where
the model, from the same control voltage and the in-situ fit, gives 20.5 ps (loop_start 4.85 ps,
model gap 24.2%). The first ring period after the release came out 255.5 ps and the next ones
251.3 to 251.5 ps, against 251.3 ps in situ. At tt and ff the same run gave loop_start 1.71 and
0.47 ps and gaps of 8.5% and 9.95%. That run was the first in which the loop deck starts from an
operating point rather than from uic (section 1.47), and the release kick of section 1.41 was
measured with decks that started from uic. Whether the retimer's bias dummy is on at the operating
point that ngspice finds with the ring held, or the long first period at ss has another cause, was
not run.

1.49 Long first period from a ring that waited at its rails
-----------------------------------------------------------

The long first period of section 1.48 comes from the ring itself, not from the bias dummy. It was
measured with the release deck (the loop deck with hold and release, 2.5 ps step, schematic, run
by hand to 12.8 or 17 ns) at the sign-off run's bands and codes (17 at tt and ss, 14 at ff), at
the lock's control voltage and at the loop run's start voltage. The first period runs from refg's
release edge to the first fb rise and is compared with the in-situ period at the same control
voltage (250.0 ps at lock, and 251.27 ps at the start voltage from the sign-off run's in-situ fit,
where an in-situ deck at ss and 0.3083 V gave 251.25 ps). The following table gives the runs.

======  ====  ========  ================================  ======================  ==============
Corner  Band  vctrl     Periods 1 to 4 (ps)               1 to 3 less in situ     Cycle excess
                                                          (ps)                    (ps)
======  ====  ========  ================================  ======================  ==============
tt      7     0.3106 V  254.08, 251.43, 251.35, 251.29    +2.81, +0.16, +0.08     3.11
tt      7     0.3130 V  252.78, 250.16, 250.04, 250.00    +2.78, +0.16, +0.04     2.74
ss      4     0.3083 V  255.49, 251.45, 251.34, 251.32    +4.24, +0.20, +0.09     5.18
ss      4     0.3121 V  254.36, 250.19, 250.09, 250.07    +4.36, +0.19, +0.09     5.31
ff      12    0.3260 V  253.04, 251.60, 251.32, 251.37    +1.77, +0.33, +0.05     2.59
ff      12    0.3279 V  251.83, 250.24, 250.08, 250.05    +1.83, +0.24, +0.08     2.40
======  ====  ========  ================================  ======================  ==============

The cycle excess is the first error after the release (16 periods from the release edge, less the
reference period) less 16 in-situ periods. The bias lines do not explain it. Over the first period
at ss vbn sat 0.5 mV above and vbp 0.4 mV below their running levels, which speeds the ring. With
the dummy taken out the first period at ss and 0.3083 V was still 3.83 ps long, and periods 2 to 4
ran 0.59, 0.35 and 0.19 ps short, so the 14-fin dummy still balances the bias lines on the 34-fin
ring to within 0.2 ps a period. The band banks' floating plates held within 2 mV of their running
levels on ph1 and never fell below -20 mV after the release, and at ss band 15 (every bank
capacitor switched in) at 0.40 V the first period ran 1.7% long as at band 4 (513.40 against
504.67 ps).

The excess lies in two stages. At ss and lock, against the replaced cycle two reference periods
later (refg 1.1 ps after fb), the release cycle's ph2 rise took 1.31 ps longer and its ph3 fall
2.57 ps longer. A waiting ring has every node at its rail, and ph3 is pushed 5 mV above vdd as ph2
starts to rise. In a running ring ph3 is still finishing its rise when ph2 starts, 70 ps after the
reference edge, and sits 41 mV lower at ss, 30 mV at tt and 23 mV at ff, so its fall starts closer
to mid-supply. This is the same memory of the last swing that puts beta above 1, and a replaced
edge in a running ring carries it, so the model's zero does too. A release edge meets a ring
without it.

The release's kick is now carried in the model. The fit's kick is the first error after the
release less the model's first error without it (N in-situ periods at the release's control
voltage, less the reference period and the zero). The blocks bench takes it from its release run
at the lock point (release_kick_ps) and writes it into the fit, and the loop bench makes the same
run beside the loop run (kick_ps). model.run_loop and the logic bench's cycle model add it to the
first error. Removing it in the circuit needs ring nodes that reach their rails within a stage
delay, which moves every band's period and beta. A doubled bypass (section 1.50) left the first
period as long, and lighter ring nodes were not run. From the table, the kick at lock less the cycle excess at the start voltage leaves the
loop's first edge about 0.37 ps off the model at tt, 0.13 ps at ss and 0.19 ps at ff (release
decks, not a loop bench run). The committed fits carry a kick of 0 until they are rewritten.

1.50 Stronger starve bypass
---------------------------

A variant doubled every stage's bypass pair (Nbp and Nbn, 8 to 16 fins), so that a running ring's
nodes would reach their rails sooner and carry less of the last swing into the next edge, as the
waiting ring does. In the release deck at ss, band 4 and 0.3121 V (schematic, by hand) the ring
ran at 250.21 ps, and the first period after the release came out 254.49 ps, 4.28 ps over the
later periods against 4.33 ps with 8 fins. The tail of ph3's rise is not set by the bypass, and
the variant was dropped.

1.54 Output buffer bench's stand-in drive at ss with the wire loads doubled
---------------------------------------------------------------------------

The first blocks bench of the wire-load study at ss with wire = 2 stopped at the output buffer
bench, whose deck failed on the measure of the input's 80% crossing. The bench drives the buffer
from a one-fin, 40 nm inverter standing in for a ring stage, and at ss the doubled 1 fF wire on
that node held the stand-in's swing to 75% of the supply over the later cycles (94.7% at wire =
1). The buffer itself switched fully, with a delay of 58.4 ps against 49.9 ps at wire = 1 (decks
run at ss). The bench's input edge is now read from 20 to 50%, with the stand-in's swing printed
beside it. Neither figure is a row or feeds the model, and the buffer's delay, edges, duty and
power read as before (35.27 ps delay at tt, wire = 1, as in the sign-off run of f104512). No
circuit was changed.

1.55 PFD and pump balance over the control window with the wire loads doubled
-----------------------------------------------------------------------------

With every wire load doubled (wire = 2), the blocks bench's charge decks gave a balance move of
-3.95 ps at ff against the specification's limit of 2 ps (pump_balance_move, code 16, 0.25 to 0.45
V), where the sign-off run of f104512 gave -0.74 ps. The same decks gave -1.10 ps at tt (-0.22 ps
at wire = 1) and -1.60 ps at ss (-0.50 ps). The balance at ff ran from -5.09 ps at 0.25 V through
-1.14 ps at 0.35 V to +0.82 ps at 0.45 V, against 0.52, 0.86 and 0.12 ps at wire = 1, so the move
comes mostly from the low end of the window. The up switch took 29.8 ps to settle against 24.0
ps, inside an on-time of 42.8 ps, and the charge slope fell from 22.3 to 18.8 uA, so the charge
per window follows the pump's switch nodes more than at wire = 1. The runs are the wire-study runs
of the wire-load study, section 2 (blocks bench by hand with MDLL_AT=wire=2, schematic). No
circuit was changed and no fix was tried.

1.56 No lock time at ff with the wire loads doubled
---------------------------------------------------

With wire = 2, the blocks bench at ff printed no lock_us. The logic's cold start at N = 16 on the
ff fit locked, but ended its band search on band 12 where its case expects the band nearest the
target at mid window or its neighbour (band 10 or 11), so the case failed and the lock time was
left out. The bare ring's lock point on that fit lies on band 11 at 0.326 V, and the loop bench,
whose calibration also ended on band 12, found band 12's own lock point at 0.347 V. At tt the
same bench gave 4.17 us, as at wire = 1, and at ss the loop bench's calibration at N = 16 gave 4.17
us (the blocks bench there stopped before its lock time). The runs are the wire-study runs of the wire-load
study, section 2 (schematic and model). Nothing was changed.

1.59 Pull-in from 5% off on transistors
---------------------------------------

``make pullin`` ran the whole loop deck (schematic, 2.5 ps step) for ten reference cycles from the
phase release at the control voltage where each fit's ring runs 5% slow and 5% fast, at the fit's
lock band and the logic's calibrated code, beside the model from the same start. No start met
both tests (VCTRL the right way in every cycle, window entered within a cycle of the model).

- 5% slow. The reference leads the window, so the gate's enable opens on a reference already
  high and refg rises on the ring's own timing. The mux takes that edge once ph2 has fallen, which
  moves the ring by a fixed 29 to 53 ps a cycle, and the PFD gives a fixed net UP of 55 to 70 ps.
  VCTRL moved the right way in every cycle at tt and ss (ff wrong in cycle 10), but the phase
  error grew to 884, 1412 and 617 ps by cycle 10 at tt, ss and ff and the window was never
  entered, where the model entered it at cycle 3 to 5. A 30-cycle run at tt entered it at cycle
  22, after VCTRL had run 13 mV past the lock point.
- 5% fast. The reference comes after the window, the ring waits for the deadline (93 to 111 ps a
  cycle) and DN runs 150 to 228 ps a cycle. The window was entered at cycle 5 at every corner,
  where the model entered it at cycle 3, and VCTRL overshot the lock point in the cycle that took
  it in at tt and ff.
- 7.76% fast at tt, where a cold start at N = 16 releases (the preset on band 7). The frequency
  error (288 ps a cycle) exceeds the deadline's hold, so the phase error grew to -613 ps, VCTRL
  ran 17 mV below the lock point and the reference slipped through the window between cycles 9
  and 10 without being caught. The model entered its window at cycle 6. Over 30 cycles the window
  was entered at cycle 22 and the loop then settled.
- Over 40 cycles the 5% slow start at ss walked to 1781 ps, within about 0.2 ns of the end of the
  reference's high half, ran VCTRL 27 mV past the lock point and left the window again at cycle 40
  about 3.4% fast, without having pulled in.

The model's clip at half a ring period is wrong on both counts. The window sits on fb, so outside
it the ring carries its error on rather than being reset to the clip, and the saturated on-times
are the window's lead on fb and its close plus the PFD's reset rather than 125 ps. The figures are
in olive-mdll pull-in, sections 4, 5 and 7. Nothing was changed in the circuits or the model.

1.68 Figures at every ratio from the window's ends
--------------------------------------------------

The first version of the figures at every ratio ran the model on the fit that the blocks bench
saves, where every band but the N = 16 lock band carries the bare ring's periods at 0.2 and 0.5 V
alone. The bare ring run at 0.2, 0.275, 0.35, 0.425 and 0.5 V at each corner (schematic, by hand on
the committed fits' circuits) does not follow a line: at ss band 4 its period fell 331 ps/V between
0.275 and 0.35 V and 93 ps/V between 0.425 and 0.5 V, against 240 ps/V between the ends. On the
straight lines the cold starts ended on other bands at 19 of the 27 corner and ratio points than on
the bare ring's curve, the lock voltage on the same band lay up to 78 mV off (ss, N = 15, 0.415
against 0.336 V), and the bandwidth away from the lock band came out 0.6 to 8.6 MHz lower (model,
Loop at every ratio, section 3). Each band in reach now gets the bare ring at 0.275, 0.35 and 0.425
V as well, scaled onto the in-situ ring at the lock band, for the figures at every ratio alone.

1.69 Band at N = 16 on the bare ring's curve
--------------------------------------------

The blocks bench picks the N = 16 lock band on the straight lines of section 1.68, as the band whose
lock voltage lies nearest the middle of the window, and the loop bench's calibration runs the logic
on the fit with those lines. On the bare ring's curve, scaled onto the in-situ ring, the logic's
cold start at N = 16 ends on band 8 at tt and band 13 at ff, where the benches lock on bands 7
(0.313 V) and 12 (0.328 V), and on band 4 at ss as the benches do (model on the committed fits, Loop
at every ratio, section 3). The search counts the ring at the middle of the window, 0.35 V, where
band 8 at tt runs at 272.2 ps on its straight line and 250.2 ps on its curve, and band 7 at about
232 ps on both. The in-situ ring on the transistors was not run at band 8 at tt or band 13 at ff,
and neither bench was changed at first.

The bare-ring fit now runs every band at the middle of the matched window as well as at its ends,
so the curve is exact where the search counts (mdll/fit.py, fit_volts). The blocks bench on
6603df4 at each corner (schematic, the fits now committed) then locks on band 8 at 0.353 V at tt,
band 4 at 0.312 V at ss and band 13 at 0.347 V at ff, the bands that the logic's cold start ends
on, with the ring, mux and flop bench at 249.9 to 250.0 ps there. It costs 16 ring decks a bench.

1.71 Output buffer's noise deck at ff
-------------------------------------

The random-jitter decks had run in sign-off at tt alone. For the jitter budget they were run at ss
and ff by ``python3 -m mdll.budget noise`` at the lock points of the sign-off run of f104512. At ss
the estimate completed (rj_ps 0.838 ps, model). At ff the ISF, stage, bias and reference receiver
decks completed, and then the output buffer's chain deck stopped in its trip-point bisection with
"DC solution failed" and NaN on every node of the chain, after several of the bisection's operating
points had converged. The estimate at ff therefore has its other five shares (0.841 ps as a
root-sum-square) and no buffer share or total. A convergence aid for that bisection, or a start
from the previous point's solution, was not tried.

1.72 Deterministic-jitter shares at ss over the architecture's budget
---------------------------------------------------------------------

The jitter budget's linear sum at ss is 5.09 ps against the architecture's 4.3 ps (schematic block
figures and the mismatch bench's model, sign-off run of f104512). The worst seed's mux zero is 2.36
ps against a share of 1.3 ps, the flop's flip after swapping 0.94 ps against 0.3 ps and half a trim
step 0.62 ps against 0.3 ps. The closed loop also holds a short period into the last output edge
before the reference edge, 0.52, 0.40 and 0.32 ps at tt, ss and ff, which no share of the budget
covers and the model does not carry. The sum stays inside the specification's 6 ps. No circuit was
changed for it.

1.74 PFD and pump at 5.0 GHz
----------------------------

At ss the PFD's pulse ended 124.7 ps after fb's rise in the charge bench at 4.0 GHz, close to ph3's
fall, and at 5.0 GHz ph3 is high for about 100 ps, so the pulse might have been cut. The charge
bench now takes the ring period (tring), which sets fb's high time and the window's width, and the
blocks bench runs it at 250 ps and at 200 ps. Run at ss by hand on e7e4739 with the same circuits,
the 200 ps case gave an on-time of 61.2 ps (66.4 ps at 250 ps), up and down currents at 99.3% and
98.6% of their plateau at the end of that on-time, a pulse end 119.7 ps after fb's rise, a balance
of -2.21 ps at 0.35 V (-1.78 ps at 250 ps) moving by -0.82 ps over 0.25 to 0.45 V (-0.50 ps), and
a trim step of 1.12 ps a code (1.24 ps) within 1.3% of the model's. The pulse ends on the PFD's own
reset at 5.0 GHz too, and the case is kept as the own row pump_balance_move_5ghz at every corner.

1.75 Early reference held back by the mux's wait for ph2
--------------------------------------------------------

In the sign-off run of f104512 the loop bench at ss gave a second error of 14.50 ps, where the model
with the release's kick gave 8.94 ps from the same start (27.8% of the 20 ps step, over the 20% of
model_agreement), although the first error agreed within 0.3 ps. The release deck was run with
probes through three reference cycles at ss (band 4, 0.3083 V, code 17) and tt (band 7, 0.3106 V,
code 17), with zero-volt sources on the drains of the pump's output switches in a copy of the pump
for the run (by hand, schematic, 205 and 200 CPU-s). The following table gives the windows. The
charge is that of both switches over the window, the pump's slope is that charge over the error
less the fit's balance, and the shift is that of fb's 16th rise after the replaced edge against 16
in-situ periods at the measured VCTRL, beside beta (dt - zero) with dt = refg - fb.

======  =====  ==========  =========  =================  ======  =======  =================
Corner  Cycle  Error (ps)  fb - refg  Up less down       Charge  Slope    Shift, loop and
                           (ps)       on-time (ps)       (fC)    (uA)     line (ps)
======  =====  ==========  =========  =================  ======  =======  =================
ss      1      25.36       25.08      25.97              0.609   24.6     -26.56, -31.41
ss      2      14.57       14.21      15.56              0.346   24.9     -16.39, -17.70
ss      3      11.40       11.08      12.46              0.271   25.2
tt      1      23.85       23.45      24.26              0.466   19.5     -28.25, -26.43
tt      2      10.19       9.93       11.08              0.198   19.3     -10.42, -10.17
tt      3      11.85       11.60      12.62              0.239   20.1
======  =====  ==========  =========  =================  ======  =======  =================

The PFD and pump behave as the model assumes. The charge over VCTRL's step came to 705 fF at ss
against the 704 fF capacitor, so little else loads VCTRL, and the pump's slope lies within 2.5% of
the fit's 25.23 uA at ss and 4.5% of its 20.40 uA at tt. The PFD saw 0.28 to 0.40 ps less than the
bench's error, because refg's first edge after the release came that much later behind refck than
the release edge. The release's kick is a true phase error, since the up pulse ran 26 ps longer than
the down pulse in the first window. The difference lies in the ring. At ss the first replaced edge
moved the ring by 4.9 ps less than beta's line, and at tt by 1.8 ps more, while the later edges
kept to their line within 1.3 ps at ss and 0.3 ps at tt. At ss about 0.8 ps of that is steady,
since the ring in the loop ran 0.03 to 0.09 ps a period slower than the in-situ fit there.

The mux's reference side waits for ph2 to have fallen (the device on ph2b), so that a reference
that comes before ph1 has risen cannot stop the ring. A reference 25 ps ahead of fb comes soon after
ph2's fall. At ss it came 13.3 ps after, with ph2b at 0.30 V, and mb fell 26.1 ps after refg against
23.1 and 22.7 ps in cycles 2 and 3, 24.1 and 27.2 ps after ph2's fall. At tt it came 17.1 ps after,
with ph2b at 0.45 V, and mb fell 1.5 ps late, but the stages after it ran short. ph3 had been
rising for only 60 ps when ph2 turned it, against 74 ps in cycle 2, and stood at 0.61 V against
0.64 V, further from its rail (the memory that puts beta above 1).

The ring, mux and flop bench shows the same from a running ring with VCTRL held, so the release
plays no part. Straight decks at early offsets were run by hand at the fit's lock points (shift
two periods after the replaced edge, which held within 0.35 ps over the next 12 periods). The
following table gives them against beta's line.

======  ========  ===============  ================
Corner  dt (ps)   Shift (ps)       Line (ps)
======  ========  ===============  ================
ss      -2.15     -2.48            -2.48
ss      -14.04    -17.19           -17.48
ss      -25.27    -28.21           -31.65
ss      -31.94    -32.63           -40.07
tt      -14.00    -15.77           -15.06
tt      -25.13    -30.37           -28.44
tt      -32.24    -38.02           -36.98
======  ========  ===============  ================

The model now carries the realignment far from lock. The ring, mux and flop bench runs two more
straight decks with the reference 12.5 and 25 ps ahead of fb (rmf_far1 and rmf_far2, 26 to 34 CPU-s
each, two at a time), and the fit keeps them as far_shifts. Fit.realign gives beta (dt - zero) for
dt from -5 ps on, where the near decks lie, and below that the line through the far points joined
to the near line at -5 ps, carried past the last point on its last segment. run_loop and the
logic bench's cycle model take the next error as e + realign(e) + N T - T_ref, which is the earlier
map when there are no far points. The committed fits got their far points from
``python3 -m mdll.fit far`` at their lock points: -12.50 and -25.30 ps gave -15.38 and -28.23 ps at
ss, -12.50 and -25.13 ps gave -13.79 and -30.37 ps at tt, and -12.51 and -25.02 ps gave -13.29 and
-29.63 ps at ff. Past -25 ps the shift at ss bends further (-32.63 ps at -31.94 ps, where the last
segment gives -34.9 ps), so the far points hold for start errors up to about 25 ps, the loop
bench's step with the largest kick.

The following table gives the model on the new fits from the start voltages of the sign-off run of
f104512 against that run's transistor errors, cycles 1 to 5 (model side only recomputed, no loop
bench run). The agreement is the largest gap over the 32 settling cycles as a share of 20 ps.

======  ====================================  ====================================  =====  ======
Corner  Transistors (ps)                      Model (ps)                            Start  Agree
                                                                                    (ps)   (%)
======  ====================================  ====================================  =====  ======
tt      23.58, 10.08, 11.66, 8.29, 7.15       23.65, 9.09, 11.00, 7.45, 6.36        0.07   5.4
ss      25.31, 14.50, 11.34, 9.86, 8.48       25.60, 12.50, 10.26, 8.94, 7.65       0.29   10.0
ff      22.38, 11.22, 11.09, 8.00, 6.40       23.66, 8.22, 9.91, 6.31, 5.11         1.29   15.0
======  ====================================  ====================================  =====  ======

Before the change the same recomputation gave 6.0%, 27.7% and 10.1%. At ff the model's second error
now falls 3.0 ps short. The model's first error there is 1.29 ps over the transistors', and its
pump moved VCTRL by 0.72 mV in the first window where the transistors moved it by 0.59 mV. At the
transistors' own first error the model's VCTRL still ends 0.08 mV higher, 1.0 ps more correction
over the second cycle. At ss about 0.8 ps of the remaining 2.0 ps is the ring's steady excess over
the in-situ fit.

The circuit keeps its mux. A stronger ph2 inverter (2 fins now) would let a reference come closer
behind ph2's fall before it is held back, but it loads ph2 and moves beta and the zero, and it was
not run. The effect touches only references more than about 15 ps ahead of fb, which the loop meets
in its first cycle after a release and not near lock.

1.76 Pump in the loop's first windows
-------------------------------------

The probe decks of section 1.75 were also run at ff (band 12, 0.3260 V, code 14, 187 CPU-s). The
following table gives the pump in the first three windows after the release at each corner: the
mean up and down currents over their pulses, the net charge's slope against fb - refg from the
first two windows and the error at which that line gives no charge, beside the fit's up current
at the code and its balance.

======  ================  ================  ==========  ============  ==============
Corner  Up, down in the   Fit's up, down    Slope (uA)  Zero charge   Fit's balance
        pulses (uA)       (uA)                          (ps)          (ps)
======  ================  ================  ==========  ============  ==============
tt      20.49, 21.04      20.77, 20.40      19.85       -0.02         -0.07
ss      25.53, 26.28      25.72, 25.23      24.18       -0.10         0.64
ff      17.98, 19.24      18.12, 18.90      17.25       1.38          0.65
======  ================  ================  ==========  ============  ==============

The slope runs 3 to 6% under the fit's up current, and the zero lies 0.7 ps off the fit's balance
at ss and ff, in opposite directions. In the first window at ff that leaves the model about 0.08 mV
above the transistors' VCTRL, 1.0 ps over the second cycle, which with the model's first error
1.29 ps over the transistors' makes most of the remaining 3.0 ps gap there. The model was not changed for it, since two windows of one run do not separate the
pump's large-error slope from its balance, and the charge bench measures its slope on the down
side with refg 10 ps late. A charge-bench point with refg 25 ps early would give the up side's
slope at the loop's first errors. It was not run.


1.77 Far realignment left behind by a seed's zero
-------------------------------------------------

In the sign-off run of 42e305e every row passed, but the planted fault that weakens the mux's
reference side was not caught: the mismatch bench stopped because the model had not settled after
400 cycles at code 18, so deterministic_jitter_mismatch gave no value. The mismatch bench gives
each seed its own zero, and the far decks' points of section 1.75 were measured on the nominal
cells against the near line through the nominal zero. With the fault the zero moves by about 20 ps,
the near line and the far points then met with a step of about 30 ps at the join, and run_loop
(fits/tt.json, zero -20 ps, by hand) swung between -18.5 and +18.0 ps for good. Without the far
points, or with them carried along in reference delay by the change of zero, the same case settles
at -0.06 ps. Fit.move_zero now carries them, and the mismatch bench sets a seed's zero through it.


1.83 Pull-in from a release off frequency
-----------------------------------------

The cold start releases the ring at the preset, a few per cent off frequency (7.76% fast at tt,
N = 16, and an estimated 13.7% at ff, N = 12). On transistors the pull-in runs of the pull-in
document (sections 4, 7 and 8, schematic) are set by the window's limits. Outside the window the
phase error is not reset and grows by the ring's frequency error every cycle, to 1.78 ns at ss
after 19 cycles from a 5% slow start. VCTRL overshoots the lock point by 13 to 27 mV, the
reference slipped through the window in the 7.76% fast start at tt, and a reference that walks past
its own high half (about 2 ns) would give a lone DN, the wrong sign.

The sequencer now bounds the phase error with the release it already has. A new state, acquire,
follows the release. The ring runs injected with the pump on, and every 5 cycles hold is set for
one cycle, so the ring waits in its next window and the next edge releases it again. Each release
is followed by 3 pumped cycles, in which the error grows by at most three cycles of frequency error,
well short of the reference's high half, so the window's saturated charge has the right sign. The
held cycle gives no charge, because the PFD's window stays shut. After 20 re-releases (100 cycles,
0.4 us) pull-in starts as before. The cold start takes 100 cycles longer, 1143 cycles (4.57 us).

With the logic bench (model, RTL in Icarus, committed fits), every case passed, including two new
starts moved 8% off frequency at the release (ss slow and ff fast, N = 12) that lock at cycle 1143.
The model clips the error at half a ring period, so these cases check the schedule and its bound
but not the transistors' pull-in. A transistor run of the same schedule was not part of these runs.


1.91 Select window's lead at N = 20 at ss with the wire loads doubled
---------------------------------------------------------------------

With wire = 2 the blocks bench at ss (run by hand on c42fa40, schematic) gave window_lead_n20 =
0.150 of the ring period against the specification's 0.167, where the sign-off run of 42e305e gave
0.191. The retime deck at N = 20 opens the window 0.388 of the ring period after its clock's fall
against 0.347 at wire = 1, and the lag grows from 0.549 to 0.587, so the doubled local loads of the
retime cell delay the opening rather than the ring's fb. At N = 12 the lead falls from 0.242 to
0.221 and holds. No circuit was changed and no fix was tried.

1.92 PFD and pump balance at 5.0 GHz at ff with the wire loads doubled
----------------------------------------------------------------------

With wire = 2 the blocks bench at ff (run by hand on c42fa40, schematic) gave
pump_balance_move_5ghz = +2.31 ps against the limit of 2 ps (-0.56 ps in the sign-off run of
42e305e). The balance at 5.0 GHz runs from -3.04 ps at 0.25 V through -1.53 ps at 0.35 V to +0.79
ps at 0.45 V, against -0.10, +0.40 and -0.16 ps at wire = 1, so the move comes
from the low end of the control window as at 4.0 GHz (section 1.55). No circuit was changed.

1.93 Lock time on a model that clipped the error
------------------------------------------------

The lock time was judged on a model that clipped the phase error at half a ring period, pumped at
the clip and gave one divout edge every cycle. Acquisition therefore always converged and every
count window read 32, so the lock time was the sum of fixed state lengths (1143 cycles, 4.57 us),
while the transistor runs of the pull-in document showed the error growing outside the window.

The acquire state now follows the hardware's schedule. acq is high from the release on, the ring
is re-released every M cycles (3 by default, one pumped cycle a burst), and acquisition hands over
at a release once the window flag stayed low on every pumped cycle of two bursts in a row. The
model carries the same equations: the error accumulates from each release, each pumped cycle adds
the PFD's charge for it, and the flag reads the window that runs on fb, with its lead and lag taken
from the retime bench into the fit. Once injected the error is no longer clipped, and every divout
edge lies at its own time. In the blocks bench at tt, ss and ff (by hand on 1b09c6b) every cold
start from N = 12 to 20 handed over on its first attempt, and lock_us was 4.220, 4.256 and 4.256 us
(model, RTL in Icarus, the acquisition's charge from the pump's DC currents because no fit holds
the charge bench's points with acq high yet).

1.94 Lock and loss of lock on counts alone
------------------------------------------

The count windows open and close on refck's fall, so a phase walk under half a reference period
still reads 32, and pull-in and lock could pass with the reference outside the window. While
tracking nothing re-released the ring, so a reference that stopped or stepped left lock standing.

The out-of-window flag (oow) is captured on refck's fall beside the sign. Pull-in ends and lock is
declared only after 32 flag-free cycles in a row, a trim that ends with a flagged cycle among its
last 32 gives up the attempt, and trim and tracking votes leave flagged cycles out. While tracking
two flagged cycles in a row drop lock and return to acquisition on the same band, with no preset
and no search. In the logic bench a 1 ns late reference step and a 5-cycle reference stop dropped
lock after 4 cycles and regained it on the same band 581 cycles later, and an acquisition that
handed over 398.7 ps outside the window did not pass pull-in until the window had pulled the ring
in (model, RTL in Icarus, logic bench by hand on 93f69ee).

1.95 Undefined sequencer states
-------------------------------

States 12 to 15 fell into an empty default branch and stayed there, with the lock flag left as it
was. Any undefined state now starts the search on the next edge with lock cleared, and the lock bit
reads the lock flag only while tracking. The reset test forces each undefined state with the lock
flag set and counts every error.

1.96 Release after the logic's own wait
---------------------------------------

The sequencer raises injen on refck's fall after the fourth preset cycle and clears hold on the
fall four cycles later, so the ring waits in its window for about 16 ns before the release edge.
The release and loop decks waited about 4 ns (injen at 2.5 ns, hold cleared at 6.6 ns, release
edge at 8.5 ns). They now raise injen at 2.6 ns and clear hold at 18.6 ns, and the release edge is
the reference rise at 20.5 ns. The release check, the release kick, the loop bench and the pull-in
runs all take these times from one place, and each release deck runs 12 ns longer.

With that wait on the unchanged circuits (release check by hand on 2f6cace with the committed
fits, schematic), the first window at ss (band 4, 0.312 V) opened 200.1 ps before the reference
edge and shut 15.7 ps before it, so release_bracketed read 0. At the fast-hot-low crossing (ff
devices, 0.665 V, 125 °C, band 11 at 0.338 V, the in-situ lock point found there by hand) it opened
188.4 ps early and shut 7.0 ps early. tt and ff still bracketed the edge (lead 58.6 and 63.6 ps,
lag 98.1 and 86.5 ps).

While the ring waits, ph2 is low. The third stage of every TSPC flop whose clock stopped low then
floats (the divider's first cell, the retimer's two flops and any later divider cell whose clock
stopped low), and in a later cell whose clock stopped high the first and second stages float. A new
deck, ``benches/divider_hold.sp``, stops the divider's clock low for 16.5 ns at a chosen point of
the count and checks that the count goes on exactly. At fast-hot-low the unchanged divider lost its
count in 5 of 7 stops at N = 12, 16 and 20, with an output rise during the stop each time.

1.97 Keepers on every floating node
-----------------------------------

Every node that a stopped clock leaves floating was given a keeper, in each of the four divider
cells and in the retimer's two flops (e06952f). A keeper conducts only while no clocked stage
drives its node. The third stage's keeper is cut off by the clock or by the precharged second
stage, the second stage's keeper by the clock and by the first stage while that discharges it,
and the first stage's keeper by the clock. Because none fights a driver, every keeper device has
1 fin. At ff, 0.665 V and 125 °C a 1-fin stack carries 9.1 µA (nmos) or 6.7 µA (pmos) with its node
0.1 V off the rail, against 11 nA or 22 nA of leakage from an off 2-fin device (operating point by
hand). Each kept node's complement comes from a 1-fin inverter of its own, except q in the divider
(qb) and q1b in the retimer (flop 2's first stage, transparent while ph2 is low). The divider
cell grew from 30 to 60 devices.

At fast-hot-low the divider deck kept the count through 15 of 15 stops (N = 12, 16 and 20, at three
to six points of the count each). At the committed lock points the release check bracketed the edge
at every corner, but the first error after the release grew by 8 ps at tt (release kick 10.1
against 1.9 ps) and by 6 ps at ff, and the window's lead at N = 20 at ss fell from 0.191 to 0.182
of the ring period. The retimer's two pmos keepers put two gates on ph2, and in situ the ring ran
250.51 ps (tt), 250.67 ps (ss) and 250.42 ps (ff) at the committed lock points, where the fits put
250.0 ps. At the lock points found again in situ (0.3539 V at tt, 0.3142 V at ss) the release gave
lead and lag 58.8/98.0 and 51.2/113.9 ps and kicks of 1.8 and 5.2 ps, as the unchanged circuits at
tt and the sign-off run at ss (51/114 ps after a 4 ns wait), so only the lock point had moved. The
q1b and q2 keepers also load the path that opens the window.

1.98 Retimer keepers for the low state only
-------------------------------------------

The ring only ever waits with its window open, so en is high and q1b and q2 are both low for the
whole wait. Each was then held low by one 1-fin nmos stack gated by en and by its own flop's second
stage, which is off whenever the third stage pulls high, so the keeper never fights a driver
(b42d270). Nothing new loaded ph2, q2 needed no inverter, and the divider kept its keepers from
section 1.97. The ring, the window and the release at tt and ff came out as on the unchanged
circuits. At ss the release gave lead and lag 51.2/114.1 ps and the window's lead at N = 20 fell
from 0.191 to 0.189 of the ring period.

The loop bench at ss on this revision (by hand, one run with two workers, schematic) released after
the logic's wait and held 34 locked closing cycles, with DJ 0.70 ps, spur −45.9 dBc, model
agreement 11.0% and start offset 0.38 ps, against 34, 0.75 ps, −45.7 dBc and 11.4% in the sign-off
run of 42e305e. It took 2136 CPU-s, of which the loop deck took 1116 s.

1.99 Retimer keepers gated by the flops alone
---------------------------------------------

en also opens the reference gate and the window, so a keeper gated by it ties the flops' state to
anything else that comes to drive en. The two keepers are now gated by nodes of the flops alone
(c2a8947). q1b's keeper takes b1, which is q1b's complement while ph2 is low, and q2's keeper takes
a 1-fin inverter of its own. The window's lead at N = 20 at ss came out 0.190 of the ring period.
The release bracketed the reference edge at every corner and at fast-hot-low (lead and lag
60.8/94.0 ps, section 3.6 of the crossings document), and the other figures came out as on the
unchanged circuits.

The table gives the figures of the blocks bench's parts, run by hand one corner at a time with the
committed fits and their lock points (schematic). The divider ran at 1.1 times the ring's top
frequency from the same fits (9.82, 7.15 and 13.05 GHz). The columns "before" are 2f6cace, with the
logic's wait on the unchanged circuits, and "after" are c2a8947, whose divider is that of e06952f.

======================  ======  ======  ======  ======  ======  ======  ======
Figure                  Unit    tt      tt      ss      ss      ff      ff
                                before  after   before  after   before  after
======================  ======  ======  ======  ======  ======  ======  ======
release lead            ps      58.6    58.6    200.1   51.1    63.6    63.6
release lag             ps      98.1    98.1    −15.7   114.1   86.5    86.5
release bracketed               1       1       0       1       1       1
release kick            ps      1.95    1.96    −143.7  5.39    1.52    1.52
divider counts exactly          1       1       1       1       1       1
divider settling        clocks  0.400   0.442   0.415   0.455   0.391   0.434
window lead, N = 12     T       0.261   0.261   0.242   0.242   0.282   0.282
window lag, N = 12      T       0.382   0.382   0.450   0.450   0.332   0.332
window lead, N = 20     T       0.225   0.225   0.191   0.190   0.250   0.250
window lag, N = 20      T       0.494   0.494   0.549   0.549   0.434   0.434
CPU, release deck       s       72.6    86.4    81.8    93.0    74.5    84.5
CPU, divider at N = 20  s       19.1    43.6    26.0    57.0    19.2    38.1
CPU, retimer at N = 12  s       95.2    111.1   110.3   129.3   94.7    123.3
======================  ======  ======  ======  ======  ======  ======  ======

The divider counted N = 12 and 20 exactly at every corner, and its settling after the clock edge
(the same at both ratios) grew by about 0.04 clocks against the bench's limit of half a clock. The
window's margins moved by 0.001 of the ring period at most. The machine was shared, and the same
release deck at tt took 98 s on e06952f and 121 s on b42d270, whose retimers differ by a few
devices, so the CPU times are good to about 20%. The divider's own decks take about twice as long,
and the top-level decks about 15% longer.

1.100 Acquisition detector, where the PFD sees one fb edge
----------------------------------------------------------

In acquisition the PFD must take a reference edge anywhere in the reference cycle but only the
fb rise of the divided cycle, while fb rises every ring period. The PFD's single window was split
into two inputs. sel still gates fb and is selp, and the new selr gates refg and sets the reset's
window term. In injected operation both carry the same window, one gate apart. In acquisition
selr stays high from the first reference fall after a release until hold is set again, so the
reset follows both states as in a plain PFD, and fb's window is en and fbr. These choices were
made on paper and not simulated:

* en alone as fb's window. en rises on ph2's rise while ph3 is still high, so the gate could open
  on a high fb and set the down state. fbr rises only after ph3 has fallen.
* wait alone as the end of selr's wait. wait clears on ph2's answer to the release edge while the
  reference is still high, so selr would open on a high reference and give up to a reference
  cycle of UP. A latch (acqg) opens selr only while the reference is low.
* The flag flop clocked on en's fall in acquisition. The flag's own latch falls with en, so the
  sample would race it. The flop is clocked by selp, and the latch holds while the reference is
  high.

The first netlist gated the mux window with a device in series with en at the foot of sx, took
the flag's clock from selb and hung the flag's four reference inputs on ref. The retime bench at
tt (N = 12, band 12, 0.346 V, schematic, by hand with the blocks bench's retime_margins, against
cd8d38e) moved the window: lead 0.2607 to 0.2578 and lag 0.3822 to 0.3968 of the ring period,
mostly from
refck's added load, which the bench drives through one 2-fin gate. The mux window now takes a
gated copy of en (enm) ahead of sx, whose own devices are those of before, the flag's reference
comes through its own inverter (refb, refd), and the flop is clocked by selp. The same runs on
0979454 gave lead 0.2601 and lag 0.3865 at N = 12 and lead 0.2234 and lag 0.4966 at N = 20 (band 5,
0.352 V), against 0.2607, 0.3822, 0.2252 and 0.4941 before the change. The later close comes
from the one 1-fin inverter on refck in this bench. The charge bench at tt on 0979454 was within
0.01 ps of cd8d38e's balance at every control voltage (-0.807 against -0.804 ps at 0.35 V), with
on-times of 53.0 and 52.2 ps as before. At ff the retime bench moved the lead by -0.2 ps and the
lag by +1.3 ps at N = 12 (0.2817 and 0.3362 against 0.2823 and 0.3323) and by -0.2 and +0.9 ps at
N = 20 (0.2486 and 0.4378 against 0.2495 and 0.4335). The ring, mux and flop bench at tt's lock
point (band 8, 0.3528 V) gave beta 1.2188 against 1.2195, the replaced edge's zero -0.480 against
-0.466 ps and the flip -0.056 against +0.011 ps, inside its 0.2 ps bracket, so the flip-to-zero
gap moved from -0.548 to -0.488 codes. This gated copy of en was replaced afterwards (section 1.103).

1.101 Acquisition deck stopped at ff with a 50-step ring period
---------------------------------------------------------------

The acquisition deck at ff (band 15, 0.35 V, N = 12) stopped with "timestep too small" at the
pad node refin near a reference rise, at 8.47 ns with a 6.67 ps maximum step (50 steps of the
333 ps target period) and at 84.6 ns with 5 ps. Gear at 6.67 ps stopped at 0.22 ns. The same
deck at tt with 5 ps and at ff with the loop deck's 2.5 ps ran. The pad's RC (50 ohm and 20 fF,
1 ps) is stiff against such steps. The acquisition deck takes the loop deck's 2.5 ps step.

1.102 Charge bench's acquisition points stopped at their end
------------------------------------------------------------

With a stop time computed per point, the point with fb 1300 ps ahead ended with "timestep too
small" at exactly its stop (7.28 and 7.35 ns) at tt, with its figures already printed. A stop of
7.5 ns ran, so every point now runs to 7.5 ns.

1.103 Gated en opened the window late at ss, N = 20
---------------------------------------------------

The blocks bench at ss on the circuits of 0979454 (schematic, by hand) gave
retime_lead_n20 = 0.150 of the ring period against the specification's 0.167, where the retime
bench on cd8d38e at the same band and control voltage (band 2, 0.345 V) gives 0.1912. At ss en
reaches sx close to fbr's rise, so the two gates of the gated copy (enm) delayed the window's
opening. en now drives sx directly again, and selen sits below it at the foot of the stack, each
with 12 fins against the former 6, with a 2-fin pmos on sx. The retime bench on 20cc86d gave the
figures below, beside those of cd8d38e at the same bands and control voltages.

======  ==  ====  =========  ===========  ==========  ===========  ==========
Corner  N   Band  VCTRL (V)  Lead,        Lag,        Lead,        Lag,
                             20cc86d      20cc86d     cd8d38e      cd8d38e
======  ==  ====  =========  ===========  ==========  ===========  ==========
tt      12  12    0.346      0.2587       0.3876      0.2607       0.3822
tt      20  5     0.352      0.2218       0.4985      0.2252       0.4941
ss      12  7     0.317      0.2391       0.4560      0.2417       0.4499
ss      20  2     0.345      0.1853       0.5529      0.1912       0.5493
ff      12  15    0.258      0.2806       0.3370      0.2823       0.3323
ff      20  9     0.354      0.2472       0.4391      0.2495       0.4335
======  ==  ====  =========  ===========  ==========  ===========  ==========

The lead is 0.5 to 1.2 ps shorter than before at every point, from the larger devices on ex and
the pmos on sx, and the lag 0.7 to 2.0 ps longer, mostly from the added inverter on refck, which this
bench drives through one 2-fin gate. Every lead keeps at least 0.185 of the ring period against
0.167. The ring, mux and flop bench at tt's lock point (band 8, 0.3528 V) on 20cc86d gave beta
1.2195, the replaced edge's zero -0.486 ps, the flip -0.058 ps and the flip-to-zero gap -0.492
codes, against 1.2195, -0.466 ps, +0.011 ps and -0.548 codes on cd8d38e.

1.104 Tracking walked the code with the flop's own offset
---------------------------------------------------------

On the fits written by 'make fits' on the merged acquisition circuits (schematic), the logic bench
failed one case, flop_offset_plus (tt, N = 16, a flop offset of 2.5 ps): the replaced edge lay
1.62 ps from the flip against the bench's 1.5 ps. Tracking stepped the code after every 64-cycle
window, and with swap toggled each window the flop's own offset made the straight and swapped
windows vote opposite ways, so the code alternated between 15 and 16 and the edge between 0.75
and 1.62 ps from the flip. A step now needs the window and the one before it, one straight and one
swapped, to agree. A steady drift still steps once a window after the first pair. With that change
every case of the logic bench passed (model, RTL in Icarus, logic bench by hand on the merged
tree with the new fits): flop_offset_plus 0.75 ps, held_1pct_off lost lock after 948 cycles and
drift_past_end raised the failure after 4115 cycles. A first version that also needed two fresh
windows after every step tracked at half the rate, and held_1pct_off did not lose lock within its
1200 cycles.

1.105 Ring bench loaded more heavily than the macro
---------------------------------------------------

In the acquire bench of the CI run of 3303e10 (schematic) band 6 at tt ran 213.75 ps at 0.35 V
where the fit gave 218.66 ps, and band 3 at ss ran 214.22 ps where the fit gave 220.38 ps, so the
model started 2.3 and 2.8% slower than the transistors. The ring bench lumps each phase's load as
one inverter, and its fin counts dated from an earlier macro: 28 gate fins on ph2 against the
macro's 23 (divider 4, retimer 19), 30 on ph3 and 38 on refg against 22 (PFD 10 and the flop's
12 fins of switch diffusion), 12 on fbr against 16 and 4 on fbr2 against 6. The loads now follow
the netlists' counts, in the ring, ring-top, ISF and noise decks. By hand with the new loads on
c03f715's circuits at tt, band 6 at 0.35 V ran 214.85 ps and band 8 at 0.3495 V 252.66 ps against 251.6 ps in situ; at
ss band 3 at 0.35 V ran 215.84 ps and band 4 at the lock point 251.67 ps against 250.00 ps in
situ (ring bench, schematic). The 0.4 to 0.7% left is taken up by the scale onto the in-situ ring
at the lock band.

That scale was applied only inside the blocks bench's figures at every ratio (the ratio fit). The
fit file kept the bare bands, so the logic bench and the acquire bench ran on a ring that the
blocks bench's own residuals did not describe (worst start +3.86% at tt, N = 19 in the acquire
bench against -3.47% at N = 18 in the blocks bench). The fit file is now the ratio fit, every band
scaled onto the in-situ ring and the bands that reach N = 12 to 20 with points at 0.275, 0.35 and
0.425 V.

1.106 The model's flag in acquisition took the select window's edges
--------------------------------------------------------------------

The cycle model flagged a pumped cycle whose reference lay outside the select window on fb, and
from the acquire bench's starts it handed over at cycle 24, 45 and 30 at tt, ss and ff where the
transistors handed over at 9, 9 and 24 (sign-off run of 3303e10). The retimer's flag does not
read sel. A latch holds en as the reference rises (armed), and the flag's flop takes miss = not
(refd and armed) as the PFD's window (selp) shuts. The acquire deck at tt, N = 19, band 6, 0.35 V,
run by hand on c03f715 with en, armed and miss probed, showed en rising 113 ps ahead of fb, but
in the first pumped cycle refd rose 4 ps after en and armed stayed low, so an error of 63.3 ps was
flagged while 49.4 ps in the next burst was not.

The retime bench now also runs with acq high and gives the flag's bounds as errors (fb less refg):
the lead is fb - armed + (refd - refg), and the lag is selp's fall - fb + (refg - miss's fall),
each the median over the run's windows as a share of the ring period. At tt, N = 19 the lead was
0.277 of the ring period, 59.3 ps, between the two transistor cycles. The fits carry both bounds at
N = 12 and 20, and the model's pumped cycles use them. A first version of the lag that subtracted
the master's delay could not be read at ss, where the master did not follow miss within the
bench's window, and a version bounded by en's fall gave the same lag as selp's fall.

On the fits of 1.105 the model's errors and control voltages then followed the acquire bench at
ss, N = 16, band 4 to within 8 ps and 1.1 mV a pumped cycle (-182.2 against -174.3 ps in the
first, -106.4 against -107.8 ps in the fourth), but the transistors' flag stayed high to an error
of -91.0 ps and was low at -76.7 ps, where the model's lag is 106 ps. The probed run shows why: at
-91 ps miss fell 32 ps before selp shut, and the flop's 1-fin master, which had taken 38 ps to
follow fck's rise, did not follow miss's fall before fck fell. The lag leaves out that setup, so
at ss the model hands over two bursts early (cycle 15 against 21).

1.107 Trim bits decided before the loop had settled near the window's top
-------------------------------------------------------------------------

On the fits of 1.105 the logic bench failed far_slow_ss (ss, N = 12, the ring 8% slower from the
release than the search saw): the trim at lock was 16 where the flip at the final control voltage
asks for 17, 1.42 codes from the flip against the bench's one code. The search now ends on band 8,
which must run at 0.485 V, near the top of the control window. The ring's slope there is 83 ps/V
against 327 ps/V at the lock point, and the loop gain falls from 0.19 to 0.036 a cycle, so 32
cycles of settling after each trial code are 1.1 time constants and the last bits were voted while
the error still moved (model, logic bench by hand with the control voltage printed each cycle).
Each bit now settles for 48 cycles, which passed the case at code 17 and adds 160 cycles to every
lock (cold_ss_n16 locked after 1218 cycles against 1058).
The logic bench read the swapped code at the old last vote, so it now takes that constant from
the RTL.

1.108 A count that ended as a new one started
---------------------------------------------

With the longer trim of 1.107 the logic bench failed ratio_change: after the ratio moved from 16 to
20, the search ended on band 8 (the lock band at N = 16) instead of band 5, acquisition pumped one
way for its whole 100 cycles (the model's VCTRL reached 0.59 V), the retry failed alike, and a new
search locked too late. The ratio was written while a tracking count was in its last cycle. The
counter raised done for that window on the edge where it took the search's start, and the
sequencer took that count, made on the injected ring, as the search's first trial. The counter
now drops done when a start comes, and the sequencer ignores a done that comes with its own start.
Every case of the logic bench then passed (logic bench by hand on the fits of 1.105, model).

1.109 Window's lead taken off 5.0 GHz with the wire loads doubled
-----------------------------------------------------------------

The retime deck at ss, N = 20, at the band and control voltage that the committed fit gives (band
2, 0.345 V) ran its ring at 187.5 ps with wire = 1 and at 215.4 ps with wire = 2 (c03f715,
schematic, by hand with the blocks bench's retime_margins). With wire = 2 its lead of 0.1706 of
the ring period was therefore taken at 4.64 GHz, while the wire study's blocks bench picks its band
on its own fit at wire = 2, where the ring runs at the target, and gave 0.150 on c42fa40 (section
1.91). With the fit's periods scaled by the slow-down of 1.149, the same deck moves to band 1 at
0.401 V, where its ring ran at 187.3 ps and the lead was 0.1404. The window bench at wire = 2
takes its point in that way, scaling the fit by the bare ring's slow-down measured at the fit's
own point. The bare ring slows by 1.135 there, a little less than the deck's ring, so the bench's
point (band 1, 0.3815 V) runs about 1% below 5.0 GHz in the deck. Scaled from the opening
chain's delay, that lengthens the lead by about 0.003 of the ring period (an estimate, not run).

1.110 Select window's opening chain with the wire loads doubled
---------------------------------------------------------------

At band 1, 0.401 V (ss, N = 20, wire = 2, c03f715) the retime deck gave the times below after
fb's fall. en rose only 2 ps ahead of fbr, through a series pair of 4-fin devices into 24 fins of
gates, and the chain from fbr to sel took 52.7 ps of a 187 ps ring period. Every stage of that
chain was then sized for the opening edge. Each variant ran on the retime deck with its inner nodes
written and two divided cycles in place of four (by hand, schematic), whose lead matched
retime_margins to 0.0001 at band 2.

The table gives the times from fb's fall in ps, and the lead as a share of the ring period.

=======  ==============================================================  =====  =====  =====  ======
Variant  Change against c03f715                                          en     sx     sel    Lead
=======  ==============================================================  =====  =====  =====  ======
none                                                                     19.9   40.8   74.5   0.1404
A        en's pair 6 fins with q1b next to en, Nd4 and Nd5 8, win 6,     12.7   38.0   66.5   0.1832
         selb 10
B        as A, en's pair 8, Nd4 and Nd5 10, Nd6 16, Nd14 24              12.0   35.4   63.1   0.2011
C        as B, win 8, selb 12, sel 14                                    12.0   36.0   60.9   0.2126
=======  ==============================================================  =====  =====  =====  ======

Variant C was kept (b5c1851). With q1b's device next to en, c1x is charged through q2's device
before the window, so en's rise starts with q1b's fall. The window now opens 13.6 ps earlier at
this point, and still opens at least 0.22 of the ring period after fb's fall (ff, N = 12). The mismatch bench's
mux deck carries the new selb and sel inverters, and the mismatch bench was not rerun.

Through ``signoff sim`` at ss on b5c1851 the window bench gave a lead of 0.2141 of the ring period
with wire = 2, at band 1 and 0.3815 V after a bare-ring slow-down of 1.135, against 0.1438 on
c03f715 by hand at the same point, and 0.2303 with wire = 1 (schematic). With wire = 2 it gave
0.2398 at tt and 0.2602 at ff. The retime deck at the committed fits' own points gave every lead
0.014 to 0.056 of the ring period longer than on c03f715 at tt, ss and ff, and moved every lag by
0.010 or less (the wire-load study, section 7). The release at each committed fit's lock point (by hand with the
blocks bench's release_check, wire = 1, b5c1851) bracketed the reference edge with lead and lag
63.5/98.6 ps at tt, 59.0/114.1 ps at ss and 67.1/87.2 ps at ff, and a release kick of 2.26, 5.33
and 1.60 ps. At tt c03f715 gave 58.0/98.4 ps and a kick of 2.04 ps, so the earlier opening moves
the kick that the blocks bench passes to the model by 0.22 ps. The flag runs of the blocks bench
(acquire.flag_run by hand, same points) fired on the edge moved 1 ns early and late and stayed low
before it at every corner. After the late edge the flag stayed high to the run's end at tt and ss
and for 3 cycles at ff, and c03f715 at tt did the same. The ring, mux and flop bench at tt's lock point
(band 8, 0.3528 V, by hand with ``python3 -m mdll.rmf``) gave beta 1.2192, the replaced edge's zero
-0.477 ps, the flip -0.065 ps and a flip-to-zero gap of -0.686 codes of 0.6 ps, against 1.2193,
-0.485 ps, -0.062 ps and -0.705 codes on c03f715, while its window's lead grew from 61.3 to 67.1
ps. The mismatch bench and the loop bench were not rerun.

1.111 The flag's late bound in acquisition left out the flag master's setup
---------------------------------------------------------------------------

The late bound of 1.106 is the error at which miss falls just as selp shuts. The flag's flop has a
1-fin master (Ns19 to Ns30 in the retimer) that must follow miss's fall before fck falls, so the
transistors' flag fired on references 20 to 30 ps further in than that bound, and the model handed
over two bursts early at tt and ss. The retime bench could not show the setup, because its
reference comes right after fb.

The late bound is now read from a second deck of the retime bench in acquisition, whose reference
comes from a source of its own through the same gate, one edge a divided cycle. The first deck
gives fb's rises and the delay from ref to refg. The source then places 12 edges, each later
against fb than the one before, over 0.35 of the ring period, starting 0.03 of it past the bound
without setup. The bound is the mean of the latest error with the flag low and the earliest with
it high, so it is known to half a step (5.3 ps at N = 12, 3.2 ps at N = 20). A sweep whose flag
does not change exactly once from low to high fails the bench.

The following table gives the late bound at the committed fits' points, by hand on 39cab07
(schematic, one deck pair a point), against 'make fits' on 483a8af. The setup is the difference.
The leads of the first deck matched the fits within 0.006 of the ring period. A first run at tt
with 10 edges over 0.25 of the ring period gave 103.2 and 56.7 ps, within its step.

======  ==  ====  ===============  ===============  =====  =====
Corner  N   Band  Lag before       Lag after        Setup  CPU
                  (share / ps)     (share / ps)     (ps)   (s)
======  ==  ====  ===============  ===============  =====  =====
tt      12  12    0.385 / 128.5    0.292 / 97.4     31.1   595
tt      20  5     0.424 / 84.9     0.276 / 55.2     29.7   589
ss      12  8     0.421 / 140.2    0.290 / 96.7     43.5   619
ss      20  2     0.472 / 94.5     0.305 / 61.0     33.5   608
ff      12  15    0.361 / 120.3    0.298 / 99.4     20.9   593
ff      20  9     0.392 / 78.4     0.309 / 61.9     16.5   599
======  ==  ====  ===============  ===============  =====  =====

With these lags put by hand into copies of the committed fits, the model from the acquire bench's
starts flags the same pumped cycles as the transistors and hands over at cycle 18, 21 and 24 at
tt, ss and ff, where the transistors handed over in the sign-off run of 483a8af (gap 0 at every
corner against -6, -6 and -3). Its late bound at the start is 59.9 ps at tt (N = 18, band 6),
70.9 ps at ss (N = 16, band 4) and 81.7 ps at ff (N = 12, band 15), against a transistor flag that
was high at -71.6, -91.3 and -121 ps and low at -55.3, -76.4 and -84 ps. The circuit did not
change, so the acquire bench was not rerun. The committed fits still carry the old lags until
'make fits' runs again, and the blocks bench's two flag-bound jobs now take about 600 s of CPU
each instead of about 170 s.

A larger master to shorten the setup was not tried. The setup only flags a late reference that
the window would still have taken, which delays the hand-over by at most a burst, and the model
now carries it.

1.112 PFD and pump balance with the wire loads doubled, search at a 2 ps step
------------------------------------------------------------------------------

The charge decks of the blocks bench were rerun at ff on c03f715 (schematic, by hand with
MDLL_AT=wire=2 and wire=1, circuits unchanged since the wire-study runs of c42fa40). The balances
at code 16 are given below in ps, with the move taken from the value at 0.35 V.

=========  ====  ======  ======  ======  ======  ======  ======  ===========
Window     wire  0.25 V  0.30 V  0.35 V  0.40 V  0.45 V  Move    Slope (uA)
=========  ====  ======  ======  ======  ======  ======  ======  ===========
4.0 GHz    1     +0.52   +0.50   +0.86   +0.44   +0.12   -0.74   22.2
4.0 GHz    2     -5.10   -2.80   -1.15   -0.27   +0.82   -3.95   18.8
5.0 GHz    1     -0.10   +0.39   +0.40   +0.11   -0.17   -0.57   23.2
5.0 GHz    2     -3.14   -3.03   -1.48   -0.03   +0.80   +2.27   16.7
=========  ====  ======  ======  ======  ======  ======  ======  ===========

Setting groups of wire loads back to wire = 1 in the 4.0 GHz deck at ff, at the deck's step of
that time (2 ps at most), gave the balances at 0.25, 0.35 and 0.45 V below. The pump's own loads
did not matter, and the move seemed to follow the PFD's total delay from its input edges to the
end of its pulse, which grew by about 14 ps with wire = 2.

===============================================  ======  ======  ======
Loads at wire = 1, the rest at wire = 2          0.25 V  0.35 V  0.45 V
===============================================  ======  ======  ======
the pump's own                                   -5.04   -1.09   +0.88
the PFD's own                                    -4.12   -1.38   +1.04
the bench's nets between blocks                  -3.02   -0.80   -0.81
the PFD's own and the bench's nets               +0.44   +0.79   +0.07
===============================================  ======  ======  ======

The slope at 0.25 V, taken from the window with refg 10 ps late, fell to 15.0 uA against 20.9 uA
with the bench's window closing 50 ps later, and the balances then read -0.93, +0.14 and -0.37 ps.
This pointed at the window's close inside the late pulse's reset, and the variants of 1.113 to 1.116
aimed at it. Each was measured on the charge decks alone at ff with wire = 2 on c03f715 with the
change applied (schematic), on the 2 ps step, and none was kept.

1.113 PFD output stages doubled, on the 2 ps step
-------------------------------------------------

Every output stage of the PFD was doubled: the up and dn inverters to 14 and 12 fins, the upb and
dnb inverters to 12, the pre-drivers to 8 and the pass gates to 4. The move was -2.78 ps at 4.0
GHz (-4.61 ps at 0.25 V, -1.84 ps at 0.35 V) and -1.34 ps at 5.0 GHz. The on-time grew from 43.6
to 47.6 ps.

1.114 Wider up switches beside the doubled outputs, on the 2 ps step
--------------------------------------------------------------------

On top of 1.113 the up steering switches went from 16 to 24 fins, for more overdrive at the low
end. The up current settled in 21.5 ps against 23.4 ps, and the move was -2.75 ps at 4.0 GHz and
-1.51 ps at 5.0 GHz.

1.115 Stronger state keeper, on the 2 ps step
---------------------------------------------

The PFD's state keepers went from 2 to 8 fins, so that each state held firmly once the window's
close turns its set path off. The move was -3.80 ps at 4.0 GHz and +2.52 ps at 5.0 GHz.

1.116 Shorter reset delay, on the 2 ps step
-------------------------------------------

The reset delay's resistor went from 1 to 0.5 kohm, to end the pulse earlier. The on-time fell
only from 43.6 to 43.0 ps, since the gates of the reset loop set most of it, and the move was
-2.94 ps at 4.0 GHz and -3.21 ps at 5.0 GHz.

1.117 Window charges on too coarse a step
-----------------------------------------

The charge deck ran its balance and trim windows with a step of 2 ps at most, so each switch edge
of the pump got a few points while the current into vctrl swung by 10 to 60 uA within it. The
balances at ff with wire = 2 (4.0 GHz deck by hand on c03f715, schematic) were tested against
the step.

============  ======  ======  ======  ====================
Step at most  0.25 V  0.35 V  0.45 V  Slope at 0.25 V (uA)
============  ======  ======  ======  ====================
2 ps          -5.10   -1.15   +0.82   15.0
1 ps          -2.61   -0.73   +0.11   20.1
0.5 ps        -2.42   -0.65   -0.05   20.5
0.25 ps       -2.45   -0.65   -0.06   20.5
============  ======  ======  ======  ====================

Most of the move, the slope's fall at 0.25 V and the window's effect in 1.112 were this error. The
balance and trim windows now take 0.5 ps at most. The lone run and the acquisition points keep
2 ps. With the finer step the move at ff with wire = 2 was -1.76 ps at 4.0 GHz and -1.82 ps at 5.0
GHz on the circuits of c03f715, inside the limit by less than 0.25 ps. The step also moves the
figures at wire = 1, where the move at ff reads -1.35 and -1.11 ps at 4.0 and 5.0 GHz against
-0.74 and -0.57 ps on the 2 ps step (by hand on c03f715). The charge deck's CPU time at ff grew
from about 51 to 185 s for each ring period.

1.118 PFD output stages doubled, on the 0.5 ps step
---------------------------------------------------

The variant of 1.113 was measured again with the 0.5 ps step, and it is kept. Every output stage
of the PFD is twice its former size (up and dn inverters 14 and 12 fins, upb and dnb inverters 12,
pre-drivers 8, pass gates 4), so the pump's switch gates keep their edges with the wire loads
doubled. The balance moves of the charge decks (schematic, by hand on c03f715 with the change
applied, 0.5 ps step) are given below, beside those of the former stages on the same step.

======  ====  =======  ===============  ===============  =====================  ================
Corner  wire  Window   Move, former     Move, doubled    Balance at 0.35 V,     Pulse end after
                       stages (ps)      stages (ps)      doubled stages (ps)    fb, doubled (ps)
======  ====  =======  ===============  ===============  =====================  ================
tt      1     4.0 GHz  -0.98            -0.30            -2.60                  100.2
tt      1     5.0 GHz  -1.07            -0.44            -2.62                  97.3
ss      1     4.0 GHz  -0.66            -0.20            -4.19                  129.8
ss      1     5.0 GHz  -0.87            -0.34            -4.20                  124.8
ff      1     4.0 GHz  -1.35            -0.48            -1.21                  75.9
ff      1     5.0 GHz  -1.11            -0.81            -1.11                  75.9
tt      2     4.0 GHz  not run          -0.71            -2.54                  108.6
tt      2     5.0 GHz  not run          -0.90            -2.74                  103.7
ss      2     4.0 GHz  -1.48            -0.60            -3.85                  139.5
ss      2     5.0 GHz  no figure        no figure        no figure              137.4
ff      2     4.0 GHz  -1.76            -0.71            -1.38                  82.9
ff      2     5.0 GHz  -1.82            -0.78            -1.39                  82.4
======  ====  =======  ===============  ===============  =====================  ================

The model's trim step stays within 4% of the measured one at every point above (3.8% at tt, 4.0
GHz, wire = 1), and the pump's current reaches at least 97% of its plateau within the on-time. The
pump's DC figures do not involve the PFD and are unchanged: the matched window runs from 0.10 to
0.60 V at tt and ff and to 0.5625 V at ss, with up and down within 0.27%. The acquisition points
at 0.35 V (14 errors of 50 to 1300 ps, 2 ps step, by hand) all have the error's sign, with a slope
of 0.960, 0.973 and 0.953 of the mean DC current at tt, ss and ff and a worst departure from the
line of 2.34, 1.60 and 2.80%.

The balance at 0.35 V moves by about -1.3 ps at tt, -2.3 to -2.5 ps at ss and -0.7 ps at ff, which
the trim takes up (about two codes at ss, where the mismatch bench last left 8.13 codes of margin),
and the on-time grows by 4 to 5 ps, so the pulse ends about 5 ps later after fb's rise, 129.8 ps at
ss and 4.0 GHz against fb's fall at 125 ps. No row judges that time. The mismatch, loop and acquire
benches were not rerun with the doubled stages.

1.119 Only the last output inverters doubled, on the 0.5 ps step
----------------------------------------------------------------

To keep the state nodes' load, only the up, upb, dn and dnb inverters were doubled and the
pre-drivers and pass gates kept 4 and 2 fins. At ff with wire = 2 the move was -1.36 ps at 4.0
GHz, against -0.71 ps with every stage doubled, and at ss with wire = 2 the 5.0 GHz deck failed as
in 1.120. Not kept.

1.120 Late refg outside the 5.0 GHz window at ss with the wire loads doubled
----------------------------------------------------------------------------

At ss with wire = 2 the 5.0 GHz charge deck's window with refg 10 ps late gave 4.38 fC at 0.25 V
with the former stages and 4.63 fC with the doubled ones (0.5 ps step, by hand on c03f715,
schematic), against 0.36 fC at 4.0 GHz. The late refg sets its state after the bench's window has
closed, 60 ps after fb's rise, so the down pulse runs on until the close's own reset. The slope
then read 430 to 450 uA, and the balances came out near zero, so the balance move at 5.0 GHz passed
on a figure that measures nothing. The wire-study figure at ss (-0.12 ps on c42fa40, 2 ps step) was
most likely such a figure. The charge bench now fails when a slope lies outside half to one and a
half times the pump's DC down current. The retimer's window closes later than the bench's at the
slow corners (0.55 of the ring period after fb at ss and N = 20, in the retime bench), so the
bench's window is the harsher of the two, but the deck keeps its timing. Mended in 1.121.

1.121 Wider window device in the PFD's input gates
--------------------------------------------------

The device at the foot of each input gate's stack, switched by selr in the up half and by sel in
the down half, went from 2 to 8 fins, the size of the refg and fb devices above it, on top of the
doubled output stages of 1.118. The input gate then pulls its clock node down faster, so a
reference edge 10 ps after fb sets its state before the 5.0 GHz window closes at ss with wire =
2, and the pulse also ends earlier after fb's rise. Both changes are kept. The charge decks
(schematic, by hand on 9ca70aa, 0.5 ps step) gave the figures below.

======  ====  =======  ===========  ===================  ==============  =================
Corner  wire  Window   Move (ps)    Balance at 0.35 V    Model's trim    Pulse end after
                                    (ps)                 step error (%)  fb (ps)
======  ====  =======  ===========  ===================  ==============  =================
tt      1     4.0 GHz  -0.44        -2.55                +4.4            94.2
tt      1     5.0 GHz  -0.36        -2.61                +3.3            93.1
ss      1     4.0 GHz  -0.12        -4.08                +0.8            124.6
ss      1     5.0 GHz  -0.25        -4.24                +1.1            119.5
ff      1     4.0 GHz  -0.59        -1.18                +2.9            71.0
ff      1     5.0 GHz  -0.45        -1.21                +2.9            71.0
tt      2     4.0 GHz  -0.59        -2.49                +3.3            103.1
tt      2     5.0 GHz  -0.75        -2.58                +3.1            99.2
ss      2     4.0 GHz  -0.49        -3.88                +1.1            132.4
ss      2     5.0 GHz  -0.62        -4.08                +2.2            128.1
ff      2     4.0 GHz  -0.81        -1.36                +2.1            77.3
ff      2     5.0 GHz  -0.67        -1.45                +1.8            77.3
======  ====  =======  ===========  ===================  ==============  =================

The model's trim step stays within 4.5% of the measured one, and the pump's current reaches at
least 97% of its plateau within the on-time at every point. At wire = 1 and 4.0 GHz the pulse ends
94.2, 124.6 and 71.0 ps after fb's rise at tt, ss and ff, against 94.5, 124.0 and 71.0 ps with the
former PFD on the same step. The balance at 0.35 V lies 0.7 to 2.2 ps below the former PFD's, which
the trim takes up. The acquisition points at 0.35 V (14 errors of 50 to 1300 ps, 2 ps step, by hand
on 9ca70aa at wire = 1) all have the error's sign, with a slope of 0.960, 0.973 and 0.952 of the
mean DC current at tt, ss and ff and a worst departure from the line of 2.35, 1.58 and 2.85%. The
mismatch, loop and acquire benches were not rerun with the changed PFD, and the top level's selp
and selr nets each carry 6 more fins of gate than before.

1.122 Output buffer's chain deck without an operating point at ff
-----------------------------------------------------------------

The failure of 1.71 came from the trip search. The chain deck bisected the source's DC value with
20 cold operating points, each with the stand-in driver and the buffer's four inverters free. At
ff two of them, 3.8 and 9.5 mV above the trip at 0.3465 V, did not converge (gmin stepping,
source stepping and the transient operating point all failed, NaN on every node). A failed point
left no gap, so the bisection took the wrong branch and ended 3.7 mV off the trip, and the deck
failed on the error lines. The chain deck alone was then run by hand at the corner named
(schematic, on d0326da with each change). Three variants were tried.

- Two DC sweeps (1 mV, then 1 uV) bracketed the trip before the servo, since a sweep starts each
  point from the last one's solution. The trip converged at ff and ss, and then the .noise
  operating points of stages 3 and 4 failed at ff. Those have the stages ahead of the held node
  free at their trip.
- The DC iteration limit (itl1) at 1000 as well. ff converged, and ss failed in stage 2's .noise
  operating point, where it had converged with the default limit. A shunt conductance (gshunt) of
  1e-15 and 1e-12 S passed and failed at random in the same way.
- Every other node held during each stage's .noise. All operating points converged at tt, ss and
  ff. The stages' spectra agreed within 6e-5 with runs that held only the nodes ahead of the
  stage, so the held nodes behind it change nothing. With its input alone held, the last stage
  had read 1.64 against 1.00 nV/rtHz at 10 MHz at ff, the noise of the free stages ahead leaking
  through the 1 mohm hold.

The deck now finds the trip levels from the output back. Each stage's input is swept in 1 mV
steps with every other node held, and the level that puts its output at its own level is
interpolated. No operating point sees more than one free stage, and the servo is gone. Each node's
offset from its level, with the others held, is printed and must stay under 5 mV. The output
buffer's and the reference receiver's decks then converged at tt, ss and ff, at ss with -40 °C
and 0.665 V, at ff with 125 °C at 0.735 and 0.665 V, at tt with -40 °C and at wire = 2 at the
three corners, with every node within 0.27 mV of its level, in 0.6 to 1.7 CPU-s a deck. The white
jitter per output edge is 117.9 fs at tt and 246.4 fs at ss as before (blocks bench of the sign-off
run of 483a8af, noise log at ss), and 59.5 fs at ff, which gives the buffer a share of 0.013 ps
there. The receiver's 55.5 fs at tt is unchanged. The noise log at ff was completed with this deck
alone by ``python3 -m mdll.budget buffer``, since the buffer's share does not pass through the
loop.

1.123 Mux data devices against the worst seed's zero
----------------------------------------------------

The worst seed's mux zero at ss is 2.98 ps (seed 2) against the architecture's share of 1.3 ps
(mismatch bench, mux decks, sign-off run of 483a8af). It follows mostly the threshold difference
of the two data devices, Nma1 on ph3 and Nma3 on refg, at about 0.13 ps per mV. Three variants of
the mux's input devices were tried in a copy of the ring, each on the mismatch bench's mux deck
alone at ss over the nominal cells and seeds 1 to 8, with the ring's top at band 0 from the
ring_top bench at ss (schematic, by hand on d0326da, one process). A seed draws the same
normalized shifts whatever the fin count, so the variants compare seed by seed. None was kept,
since every fit of the present circuits would have to be written again.

The table gives the figures, the zeros, spread and delay in ps and band 0's top in GHz. The spread
is the rms of each seed's zero less the nominal one. The mux delay is ph1's fall after fb through
the ring side with nominal cells (mm_ring_ph1_ps).

========================  ============  ==========  ======  =======================  =========  ==========  ===========
Variant                   Nominal zero  Worst seed  Spread  1.78 spread and nominal  Mux delay  Band 0 top  At wire = 2
========================  ============  ==========  ======  =======================  =========  ==========  ===========
As drawn, 10 fins         +0.64         +2.98 (s2)  1.18    2.73                     50.4       6.56        5.73
Nma1 and Nma3 at 20 fins  +0.07         +1.75 (s2)  0.88    1.64                     43.6       6.51        5.71
Nma1 and Nma3 at 30 fins  -0.48         -1.16 (s5)  0.79    1.89                     40.7       6.37        5.61
All six nmos at 30 fins   -2.15         -2.90 (s5)  0.86    3.67                     34.5       5.95        5.29
========================  ============  ==========  ======  =======================  =========  ==========  ===========

With the two data devices at 30 fins the worst of the 8 seeds comes to 1.16 ps, within the share,
and band 0's top at wire = 2 keeps 0.31 GHz over the 5.3 GHz of its sign-off row (0.43 GHz as
drawn). By the architecture's rule of 1.78 sigma plus the systematic part, none of the variants meets 1.3 ps,
because widening the data devices also moves the nominal zero. ph3 and refg each carry 20 more
fins of gate, and the ring side of the mux is 9.7 ps faster, so the ring's period at the lock
point, its fits and the window's timing all change. Widening the select and foot devices as well
put the nominal zero at -2.15 ps and band 0's top at wire = 2 under 5.3 GHz. The mux decks took 33
to 40 CPU-s a variant, with 2.7 CPU-s for each ring_top run.

1.124 Flag sweep lost its windows after the retime deck's step was capped
-------------------------------------------------------------------------

The flag's late sweep places its twelve reference edges on fb times predicted from the retime
deck's acquisition run. Once that deck ran with a 2 ps step cap and the sweep deck did not, the
free ring of the sweep ran at a slightly different period, and at N = 20 the ninth edge was more
than a quarter of a ring period from its predicted fb, so 'make fits' by hand on d0326da stopped
at tt and ss ("no fb, reference or shutting near 39.603 ns", blocks bench by hand, schematic).
The sweep deck now takes the same 2 ps cap, and each swept edge is paired with the window nearest
its intended fb rather than with the nearest ring edge. The sweep then ran at every corner, with
the flag changing once along it, and took 220 to 254 CPU-s a deck.

1.125 Tracking stepped twice on one settling transient
------------------------------------------------------

With the doubled PFD output stages the pump's offset grew from 1.88 to 4.08 ps at ss and the trim
step from 1.23 to 1.44 ps (fits of 'make fits' on 7f910e2). The logic bench's far_slow_ss case
(ring 8% slow at ss, N = 12) locks near the top of the control window, where the loop gain is
lowest. Its trim ended 0.74 codes from the flip, and tracking then walked from 18 to 20 and back,
so the replaced edge came 1.78 ps from the flip against the case's 1.5 ps. A step was taken when
the window after a step agreed with the one before it, and the loop was still settling through
that window. Each step now needs two whole windows at the new code, so tracking steps at most
once every 128 cycles. far_slow_ss then tracked to 19 and stayed within 1.05 ps. The held_1pct_off
case, whose code walks to the range end with VCTRL frozen, lost lock after 1524 cycles instead of
820, so its bound was raised from 1200 to 2400 cycles, 16 steps at the new rate. The logic bench
passed every case on the new fits (by hand, model), and the planted fault that ignores flags
while tracking still failed the reference step case.

1.126 Flag sweep began with the flag the cold start left high
-------------------------------------------------------------

In the wire-load study at ss (wire = 2, blocks bench by hand on 64e1b7d, schematic) the flag's
late sweep at N = 20 read the flag high at every point, from 55.3 to 167.6 ps late. A second deck
a span earlier read it high at 12.2 ps early, low from 1.5 ps early to 60.1 ps late and high from
70.2 ps late, so the sweep stopped. The cold start's own window has no reference and leaves the
flag high, and the flag keeps a late reference flagged that it would not have flagged from low. The
first sweep's edges therefore all met a flag that was already high. A sweep now opens with a
clean reference half the early bound ahead of fb, which must leave the flag low, and is followed by
one a span earlier or later (up to three decks) when its flags do not change. At ff, N = 12 half
the early bound is 0.21 of a ring period, so the clean reference is looked for up to half a ring
period ahead of fb.

The fits were written again with the clean reference (make fits by hand, schematic, the blocks
bench's decks taken from its first run except the sweeps). The late bounds moved by at most one
point of the sweep (7 to 10 ps): at N = 12 and 20, 0.2919 and 0.2769 of the ring period became
0.2925 and 0.2907 at tt, 0.2923 and 0.3049 became 0.2964 and 0.2737 at ss, and 0.3133 and 0.3110
became 0.3078 and 0.3166 at ff. The cycle model then hands over at 18, 24 and 24 cycles at tt, ss
and ff, against 18, 21 and 24 on the first sweep (model). The acquire bench by hand on 23aaa6d
(schematic, the transistors do not depend on the fit's flag bounds) handed over at 15, 21 and 24,
so the gap is +3, +3 and 0 cycles against the row's 2. At tt the pumped cycle at 70.8 ps late
(N = 18) stayed unflagged on transistors, where the model's bound at that ratio is 0.2916 of the
ring period, about 65 ps; at ss the cycle at 74.9 ps late (N = 16) stayed unflagged against about
71 ps. The model takes the bound as a share of the ring period interpolated between N = 12 and 20
at each ratio's lock point, while acquisition runs at the preset's control voltage on a ring up
to 4.7% fast, and the sweep's points lie 7 to 10 ps apart. This is the fourth attempt at the row
acquire_model_handover, which stays open.

1.127 Divider too slow with the wire loads doubled
--------------------------------------------------

In the wire-load study the blocks bench's divider deck failed divider_top_n12 and divider_top_n20
at tt, where the settling after the clock edge came to 0.539 of a clock at 8.9285 GHz, 1.1 times
the ring's top with wire = 2. The divider deck was then run alone by hand on 7b2144c (schematic)
at each corner's clock, and it failed with wire = 2 at ff as well. At ss with wire = 2 it measured
nothing, because out never rose after the deck's settling time. The table gives the settling and
the shorter of the two high pulses at N = 12 and 20, both in clocks. Both ratios were counted
exactly wherever out ran.

======  ====  ===========  ========  ==========
Corner  Wire  Clock (GHz)  Settling  High pulse
======  ====  ===========  ========  ==========
tt      1     10.051       0.452     1.017
tt      2     8.9285       0.539     0.995
ss      1     7.3029       0.465     1.010
ss      2     6.3735       no out    no out
ff      1     13.38        0.445     1.022
ff      2     12.112       0.523     1.024
======  ====  ===========  ========  ==========

The settling is that of out's fall. At tt and 8.9285 GHz out reached 10% of the supply 44.9 ps
after the clock with wire = 1 and 60.4 ps after it with wire = 2. The clock buffer took 3.5 ps of
the increase (14.1 to 17.6 ps to clk2) and the first cell's output stage the other 12 ps (clk2 to
out settled, 30.8 to 42.8 ps, with out's fall from 90% to 10% growing from 25.7 to 36.1 ps). That
stage pulls out down through a 3-fin series pair, and the wire between the divider and the retimer
on out doubles from 1 to 2 fF.

The rise hid a second loss in the end-of-cycle flop. Its first stage (end1) rises through three
2-fin pmos in series once modin, which comes back from the next cell, has risen. With wire = 2
modinb fell 42 ps before the clock rose instead of 53 ps, and end1 had reached only 0.48 V of 0.7 V
when the clock rose, so end2 fell in 11.6 ps instead of 6.8 ps and out rose 3.8 ps later. That
late rise is what kept the high pulse near a full clock at tt. At ss with wire = 2 the second
cell's end1 peaked at 0.32 V, its end-of-cycle flop never fired and the count stopped.

1.128 Output pull-down and end-of-cycle first stage widened
-----------------------------------------------------------

In every divider cell the output pull-down pair (Nnb3c, Nnb3d) was widened from 3 to 5 fins, the
three pmos of end1's stage (Npb1c, Npb1q, Npb1m) from 2 to 4 fins and the modin inverter from 1 to
2 fins. end1 then came within 0.03 V of the supply by the clock's rise at tt and ss with wire = 2,
and the settling fell below 0.44 of a clock everywhere. The fall now led the rise, since the rise
still passes through end2, and the high pulse fell under the bench's 0.99 of a clock at tt, ss and
ff with wire = 1 (0.978, 0.982 and 0.976) and at ff with wire = 2 (0.989). The figures are in the
table of section 1.129.

1.129 Rise path balanced against the wider pull-down
----------------------------------------------------

Two variants on top of section 1.128 were tried. The second took the pull-down pair back to 4 fins.
The third kept it at 5 fins and made the rise faster, with end2's discharge pair (Nnb2d, Nnb2c) at
9 fins instead of 7 and the output pull-up (Npb3) at 14 fins instead of 10. The divider deck was
run alone by hand on 7b2144c with each variant's sizes (schematic), and the third variant's cells
are not on this revision. The table gives the settling and the shorter high pulse of N = 12 and 20,
in clocks, at each corner's clock of section 1.127. Every variant counted both ratios exactly at
every corner and wire setting.

======  ====  ==========  ==========  ==========  ==========  ==========  ==========
Corner  Wire  Settling,   High,       Settling,   High,       Settling,   High,
              variant 1   variant 1   variant 2   variant 2   variant 3   variant 3
======  ====  ==========  ==========  ==========  ==========  ==========  ==========
tt      1     0.360       0.978       0.396       0.999       0.374       1.001
tt      2     0.418       0.992       0.465       1.018       0.431       1.017
ss      1     0.369       0.982       0.406       1.004       0.383       1.006
ss      2     0.432       0.996       0.481       1.023       0.445       1.023
ff      1     0.356       0.976       0.391       0.997       0.370       0.998
ff      2     0.407       0.989       0.452       1.015       0.421       1.014
======  ====  ==========  ==========  ==========  ==========  ==========  ==========

The third variant is the one to take, since it settles 0.036 of a clock sooner than the second at ss with
wire = 2 for the same pulse margin. At tt with wire = 2 it reaches clk2 in 18.0 ps, 0.4 ps later
than before, and its output stage settles 30.2 ps after clk2 against 42.8 ps. end1 is at 0.70 V
when the clock rises. With the deck's cedge at 4 fF, which slows the clock edges to those of the
ring stage, the third variant still settled in 0.474 of a clock at tt and 0.489 at ss, both with
wire = 2 at N = 20, with high pulses of 1.018 and 1.024.

The divider's clock input is unchanged at 2 fins each side, so ph2 sees no new load. Each cell's
clock grows from 28 to 34 fins, the first cell's on the divider's own buffer and each later cell's
on the cell before it. The divider grows from 458 to 538 fins in the same 250 devices. The divider
deck's power at N = 12 rose from 55.7 to 60.1 uW at tt, from 36.4 to 39.2 uW at ss and from 87.0 to
94.2 uW at ff, all with wire = 1 at 1.1 times the top, and at tt, 4.0 GHz and N = 16 from 23.3 to
25.0 uW. At ff, 0.665 V and 125 °C the widest off devices leak 137 nA (Npb3, against the 9.1 uA of
modout's nmos keeper) and 45 nA (Nnb2d, against the 6.7 uA of end2's pmos keeper) with their node
0.1 V off the rail (operating point by hand). The hold deck (``benches/divider_hold.sp``, ff
devices at 0.665 V and 125 °C, 4.0 GHz) kept the count across the stopped clock at six points:
N = 12 at phases 0 and 7, N = 16 at 3 and 11 and N = 20 at 5 and 14. The ring, retimer and loop
benches were not run on the new cells. The cells are not yet on this revision, because the fits
and every bench that holds the divider (blocks, loop, acquire and mismatch, at wire = 1 and 2) must
run again with them. Until then the divider rows fail at wire = 2 (wire-divider on the pending
list).

1.130 Deterministic jitter rose with the doubled PFD output stages
------------------------------------------------------------------

In the sign-off run of ef88658, the first on the doubled PFD output stages (design failures 1.118
and 1.121), the closed loop's DJ came to 1.89, 1.13 and 2.04 ps at tt, ss and ff against 0.46,
0.89 and 0.49 ps in the sign-off run of 483a8af (loop bench, schematic). The rows are still met
against 6 ps, and the spur went from -52.5, -44.1 and -51.9 to -46.3, -42.7 and -44.5 dBc. Most of
the DJ is the period into the first output edge after the reference edge, 1.42, -0.90 and 1.56 ps
long against the mean (jitter budget, section 4), while the phase error at the run's end fell
(0.69, 1.85 and 0.50 ps against 1.76, 1.29 and 1.99 ps). On the same loop bench the pump's offset
grew from 0.73, 1.88 and -0.91 ps to 2.46, 4.08 and 1.13 ps, and the trim codes from 16, 17 and 14
to 18, 18 and 17. The flop's flip and the replaced period's zero moved by less than 0.25 ps at
every corner (flip -0.065, -0.123 and -0.050 ps, zero -1.48, -0.13 and -1.52 ps). No run yet
separates the PFD's change from the trim's new codes, so the cause is open. It is not mended.

1.131 Acquire bench read the wrong fb edge where selp opened after fb
---------------------------------------------------------------------

In the wire-load study at ss (wire = 2, N = 19, band 1, by hand on ef88658, schematic) the acquire
bench printed the first four pumped errors as +47.4, +65.0, +81.2 and +95.9 ps, where the cycle
model had -164.3 to -110.6 ps, the PFD's down pulse ran 149 ps longer than its up pulse and VCTRL
fell on every pumped cycle, so acquire_right_way read 0. In those cycles selp opened 2.6 ps after
fb's rise, and the bench, which takes fb as the rise inside selp, fell back to the rise nearest
the reference, one ring period late. It now takes the fb rise nearest selp's opening when none lies
inside selp. Read again from the same waves, those errors are -155.2, -138.6, -123.3 and -109.3 ps
and every pumped cycle moves VCTRL the right way. The sign-off run's acquire waves at tt, ss and ff
and the study's at tt and ff give the same errors as before. Whether selp may open after fb in
acquisition at ss with the wire loads doubled was not looked at further.


1.132 Sign-off ran past its time limits on a slower machine
-----------------------------------------------------------

The clean-clone CI of d9f96f4 (8 cores, empty HOME) ended SIGNOFF FAIL after 100.8 minutes: the
loop bench's 48-cycle transient at tt stopped on the deck runner's own limit of 3600 s of wall
time, and the blocks benches had not finished after signoff's 60 minutes, most of which they spent
waiting for decks that the loop bench of the same corner was running for both through the shared
store (design review, section 5, case E3). The release deck at tt took 256.7 CPU-s in that run, 174
CPU-s alone on the idle machine and 129 to 149 CPU-s in the run of ef88658, so the machine was
slower and its CPU times grow with its load. Causes: a limit in seconds in the runner, and benches
that waited on each other's decks. Fixes: the store is gone and every bench runs each of its own
decks; neither the deck runner nor the logic bench has a limit in seconds, and only signoff's bench
time-out (120 minutes for blocks and loop) ends a bench; the loop bench runs only its own three
decks (the loop, the step floor and the pump's DC deck) on the loop fit and the band, code and
start that 'make fits' wrote beside the committed fit, where it ran the whole characterisation and
the window sweeps again before. The blocks bench now compares its own fit with the committed one
(own row committed_fit), so a fit that no longer matches the circuits fails there. In the sign-off
it takes the flag's bounds in acquisition from the committed fit, and only 'make fits' sweeps them.
The mismatch bench reads the PFD's on-time from the charge deck's run at 0.35 V alone: 44.7 CPU-s
at tt against 391 CPU-s for the whole deck, with the same 57.393 ps (by hand, schematic). A first
clean-clone CI of this change, with the sweeps in the blocks bench, was stopped after 32 minutes:
the blocks benches had printed about 1450 CPU-s each of about 6500, at a pace that would have
passed their time-out.

1.133 Ring period off by 0.07% at 100 steps a ring period
---------------------------------------------------------

The loop run and the in-situ ring runs took 2.5 ps steps, 100 a ring period at 4.0 GHz, where 200
is the rule for jitter (design review, section 5, case E4). With injection off at the committed tt
lock point (band 8, 0.35285 V, loop deck, by hand, schematic) the ring's period over the last 16
periods was 250.014 ps at 2.5 ps and 249.832 ps at 1.25 ps, 0.18 ps a period or 2.9 ps over a
reference cycle, so the lock point itself moves with the step. The release deck at the same point
gave a release kick of +2.04 ps at 2.5 ps (the committed tt fit of fff4915) and -0.41 ps at
1.25 ps (by hand), and a loop run at 2.5 ps then started 2.3 ps off a model that carried the kick
read at 1.25 ps, against the 2 ps of the own row loop_start. The loop deck over 36.8 ns took 351
CPU-s at 2.5 ps and 624 CPU-s at 1.25 ps (1.78 times; nearly every step is the step cap) and 361
CPU-s with KLU in place of the default sparse solver, so KLU was not taken. Fix: the loop run, the
release run, the step floor and the in-situ runs that place the lock point take 1.25 ps, and the
fits were written again at that step. Acquisition and the flag's runs, judged in whole ring
periods, keep 2.5 ps. With the new fits the logic's calibration at ss ends on band 5 at 0.402 V,
where it ended on band 4 at 0.312 V, so 'make fits' measured the loop fit's lock point again on
band 5; the loop gain there is 0.117. A loop run cut from 48 to 40 reference cycles with this
change then held 13 locked closing cycles against 16 at ss (sign-off run of 9c86d6b, clean clone,
schematic), since the error came under 3 ps only at cycle 28, and the blocks bench still read the
loop_bandwidth row at the model's own band (band 4 at ss, 8.30 MHz, model), where the loop no
longer runs. Fix: the loop run is 48 reference cycles again, as the requirements set ('make
loop-fits' wrote the loop fits' stop and power window), and the row is read at N = 16 where the
logic's cold start ends. In the sign-off run of 5910bb4 (clean clone, schematic) the loop held 37,
21 and 41 locked closing cycles at tt, ss and ff, with DJ 1.49, 2.09 and 1.50 ps; at tt and ff
that is against 1.89 and 2.04 ps at 2.5 ps (sign-off run of ef88658). The bandwidth there read
11.39, 5.42 and 17.28 MHz (model on the blocks bench's fit); the loop bench's fit, in situ on band
5, gives 4.95 MHz at ss.
