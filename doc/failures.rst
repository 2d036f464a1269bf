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
about -1 to -1.2 times itself from one cycle to the next. Both stay open: the next steps are
matched input slopes at the PFD and the flop (the reference
through a stage like the ring's), a longer PFD on-time for more trim range, and a bench of the
replaced period against reference delay (the ring, mux and flop bench).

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
