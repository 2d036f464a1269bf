==========================
olive-mdll wire-load study
==========================

1. Design
=========

On ASAP7 none of olive-mdll's analog blocks is drawn, so the layout step of the IP is a study of
its wire loads. Every schematic carries its estimated wiring as ideal capacitors to ground, 0.15 fF
on each local net inside a block and 1 fF on each net between blocks, each written
{C*wire*cfactor}. An extracted net can carry about twice the estimate, so the benches are run with
every wire load doubled (corner parameter wire = 2) and their figures are set beside those of a
sign-off run at wire = 1.

The wire loads of each circuit are counted below, from the netlists in circuits/ on d0326da. The
bench decks also put 1 fF on the nets that join the block under test to its stand-in neighbours,
and these double with the rest.

==============  =================  ============================
Circuit         Local, 0.15 fF     Between blocks, 1 fF
==============  =================  ============================
bias            8                  0
cp              37                 0
div23           31                 0
divider         12                 0
outbuf          3                  0
pfd             32                 0
refrx           1                  0
retime          81                 0
ring            22                 0
saff            26                 0
mdll (top)      0                  26
==============  =================  ============================

2. Runs
=======

The study runs the blocks, loop and acquire benches at tt, ss and ff and the mismatch bench at tt
and ss, each by hand with ``MDLL_AT=wire=2`` through ``make wires``. Each run keeps signoff's folder
layout under build/wires with no time-out. The blocks bench of a corner writes that corner's fit at
wire = 2, and the acquire and mismatch benches of the corner start from it, as the logic's search
and calibration would run on the slowed ring. The loop bench measures its own fit at the run's
conditions, as it does in the sign-off. The blocks and loop benches of a corner share the decks
they have in common.

The base figures come from the sign-off run of ef88658 (wire = 1, a clean clone's ``.ci/run``).
The study's figures come from runs by hand on the circuits of ef88658, listed below. The benches
of the last runs are those of 2085b6d (blocks, loop and acquire at tt and ff, loop at ss),
ef88658 (blocks at ss), 64f198c (mismatch at tt), 66d41f9 (mismatch at ss, with the flop deck's
longer stop time) and a50ce78 (acquire at ss), which differ from ef88658's only where the study
found them wanting. The
blocks and loop benches at ss stopped at first on the flag's late sweep, which began with the flag
the cold start had left high (design failures 1.126), and the blocks bench at ss then stopped on a
divider deck with no output. Both benches were mended (the divider that never rises now counts as
a divider that does not count) and every bench of the study was run again. Each rerun took the
decks of the earlier passes from the study's store, so the CPU times that the benches printed are
not their own and are not given.

========  ======  ===================================================================================
Bench     Corner  Result
========  ======  ===================================================================================
blocks    tt      ran to its end; the divider does not count at 1.1 times the top (8.12 GHz)
blocks    ss      ran to its end; the divider's output never rose at 1.1 times the top (5.79 GHz)
blocks    ff      ran to its end; the divider does not count at 1.1 times the top (11.01 GHz)
loop      tt      ran to its end
loop      ss      ran to its end
loop      ff      ran to its end
acquire   tt      ran to its end
acquire   ss      ran to its end, read again after the bench's reading of fb was mended
acquire   ff      ran to its end
mismatch  tt      ran to its end
mismatch  ss      ran to its end after the flop deck's stop time was lengthened
========  ======  ===================================================================================

The mismatch bench was not run at ff, where it has no row. The logic and flow benches were not run
at wire = 2. The logic is synthesized and routed from rtl/ alone and no capacitor of circuits/
reaches it, and its bench closes its loops around the model. The own rows at wire = 2
(range_high_wires, window_lead_n20_wires, pump_balance_move_wires and
pump_balance_move_5ghz_wires) are judged by the sign-off itself and appear among the datasheet's
rows.

The tables of sections 3 to 6 were made with ``make wires-table`` from the base run and the
study's folders, which runs ``python3 -m mdll.wires``. A run that was not made or failed is named
with ``--no-run`` and its figures read no run. A run that stopped before its end is named with
``--partial``, and a figure it never reached reads not reached. Every figure says whether it
comes from the schematic or from the model. The first table of each corner holds the figures that
the study follows, and the tool fails if one of them has neither a row nor a description. A
figure that no row rates at that corner (the power at ss and ff, the mismatch bench's DJ at ss) is
given with no limit and no margin. Section 6 ranks the margins that moved most and lists every
row outside its limit in either run, pass or fail rows included.

Earlier runs of the study are cited elsewhere by revision: those of e7e4739, those of c42fa40
(blocks bench at ss and ff, loop bench at tt) and those of 38ec37f (loop bench at ss and ff). They
predate the acquisition state, the PFD's change of section 8 and the retimer's change of section 7,
and the tables below supersede their figures.

.. include:: wires_tables.rst

7. Select window
================

The study's blocks bench at ss gave the select window's lead at N = 20 as 0.150 of the ring period
with wire = 2 (c42fa40, schematic), against the specification's 0.167. The opening chain of the
retimer, from fbr through en's gate to sel, was then sized for the opening edge (design failures,
sections 1.109 and 1.110). The window bench (``python3 -m mdll.window``) holds the lead at ss with
wire = 2 in its own row, window_lead_n20_wires. It scales the committed fit's periods by the bare
ring's slow-down at the run's conditions and runs the retime deck where the scaled fit gives
5.0 GHz.

The window bench gave the figures below through ``signoff sim`` on b5c1851, and by hand with
``python3 -m mdll.window`` on c03f715, ahead of the change (schematic).

========  ======  ====  ===========  ====  =========  ======  ======
Revision  Corner  Wire  Slow-down    Band  VCTRL (V)  Lead    Lag
========  ======  ====  ===========  ====  =========  ======  ======
c03f715   ss      2     1.135        1     0.3815     0.1438  0.5891
b5c1851   ss      2     1.135        1     0.3815     0.2141  0.5827
b5c1851   ss      1     1            2     0.345      0.2303  0.5629
b5c1851   tt      2     1.092        4     0.3505     0.2398  0.5262
b5c1851   ff      2     1.060        8     0.3507     0.2602  0.4657
========  ======  ====  ===========  ====  =========  ======  ======

The retime deck at the committed fits' own bands and control voltages gave the margins below, by
hand with the blocks bench's retime_margins, before (c03f715) and after (b5c1851) the change
(schematic). With wire = 2 the ring runs about 15% slower at the same band and control voltage,
so the two rows at ss with wire = 2 are taken that far below their target frequencies.

======  ==  ====  ====  =========  ===========  ==========  ===========  ==========
Corner  N   Wire  Band  VCTRL (V)  Lead,        Lag,        Lead,        Lag,
                                   c03f715      c03f715     b5c1851      b5c1851
======  ==  ====  ====  =========  ===========  ==========  ===========  ==========
tt      12  1     12    0.346      0.2586       0.3876      0.2784       0.3877
tt      20  1     5     0.352      0.2217       0.4985      0.2500       0.5027
ss      12  1     7     0.317      0.2390       0.4560      0.2680       0.4544
ss      20  1     2     0.345      0.1842       0.5529      0.2303       0.5629
ss      12  2     7     0.317      0.2262       0.4830      0.2625       0.4736
ss      20  2     2     0.345      0.1706       0.5714      0.2268       0.5669
ff      12  1     15    0.258      0.2806       0.3370      0.2947       0.3382
ff      20  1     9     0.354      0.2471       0.4391      0.2672       0.4410
======  ==  ====  ====  =========  ===========  ==========  ===========  ==========

In the present study the blocks bench takes the window's margins at N = 12 and 20 on its own fit
at wire = 2, so the leads and lags of sections 3 to 5 are taken at the target frequencies.

8. PFD and pump balance
=======================

At ff the balance of the PFD and pump over the control window (pump_balance_move) failed with
wire = 2 in the runs of c42fa40, at -3.95 ps against the specification's 2 ps (design failures,
section 1.55). Most of that move came from the charge deck's 2 ps step, and on a 0.5 ps step the
former PFD gave -1.76 and -1.82 ps at 4.0 and 5.0 GHz (design failures, sections 1.112 and 1.117).
The PFD's output stages are now doubled and its input gates pull down faster (design failures,
sections 1.118 and 1.121). At ss with wire = 2 a reference 10 ps late had missed the 5.0 GHz
deck's window with the former PFD, so that balance measured nothing (design failures, section
1.120).

The balance bench runs the blocks bench's charge decks alone and judges both moves at ff with
wire = 2 in rows of its own (pump_balance_move_wires and pump_balance_move_5ghz_wires). Its runs
by ``signoff sim`` at ff on 9ca70aa (schematic) gave the figures below, in 353 and 359 CPU seconds
at wire = 1 and 2.

=========  ======================  ======================
wire       Move at 4.0 GHz (ps)    Move at 5.0 GHz (ps)
=========  ======================  ======================
1          -0.59                   -0.45
2          -0.81                   -0.67
=========  ======================  ======================

The present study's blocks bench measures both moves at every corner with wire = 2, and sections
3 to 5 give them.

9. Summary
==========

The figures below are those of sections 3 to 5, from the sign-off run of ef88658 at wire = 1 and
the wire-study run of ef88658 at wire = 2.

The highest frequency moves from 6.64 to 5.79 GHz at ss, the slowest corner, against the
specification's 5.0 GHz. The lowest frequency moves from 2.71 to 2.60 GHz at ff, against its
3.0 GHz, and the least band overlap grows by 1.0 to 2.5 points (schematic).

The lock band moves down by one at every corner with the same control voltage within 13 mV: band
8 to 7 at tt, 4 to 3 at ss (0.312 to 0.325 V) and 13 to 12 at ff. The realignment factor moves
from 1.258 to 1.102 at ss and by at most 0.02 elsewhere, the one-cycle map at ss from -0.446 to
-0.270, and the flip-to-zero gap by at most 0.06 codes (schematic).

The select window's least lead is 0.215 of the ring period at ss and N = 20 (0.232 at wire = 1),
and its least lag 0.356 at ff and N = 12 (0.338), against the specification's 0.167 (schematic).
The pump's balance moves by at most 0.81 ps at 4.0 GHz and 0.75 ps at 5.0 GHz over the control
window, at ff and tt, against its 2 ps (schematic).

In the closed loop at 4.0 GHz and N = 16 the deterministic jitter is 1.02 ps at worst (tt, against
2.04 ps at ff with wire = 1), the 250 MHz spur at worst -51.1 dBc (ss, against -42.7 dBc) and the
largest subharmonic -75.5 dBc at 1/16 of the reference frequency (ss, schematic). The model
agreement at ss grows from 11.7 to 19.7% against the specification's 20%, the closest margin of
the study. The power at tt is 0.533 mW against 0.524 mW (schematic).

The loop bandwidth at N = 16 moves from 8.27 to 7.29 MHz at ss and by at most 0.44 MHz elsewhere,
and over N = 12 to 20 it lies within 5.27 to 19.89 MHz (model).

The worst residual of the band search at the preset is -14.14% at ff (model). From it the acquire
bench hands over at cycle 21 at ff against 24 at wire = 1 (schematic), and the cycle model's
hand-over lies 0 cycles from the transistors' there, 3 at tt and 6 at ss (model). At ss (N = 19,
band 1) selp opened 2.6 ps after fb's rise in the first pumped cycles, so the bench's reading,
which looked for fb inside selp, first took the ring edge after the reference (+47 to +96 ps where
the model has -164 to -111 ps). The reading now takes the fb rise nearest the window's opening
when none lies inside it, which changes no figure of the sign-off run, and gives -155 to -109 ps
there, every pumped cycle the right way. The lock time is 4.96 us at worst over N = 12 to 20
(ss), against the specification's 6 us (model).

The mismatch bench leaves the worst seed 10.38 codes inside the trim range at tt and 12.25 at ss,
and its worst DJ after trim is 3.02 ps at tt and 2.03 ps at ss (model, with each seed's block
figures from the schematic).

In order, the margins that moved most are the realignment factor at ss (its margin to 1.3 grew),
the reference spur at every corner (margin grew), the model agreement at ss (lost 8.0 points), the
greatest bandwidth over the ratios at ff (0.11 MHz left to 20 MHz), the one-cycle map at ss and
the highest frequency at ss (0.79 GHz left). The rows outside their limit in either run are the
divider's two rows at every corner with wire = 2 (design failures 1.127, mended by hand in 1.128
and 1.129 but not on this revision) and acquire_model_handover at tt and ss in both runs.
