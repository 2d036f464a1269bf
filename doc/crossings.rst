=====================
olive-mdll crossings
=====================

1. Conditions
=============

The sign-off corners move every range to the same side at once. The ss corner puts slow devices at
0.665 V and 125 °C with resistors 15% and capacitors 10% high, and the ff corner puts fast devices
at 0.735 V and −40 °C with both low. At 0.7 V the low-threshold devices are slowest hot, so these
are the slowest and the fastest rings. The specification's ranges (0.7 V ±5%, −40 to 125 °C,
resistors ±15%, capacitors ±10%) also allow the crossings in the table below, and each block's
shortest bench was run once at each of them, outside CI.

=================  =======  ==========  ===========  =======  =======
Crossing           Devices  Supply (V)  Temperature  rfactor  cfactor
=================  =======  ==========  ===========  =======  =======
slow-cold          ss       0.665       −40 °C       1.15     1.10
fast-hot-low       ff       0.665       125 °C       0.85     0.90
ss low RC          ss       0.665       125 °C       0.85     0.90
ff high RC         ff       0.735       −40 °C       1.15     1.10
=================  =======  ==========  ===========  =======  =======

``make crossings`` runs ``python3 -m mdll.crossings`` at each crossing into ``build/crossings/``,
one folder and one log for each. The crossing is set by hand with ``MDLL_CORNER`` and
``MDLL_AT`` (for example ``MDLL_CORNER=ss MDLL_AT="temp=-40 vdd=0.665"``), which write the same
header lines as signoff's ``--at``. The ring_top deck that signoff wrote at slow-cold was
compared line by line with this header. ``make crossing-ss`` and ``make crossing-ff`` run the
same benches at the corners themselves, so that a crossing can be held against its corner in one
run. At slow-cold and fast-hot-low the target also runs ring_top through ``signoff sim`` with
``--at``. signoff applies ring_top's own ``wire = 2`` there as well, and it refuses an ``rfactor``
for ring_top because the deck never names it, although the bias cells under it do. The two RC
crossings leave that run out.

2. Benches
==========

Each block is judged on its own bench, with the figures that bench must print for the block to
work. The ring runs first at the ends of the pump's matched window within the control range (0.20
to 0.50 V), as the blocks bench does, and the divider and retimer then run at the points that the
ring's figures give. The pump matched from 0.10 V to 0.55 V or more in every run, so the ring ran
at 0.20 and 0.50 V throughout. The lock-point benches (ring, mux and flop, release) and the loop
bench are no block benches and were not run at the crossings, except the release at fast-hot-low
(section 3.6). The table lists the benches.

=======  =====================================  ===================================================  =========================================
Block    Bench                                  Works when                                           Rows
=======  =====================================  ===================================================  =========================================
refrx    refrx.sp, 50 Ω source and pad          it prints delay, edges and duty cycle                none
bias     bias.sp, enable into ring and pump     vbn and vbp settle within 1% before the run ends     bias_startup
ring     ring.sp, 16 bands at the window ends   every band runs and rises with vctrl                 range_low, range_high, band_overlap
divider  divider.sp at 1.1 times the top        it counts N exactly, N = 12 and 20                   divider_top_n12, divider_top_n20
retime   retime.sp on the ring, N = 12 and 20   every window holds exactly one fb rise               window_lead_n12/n20, window_lag_n12/n20
pfd      pfd.sp with the pump as load           widths follow a 10 ps skew, up stays low alone       none
cp       cp.sp and cp_charge.sp                 a matched window exists and the trim raises balance  pump_window_low/high, pump_balance_move,
                                                                                                     pump_trim_step_model
saff     saff.sp                                16 of 16 decisions right, q holds a cycle            none
outbuf   outbuf.sp into 20 fF                   it prints delay, edges and duty distortion           none
=======  =====================================  ===================================================  =========================================

The retimer runs at the band that the search picks for 3.0 and 5.0 GHz on the bare ring, at the
control voltage that gives that frequency there. The blocks bench takes the same band and voltage
from its in-situ fit, which differs only for the band of the lock point. Rows bound to named corners
or to moved conditions (range_high_wires, trim_coverage_ss) and rows of the lock-point and loop
benches are not judged here.

3. Results
==========

All figures in this section are schematic, from the crossings run of 2b9bcf3 (``make crossings``).
Its crossings ran on c0b378a to 2b9bcf3, which differ only in what ``mdll/crossings.py`` prints, and
whose circuits and benches are those of e7e4739. The PFD bench's on-times of the first runs were
printed under the charge bench's names, so they are read from the PFD deck's own log in each run
folder. The columns ss and ff are the corners themselves in the same run. The tt corner was not
run. Every block worked at every crossing, and every row that the block benches answer was met, so
no circuit was changed and no row was added.

3.1 Receiver and bias
---------------------

The table gives the receiver's and the bias block's figures.

=====================  ====  =====  =========  ============  =========  ==========  =====
Figure                 Unit  ss     slow-cold  fast-hot-low  ss low RC  ff high RC  ff
=====================  ====  =====  =========  ============  =========  ==========  =====
refrx delay            ps    21.2   20.6       17.0          21.0       14.8        14.7
refrx rise, 20 to 80%  ps    9.7    7.2        7.3           9.5        5.5         5.3
refrx duty cycle       %     50.04  50.05      50.04         50.04      50.05       50.05
bias start-up          ns    2.54   2.56       1.43          1.97       1.75        1.30
pump reference         uA    12.41  6.88       16.69         17.87      6.84        9.73
vbn                    V     0.385  0.393      0.374         0.393      0.382       0.392
vbp                    V     0.221  0.225      0.234         0.207      0.303       0.289
=====================  ====  =====  =========  ============  =========  ==========  =====

3.2 Ring and divider
--------------------

The table gives each end of the band bank at the ends of the control window, and the divider at
1.1 times the ring's top frequency. Through ``signoff sim``, ring_top (band 0 at 0.45 V with the
wire loads doubled) gave 6.33 GHz at slow-cold and 8.29 GHz at fast-hot-low, against the 5.3 GHz
of its row at ss.

========================  ======  ======  =========  ============  =========  ==========  ======
Figure                    Unit    ss      slow-cold  fast-hot-low  ss low RC  ff high RC  ff
========================  ======  ======  =========  ============  =========  ==========  ======
band 15 at low end        GHz     1.515   1.382      2.605         1.900      1.953       2.679
band 15 at high end       GHz     2.073   2.278      3.652         2.413      3.968       4.693
band 0 at low end         GHz     5.356   5.407      7.433         5.819      7.216       8.307
band 0 at high end        GHz     6.496   7.455      9.231         6.766      11.280      11.860
least band overlap        %       56.4    70.9       67.2          48.4       81.9        79.8
divider clock             GHz     7.15    8.20       10.15         7.44       12.41       13.05
divider ratio, N = 12             12.000  12.000     12.000        12.000     12.000      12.000
divider ratio, N = 20             20.000  20.000     20.000        20.000     20.000      20.000
divider settling, N = 20  clocks  0.414   0.405      0.390         0.399      0.399       0.391
========================  ======  ======  =========  ============  =========  ==========  ======

3.3 Retimer
-----------

The table gives the select window's margins around fb's rise as shares of the ring period T.

=============  ====  =====  =========  ============  =========  ==========  =====
Figure         Unit  ss     slow-cold  fast-hot-low  ss low RC  ff high RC  ff
=============  ====  =====  =========  ============  =========  ==========  =====
band, N = 12         7      7          15            9          12          15
vctrl, N = 12  V     0.370  0.366      0.338         0.365      0.339       0.275
lead, N = 12   T     0.237  0.239      0.264         0.242      0.274       0.280
lag, N = 12    T     0.465  0.444      0.379         0.449      0.356       0.337
band, N = 20         2      2          6             3          5           8
vctrl, N = 20  V     0.397  0.354      0.332         0.415      0.333       0.346
lead, N = 20   T     0.184  0.199      0.229         0.195      0.243       0.247
lag, N = 20    T     0.558  0.523      0.495         0.551      0.452       0.443
=============  ====  =====  =========  ============  =========  ==========  =====

3.4 PFD and pump
----------------

The table gives the PFD bench, the pump DC bench and the PFD and pump charge bench.

==================================  ====  =====  =========  ============  =========  ==========  =====
Figure                              Unit  ss     slow-cold  fast-hot-low  ss low RC  ff high RC  ff
==================================  ====  =====  =========  ============  =========  ==========  =====
on-time up, PFD bench               ps    73.1   64.2       50.8          68.5       42.7        40.0
on-time down, PFD bench             ps    72.0   63.1       50.2          67.5       42.2        39.5
width difference, refg 10 ps early  ps    10.00  10.58      9.89          9.87       10.11       10.06
width difference, refg 10 ps late   ps    9.27   8.95       9.60          9.30       9.43        9.52
lone fb pulse end after sel's fall  ps    155.7  133.0      102.8         143.8      83.8        77.9
least on-time, charge bench         ps    66.4   60.8       50.4          63.6       42.3        39.5
pulse end after fb's rise           ps    124.7  113.0      90.9          120.2      75.3        71.5
matched window, low end             V     0.100  0.100      0.100         0.100      0.100       0.100
matched window, high end            V     0.562  0.600      0.562         0.550      0.600       0.600
up against down, 0.25 to 0.45 V     %     0.11   0.24       0.07          0.37       0.25        0.27
down current at 0.35 V              uA    25.98  13.61      35.76         36.16      13.73       19.50
trim LSB, codes 12 to 20            %     1.956  1.976      1.957         1.943      1.980       1.975
balance move over 0.25 to 0.45 V    ps    -0.50  -1.25      -0.52         0.12       -1.35       -0.74
trim step, charge bench             ps    1.241  1.156      1.013         1.215      0.685       0.675
model trim step error               %     1.32   5.05       -1.51         -2.34      7.02        1.14
up current at the on-time           %     99.0   99.5       97.8          98.8       98.7        98.7
down current at the on-time         %     98.4   100.6      95.3          97.3       99.8        97.3
==================================  ====  =====  =========  ============  =========  ==========  =====

3.5 Flop and output buffer
--------------------------

The table gives the sense flop's decisions and the output buffer.

===================================  ====  =====  =========  ============  =========  ==========  =====
Figure                               Unit  ss     slow-cold  fast-hot-low  ss low RC  ff high RC  ff
===================================  ====  =====  =========  ============  =========  ==========  =====
decisions right of 16                      16     16         16            16         16          16
flip offset                          ps    0.000  -0.001     0.000         0.000      0.001       0.000
clock-to-q at 1 ps                   ps    91.5   81.1       61.3          87.9       48.9        47.4
regeneration tau                     ps    4.14   3.86       3.46          4.40       2.02        2.25
shortest close after the later edge  ps    21.8   20.6       14.7          21.4       11.9        11.5
holds a reference cycle                    1      1          1             1          1           1
outbuf delay                         ps    49.9   44.3       32.8          46.7       27.1        25.6
outbuf rise, 20 to 80%               ps    12.6   9.8        6.9           10.9       5.8         5.1
outbuf duty distortion               %     -0.80  -0.25      -0.12         -0.70      0.25        0.19
outbuf power                         uW    72.0   69.4       70.5          64.2       93.1        83.6
===================================  ====  =====  =========  ============  =========  ==========  =====

3.6 Release at fast-hot-low
---------------------------

Fast-hot-low leaks most, so the release check was run there by hand with the logic's own wait
(hold cleared four reference cycles after injection starts, about 16 ns in the window). The lock
point was found on the top-level deck with injection off: band 11 ran 260.13, 249.24 and 240.21 ps
at 0.31, 0.34 and 0.37 V, which puts N = 16 periods on 4 ns at 0.338 V. The table gives the first
window after the release against the reference edge it must hold, on the unchanged circuits
(2f6cace) and with the keepers of design failures sections 1.97 and 1.99 (c2a8947), schematic.
An earlier keeper revision (b42d270) gave the same figures.

============  ====  ==========  ============
Figure        Unit  Unchanged   With keepers
============  ====  ==========  ============
lead          ps    188.4       60.8
lag           ps    −7.0        94.0
bracketed           0           1
============  ====  ==========  ============

On the unchanged circuits the window shut before the reference edge because the divider lost its
count during the wait. The divider's hold deck (``benches/divider_hold.sp``, clock stopped low for
16.5 ns) kept the count in 15 of 15 stops at N = 12, 16 and 20 with the keepers, against 2 of 7
without them. With the keepers the divider bench at 10.15 GHz, 1.1 times the ring's top there,
counted N = 12 and 20 exactly and settled in 0.432 clocks, against 0.390 in the crossings run
(c2a8947, by hand).

4. Rows
=======

The table gives each row that the block benches answer, with the figure and its margin (positive
inside the limit) at each crossing.

====================  ===========================  ================  ================  ================  ================  ================  ================
Row                   Limit                        ss                slow-cold         fast-hot-low      ss low RC         ff high RC        ff
====================  ===========================  ================  ================  ================  ================  ================  ================
range_low             at most 3                    1.515 (+1.49)     1.382 (+1.62)     2.605 (+0.395)    1.9 (+1.1)        1.953 (+1.05)     2.679 (+0.321)
range_high            at least 5                   6.496 (+1.5)      7.455 (+2.46)     9.231 (+4.23)     6.766 (+1.77)     11.28 (+6.28)     11.86 (+6.86)
band_overlap          at least 10                  56.35 (+46.4)     70.86 (+60.9)     67.18 (+57.2)     48.35 (+38.4)     81.93 (+71.9)     79.81 (+69.8)
window_lead_n12       at least 0.1667              0.237 (+0.0703)   0.2391 (+0.0724)  0.2635 (+0.0968)  0.2424 (+0.0756)  0.2735 (+0.107)   0.2804 (+0.114)
window_lead_n20       at least 0.1667              0.1839 (+0.0172)  0.1986 (+0.0319)  0.2288 (+0.0621)  0.1949 (+0.0282)  0.2428 (+0.0761)  0.2466 (+0.0799)
window_lag_n12        at least 0.1667              0.4654 (+0.299)   0.4441 (+0.277)   0.3786 (+0.212)   0.4488 (+0.282)   0.3563 (+0.19)    0.3371 (+0.17)
window_lag_n20        at least 0.1667              0.5585 (+0.392)   0.5226 (+0.356)   0.4952 (+0.329)   0.551 (+0.384)    0.4524 (+0.286)   0.4428 (+0.276)
divider_top_n12       at least 1                   1 (+0)            1 (+0)            1 (+0)            1 (+0)            1 (+0)            1 (+0)
divider_top_n20       at least 1                   1 (+0)            1 (+0)            1 (+0)            1 (+0)            1 (+0)            1 (+0)
bias_startup          at most 100                  2.545 (+97.5)     2.562 (+97.4)     1.431 (+98.6)     1.968 (+98)       1.746 (+98.2)     1.302 (+98.7)
pump_window_low       at most 0.25                 0.1 (+0.15)       0.1 (+0.15)       0.1 (+0.15)       0.1 (+0.15)       0.1 (+0.15)       0.1 (+0.15)
pump_window_high      at least 0.45                0.5625 (+0.113)   0.6 (+0.15)       0.5625 (+0.113)   0.55 (+0.1)       0.6 (+0.15)       0.6 (+0.15)
pump_balance_move     at least -2 and at most 2    -0.5013 (+1.5)    -1.253 (+0.747)   -0.5249 (+1.48)   0.1196 (+1.88)    -1.348 (+0.652)   -0.7407 (+1.26)
pump_trim_step_model  at least -20 and at most 20  1.319 (+18.7)     5.05 (+14.9)      -1.512 (+18.5)    -2.342 (+17.7)    7.016 (+13)       1.141 (+18.9)
====================  ===========================  ================  ================  ================  ================  ================  ================

5. Margins
==========

The crossings moved the pump's figures most. The balance's move over 0.25 to 0.45 V went from
−0.50 ps at ss to −1.25 ps at slow-cold, and from −0.74 ps at ff to −1.35 ps at ff high RC, so the
row's margin fell from 1.50 and 1.26 ps to 0.75 and 0.65 ps, the least of all runs. The model's
trim step, taken from the DC LSB, the on-time and the charge slope, stayed within 7.0% of the
measured step (ff high RC) against 1.1 to 1.3% at the corners. Both moved most where the pump
current was lowest. That current comes from the bias block's beta multiplier (about n kT/q ln 8
over the reference resistor), and it fell from 26.0 µA at ss to 13.6 µA at slow-cold and from 19.5
µA at ff to 13.7 µA at ff high RC. Why a lower current moves the balance more was not run. The trim step at ff high RC was 0.685 ps a code,
as small as at ff (0.675 ps).

The lower current at slow-cold also lowers the loop gain, which no block bench judges. The estimate
in section 6 gives 5.00 MHz there against 6.10 MHz at ss, which halves the margin over the loop
bandwidth row's 4 MHz, although the ring's period slope at the band for 4.0 GHz rose from 241 to
381 ps/V. At fast-hot-low the estimate is 12.66 MHz against 11.21 MHz at ff, well inside the 20
MHz limit.

Elsewhere the least margins stayed at the corners themselves. The window's lead at N = 20 was
0.184 T at ss (margin 0.017 T) and 0.195 to 0.247 T at the crossings, and its lag at N = 12 was
0.337 T at ff and 0.356 T at ff high RC. The slowest band's low end was 2.679 GHz at ff and 2.605
GHz at fast-hot-low against the 3.0 GHz row, and the band overlap fell from 56.4% at ss to 48.4% at
ss low RC, far above 10%. The flop's shortest window close after the later edge was 11.5 ps at ff
and 11.9 ps at ff high RC. The PFD's pulse ended 124.7 ps after fb's rise at ss and 90.9 to 120.2 ps
at the slow crossings, so the 5.0 GHz case of that pulse stays worst at the ss corner.

6. Loop estimate
================

The loop bandwidth row is a model figure from the blocks bench, which takes the ring's slope at
the in-situ lock point. That bench was not run at the crossings. An estimate from the same run's
figures (``python3 -m mdll.crossings --estimate LOG CFACTOR``) takes the band for 4.0 GHz, N = 16,
from the bare ring's band ends, a straight period between them, the pump's down current at 0.35 V
and the integrating capacitor of 640 fF times cfactor. It was computed afterwards from each log of
the crossings run of 2b9bcf3. The table gives the estimate (model).

==================  ====  =====  =========  ============  =========  ==========  =====
Figure              Unit  ss     slow-cold  fast-hot-low  ss low RC  ff high RC  ff
==================  ====  =====  =========  ============  =========  ==========  =====
band for 4.0 GHz          4      4          10            5          8           12
vctrl for 4.0 GHz   V     0.382  0.363      0.368         0.349      0.349       0.356
period slope there  ps/V  241    381        274           177        552         453
loop gain                 0.142  0.118      0.273         0.178      0.172       0.245
loop bandwidth      MHz   6.10   5.00       12.66         7.80       7.51        11.21
==================  ====  =====  =========  ============  =========  ==========  =====
