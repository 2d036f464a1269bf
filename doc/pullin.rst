==================================
olive-mdll acquisition and pull-in
==================================

1. Design
=========

After the band search the logic presets VCTRL to the middle of the control window, holds the ring
in its next window and releases ring and divider together on a reference edge. The band that the
search keeps runs at the preset a few per cent off N times the reference, and at ff, N = 12 the
slowest band runs almost 18% fast. Injected from the first release, such a ring would meet the
reference outside the select window, where the PFD's charge saturates and the window, which is
placed on fb, cannot bring the ring's edge to the reference (section 6). The loop therefore
acquires first with injection off and hands over to injection once the reference falls inside the
window.

With acq high the multiplexer takes no reference edge except the release edge that ends a hold.
The PFD's reference half (selr) is open from the first reference fall after a release until hold
is set again, and its fb half is en and fbr, one window a divided cycle, with its reset from both
states, so the PFD compares the reference with fb over the whole cycle. The ring runs free from
each release, and the error of the first cycle after it, fb less refg, is the frequency error of
N periods,

    e = N T(V) - T_ref + (release offset),

which the pump converts into a charge in proportion to e. The logic re-releases the ring every M =
3 cycles, so each burst has one pumped cycle and the error never accumulates over more than one
cycle. The charge bench measures the charge for on-times from 50 to 1300 ps of both signs at the
window's ends and at lock (acq_points in the fits), and the model takes it from there.

The out-of-window flag (oow) tells the logic whether the reference would fall inside the injection
window. A latch holds the reference gate's enable (en) as the reference rises (armed), and the
flag's flop takes miss = not (refd and armed) as the PFD's window (selp) shuts. The flag is thus
high for a reference that rose before en had reached armed, and for one that had not pulled miss
low by the time selp shut. The wait of each hold clears the flop, so the release's first cycle is
never flagged. Acquisition hands over at a release once the flag stayed low on the pumped cycles of
two bursts in a row, acq clears on the same fall as hold, and injection runs from that release on.
Pull-in then needs two count windows of 32 and 32 flag-free cycles (doc/logic.rst, section 3.3).

The retime bench gives the flag's bounds in acquisition as errors, as shares of the ring period at
the lock point of N = 12 and 20 (section 5 gives how they are read). The following table gives
them from 'make fits' on 483a8af (schematic), beside the select window's own lead and lag.

======  ==  ============  ===========  ==============  =============
Corner  N   Flag's lead   Flag's lag   Window's lead   Window's lag
======  ==  ============  ===========  ==============  =============
tt      12  0.379         0.385        0.279           0.385
tt      20  0.280         0.424        0.252           0.498
ss      12  0.331         0.421        0.269           0.452
ss      20  0.191         0.472        0.233           0.557
ff      12  0.419         0.361        0.295           0.337
ff      20  0.340         0.392        0.269           0.437
======  ==  ============  ===========  ==============  =============

The flag's lead is longer than the window's at every point but ss, N = 20, so an early reference
that the flag lets pass may still rise before sel opens. The multiplexer then takes it as sel
opens, since it is already high, and the injected cycles pull it in. The flag's lag is at most the
window's, so a late reference is flagged before the window's deadline. The lags in the table leave
out the setup of the flag flop's master, which section 5 gives. The row acquire_first_injected
checks that the first injected reference edge falls inside sel.

2. Run
======

The acquire bench (``python3 -m mdll.acquire bench``, ``make acquire CORNER=...``, and a command
bench of the sign-off at tt, ss and ff) starts from the corner's worst residual. It runs the
logic's band search on the corner's fit for every N from 12 to 20 and keeps the ratio whose band
runs furthest from N times the reference at the 0.35 V preset. It then runs the whole loop deck
(benches/acquire.sp, every block on transistors, at the loop deck's 2.5 ps step, design failures 1.101) at that ratio and band
with trim code 16. The logic's schedule of injen, hold and acq comes from the deck's sources, with
the same preset and wait as the logic (4 and 4 cycles). The hand-over is made inside the deck by
the logic's rule: XSPICE flops take oow after refck's fall of each pumped cycle and, after two
clean bursts in a row, clear acq and end the holds on the next hold's clearing. The run stops on
the fifth refck rise after the hand-over, so each corner takes one deck.

For each cycle from the first release the bench prints the error (fb's rise inside the PFD's fb
window less refg's rise), VCTRL at refck's fall, the PFD's on-times and oow, and beside each pumped
cycle the cycle model's error, VCTRL and flag from the same start and schedule.

3. Judgement
============

The bench's own rows are the following. A start whose band runs further off than the charge
bench's longest on-time allows is caught by start_residual on the blocks bench.

=========================  ==============================================================  ==========
Row                        Figure                                                          Limit
=========================  ==============================================================  ==========
acquire_right_way          every pumped cycle moves VCTRL the way of its error              1
acquire_handover           cycles from the first release to the injected release            at most 100
acquire_first_injected     the first injected reference edge falls inside sel               1
acquire_model_handover     the model's hand-over cycle less the transistors'                within 2
start_residual             worst residual of the search at the preset (%)                   within 32.5
=========================  ==============================================================  ==========

4. Results
==========

The following table gives the acquire bench at each corner in the sign-off run of 483a8af
(schematic, the model beside it on the committed fits). Every pumped cycle moved VCTRL the way of
its error, no injected cycle was flagged, and the first injected reference edge fell inside sel at
every corner.

======  ==  ====  ========  ===========  ===========  =========  =========  =====
Corner  N   Band  Residual  Worst error  Hand-over    Hand-over  First      CPU
                  (%)       (ps)         (cycles)     model      injected   (s)
                                                      (cycles)   (ps)
======  ==  ====  ========  ===========  ===========  =========  =========  =====
tt      18  6     -3.73     -150.7       18           12         -32.0      642
ss      16  4     -4.71     -175.0       21           15         -53.2      629
ff      12  15    -17.84    -711.1       24           21         -38.7      892
======  ==  ====  ========  ===========  ===========  =========  =========  =====

At ff the pumped errors ran -711, -515, -366, -256, -177, -121, -84 and -57 ps, each about 0.7
of the one before, and VCTRL fell from 0.350 to 0.282 V. With M = 4 the second pumped cycle of the
first burst would carry about 1420 ps, past a third of the reference period, so M = 3 is kept. The flag cleared at -84 ps at ff, -76 ps at ss and -55 ps at tt.

5. The model against the transistors
====================================

The model steps the same schedule from the same start on the corner's fit: the ring's period at
the preset from the band's points scaled onto the in-situ ring, the charge from acq_points, and the
flag from the bounds of section 1. Its pumped errors follow the transistors' within 4 ps a cycle at
tt and ss, and within 21 ps at ff, where the first error agrees to 0.3 ps and the ring's slope
between the fit's points sets the rest. VCTRL agrees within 1 mV at tt and ss and 2 mV at ff.

The hand-over does not agree on the committed fits. The transistors' flag stays high to -71.6 ps
at tt and -91.3 ps at ss and is low at -55.3 and -76.4 ps, while the model's late bound is 87 and
106 ps there, so the model hands over two bursts early at tt and ss and one at ff (own row
acquire_model_handover, on signoff/pending). The flag flop's master, with 1-fin devices, must
follow miss's fall before fck falls, and the lag of section 1 leaves that setup out (design
failures, section 1.106).

The retime bench now reads the late bound from a reference swept later against fb, so the bound
holds the setup (design failures, section 1.111). The following table gives the model's hand-over
(model) with the swept lags, read by hand on 39cab07 (schematic), put into copies of the committed
fits, against the transistors in the sign-off run of 483a8af. The late bound is the model's at
the acquire bench's start.

======  ==  ====  ==========  ============  ============  ============
Corner  N   Band  Late bound  Hand-over     Hand-over     Hand-over
                  (ps)        model before  model after   transistors
                              (cycles)      (cycles)      (cycles)
======  ==  ====  ==========  ============  ============  ============
tt      18  6     59.9        12            18            18
ss      16  4     70.9        15            21            21
ff      12  15    81.7        21            24            24
======  ==  ====  ==========  ============  ============  ============

The fits still carry the lags of section 1 until 'make fits' runs again, and the acquire bench's
figures then need a new sign-off run.

6. Pull-in without acquisition
==============================

Before the acquisition state the loop was injected from the first release. Runs of ten cycles from
5% slow and 5% fast at each corner (``make pullin``, design failures section 1.59) showed that
outside the window the PFD's charge saturates at 55 to 70 ps of net UP and 150 to 228 ps of DN a
cycle, that an early reference is taken at the window's opening with a fixed shift of 29 to 53 ps,
and that a slow start's error grows until VCTRL has passed the lock point. The slow starts had not
entered the window by the tenth cycle at any corner, and over 40 cycles at ss the error reached
1781 ps before it turned. ``make pullin`` still runs those decks from the fits, with injection from
the release, for comparison; its figures are those of section 1.59 and were not rerun on these
circuits.
