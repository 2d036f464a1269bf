=============================
olive-mdll design review
=============================

1. Result
=========

The plan was reviewed before design work by reviewers who saw only the requirements and the plan.
A second reading of the plan and the specification added three cases (rows 13 to 15). The table
gives each failing case, its severity, the fix and the test or run that covers it. A run marked
"not yet" has not been built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A select window one ring period wide, made by one flop on one ring edge, closes as late
       after fb's next fall as it opened after the previous one, so each replaced edge stretches
       the next period, and an early open gives a false DN pulse.
     - blocks
     - Window from two ring edges that do not depend on the reference: sel opens on the replica
       stage's rise about T/6 after fb falls and closes on its fall about T/6 after fb rises. The
       reference reaches the mux only once ph2 has fallen, because an early reference otherwise
       cut the ring's wave in flight and stalled it (design failures 1.5).
     - blocks bench retime_lead_n12/n20, retime_lag_n12/n20 and retime_open_after_fall_n12/n20
       (shares of the period)
   * - 2
     - A flop clocked by the gated reference and sampling raw fb decides 10 to 20 ps late, so
       the trim rails or parks the edge late.
     - blocks
     - Matched gates and shapers for refg and fb, a swap switch, trim twice and keep the
       midpoint.
     - saff bench flip points straight and swapped; blocks bench rmf_flip_ps, rmf_zero_ps and
       rmf_gap_codes from the ring, mux and flop bench: -0.91 codes at tt, -1.09 at ss and -0.47 at
       ff in the sign-off run of 4839abb (see L2)
   * - 3
     - The reference level changes the mux stage's drive for the periods after each replaced
       edge, giving a half-cycle period difference that neither PFD nor flop sees.
     - row
     - refg is the reference gated by a window wider than sel, so the mux input is static
       outside it.
     - spur from the closed-loop run; blocks bench ring_refg_delta_ps (ring period with refg
       high less that with refg low, sel low)
   * - 4
     - Equal load steps give 14.5% period steps at the fast end, so an MSB-first search can land
       a whole step away and the loop cannot lock.
     - blocks
     - Count the neighbouring band too and keep the nearer; every band tunes at least +-9%.
     - blocks bench overlap of every adjacent pair; the logic's cold start against each corner's
       fit (blocks.lock_us and the logic bench's cold cases)
   * - 5
     - The range budget ignored that band and wire loads scale with cfactor.
     - row
     - Typical span at least 2.0 to 7.2 GHz, corner factors from the loaded ring bench, divider
       to 1.1 times the ring's top frequency at each corner.
     - blocks bench fmin_ghz and fmax_ghz at every corner; divider bench at the top frequency;
       wire-load study at wire = 2 by hand on ef88658 (schematic, doc/wires.rst): fmax 8.12,
       5.79 and 11.01 GHz and fmin 1.91, 1.45 and 2.60 GHz at tt, ss and ff, and band 0 at ss
       5.73 GHz in the own row range_high_wires (sign-off run of ef88658). The divider does not
       count at 1.1 times those tops with wire = 2, which stands on the pending list
   * - 6
     - Logic clocked by refck alone cannot count divout near its own rate.
     - blocks
     - A counter clocked by divout, gated by a refck window through one synchroniser.
     - logic bench count cases at 5% and 20% off; the logic flow times divout at 1 ns, beyond its
       fastest rate (doc/flow.rst)
   * - 7
     - Pull-in sign depends on how sel gates the PFD.
     - blocks
     - Level gating for PFD and mux, PFD reset at window close; the model carries the window
       boundary.
     - pfd bench lone-pulse width; make pullin, ten cycles from 5% slow and 5% fast at tt, ss
       and ff on the fits of 8ef024a (schematic against the model, pull-in section 8): every
       start misses. From 5% slow the reference meets the gate's enable on the ring's timing, so
       the error grows for ten cycles where the model enters its window at cycle 3 to 5, and from
       5% fast the window is entered at cycle 5 against the model's 3. Open, on the pending list
   * - 8
     - The calibration-failure rule fires at valid range ends and misses a stuck loop.
     - row
     - Flag an end band only if it still counts outward; pull-in timeout and retry; lock needs a
       trim off its range edge.
     - logic bench cases no_band_fast, no_band_slow, end_band_0 and end_band_15
   * - 9
     - The trim cannot cover the pump imbalance.
     - blocks
     - Up and down within +-3% across the window, 32-fin long sources, trim LSB 3% of Icp.
     - cp bench up and down currents across the window; mismatch bench trim_margin_lsb (own
       row trim_coverage)
   * - 10
     - Mux input mismatch was left out of the deterministic-jitter budget.
     - row
     - Budget mismatch at 1.78 sigma, 8-fin mux inputs, swap the flop.
     - mismatch bench dj_ps, worst of 8 seeds with the mux, the reference's path, the PFD, the
       pump and the flop shifted
   * - 11
     - The loop bench reruns every block bench, so CI runs long.
     - minor
     - The loop bench reruns only the search bands, pump and PFD, and prints the CPU time of
       every deck. Under signoff the blocks and loop benches of a corner share the decks they
       have in common, keyed by the expanded deck's SHA-256, and the loop run starts at once on
       the parameters that 'make fits' kept, kept only when the bench's own fit gives the same.
     - loop bench cpu_* figures and loop_run_ahead (1 at every corner in the sign-off run of
       ef88658, whose CI still took 56.5 minutes, on signoff/pending)
   * - 12
     - The flop's sign settles slowly near zero error and can be captured on the logic's own
       clock edge.
     - minor
     - Capture sign once, on the falling edge of refck, with an input delay in the SDC.
     - logic bench case sign_near_capture; the flow's SDC times sign against refck's fall
   * - 13
     - A window closed by ph1's fall waits for the reference, because inside the window the
       reference causes that edge, so a slow ring stalls and pump pulses are unbounded.
     - blocks
     - The window closes on the replica stage driven by fb, with the ring's bias and band load,
       so a late reference only lets the ring's own edge through at the window's close.
     - blocks bench retime_lag_n12/n20; loop runs
   * - 14
     - A 20 ps phase step is removed by the first replaced edge, so the model comparison hardly
       sees the loop gain.
     - row
     - The loop run starts with a control-voltage offset that puts 20 ps on every cycle, which
       decays as (1 - G) to the power k; the model is compared on that response.
     - loop bench step_error_pct
   * - 15
     - A loop held 1% off frequency still replaces every edge, so the counts stay equal and lock
       stays asserted with about 40 ps of deterministic jitter.
     - row
     - Loss of lock also when tracking reaches the end of the trim range.
     - logic bench case held_1pct_off: loss of lock flagged 1524 cycles after the ring is held
       (RTL against the tt fit, sign-off run of ef88658, model)

2. Review of the first loop
===========================

The first transistor loop held its count but did not lock. A second review gave ten cases (L1 to
L10). The table gives each case, its fix and the test or run that covers it. Figures are schematic
and come from the blocks and loop benches run by hand at the corner named, on the revision that
introduced the fix, unless the run is named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 33 32 30

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - L1
     - A replaced edge dt late moved the later ring edges by about 2 dt, so the error alternated
       every cycle.
     - Mux ahead of the starved first stage with the select devices next to its output, band
       capacitors above a grounded switch, a starve bypass on every stage once its output has
       crossed, 100 fF on each bias line, and the window closed on ph1's fall with fbr2 as the
       deadline (design failures 1.12 to 1.15).
     - blocks.beta (own row 0.8 to 1.3): 1.17 at tt, 1.17 at ss,
       1.14 at ff; blocks.one_cycle_map (own row -0.7 to 0.7) with G from the blocks
       fit: -0.35 at tt, -0.32 at ss, -0.37 at ff (sign-off run of 4839abb, schematic, G
       model). The loop bench at its own lock point: beta 1.23, 1.19 and 1.25, map
       -0.46, -0.38 and -0.56. Keepers on the mux's internal nodes ended the two-cycle
       limit cycle that this beta did not show (design failures 1.27).
   * - L2
     - The flop's flip, the mux's zero and the pump's balance lay 6 to 17 ps apart.
     - The reference's last stage is a copy of stage 3 on the ring's bias and band, so refg has
       fb's slope at the mux, the PFD and the flop. The pump's remaining offset is measured in the
       ring, mux and flop bench, which carries the PFD and pump, and taken out by the trim code the
       model picks.
     - blocks.rmf_gap_codes (own row within 1 code): -0.91 at tt, -1.09 at ss,
       -0.47 at ff; pump balance -0.87, -11.30 and -0.81 ps (sign-off run of 4839abb,
       schematic). The balance moves with VCTRL by about 0.7 fC a volt, which at ss puts it 15 model
       codes from the flip (design failures 1.31, 1.33).
   * - L3
     - DJ averaged each position's period over the cycles and hid a loop that rang.
     - DJ is the worst cycle's peak-to-peak period; the largest subharmonic is printed beside the
       250 MHz spur.
     - tests/test_edges.py: an alternating train (DJ 6 ps, its line at f_ref/2) and a static one.
   * - L4
     - The loop bench placed the reference by hand.
     - hold and a release latch in the window retimer: the ring waits in its window and the next
       reference edge releases ring and divider together; the pump is kept off until then.
     - blocks.release_bracketed (own row): 1 at tt (lead 154, lag 19 ps),
       0 at ss (lag -21 ps), 1 at ff (lead 87, lag 81 ps),
       sign-off run of 4839abb. The loop bench starts from the release.
   * - L5
     - The transistor run overran 30 CPU-minutes and left too few cycles to settle.
     - One run of 48 cycles at one step. A restart from saved node voltages was tried and
       glitched (design failures 1.22).
     - One run of 48 cycles at one 2.5 ps step, the step of the in-situ ring runs too (design failures
       1.32). CPU in the sign-off run of 4839abb: loop bench 42, 39 and 43 CPU-minutes at
       tt, ss and ff, of which the transistor run 25, 23 and 25; over the 30
       CPU-minutes that this case asks.
   * - L6
     - The flop was judged undecided at ff.
     - The saff bench measures the latch's time constant and decision time; the ring, mux and flop
       bench waits for the decision.
     - blocks.saff_tau_ps: 2.93 ps at tt, 4.14 at ss, 2.25 at ff, decisions
       63, 89 and 46 ps after the later edge; blocks.rmf_done (own row) 1 at every
       corner once the bench read the decision where the outputs lie furthest apart (design
       failures 1.30).
   * - L7
     - The model had no beta and no offsets.
     - The model's map carries beta, the replaced edge's zero, the pump's balance and its step per
       trim code, all measured at the corner by the loop bench, and the pump current follows the
       bias block's reference.
     - loop.step_error_pct: 13.1% at tt, 14.7% at ss, 19.0% at ff (sign-off run of 4839abb,
       model against schematic).
   * - L8
     - At ss the pump matched only over part of the control window.
     - The band search aims at mid-window; the loop bench prints the margin to the matched window.
     - loop.vctrl_window_margin_v (own row at least 0): 0.178 V at tt,
       -0.0003 V at ss, 0.241 V at ff; at ss the steered pump matches within 3% only at
       0.375 V (design failures 1.31).
   * - L9
     - The fastest band reached 5.05 GHz at ss.
     - 24-fin starve devices and 1.4 fF band units.
     - blocks.fmax_ghz 5.61 GHz at ss; fmin_ghz 2.81 GHz at ff (sign-off run of 4839abb).
   * - L10
     - The early loop cycles judged refg edges made by the ring.
     - Every loop figure is judged against refck plus the gate delay of the release edge; each
       cycle's refg delay and interval are printed, and a first window more than 2 ps from its
       intended error fails its own row. An early reference now reaches the PFD as early (design
       failures 1.17).
     - loop bench cycle table; loop.start_offset_ps (own row at most 2 ps): 1.58 ps at
       tt, 1.55 ps at ss, 2.32 ps at ff (sign-off run of 4839abb). The bias's kick at the release,
       about 2 ps at a 1.25 ps step, is not in the model (design failures 1.32).

3. Review of the locked loop
============================

The transistor loop locked at every corner from the codes it was given, but the IP did not yet
calibrate itself at ss. A third review gave eleven cases (C1 to C11). The table gives each case,
its fix and the test or run that covers it. Figures are schematic unless marked model. "Decks by
hand" are runs of the benches named at one corner on the revision that introduced the fix; the
sign-off run is the one named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 33 32 30

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - C1
     - The loop run used a trim code that the logic never reaches (code 24 at ss against 30), and
       the reference-cycle model swapped the whole flip with swap.
     - The loop bench takes band and code from the logic's calibration (logic.calibrate, the RTL
       in Icarus against the model) on the fit it measures at the lock point, and fails when
       calibration fails. The model keeps the flip fixed and swaps only the flop's own offset
       (design failures 1.45).
     - loop.code_calibrated and loop.code, the flop's pin beside the model's in each closing
       cycle (loop.sign_differs); logic bench cases flip_offset_plus and flip_offset_minus.
       Figures: code_calibrated 17, 17 and 14 at tt, ss and ff, the run at the same code, the model's own pick 17, 17 and 15, and the flop's pin as the model's in every closing cycle (sign-off run of f104512).
   * - C2
     - The PFD's 19 ps pulse ended before the pump's current had started, so the balance moved
       with VCTRL (+8.6 to -21.7 ps over 0.25 to 0.45 V at ss) and the trim step was 1.4 times
       the model's.
     - A PFD whose state only its reset path ends, with a minimum on-time of 52 ps at tt, 66 ps at
       ss and 40 ps at ff; pump switches at the branch outputs with a two-stage follower holding
       the dummy at VCTRL; the up current servoed to the down current; trim LSB 2% (design
       failures 1.34 to 1.37).
     - Charge bench at codes 12, 16 and 20 and 0.25 to 0.45 V (blocks bench): balance move
       -0.22, -0.50 and -0.74 ps at tt, ss and ff (own row within 2 ps); trim step 0.87, 1.24 and
       0.68 ps a code, model within 3.2%, 1.3% and 1.1% (own row within 20%); the current at the
       end of the minimum pulse 98.7%, 98.9% and 98.7% of DC for up (decks by hand, design failures
       1.39). Half a step is 0.34 to 0.62 ps, above the 0.3 ps share of the DJ budget, and listed.
   * - C3
     - The pump bench reported a matched window of one point at ss from an untested start, with
       an ideal 10 uA reference.
     - The pump DC bench runs at the bias block's own reference, tests every point of a 0.10 to
       0.60 V sweep and fails when none matches. Range rows are computed over the matched window
       inside the 0.20 to 0.50 V control range.
     - blocks.cp_window_low_v and cp_window_high_v (own rows at most 0.25 V and at least 0.45 V):
       0.10 to 0.60 V at tt and ff and 0.10 to 0.5625 V at ss (pump DC bench by hand).
   * - C4
     - The ring, mux and flop bench and the release check ran off the lock point (244.0, 240.7
       and 248.6 ps periods), so the ss fit's balance and the release at ss were wrong.
     - The lock point is found once on the top-level deck with injection off, and the ring, mux
       and flop bench and the release check run there (mdll/fit.py). The balance at the lock point
       comes from the charge bench at that control voltage (design failures 1.47).
     - blocks.rmf_period_ps (own row within 0.5% of 250 ps) and blocks.release_bracketed at every
       corner. Figures: the period 250.0 ps at every corner; beta 1.202, 1.262 and 1.164; flip-to-zero gap -0.52, -0.55 and +0.08 codes; balance -0.80, -1.88 and +0.70 ps at the lock's 0.313, 0.312 and 0.328 V; release lead and lag 59/98, 51/114 and 64/87 ps at tt, ss and ff; lock_us 4.17 at every corner (model on that fit; sign-off run of f104512). The committed fits for the logic bench are older and not yet rewritten.
   * - C5
     - The sequencer restarted its search forever when tracking reached a trim range end.
     - The retry survives a loss-of-lock restart; a range end after the retry holds code and clock
       and raises the failure; lock needs the trim two codes inside its range (design failures
       1.44).
     - Logic bench cases balance_off_15, balance_off_14 and drift_past_end (model, RTL in Icarus).
   * - C6
     - The reference path and the output buffer were fixed figures in the random-jitter estimate.
     - Both come from .noise at their trip points over the edge's slope, the reference carried
       through the loop's map and the buffer straight to the output (design failures 1.46).
     - blocks.rj_reference_ps and blocks.rj_outbuf_ps; the phase-noise plot draws both. Figures:
       rj_ps 0.71 ps at tt, of which the reference 0.057 ps and the buffer 0.026 ps (model estimate, sign-off run of f104512).
   * - C7
     - The release's first cycle carried a kick of about 2 ps that the model lacked.
     - A dummy in the retimer keeps the ring's bias lines conducting while the ring waits (design
       failures 1.41). The kick over the first cycle fell from -1.76 to +0.05 ps at tt and from
       -2.65 to -0.25 ps at ff (release decks by hand at a 1.25 ps step). The first period's
       remaining excess comes from the ring waiting with its nodes at their rails, and the model
       adds it to the first error as the release's kick, measured at the lock point (design
       failures 1.49).
     - loop.start_offset_ps (own row at most 2 ps). Figures: 1.71 ps at tt and 0.47 ps at ff, but 4.85 ps at ss, where the first period after the release came out 4.2 ps long once the loop deck started from an operating point (design failures 1.48; sign-off run of f104512).
   * - C8
     - DJ and spur are judged at 100 steps a ring period.
     - The 2.5 ps step stays for CI. A whole loop bench at tt with a 1.25 ps step, run at the review
       on the circuits before this one, gave DJ 0.984 ps and spur -61.2 dBc against 1.102 ps and
       -60.2 dBc at 2.5 ps. The loop bench prints the free ring's DJ at its own step.
     - loop.dj_floor_ps (own row at most 0.3 ps). Figures: 0.024, 0.058 and 0.123 ps at tt, ss and ff beside DJ of 1.50, 0.75 and 0.44 ps (sign-off run of f104512).
   * - C9
     - Whole CI ran close to or over its 60 minutes.
     - The lock-point runs replace the off-lock ones; the ring, mux and flop bench dropped its two
       pump decks (about 500 CPU-s a corner); .ci/run prints its wall time.
     - ci_wall_min in the CI log: 65.9 minutes on 8 cores in the sign-off run of f104512 (spec 53, faults 12), over the 60-minute aim and listed.
   * - C10
     - The tuning curves were lines through two points a band.
     - make tuning sweeps 7 control voltages a band at each corner into fits/tuning_<corner>.csv,
       and the plot draws the points.
     - The tuning plot's dots. The sweep at tt ran on the ring before the range change and must be
       rerun; ss and ff have not been run.
   * - C11
     - With doubled wire loads band 0 reached only 4.81 GHz at ss.
     - 34-fin starve devices, a 1.6 fF band unit and a bias with a smaller fixed part and a
       stronger tuning device (design failures 1.40).
     - ring_top.band0_top_ghz at ss with wire = 2 (own row at least 5.3 GHz): 5.62 GHz (signoff
       sim by hand); fmin 2.79 GHz at ff over 0.25 to 0.45 V (ring bench by hand).

4. Review of the self-calibrated loop
=====================================

The loop calibrated itself and locked at tt, ss and ff at the logic's own band and code, but the
way from the band search's residual to lock rested on a model that clipped the error. A fourth
review reran the sign-off, read the start-up path from the search to lock, and gave six cases (D1
to D6). The table gives each case with its fix and the test or run that covers it, and each figure
names its run and says whether it is model or schematic.

Runs by hand used the functions of the benches named on the circuits of 0979454,
at the lock points and codes of the committed fits. 20cc86d then moved the mux window's gate
(design failures 1.103), and on it the acquisition at ff and the flag runs at tt were repeated:
the acquisition's errors and VCTRL agreed to 0.1 ps and 0.1 mV, and after the late edge the flag
stayed high to the run's end, one cycle longer than before.

.. list-table::
   :header-rows: 1
   :widths: 5 33 32 30

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - D1
     - The lock-time row was met on a model that clipped the error at half a ring period and gave
       one divout edge every cycle, so acquisition always converged and every count read 32.
     - The model carries acquisition with the hardware's equations (the error accumulated from
       each release, the PFD's charge for it, the flag of the window on fb) and, once injected,
       the window on fb without a clip, with every divout edge at its own time. Lock time is the
       worst of N = 12 to 20 at each corner, acquisition included (design failures 1.93).
     - blocks.lock_us at every ratio. Figures: 4.220, 4.256 and 4.256 us at tt, ss and ff, every
       start handed over on its first attempt, worst residual -3.47%, -4.69% and -17.95% (blocks
       bench by hand at each corner on 1b09c6b, the acquisition's charge from the DC currents).
       With the charge bench's points in the fits ('make fits' on the merged acquisition circuits,
       3303e10's fits) lock_us is 4.220, 4.256 and 4.268 us and the worst residual -3.47%, -4.70%
       and -17.96%. From the acquire bench's starts the model hands over at cycle 24, 45 and 30 at
       tt, ss and ff where the transistors hand over at 9, 9 and 24, because the model's flag
       takes the window's lead for an early reference and the hardware's takes the reference
       gate's opening (own row acquire_model_handover, on signoff/pending).
   * - D2
     - The search leaves the slowest band at ff, N = 12, 19.7% fast at the 0.35 V preset (band 15,
       278.45 ps). Outside the window the PFD's charge saturates, and by the third pumped cycle the
       error nears the point where the reference gate opens on a high reference and the pump
       turns the wrong way.
     - An acquisition input (acq). While it is high the mux window opens only while the ring
       waits, so only the release edge reaches the mux, and the PFD's reference half (selr) stays
       open from the first reference fall after a release until hold is set. Its fb half keeps one
       window a divided cycle, and its reset follows both states. The ring is re-released every
       M = 3 cycles, so each burst pumps one cycle whose error is one cycle's frequency error
       (design failures 1.100).
     - Charge bench in acquisition (blocks bench, own rows acq_charge_sign_low, _lock, _high,
       acq_charge_line and acq_charge_current) and the acquire bench (own rows acquire_right_way,
       acquire_handover and acquire_first_injected). Figures: every charge point of 50 to 1300 ps
       either way had its error's sign at 0.20 V, at lock and at 0.50 V at tt, ss and ff; at
       lock the slope was 20.15, 25.25 and 18.58 uA, 0.96, 0.97 and 0.95 of the pump's DC
       current, and the worst departure from the line 2.3, 1.7 and 2.8% (charge bench by hand).
       At ff, N = 12, band 15, 0.35 V, the pumped errors ran from -712 to -57 ps, each moving
       VCTRL down, the flag cleared at -84 ps, and injection started at cycle 24 with a first
       error of -38.6 ps inside the window (acquisition deck by hand, section 4.1). The acquire
       bench by hand handed over at cycle 9 at tt (N = 19, band 6, +3.86%, first injected error
       +29.7 ps) and at ss (N = 19, band 3, +4.68%, +26.9 ps), every pumped cycle the right
       way, and at ff repeated the hand run (cycle 24, -38.6 ps). It took 450, 945 and 1381
       CPU-s at tt, ss and ff, the last two with a second deck because the model placed the
       hand-over one or two bursts later than the flags.
   * - D3 (logic)
     - Lock and loss of lock were judged on divout counts, which read 32 for any walk under 2 ns,
       and nothing re-released the ring while tracking.
     - The out-of-window flag is captured on refck's fall beside the sign. Pull-in ends and lock is
       declared only after 32 flag-free cycles, two flagged cycles in a row while tracking return
       to acquisition on the same band, and trim and tracking votes skip flagged cycles (design
       failures 1.94).
     - Logic bench cases acquire_cut_short, reference_step and reference_stop, and the check on
       every case that pull-in and lock follow 32 flag-free cycles. Figures: the cut acquisition
       handed over 398.7 ps outside the window and pull-in waited, the 1 ns step and the 5-cycle
       stop dropped lock after 4 cycles and locked again on band 8 after 581 (logic bench by hand
       on 93f69ee). The transistor run with one reference edge moved by 1 ns is not part of these
       runs.
   * - D3 (flag)
     - Lock and loss of lock were judged on counts that cannot see a loop outside its window.
     - An out-of-window flag (oow) from the retimer, high for a cycle whose window shut while the
       reference was low, or whose reference was already high as its gate opened, held to refck's
       fall. The wait of a hold clears it, so it is low in the release's first cycle.
     - Loop deck from the release at the lock point with reference edge 3 moved 1 ns early and 1
       ns late (blocks bench, own rows flag_early_edge, flag_late_edge, flag_before_early_edge and
       flag_before_late_edge), and the closed-loop run's closing cycles (loop bench, own rows
       flag_loop_release and flag_loop_closing). Figures: at tt, ss and ff the flag fired on the
       moved edge in both runs and was low in every cycle before it, the release's first
       included. It was low again from the cycle after the early edge. After the late edge the
       deadline's lone DN left the ring slow, the next references came before their gate
       opened, and the flag stayed high for 3 cycles at tt and ff and to the run's end, 4
       cycles, at ss (loop deck by hand at the committed fits' lock points, code 16). The loop
       bench at tt on 304cd52 (band 8, code 16) flagged none of its 48 cycles (flag_release 0,
       flag_closing 0), with 36 locked cycles, DJ 0.47 ps, spur -53.3 dBc and the model within
       5.2%; ss and ff were not run.

   * - D4
     - The logic holds the ring in its window for about 16 ns before the phase release, while
       the release and loop decks waited about 4 ns. With ph2 low the TSPC nodes of the divider
       and the retimer hold their state on charge alone, and at ss the divider's count leaked
       away, so the first window shut before the reference edge.
     - Every deck that releases the ring raises injen and clears hold on refck's falls four
       cycles apart, as the sequencer does, and releases at 20.5 ns. Every node that a stopped
       clock leaves floating has a 1-fin keeper that conducts only while no clocked stage drives
       it, in all four divider cells and on the retimer's q1b and q2 (design failures 1.96 to
       1.99).
     - Release check with the logic's wait (the blocks bench's release, by hand on c2a8947 with
       the committed fits): lead and lag 58.6/98.1, 51.1/114.1 and 63.6/86.5 ps at tt, ss and
       ff, and 60.8/94.0 ps at the fast-hot-low crossing, where the unchanged circuits missed at
       ss and fast-hot-low. ``benches/divider_hold.sp`` at fast-hot-low: 15 of 15 stops of 16.5
       ns at N = 12, 16 and 20 keep the count, against 2 of 7 before. Loop bench at ss on
       b42d270 with the logic's wait: 34 locked closing cycles, DJ 0.70 ps, model agreement
       11.0%. The acquisition's re-releases hold the ring for about 4 ns and were not run on
       transistors.
   * - D5
     - States 12 to 15 fell into an empty branch with lock left set.
     - A state outside the defined ones returns to the search with lock cleared, and the lock bit
       is the lock flag while tracking (design failures 1.95).
     - The reset test forces each of the states 12 to 15 with the lock flag set and counts every
       lock shown and every state that does not return to the search (illegal_state_errors, 0 on
       93f69ee).
   * - D6
     - Lock-time and cold-start figures of different runs and fits stood side by side (4.17 and
       4.57 us, and cold-start offsets from older fits).
     - Each figure names its run. README's table, the acquisition document and the logic
       document's lock times come from the sign-off run of 483a8af and from 'make fits' on the
       same circuits, which wrote the committed fits. The datasheet's start-up table reads the
       RTL's constants and includes acquisition.
     - ``make sheet RUN=build/signoff/mdll`` on the sign-off run of 483a8af. Figures: lock_us
       4.860, 4.884 and 4.896 us at tt, ss and ff in both (model).

4.1 Acquisition at the worst residual
-------------------------------------

The worst residual of the committed fits is at ff, N = 12, where the search keeps band 15 and the
ring runs 19.7% fast at the 0.35 V preset. The acquisition deck ran from there with the logic's
schedule as PWL sources on refck's falls: 4 preset cycles, injen and acq set, hold cleared 4
cycles later (cycle 0), then a hold on the fall after each pumped cycle with M = 3, and acq
cleared with the hold's clearing once the flag had stayed low on the pumped cycles of two bursts.
The deck took the loop deck's 2.5 ps step (design failures 1.101) and 746 CPU-s on 0979454 (611
CPU-s on 20cc86d, with the same figures). The table gives
each pumped and injected cycle, with the error as fb's rise less refg's, VCTRL at refck's fall
and the flag where the logic samples it.

=====  ========  ========  =======  ======  ======  ===
Cycle  Kind      Error     VCTRL    UP on   DN on   oow
                 (ps)      (V)      (ps)    (ps)
=====  ========  ========  =======  ======  ======  ===
1      pumped    -711.6    0.3288   38      752     1
4      pumped    -515.2    0.3138   39      555     1
7      pumped    -365.9    0.3031   39      406     1
10     pumped    -255.8    0.2955   39      295     1
13     pumped    -177.1    0.2902   39      217     1
16     pumped    -121.7    0.2864   39      162     1
19     pumped    -83.7     0.2837   39      123     0
22     pumped    -56.9     0.2818   39      96      0
25     injected  -38.6     0.2804   39      77      0
26     injected  -23.0     0.2796   39      62      0
27     injected  -15.3     0.2790   39      54      0
28     injected  -9.9      0.2786   39      49      0
=====  ========  ========  =======  ======  ======  ===

Every pumped cycle moved VCTRL down, the way of its error. With M = 3 each pumped error is one
cycle's frequency error, at most 712 ps against a third of the reference period (1333 ps). With
M = 4 the second pumped cycle of the first burst would carry about 1420 ps, so M = 3 was kept.
Acquisition handed over at the release of cycle 24, and the first injected error lay inside the
window.

The deck of this section predates the hand-over inside the acquire deck and the fits of
483a8af; section 4.2 gives the same start from the sign-off run.

4.2 The sign-off run of 483a8af
-------------------------------

The sign-off run of 483a8af (``.ci/run`` on a clean clone, schematic unless marked model) gave the
figures below for the six cases. Its verdict was SIGNOFF OPEN, with only acquire_model_handover
failing, which stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Case
     - Figures
   * - D1
     - lock_us 4.860, 4.884 and 4.896 us at tt, ss and ff, the worst of N = 12 to 20, every start
       handed over on its first attempt (model). The worst residual of the search is -3.73%,
       -4.71% and -17.84% (tt N = 18 band 6, ss N = 16 band 4, ff N = 12 band 15). The model's
       hand-over is 12, 15 and 21 cycles against the transistors' 18, 21 and 24: its pumped errors
       follow the transistors' within 4 ps at tt and ss, but its flag clears 20 to 30 ps early on a
       late reference (design failures 1.106).
   * - D2
     - acquire bench: every pumped cycle the right way at every corner, hand-over after 18, 21 and
       24 cycles, the first injected error -32.0, -53.2 and -38.7 ps inside the window, 642, 629
       and 892 CPU-s. The charge points' slope is 0.96, 0.97 and 0.95 of the pump's DC current
       (blocks bench).
   * - D3
     - Logic bench: all 42 cases pass; reference_step and reference_stop drop lock 4 cycles after
       the disturbance, hand over after 10 cycles on band 8 and lock again 738 cycles after it
       (model, RTL in Icarus, 135 CPU-s by hand on the same fits). The flag fired on the moved edge
       early and late at every corner and was low before it; flag_loop_release and
       flag_loop_closing are 0 at every corner.
   * - D4
     - phase_release holds at every corner with the logic's wait; release lead and lag 63.6/98.6,
       58.7/114.2 and 67.2/87.2 ps at tt, ss and ff ('make fits' on the same circuits). The loop
       bench locked 35, 34 and 36 closing cycles, DJ 0.46, 0.89 and 0.49 ps, spur -52.5, -44.1 and
       -51.9 dBc, model agreement 4.7, 11.5 and 12.9%.
   * - D5
     - The reset test found no unknown output and no illegal-state error (logic_reset 0).
   * - D6
     - The figures of README, doc/logic.rst, doc/ratios.rst and doc/pullin.rst name this run or
       'make fits' on the same circuits.

4.3 The sign-off run of ef88658
-------------------------------

The sign-off run of ef88658 (``.ci/run`` on a clean clone, 56.5 minutes, schematic unless marked
model) carries the flag's late bound from a swept reference, the doubled PFD output stages, the
tracking rule of design failures 1.125 and fits written again on these circuits. Its verdict was
SIGNOFF OPEN, with 63 of 64 items passed, all five planted faults caught, and only
acquire_model_handover failing, which stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Case
     - Figures
   * - D1
     - lock_us 4.884, 4.908 and 4.908 us at tt, ss and ff, the worst of N = 12 to 20, every start
       handed over on its first attempt (model). The worst residual of the search is -3.72%,
       -4.70% and -17.84% (tt N = 18 band 6, ss N = 16 band 4, ff N = 12 band 15). The model's
       hand-over is 18, 24 and 24 cycles against the transistors' 15, 21 and 24, one burst late at
       tt and ss (design failures 1.126).
   * - D2
     - acquire bench: every pumped cycle the right way at every corner, hand-over after 15, 21 and
       24 cycles, the first injected error -42.0, -51.5 and -37.9 ps inside the window, 791, 721
       and 929 CPU-s. The charge points' slope is 0.96, 0.97 and 0.95 of the pump's DC current
       (blocks bench).
   * - D3
     - Logic bench: all 42 cases pass; reference_step and reference_stop drop lock 4 cycles after
       the disturbance, hand over after 10 cycles on band 8 and lock again 738 cycles after it
       (model, RTL in Icarus, 88.7 CPU-s). The flag fired on the moved edge early and late at every
       corner and was low before it; flag_loop_release and flag_loop_closing are 0 at every corner.
   * - D4
     - phase_release holds at every corner with the logic's wait; release lead and lag 63.6/98.8,
       58.7/114.4 and 67.2/87.4 ps at tt, ss and ff. The loop bench locked 37, 31 and 40 closing
       cycles, DJ 1.89, 1.13 and 2.04 ps, spur -46.3, -42.7 and -44.5 dBc, model agreement 4.8,
       11.7 and 12.4% (design failures 1.130 on the DJ).
   * - D5
     - The reset test found no unknown output and no illegal-state error (logic_reset 0).
   * - D6
     - The figures of README, doc/logic.rst, doc/ratios.rst and doc/pullin.rst name this run or
       'make fits' on the same circuits.


5. Review of acquisition and the doubled PFD stages
===================================================

A fifth review reran the sign-off from a clean clone and read every loop run's edges.
It gave seven cases (E1 to E7). The first three cases taken up are the sign-off's own: no deck
shared between benches (E3), jitter read at 200 steps a ring period (E4) and the sign-off's CPU
(E7). The calibration on the replaced edge's own zero (E1, E2) and cases E5 and E6 are not taken
up yet, and each stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 33 32 30

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - E1
     - The trim calibrates the flop's flip, which sits 1.3 to 1.8 codes from the ring's own zero
       at tt and ff, so the loop's DJ follows the code that the flip sets.
     - Not mended (calibration-zero on signoff/pending).
     - None yet.
   * - E2
     - The trim's last step rounds one way, and tracking walks between two codes at the flip.
     - Not mended (trim-rounding on signoff/pending).
     - None yet.
   * - E3
     - Since b5acfcb a deck whose text matched another bench's was copied from that bench's
       outputs, so the loop bench's lock-point figures were the blocks bench's own.
     - The store is gone: every bench runs each of its decks itself. The loop bench no longer
       repeats the characterisation. It runs the loop, the step floor and the pump's DC deck on the
       corner's committed fit, at the band, code and start that 'make fits' wrote beside it, and
       the blocks bench compares its own fit with the committed one (own row committed_fit).
       Design failures 1.132.
     - Clean-clone CI of 9c86d6b (schematic): every deck's CPU printed by its own bench, none
       copied; the blocks bench's own fit gave the committed lock point at tt, ss and ff
       (committed_fit 1), and the loop bench's model on the loop fit started within 0.50, 0.45 and
       0.81 ps of the transistors' first edge (loop_start).
   * - E4
     - Jitter was read at 100 steps a ring period.
     - The loop run, the release run, the step floor and the in-situ runs that place the lock
       point take 1.25 ps, 200 steps a ring period at 4.0 GHz, and the fits were written again at
       that step (design failures 1.133). The short in-lock run at both steps that replaces the
       step floor is not built (loop-step-check on signoff/pending).
     - Clean-clone CI of 5910bb4 (schematic), loop runs of 48 cycles at 1.25 ps: DJ 1.49, 2.09
       and 1.50 ps, spur -49.9, -40.2 and -47.3 dBc and 37, 21 and 41 locked closing cycles at tt,
       ss and ff; the free ring's step floor 0.012, 0.046 and 0.010 ps.
   * - E5
     - At ff, N = 12 to 14, the band search calls band 15 outward on every start, and a later trim
       or tracking end goes to the failure state with the clock stopped.
     - Not mended (end-band-call on signoff/pending).
     - None yet.
   * - E6
     - The hand-over bound is wider than the injected window, and the acquire bench never starts
       from the slow side.
     - Not mended (handover-bound on signoff/pending).
     - None yet.
   * - E7
     - The sign-off took 313 CPU-minutes with the store; without it and at 200 steps a cycle it
       would take about 500.
     - Each bench runs only what its figures need: the loop bench as under E3, the flag's
       moved-edge runs stop after the moved edge's cycle, the acquisition charge at the control
       window's ends runs 6 errors where only the sign is judged, and the mismatch bench reads
       the PFD's on-time from one run of the charge deck. The flag's bounds still come from the
       swept decks of the whole ring, which 'make fits' runs; the sign-off's blocks bench takes
       them from the committed fit. The sign-off stays above 16,000 CPU-s (signoff-cpu on
       signoff/pending).
     - Clean-clone CI of 5910bb4: the benches' decks printed about 21,900 CPU-s (blocks 8,976,
       loop 7,846, acquire 2,805, mismatch 1,147, balance 455, flow 440, logic 115, window 112),
       and the spec checks took 2880 s on 8 cores.
