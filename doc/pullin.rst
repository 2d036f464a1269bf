==================
olive-mdll pull-in
==================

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
as refg, which the gate's enable (en) lets through from 134 to 150 ps ahead of fb's rise. The
following table gives the window's edges and the PFD's on-times against fb's rise (the divided ring
edge), read from the ten-cycle runs of section 4 (schematic). The on-times are read on the run's
2.5 ps step.

=========================================  ==============  ==============  ==============
Edge or on-time, from fb's rise (ps)       tt              ss              ff
=========================================  ==============  ==============  ==============
sel opens                                  -66.6 to -58.4  -61.1 to -53.2  -71.6 to -63.1
sel closes, refg made by en                71.0 to 72.0    90.0 to 90.5    60.6 to 62.6
sel closes, reference edge inside          78.1 to 116.7   114.1 to 128.2  61.0 to 107.2
sel closes at the deadline                 112.7 to 115.4  124.3 to 126.8  105.3 to 108.4
UP less DN, slow start outside the window  62.5 to 65.0    55.0 to 57.5    67.5 to 70.0
DN, fast start outside the window          180.0           222.5 to 227.5  150.0 to 155.0
=========================================  ==============  ==============  ==============

Outside the window the two sides behave differently, and neither brings the ring edge to the
reference.

- Ring slow (reference early). The reference has risen before en opens, so refg rises with en, on
  the ring's own timing. refg is already high when sel opens, so the mux takes it as soon as ph2
  has fallen and the PFD sets UP at the window's opening. The replaced edge moves by a fixed 29 to
  53 ps whatever the error, and the pump gets a fixed net UP on-time equal to the window's lead on
  fb. The phase error therefore keeps growing by the ring's frequency error less that fixed shift,
  cycle after cycle, until the frequency error has been pumped out.
- Ring fast (reference late). The reference comes after sel has closed, or after en has closed, so
  no refg edge arrives in the window. The ring waits for the deadline, which holds its edge for 93
  to 111 ps, and the PFD's DN runs from fb until the window closes and the reset has passed. The
  error keeps most of its size from cycle to cycle, and it grows while the ring's frequency error
  exceeds that hold.

The model (``model.run_loop``) clips the error to half a ring period (125 ps) and moves the ring
as though the reference had come at the clip, with a pump charge of the clipped error times the
pump current. The ring's shift (``Fit.realign``) is beta (dt - zero) near lock and follows the far
decks' points for a reference more than 5 ps early, carried past the last point (25 ps) on its
last segment:

    e[k+1] = clip(e[k]) + realign(clip(e[k])) + N T(V[k+1]) - T_ref

Section 5 compares both with the transistors.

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
took 465 to 483 CPU-s each at tt and ss and 549 to 553 CPU-s at ff, so a corner costs 16 to 19
CPU-minutes.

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
loop to 9 to 24% (the loop bench's step response in the sign-off run of f104512), and at the 4 to
5 mV a cycle of a saturated pump a 20% error in charge moves the crossing of a 15 to 30 mV
pull-in by about one cycle.

4. Results
==========

4.1 Summary
-----------

The following table gives each start's figures (schematic, with the model alongside). Slow is the
start 5% under 4.0 GHz. The decks were run by ``make pullin``'s command at each corner, on the fits
that ``make fits`` wrote on the present circuits before their release kick and far shifts were
added, and the figures are those of ``python3 -m mdll.pullin fits/CORNER.json --waves
build/pullin/CORNER`` on the same runs. That checks that each run's deck is exactly the one the
committed fits give, reads its waves, runs the model with the kick and the far shifts and judges
with the rule of section 3. The runs' own
judgement used a right-way rule that looked at the direction of the move alone, and it differs
at ff only, in cycle 10 of the slow start and cycle 4 of the fast start.

======  =====  ====  ===========  ===============  ============  ============  ================  =======
Corner  Start  Code  Start VCTRL  Frequency error  Window cycle  Window cycle  Wrong-way cycles  Verdict
                     (mV)         (ps a cycle)     (schematic)   (model)       (schematic)
======  =====  ====  ===========  ===============  ============  ============  ================  =======
tt      slow   17    288.82       210.5            none          3             0                 miss
tt      fast   17    336.81       -190.5           5             3             1                 miss
ss      slow   17    271.62       210.5            none          5             0                 miss
ss      fast   17    350.89       -190.5           5             3             0                 miss
ff      slow   14    309.48       210.5            none          3             1                 miss
ff      fast   14    345.84       -190.5           5             3             2                 miss
======  =====  ====  ===========  ===============  ============  ============  ================  =======

The model moves VCTRL the right way in every cycle of every start. The first error after the
release agrees with the model's, which carries the fit's release kick, to within 2.7 ps at tt and
ff. At ss the transistors start 13.1 ps later than the model from the slow start and 5.8 ps from
the fast one (229.0 against 215.9 ps and -179.3 against -185.1 ps).

4.2 tt
------

The logic's calibration on the tt fit ends on band 7 at code 17 (straight 16, swapped 17), and the
fit's lock point is 312.97 mV. The following table gives the slow start, from 288.82 mV.

=====  =====  =====  ======  ======  =====  ====  =========  ======  =========
Cycle  Error  Model  VCTRL   Model   UP     DN    Model net  Inside  Right way
       (ps)   (ps)   (mV)    (mV)    (ps)   (ps)  (ps)
=====  =====  =====  ======  ======  =====  ====  =========  ======  =========
1      212.1  213.8  288.80  288.82  112.5  50.0  125.1      no      yes
2      352.9  137.8  290.73  292.88  115.0  50.0  125.1      no      yes
3      477.1  101.6  292.67  296.94  112.5  50.0  101.7      no      yes
4      584.4  80.2   294.62  300.24  112.5  50.0  80.3       no      yes
5      675.1  64.3   296.55  302.85  112.5  50.0  64.3       no      yes
6      749.2  51.1   298.47  304.93  112.5  50.0  51.2       no      yes
7      807.0  40.9   300.38  306.60  112.5  50.0  41.0       no      yes
8      848.6  32.7   302.28  307.93  112.5  50.0  32.7       no      yes
9      874.2  26.1   304.16  308.99  112.5  50.0  26.2       no      yes
10     883.7  20.9   306.04  309.84  112.5  50.0  21.0       no      yes
after                307.90  310.52
=====  =====  =====  ======  ======  =====  ====  =========  ======  =========

The following table gives the fast start, from 336.81 mV. VCTRL reaches the lock point at the
start of cycle 5 (the ring 1.4 ps a cycle slow) with the phase error still at -87 ps, and the DN
charge of that cycle carries it 2.5 mV further, where the ring runs 22.7 ps a cycle slow. This is
the wrong-way cycle of the summary.

=====  ======  ======  ======  ======  ====  =====  =========  ======  =========
Cycle  Error   Model   VCTRL   Model   UP    DN     Model net  Inside  Right way
       (ps)    (ps)    (mV)    (mV)    (ps)  (ps)   (ps)
=====  ======  ======  ======  ======  ====  =====  =========  ======  =========
1      -188.8  -187.2  336.78  336.81  0.0   180.0  -124.9     no      yes
2      -237.3  -132.8  330.81  332.82  0.0   180.0  -124.9     no      yes
3      -237.4  -101.8  324.84  328.84  0.0   180.0  -101.7     no      yes
4      -187.6  -80.8   318.84  325.60  0.0   180.0  -80.7      no      yes
5      -87.0   -64.4   312.80  323.02  40.0  130.0  -64.4      yes     no
6      27.4    -51.2   310.28  320.97  75.0  50.0   -51.1      yes     yes
7      13.2    -40.6   311.03  319.34  60.0  50.0   -40.5      yes     yes
8      14.7    -32.2   311.37  318.05  62.5  47.5   -32.1      yes     yes
9      11.0    -25.4   311.76  317.03  57.5  50.0   -25.4      yes     yes
10     9.7     -20.1   312.04  316.22  57.5  50.0   -20.1      yes     yes
after                  312.27  315.58
=====  ======  ======  ======  ======  ====  =====  =========  ======  =========

4.3 ss
------

The logic's calibration on the ss fit ends on band 4 at code 17, and the fit's lock point is
312.10 mV. The following table gives the slow start, from 271.62 mV.

=====  ======  =====  ======  ======  =====  ====  =========  ======  =========
Cycle  Error   Model  VCTRL   Model   UP     DN    Model net  Inside  Right way
       (ps)    (ps)   (mV)    (mV)    (ps)   (ps)  (ps)
=====  ======  =====  ======  ======  =====  ====  =========  ======  =========
1      229.0   215.9  271.60  271.62  122.5  67.5  124.4      no      yes
2      402.0   186.6  273.46  276.16  125.0  67.5  124.4      no      yes
3      564.5   165.0  275.36  280.71  122.5  67.5  124.4      no      yes
4      716.6   142.4  277.25  285.25  125.0  67.5  124.4      no      yes
5      858.2   118.7  279.13  289.79  125.0  67.5  118.1      no      yes
6      989.5   94.8   281.01  294.11  122.5  67.5  94.2       no      yes
7      1110.4  75.5   282.88  297.55  122.5  67.5  74.8       no      yes
8      1221.0  60.2   284.74  300.28  122.5  65.0  59.5       no      yes
9      1321.5  48.3   286.58  302.46  122.5  67.5  47.7       no      yes
10     1411.9  39.0   288.42  304.20  122.5  67.5  38.3       no      yes
after                 290.26  305.60
=====  ======  =====  ======  ======  =====  ====  =========  ======  =========

The following table gives the fast start, from 350.89 mV.

=====  ======  ======  ======  ======  ====  =====  =========  ======  =========
Cycle  Error   Model   VCTRL   Model   UP    DN     Model net  Inside  Right way
       (ps)    (ps)    (mV)    (mV)    (ps)  (ps)   (ps)
=====  ======  ======  ======  ======  ====  =====  =========  ======  =========
1      -179.3  -185.1  350.86  350.89  0.0   222.5  -125.6     no      yes
2      -219.6  -136.8  342.39  346.39  0.0   225.0  -125.6     no      yes
3      -220.0  -115.7  333.90  341.88  0.0   225.0  -116.3     no      yes
4      -178.6  -98.2   325.39  337.72  0.0   227.5  -98.9      no      yes
5      -93.5   -85.7   316.84  334.17  57.5  152.5  -86.3      yes     yes
6      -2.0    -73.8   313.71  331.08  72.5  75.0   -74.5      yes     yes
7      -4.2    -63.8   313.54  328.41  72.5  77.5   -64.4      yes     yes
8      -2.3    -54.9   313.28  326.10  72.5  75.0   -55.5      yes     yes
9      -1.7    -47.2   313.09  324.11  72.5  75.0   -47.9      yes     yes
10     -0.9    -40.6   312.93  322.40  72.5  72.5   -41.2      yes     yes
after                  312.79  320.92
=====  ======  ======  ======  ======  ====  =====  =========  ======  =========

4.4 ff
------

The logic's calibration on the ff fit ends on band 12 at code 14, and the fit's lock point is
327.85 mV. The following table gives the slow start, from 309.48 mV. In cycle 10 VCTRL passes the
lock point while the reference still leads the window, and the UP charge carries it on, so the
ring ends the cycle running fast by more than it ran slow. This is the start's wrong-way cycle.

=====  =====  =====  ======  ======  =====  ====  =========  ======  =========
Cycle  Error  Model  VCTRL   Model   UP     DN    Model net  Inside  Right way
       (ps)   (ps)   (mV)    (mV)    (ps)   (ps)  (ps)
=====  =====  =====  ======  ======  =====  ====  =========  ======  =========
1      211.0  213.7  309.45  309.48  107.5  37.5  124.4      no      yes
2      346.3  128.9  311.48  313.39  107.5  37.5  124.4      no      yes
3      458.1  83.8   313.49  317.31  107.5  37.5  83.1       no      yes
4      547.0  66.6   315.51  319.92  107.5  37.5  65.9       no      yes
5      613.9  48.3   317.50  321.99  107.5  37.5  47.7       no      yes
6      657.9  37.0   319.48  323.49  107.5  40.0  36.3       no      yes
7      679.7  27.6   321.45  324.64  105.0  37.5  26.9       no      yes
8      679.9  21.0   323.38  325.48  105.0  37.5  20.3       no      yes
9      659.0  15.9   325.32  326.12  105.0  37.5  15.2       no      yes
10     616.6  12.1   327.24  326.60  105.0  37.5  11.4       no      no
after                329.15  326.96
=====  =====  =====  ======  ======  =====  ====  =========  ======  =========

The following table gives the fast start, from 345.84 mV. With the phase error at -153 ps the DN
charge of cycle 4 carries VCTRL from 2.5 mV above the lock point to 2.8 mV below it, and cycle 5
takes it 1.0 mV further, so both cycles leave the ring running slow by more than it ran fast
before.

=====  ======  ======  ======  ======  ====  =====  =========  ======  =========
Cycle  Error   Model   VCTRL   Model   UP    DN     Model net  Inside  Right way
       (ps)    (ps)    (mV)    (mV)    (ps)  (ps)   (ps)
=====  ======  ======  ======  ======  ====  =====  =========  ======  =========
1      -187.8  -187.3  345.81  345.84  0.0   150.0  -125.6     no      yes
2      -232.2  -126.1  340.72  341.72  0.0   152.5  -125.6     no      yes
3      -221.1  -83.0   335.53  337.59  0.0   155.0  -83.6      no      yes
4      -152.8  -60.7   330.32  334.85  0.0   152.5  -61.4      no      no
5      -25.1   -42.8   325.06  332.84  37.5  65.0   -43.4      yes     no
6      48.4    -30.3   324.02  331.41  82.5  37.5   -31.0      yes     yes
7      29.4    -21.3   325.33  330.40  65.0  37.5   -22.0      yes     yes
8      17.8    -14.9   326.07  329.68  52.5  37.5   -15.6      yes     yes
9      16.5    -10.4   326.48  329.17  50.0  35.0   -11.0      yes     yes
10     12.7    -7.1    326.85  328.81  47.5  37.5   -7.8       yes     yes
after                  327.12  328.55
=====  ======  ======  ======  ======  ====  =====  =========  ======  =========

5. The model's window
=====================

The window adds a phase shift to the ring in each cycle, s[k] = e[k+1] - e[k] - (N T(V[k+1]) -
T_ref), which is -e[k] for a replacement that brings the edge onto the reference and 0 for a ring
left alone. The following table compares it and the saturated on-times with the model, over the
transistor cycles outside the window and the model's cycles at its clip (``make pullin`` runs,
schematic, and the model from the same starts).

==============================  ==============  ==============  ==============  ================
Saturated figure                tt              ss              ff              Model
==============================  ==============  ==============  ==============  ================
Shift a cycle, slow start (ps)  -52.8 to -49.5  -39.1 to -29.3  -51.5 to -49.2  -250.2 to -145.8
Shift a cycle, fast start (ps)  95.8 to 99.2    109.6 to 110.7  93.4 to 96.6    148.2 to 218.1
UP less DN, slow start (ps)     62.5 to 65.0    55.0 to 57.5    67.5 to 70.0    124.4 to 125.1
DN less UP, fast start (ps)     180.0           222.5 to 227.5  150.0 to 155.0  124.9 to 125.6
==============================  ==============  ==============  ==============  ================

The model's clip is wrong in both respects. The window is placed on fb, not on the reference, so
outside it the ring is shifted by a fixed amount and carries the rest of its error into the next
cycle, where the model resets it to the clip. The far decks reach only 25 ps early, and with their last
segment carried out to the clip the model's shift comes to three to six times the transistors'. On the slow side the error grows, by 141 ps in the
first tt cycle against the model's fall of 76 ps. The saturated charge is not half a ring period
either. The UP side gives only the window's lead on fb, about half the model's, and the DN side
gives the window's close plus the PFD's reset, 1.2 to 1.8 times the model's. A model that carries
the window on fb needs, for each corner, the two fixed shifts and the two saturated on-times of the
table above, and the reference's walk against its own high half (sections 7 and 8).

6. Sign of a cold start's offset
================================

A cold start releases the ring at the preset, mid window, on the band that the search keeps, so
its start is that band's frequency error at 350 mV. At N = 16 the logic's calibration ends on the
fit's lock band at every corner, and the following table gives that band's offset at the preset
on its in-situ points (model on each fit, printed by the ``make pullin`` runs).

======  ====  ===========  =============================
Corner  Band  Lock VCTRL   Frequency offset at the preset
              (mV)         (%)
======  ====  ===========  =============================
tt      7     312.97       +7.76
ss      4     312.10       +4.89
ff      12    327.85       +6.17
======  ====  ===========  =============================

At N = 16 a cold start therefore meets a fast ring at every corner, because the kept band locks
below the preset, and at tt and ff by more than the 5% of the runs above. Over N = 12 to 20 the
sign splits about evenly. The following table gives, for each ratio, the band that runs nearest the
target at the preset and its offset (model, same runs). Bands other than the lock band carry only
the bare ring's points at the window's ends, which run a few per cent fast of the in-situ ring, so
these are estimates, and at ff, N = 16 the estimate keeps band 11 where the logic keeps band 12.

=====  =========  ==========  =========  ==========  =========  ==========
N      tt band    tt offset   ss band    ss offset   ff band    ff offset
                  (%)                    (%)                    (%)
=====  =========  ==========  =========  ==========  =========  ==========
12     11         +0.40       7          -2.01       15         +13.70
13     10         -1.42       6          -1.48       15         +4.95
14     9          -2.13       5          +0.46       14         +2.12
15     8          -2.03       5          -6.23       13         +0.21
16     7          +7.76       4          +4.89       11         +4.67
17     7          +1.42       4          -1.28       12         -0.08
18     6          -4.20       3          -3.96       10         -1.42
19     5          -0.87       2          +1.17       9          -0.63
20     4          +3.25       2          -3.88       8          +0.66
=====  =========  ==========  =========  ==========  =========  ==========

The lower-frequency start is not the one a cold start meets more often. It comes in 14 of these
27 points and the fast start in 13, and at the rated N = 16 the start is fast at every corner.
Both starts are run because each fails in its own way. The slow start is the harder one for this
window, since the reference then leads the window and its refg is made by en on the ring's timing,
and it is also the one that lies more than 5% off at ss, N = 15. At ff, N = 12 the slowest band
leaves an estimated 13.7% fast, which no run here covered.

7. Longer runs
==============

7.1 Slow start at tt over 30 cycles
-----------------------------------

A 30-cycle run by hand at tt (schematic, the pull-in deck through ``pullin.transistor_run`` from
288.6 mV at code 16, read with ``pullin.transistor_cycles``) shows how the slow start ends. It
follows the ten-cycle run of section 4.2 to within 15 ps. The following table gives every third
cycle and the cycles around the window's entry, with the frequency error on the tt fit.

=====  ======  ======  ===============  ======  =========
Cycle  Error   VCTRL   Frequency error  Inside  Right way
       (ps)    (mV)    (ps a cycle)
=====  ======  ======  ===============  ======  =========
1      214.1   288.58  212.7            no      yes
4      595.2   294.22  162.3            no      yes
7      831.6   299.78  113.4            no      yes
10     926.6   305.24  66.0             no      yes
11     927.4   307.05  50.3             no      yes
13     883.7   310.62  19.8             no      yes
14     839.7   312.39  4.9              no      no
17     619.7   317.64  -38.8            no      no
20     272.5   322.81  -80.8            no      no
21     129.1   324.51  -94.5            no      no
22     -27.4   326.21  -108.0           yes     yes
23     -100.4  325.40  -101.6           yes     yes
26     -27.3   316.59  -30.1            yes     yes
30     -8.7    314.20  -10.3            yes     yes
=====  ======  ======  ===============  ======  =========

The phase error grows to 927 ps at cycle 11. The reference stays inside its own high half, so the
PFD keeps pumping UP, and VCTRL runs 13 mV past the lock point (cycles 14 to 21 the wrong way)
until the reference walks back into the window at cycle 22. From there the loop settles as a
locked loop does, with the error at -8.7 ps by cycle 30.

7.2 Slow start at ss over 40 cycles
-----------------------------------

The slow start at ss has the longest walk of the ten-cycle runs. The following table gives it over
40 cycles, run with the same command and ``--cycles 40`` (schematic, 1424 CPU-s) and judged with
``--waves`` on the committed fit, from 271.62 mV at code 17.

=====  ======  ======  ===============  ======  =========
Cycle  Error   VCTRL   Frequency error  Inside  Right way
       (ps)    (mV)    (ps a cycle)
=====  ======  ======  ===============  ======  =========
1      229.0   271.60  210.6            no      yes
5      858.2   279.13  175.9            no      yes
10     1411.9  288.42  129.4            no      yes
15     1714.1  297.54  78.8             no      yes
19     1780.9  304.73  39.1             no      yes
22     1732.4  310.08  10.6             no      yes
23     1697.9  311.85  1.3              no      no
25     1602.1  315.38  -17.1            no      no
30     1209.7  324.11  -61.8            no      no
35     608.4   332.69  -104.4           no      no
38     152.3   337.75  -128.9           no      no
39     -15.1   339.43  -137.0           yes     yes
40     -130.9  338.94  -134.6           no      yes
=====  ======  ======  ===============  ======  =========

The phase error peaks at 1781 ps at cycle 19, within about 0.2 ns of the end of the reference's
high half (1.95 ns), so the PFD never turned to DN. VCTRL passes the lock point at cycle 23 and runs
on to 339.4 mV, 27 mV past it, before the reference comes back into the window at cycle 39. The
ring then runs 137 ps a cycle fast, and in cycle 40 the reference is late of the window again, the
fast start's state at about 3.4%. The start has not pulled in after 40 cycles (160 ns), and 16 of
its cycles move VCTRL the wrong way.

7.3 Fast start at tt from the preset
------------------------------------

The cold start at tt, N = 16 releases at the preset, 7.76% fast (section 6). The following table
gives that start, run with the same command and ``--offset 7.76`` (schematic, 484.5 CPU-s) and
judged with ``--waves`` on the committed fit as in section 4, from 349.99 mV at code 17.

=====  ======  ======  ======  ======  =====  =====  =========  ======  =========
Cycle  Error   Model   VCTRL   Model   UP     DN     Model net  Inside  Right way
       (ps)    (ps)    (mV)    (mV)    (ps)   (ps)   (ps)
=====  ======  ======  ======  ======  =====  =====  =========  ======  =========
1      -285.9  -284.8  349.96  349.99  0.0    177.5  -124.9     no      yes
2      -436.5  -232.1  344.08  346.01  0.0    177.5  -124.9     no      yes
3      -542.3  -202.7  338.19  342.02  0.0    177.5  -124.9     no      yes
4      -601.6  -172.8  332.25  338.04  0.0    180.0  -124.9     no      yes
5      -613.0  -142.4  326.28  334.06  0.0    180.0  -124.9     no      yes
6      -574.7  -111.5  320.28  330.08  0.0    180.0  -111.4     no      yes
7      -485.5  -86.2   314.26  326.53  0.0    182.5  -86.1      no      no
8      -344.2  -69.4   308.19  323.78  0.0    182.5  -69.3      no      no
9      -149.9  -55.0   302.08  321.57  0.0    182.5  -54.9      no      no
10     98.3    -43.7   295.93  319.82  112.5  50.0   -43.6      no      yes
after                  297.90  318.43
=====  ======  ======  ======  ======  =====  =====  =========  ======  =========

Here the ring's frequency error (288 ps a cycle) is larger than the deadline's hold, so the phase
error grows to -613 ps by cycle 5. VCTRL passes the lock point in cycle 7 with the reference still
late, the DN charge carries it 17 mV below, and the reference slips through the window between
cycles 9 and 10 without being caught. At cycle 10 the ring runs 147 ps a cycle slow with the
reference ahead of the window, the slow start's state. The model enters its window at cycle 6 and
moves the right way throughout.

The same start over 30 cycles (``--cycles 30``, schematic, 1047 CPU-s, judged the same way) shows
how it ends. The following table gives selected cycles.

=====  ======  ======  ===============  ======  =========
Cycle  Error   VCTRL   Frequency error  Inside  Right way
       (ps)    (mV)    (ps a cycle)
=====  ======  ======  ===============  ======  =========
1      -285.9  349.96  -287.8           no      yes
5      -613.0  326.28  -108.6           no      yes
7      -485.5  314.26  -10.8            no      no
9      -149.9  302.08  93.4             no      no
10     98.3    295.93  147.0            no      yes
15     330.2   305.48  63.9             no      yes
18     278.3   311.04  16.2             no      yes
19     230.0   312.87  0.8              no      no
21     88.4    316.50  -29.4            no      no
22     -4.8    318.30  -44.2            yes     yes
23     -37.0   318.04  -42.1            yes     yes
26     -12.9   315.32  -19.6            yes     yes
30     -1.7    313.82  -7.1             yes     yes
=====  ======  ======  ===============  ======  =========

After the slip of cycle 10 the slow-side walk takes over, VCTRL passes the lock point again at
cycle 19, and the reference comes into the window at cycle 22 with VCTRL 5.3 mV past it. From there
the loop settles, with the error at -1.7 ps by cycle 30. The window is entered at cycle 22 against
the model's 6, and 6 cycles move VCTRL the wrong way.

8. Misses
=========

Every start misses, and the misses stay listed until a change to the window or to the model
removes them. The following table lists them (``make pullin`` runs and the run of section 7.3, schematic,
against the model).

======  ======  ==========================================================================
Corner  Start   Miss
======  ======  ==========================================================================
tt      slow    never inside in ten cycles (error 884 ps at cycle 10), model inside at 3
tt      fast    inside at cycle 5, model at 3; cycle 5 the wrong way (2.7 mV past lock)
ss      slow    never inside in ten cycles (error 1412 ps at cycle 10), model inside at 5
ss      fast    inside at cycle 5, model at 3
ff      slow    never inside in ten cycles (error 617 ps at cycle 10), model inside at 3;
                cycle 10 the wrong way (VCTRL past lock with the reference still ahead)
ff      fast    inside at cycle 5, model at 3; cycles 4 and 5 the wrong way (3.8 mV past lock)
tt      +7.76%  never inside in ten cycles, model inside at 6; cycles 7 to 9 the wrong way, and
                the reference slips through the window (section 7.3)
======  ======  ==========================================================================

The causes found are those of sections 1 and 5. The window is placed on fb, so a reference outside
it neither resets the ring's phase nor sets the charge by its distance. The slow start's phase
error grows by the ring's frequency error less a fixed 29 to 53 ps a cycle, and it only comes back
once VCTRL has passed the lock point, which is why the slow start overshoots (section 7.1). The
fast start is held by the deadline and pumped with a DN on-time 1.2 to 1.8 times the model's, so it
reaches lock frequency sooner than the model but with more phase left, and overshoots in the cycle
that takes it into the window. The model's clip at half a ring period gives neither the growing
error nor the fixed on-times, so it enters its window two cycles early at every corner and start.

Section 1.59 of the design failures records these runs. The review's finding on pull-in asks the model to carry the
window's boundary; with the window placed on fb that is the two fixed shifts and the two saturated
on-times of section 5, and the reference's walk against its own high half. A reference that
walks past its high half (about 2 ns) while the ring is still slow would see en open on a low
reference, no refg and a lone DN, the wrong sign. The slow start at ss came within about 0.2 ns of
that over 40 cycles (section 7.2), and it had not pulled in by then. The cold start at tt, N = 16
pulled in only at cycle 22, after a slip through the window and two passes of VCTRL over the lock
point (section 7.3).
