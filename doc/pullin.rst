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
high for a reference that rose before en had reached armed, and for one that had not pulled miss low
by the time selp shut. The wait of each hold clears the flop. At ff the first release after the
release state's wait, started from a supply ramp, fails: sel is already open when injen rises, the
release's first window comes one ring period late, and that cycle is flagged, so the hand-over waits
one burst more. The loop and acquire benches start from a set operating point, where sel is still
shut when injen rises, and do not run this start. Acquisition hands over at a release once the flag
stayed low on the pumped cycles of two bursts in a row, acq clears on the same fall as hold, and
injection runs from that release on. Pull-in then needs two count windows of 32 and 32 flag-free
cycles (doc/logic.rst, section 3.3).

The retime bench gives the flag's bounds in acquisition as errors, as shares of the ring period at
the lock point of N = 12 and 20. The early bound comes from the latch and the flop's inputs
(section 5), and the late bound from a reference swept later against fb, one edge a divided cycle,
after a first reference that leaves the flag low. The following table gives them from 'make fits'
on ef88658 (schematic), beside the select window's own lead and lag.

======  ==  ============  ===========  ==============  =============
Corner  N   Flag's lead   Flag's lag   Window's lead   Window's lag
======  ==  ============  ===========  ==============  =============
tt      12  0.379         0.293        0.279           0.386
tt      20  0.281         0.291        0.251           0.498
ss      12  0.331         0.296        0.268           0.452
ss      20  0.191         0.274        0.232           0.558
ff      12  0.419         0.308        0.295           0.338
ff      20  0.340         0.317        0.267           0.438
======  ==  ============  ===========  ==============  =============

The flag's lead is longer than the window's at every point but ss, N = 20, so an early reference
that the flag lets pass may still rise before sel opens. The multiplexer then takes it as sel
opens, since it is already high, and the injected cycles pull it in. The flag's lag is shorter
than the window's, so a late reference is flagged before the window's deadline. The row
acquire_first_injected checks that the first injected reference edge falls inside sel.

2. Run
======

The acquire bench (``python3 -m mdll.acquire bench``, ``make acquire CORNER=...``, and a command
bench of the sign-off at tt, ss and ff) starts from the corner's worst residual. It runs the logic's
band search on the corner's fit for every N from 12 to 20 and keeps the ratio whose band runs
furthest from N times the reference at the 0.35 V preset. It then runs the whole loop deck
(benches/acquire.sp, every block on transistors, at a 2.5 ps step, 100 steps a ring period, kept
for acquisition, which is judged in whole ring periods; design failures 1.101 and 1.133) at that
ratio and band with trim code 16. The logic's schedule of injen, hold and acq comes from the deck's
sources, with the same preset and wait as the logic (4 and 4 cycles). The hand-over
is made inside the deck by the logic's rule: XSPICE flops take oow after refck's fall of each pumped
cycle and, after two clean bursts in a row, clear acq and end the holds on the next hold's clearing.
The run stops on the fifth refck rise after the hand-over, so each corner takes one deck.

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

The following table gives the acquire bench at each corner in the sign-off run of ef88658
(schematic, the model beside it on the committed fits). Every pumped cycle moved VCTRL the way of
its error, no injected cycle was flagged, and the first injected reference edge fell inside sel at
every corner.

======  ==  ====  ========  ===========  ===========  =========  =========  =====
Corner  N   Band  Residual  Worst error  Hand-over    Hand-over  First      CPU
                  (%)       (ps)         (cycles)     model      injected   (s)
                                                      (cycles)   (ps)
======  ==  ====  ========  ===========  ===========  =========  =========  =====
tt      18  6     -3.72     -150.4       15           18         -42.0      791
ss      16  4     -4.70     -174.7       21           24         -51.5      721
ff      12  15    -17.84    -711.0       24           24         -37.9      929
======  ==  ====  ========  ===========  ===========  =========  =========  =====

At ff the pumped errors ran -711, -516, -368, -258, -178, -123, -84 and -57 ps, each about 0.7
of the one before, and VCTRL fell from 0.350 to 0.282 V. With M = 4 the second pumped cycle of the
first burst would carry about 1420 ps, past a third of the reference period, so M = 3 is kept. The
flag cleared at -84 ps at ff, -75 ps at ss and -71 ps at tt.

5. The model against the transistors
====================================

The model steps the same schedule from the same start on the corner's fit: the ring's period at
the preset from the band's points scaled onto the in-situ ring, the charge from acq_points, and the
flag from the bounds of section 1. Its pumped errors follow the transistors' within 5 ps a cycle at
tt, 8 ps at ss and 21 ps at ff, where the first error agrees to 0.5 ps and the ring's slope
between the fit's points sets the rest. VCTRL agrees within 1 mV at tt and ss and 2 mV at ff.

The hand-over agrees at ff and comes one burst late at tt and ss (own row acquire_model_handover,
on signoff/pending). On transistors the pumped cycle 70.8 ps late at tt (N = 18) and the one 74.9
ps late at ss (N = 16) were not flagged, while the model flags 68.1 and 72.1 ps there. Its late
bound at those ratios is a share of the ring period interpolated between the lock points of N = 12
and 20, about 65 and 71 ps, and the sweep's points lie 7 to 10 ps apart. The flag's early bound is
the latch's: a reference is flagged early when refd rises before the enable has reached armed,
which the retime bench reads as fb - armed + (refd - refg) with its own reference just after fb.
Four ways of reading the bounds have been tried (design failures 1.106, 1.111 and 1.126).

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
