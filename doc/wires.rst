==========================
olive-mdll wire-load study
==========================

1. Design
=========

On ASAP7 none of olive-mdll's analog blocks is drawn, so the layout step of the IP is a study of
its wire loads. Every schematic carries its estimated wiring as ideal capacitors to ground, 0.15 fF
on each local net inside a block and 1 fF on each net between blocks, each written
{C*wire*cfactor}. An extracted net can carry about twice the estimate, so the blocks and loop
benches were run with every wire load doubled (corner parameter wire = 2) at tt, ss and ff, and
their figures were set beside those of the sign-off run at wire = 1.

The wire loads of each circuit are counted below. The bench decks also put 1 fF on the nets that
join the block under test to its stand-in neighbours, and these double with the rest.

==============  =================  ============================
Circuit         Local, 0.15 fF     Between blocks, 1 fF
==============  =================  ============================
bias            8                  0
cp              37                 0
div23           16                 0
divider         12                 0
outbuf          3                  0
pfd             32                 0
refrx           1                  0
retime          37                 0
ring            22                 0
saff            26                 0
mdll (top)      0                  23
==============  =================  ============================

2. Runs
=======

The base figures come from the sign-off run of 42e305e (wire = 1, schematic, model where marked).
The study's figures come from runs by hand on c42fa40 at wire = 2, whose circuits are those of
42e305e and whose model carries the release's kick, the realignment far from lock and the
three-point band fit. Each run is ``MDLL_CORNER=C MDLL_AT=wire=2 MDLL_JOBS=1 SIGNOFF_DIR=...
python3 -m mdll.bench BENCH``, with ``MDLL_FIT_OUT`` on the blocks bench, and keeps signoff's folder
layout with no time-out. The runs are listed below.

======  ======  ==========  ==========  =============================================================
Bench   Corner  CPU (s)     Wall (s)    Result
======  ======  ==========  ==========  =============================================================
loop    tt      3064        2404        ended, alone on two workers
blocks  ss      2416        2324        ended, beside the blocks bench at ff
blocks  ff      2671        2544        ended, beside the blocks bench at ss
======  ======  ==========  ==========  =============================================================

The blocks bench at tt, the loop bench at ss and ff, and the mismatch, logic and flow benches were
not run at wire = 2 on c42fa40. The flow does not depend on the analog wire loads, since the logic
is synthesized and routed from rtl/ alone and no capacitor of circuits/ reaches it, so it needs no
run. The logic's cold starts at wire = 2 are those that the blocks bench runs on its own fit at
every ratio from 12 to 20 (ss and ff), and the loop bench's calibration at N = 16 (tt).

The tables below were made with ``make wires-table`` from the sign-off run of 42e305e and the
three folders above, naming the runs that were not made with ``--no-run``, so that their figures
read no run.

.. include:: wires_tables.rst

7. Select window
================

The study's blocks bench at ss gave the select window's lead at N = 20 as 0.150 of the ring period
with wire = 2 (c42fa40), against the specification's 0.167. The opening chain of the retimer, from
fbr through en's gate to sel, was then sized for the opening edge (design failures, section 1.110),
and the window bench (``python3 -m mdll.window``) holds the lead at ss with wire = 2 in its own
row, window_lead_n20_wires. That bench takes the committed fit at ss, scales its periods by the bare ring's slow-down at
the run's conditions, and runs the retime deck where the scaled fit gives 5.0 GHz.

The window bench gave the figures below through ``signoff sim`` on b5c1851, and by hand with
``python3 -m mdll.window`` on c03f715, ahead of the change (schematic). CPU is the sum of the
decks' own times as the bench prints them, of which the retime deck takes 144 to 154 s.

========  ======  ====  ===========  ====  =========  ======  ======  ========
Revision  Corner  Wire  Slow-down    Band  VCTRL (V)  Lead    Lag     CPU (s)
========  ======  ====  ===========  ====  =========  ======  ======  ========
c03f715   ss      2     1.135        1     0.3815     0.1438  0.5891  163
b5c1851   ss      2     1.135        1     0.3815     0.2141  0.5827  157
b5c1851   ss      1     1            2     0.345      0.2303  0.5629  151
b5c1851   tt      2     1.092        4     0.3505     0.2398  0.5262  152
b5c1851   ff      2     1.060        8     0.3507     0.2602  0.4657  156
========  ======  ====  ===========  ====  =========  ======  ======  ========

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

The blocks and loop benches were not rerun with wire = 2 after the change.

8. Summary
==========

At ff the PFD and pump balance over the control window (pump_balance_move) failed with wire = 2, at
-3.95 ps against the limit of 2 ps, and the same charge decks at 5.0 GHz gave +2.27 ps (by hand on
c03f715, schematic, design failures, section 1.112). Most of that move came from the charge deck's 2
ps step. On a 0.5 ps step the former PFD gave -1.76 and -1.82 ps (design failures, section 1.117).
The PFD's output stages are now doubled and its input gates pull down faster, and on the charge
decks by hand the moves stay within 0.82 ps at tt, ss and ff with either wire setting (schematic,
design failures, sections 1.118 and 1.121). The balance bench runs the blocks bench's charge decks
alone and judges both moves at ff with wire = 2 in rows of its own (pump_balance_move_wires and
pump_balance_move_5ghz_wires). Its runs by signoff sim at ff on 9ca70aa (schematic) gave the
figures below, in 353 and 359 CPU seconds at wire = 1 and 2.

=========  ======================  ======================
wire       Move at 4.0 GHz (ps)    Move at 5.0 GHz (ps)
=========  ======================  ======================
1          -0.59                   -0.45
2          -0.81                   -0.67
=========  ======================  ======================

At ss with wire = 2 the 5.0 GHz deck's refg 10 ps late had missed the bench's window with the
former PFD, so its balance measured nothing. The wire-study figure there (-0.12 ps) was such a
figure, and with the present PFD the move is -0.62 ps (design failures, sections 1.120 and 1.121).
The select window's lead on fb at N = 20 failed at ss in that run, at 0.150 of the ring period
against 0.167 (0.191 at wire = 1, design failures, section 1.91), and lost 0.014 at ff (0.250 to
0.235). After the retimer's change the window bench gives 0.2141 at ss with wire = 2 (section 7).

The ring slows at the top of band 0, so the highest frequency falls from 6.50 to 5.69 GHz at ss
and from 11.86 to 10.76 GHz at ff, and the lowest falls from 1.52 to 1.44 GHz at ss and from 2.68
to 2.58 GHz at ff. The least band overlap grows by 0.9 to 2.4 points.

The lock point moves one band at ss (band 4 to 3, 0.326 V) and at ff (band 13 to 12, 0.347 V),
and one band at tt in the loop bench (band 8 to 7, 0.353 V). At ff the logic's cold start now
ends on band 12 at N = 16, which is the lock point of that fit, and every ratio from 12 to 20
locks in 4.17 us, as at ss and as the loop bench's calibration at tt (model). The lock time at ff
with wire = 2, missing in the earlier study (design failures, section 1.56), is therefore 4.17 us.
These lock times come from the model before acquisition and the longer trim settling, in the
wire-study run of c42fa40. At wire = 1 the sign-off run of 483a8af gives 4.86 to 4.90 us (model),
and the study has not been rerun at wire = 2 on that revision.

On band 3 at ss the realignment factor falls from 1.26 to 0.97 and the one-cycle map moves from
-0.45 to -0.14, so both gain margin, while the flip-to-zero gap grows from -0.55 to -0.70 codes.
At ff these three move by 0.07 or less. The loop bandwidth falls by 1.0 MHz at ss and 0.4 MHz at ff,
while the greatest over N = 12 to 20 at ff rises from 18.78 to 19.90 MHz, 0.1 MHz inside its 20
MHz limit (model).

The loop bench at tt ran to its end. The deterministic jitter is 0.44 ps (1.33 ps at wire = 1),
the 250 MHz spur -50.7 dBc (-50.6 dBc), the power 0.520 mW (0.513 mW), and the loop locks for 36
closing cycles (38). The first replaced edge after the release lies 0.33 ps from the model's
(loop_start, 0.11 ps at wire = 1), and model_agreement is 3.7% (4.6%), both on the present model.

The loop bench at ss and ff was last run at wire = 2 on 38ec37f, before the release's kick and
the far realignment (schematic, against the sign-off run of f104512). At ss it gave loop_start 7.99
ps and model_agreement 40.0%, and at ff deterministic jitter 1.63 ps and a spur of -46.2 dBc.
Those figures were not rerun on the present model, so they stand as figures of that earlier model.

In order, the margins that moved most in the wire-study runs of c42fa40 are pump_balance_move at
ff (since mended), the window lead at N = 20 at ss (since mended, section 7), pump_balance_move_5ghz at ff (since
mended), the bandwidth at every ratio at ff, the balance move at ss and range_high at ss.
