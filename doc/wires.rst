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
come from the wire-study run of 24719b2 at wire = 2 (schematic), whose circuits and bench decks are
those of f104512 except for the output buffer bench's input-edge lines (design failures, section
1.54), which feed no row and no model parameter. Its blocks and loop code differs from f104512's
only in the loop bench's model flop sign, which is no row, and in decks that were no longer read.
The loop benches at ss and ff started from 38ec37f, which differs from 24719b2 only in the Makefile.

A short deck was run first to check that the parameter reaches the decks. The ring_top deck at ss
with ``signoff sim signoff/mdll.toml ring_top --corner ss --at wire=2`` gave band 0 at 5.619 GHz
at 0.45 V, the figure of the range_high_wires row in the sign-off run of f104512, and every header
and deck of the study carries ``.param wire=2``.

Each bench of the study ran once for each corner with one worker (MDLL_JOBS=1), with at most two
ngspice processes of the study at a time until 03:00 UTC and four after. The runs that were made
are listed below, including those that failed.

============  ======  ============================================  =======  ====================================================================
Bench         Corner  Command                                       Commit   Result
============  ======  ============================================  =======  ====================================================================
blocks        ss      ``signoff sim ... blocks --at wire=2``        e7e4739  failed in the output buffer bench (design failures, section 1.54)
blocks        ss      ``signoff sim ... blocks --at wire=2``        cc17ec8  stopped by signoff's 40-minute time-out in the divider decks
loop          tt      ``signoff sim ... loop --at wire=2``          e7e4739  stopped by signoff's 60-minute time-out in the loop transient
loop          ss, ff  ``MDLL_AT=wire=2 python3 -m mdll.bench loop`` 38ec37f  LOOP_SS_FF
loop          tt      ``MDLL_AT=wire=2 python3 -m mdll.bench loop`` 24719b2  LOOP_TT
blocks        ss      ``MDLL_AT=wire=2 python3 -m mdll.bench blocks`` 24719b2  BLOCKS_SS
blocks        tt, ff  ``MDLL_AT=wire=2 python3 -m mdll.bench blocks`` 24719b2  BLOCKS_TT_FF
============  ======  ============================================  =======  ====================================================================

The two time-outs come from run time, not from the circuits. With one worker a bench, the loop
transient at tt took more than 32 CPU-minutes at wire = 2 against 28.4 at wire = 1, and the bench's
decks before it run one after another, so the bench passed its 60 minutes. The study's runs by hand
(``make wires``) set the corner parameter with MDLL_AT, build the same header inline in each deck,
and keep signoff's folder layout, with no time-out. The mismatch, ring_top (beyond the check above),
logic and flow benches were not run at wire = 2.

.. include:: wires_tables.rst

CLOSING
