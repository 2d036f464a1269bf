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

The base figures come from the sign-off run of f104512 (wire = 1, schematic). The study's figures
come from the wire-study run of 24719b2 at wire = 2 (schematic). Its circuits and bench decks are
those of f104512 except for the output buffer bench's input-edge lines (design failures, section
1.54), which feed no row and no model parameter, and its blocks and loop code differs from
f104512's only in the loop bench's model flop sign, which is no row, and in decks that were no
longer read. Some of its benches started from the earlier commits named below, whose blocks and
loop code is the same.

A short deck was run first to check that the parameter reaches the decks. The ring_top deck at ss
(``signoff sim signoff/mdll.toml ring_top --corner ss --at wire=2``) gave band 0 at 5.619 GHz at
0.45 V, the figure of the range_high_wires row in the sign-off run of f104512, and every header
and deck of the study carries ``.param wire=2``.

Each bench ran with one worker (MDLL_JOBS=1), with at most two ngspice processes of the study at a
time until 03:00 UTC and four after. A signoff run is ``signoff sim signoff/mdll.toml BENCH
--corner C --at wire=2 -j 1``, and a run by hand is ``MDLL_CORNER=C MDLL_AT=wire=2 MDLL_JOBS=1
SIGNOFF_DIR=... python3 -m mdll.bench BENCH`` (``make wires``), which builds the same header inline
in each deck and keeps signoff's folder layout, with no time-out. Every run that was made is listed
below, including those that failed or were stopped.

======  ======  ============  =======  =======================================================================
Bench   Corner  Started with  Commit   Result
======  ======  ============  =======  =======================================================================
blocks  ss      signoff sim   e7e4739  failed in the output buffer bench (design failures, section 1.54)
blocks  ss      signoff sim   cc17ec8  stopped by signoff's 40-minute time-out in the retime and divider decks
loop    tt      signoff sim   e7e4739  stopped by signoff's 60-minute time-out in the loop transient
loop    ss      by hand       38ec37f  ended
loop    ff      by hand       38ec37f  ended
loop    tt      by hand       24719b2  stopped by hand in its ring decks, since it could not end in time
blocks  ss      by hand       24719b2  stopped by hand in its early decks, since the run before had its figures
blocks  tt, ff  by hand       24719b2  ended, at ff with no lock time (design failures, section 1.56)
======  ======  ============  =======  =======================================================================

The two time-outs come from run time, not from the circuits. With one worker, the loop transient at
tt took more than 32 CPU-minutes at wire = 2 against 28.4 at wire = 1, and the bench's decks run one
after another, so the bench passed its 60 minutes. The machine then carried a load of 13 to 19 on
8 cores, which slowed every run by hand about twofold. The mismatch, ring_top (beyond the check
above), logic and flow benches were not run at wire = 2.

The tables below were made with ``python3 -m mdll.wires`` from the sign-off run of f104512 and the
study's six folders (the signoff runs of blocks at ss and loop at tt, and the runs by hand of the
rest), naming each run that stopped before its end with ``--partial`` and the lock time that the
blocks bench at ff did not print with ``--no-figure``.

.. include:: wires_tables.rst

7. Summary
==========

The margin that moved most is the PFD and pump balance over the control window (pump_balance_move),
which fails at ff with wire = 2 (-3.95 ps against the limit of 2 ps, -0.74 ps at wire = 1) and
loses most of its margin at ss (-1.60 ps) and half of it at tt (-1.10 ps). The balance moves
mostly at the low end of the window, and the charge slope falls, as the pump's switch nodes settle
later inside the PFD's on-time (design failures, section 1.55). It is the one row whose figure the
doubled wire loads take past its limit, and the lock time at ff is left without a figure (below).

The ring slows by 9 to 12.5% at the top of band 0 and by 4 to 5% at the bottom of band 15. The
highest frequency falls from 6.50 to 5.69 GHz at ss, so range_high keeps 0.69 of its 1.50 GHz
margin there, and the lowest frequency also falls, so range_low gains margin (2.68 to 2.58 GHz at
ff). The least band overlap grows by 0.9 to 2.4 points.

The lock point moves one band faster at tt (band 7 to 6) and at ss (band 4 to 3) at much the same
control voltage. At ff the lock point on the fit lies on band 11, but the logic's cold start on
that fit ends its band search on band 12, and its case reports a missed check (band 12 where it
expects band 10 or 11). The loop bench then locks on band 12 at 0.347 V, against band 12 at 0.328 V
at wire = 1.

On band 3 at ss the realignment factor falls from 1.26 to 0.97, so the one-cycle map moves from
-0.45 to -0.14 and both gain margin, while the flip-to-zero gap grows from -0.55 to -0.70 codes
and keeps 0.30 of its 0.45 codes of margin. At tt and ff these three move by 0.05 or less. The
loop bandwidth falls by 0.4 to 0.7 MHz (model), and the ring, mux and flop bench holds its period
within 0.1 ps of 250 ps. The trim step grows from 0.87 to 1.02 ps a code at tt and from 0.68 to
0.86 ps at ff, so half a step (0.51 ps at tt) lies further above the 0.3 ps that the plan's DJ
budget gives the trim.

The lock time (model) stays 4.17 us at tt, and the loop bench's calibration gives the same at ss.
At ff the blocks bench gives no lock time, because the logic's cold start ends on band 12 and
misses its case's check of the band nearest the target (design failures, section 1.56), so the
lock_time row would read not measured there. The random-jitter estimate at tt moves from 0.71 to
0.67 ps (model).

The loop bench ran to its end at ss and ff. At ss the deterministic jitter grows from 0.75 to 2.39
ps and keeps 3.61 of its 5.25 ps of margin, the 250 MHz spur moves from -45.7 to -44.9 dBc and the
largest subharmonic (at a sixteenth of the reference) from -71.4 to -75.8 dBc. At ff the jitter
grows from 0.44 to 1.63 ps, the spur from -56.5 to -46.2 dBc (10.3 dB of its 24.5 dB of margin
lost) and the largest subharmonic from -126.9 to -107.9 dBc, now at half the reference. The loop
locks for 37 and 41 closing cycles (34 and 35 at wire = 1) and draws 0.42 and 0.66 mW (0.41 and
0.63 mW). At ff model_agreement improves from 9.95 to 4.34%. The two rows that already failed at
ss move further out: the first ring period after the release is 261.6 ps against 251.3 ps in situ
(255.5 ps at wire = 1), so loop_start goes from 4.85 to 7.99 ps and model_agreement from 24.2 to
40.0%. Those two figures are against the model of that run, which had neither the release's kick nor the realignment far from lock that the model carries since (design failures, sections 1.49 and 1.75). The loop at tt has no wire = 2 figure for jitter, spur or power, so the power row (rated at
tt alone) was not judged at wire = 2 (section 2).

The select window's lead on fb at N = 20 loses 40% of its margin at tt (0.222 to 0.200 of the ring
period against 0.167) and 18% at ff, and was not reached at ss, where it is least at wire = 1
(0.184).

In order, the margins that moved most are pump_balance_move (fails at ff), loop_start and
model_agreement at ss (already failing, 3.1 ps and 15.7 points worse), range_high at ss, the
reference spur at ff, the N = 20 window lead at tt, the flip-to-zero gap at ss and the
deterministic jitter at ss and ff.
