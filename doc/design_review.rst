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
       rmf_gap_codes from the ring, mux and flop bench. At tt the gap is 11.4 ps, about 19 codes,
       more than the trim reaches (open, design failures 1.9)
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
     - blocks bench overlap of every adjacent pair; model cold start not yet built
   * - 5
     - The range budget ignored that band and wire loads scale with cfactor.
     - row
     - Typical span at least 2.0 to 7.2 GHz, corner factors from the loaded ring bench, divider
       to 1.1 times the ring's top frequency at each corner.
     - blocks bench fmin_ghz and fmax_ghz at every corner; divider bench at the top frequency
   * - 6
     - Logic clocked by refck alone cannot count divout near its own rate.
     - blocks
     - A counter clocked by divout, gated by a refck window through one synchroniser.
     - not yet (logic)
   * - 7
     - Pull-in sign depends on how sel gates the PFD.
     - blocks
     - Level gating for PFD and mux, PFD reset at window close; the model carries the window
       boundary.
     - pfd bench lone-pulse width; transistor run from a 5% frequency offset not yet run
   * - 8
     - The calibration-failure rule fires at valid range ends and misses a stuck loop.
     - row
     - Flag an end band only if it still counts outward; pull-in timeout and retry; lock needs a
       trim off its range edge.
     - not yet (logic)
   * - 9
     - The trim cannot cover the pump imbalance.
     - blocks
     - Up and down within +-3% across the window, 32-fin long sources, trim LSB 3% of Icp.
     - cp bench up and down currents across the window; mismatch bench not yet built
   * - 10
     - Mux input mismatch was left out of the deterministic-jitter budget.
     - row
     - Budget mismatch at 1.78 sigma, 8-fin mux inputs, swap the flop.
     - not yet (mismatch bench)
   * - 11
     - The loop bench reruns every block bench, so CI runs long.
     - minor
     - The loop bench reruns only the search bands, pump and PFD, and prints the CPU time of
       every deck.
     - loop bench cpu_* figures
   * - 12
     - The flop's sign settles slowly near zero error and can be captured on the logic's own
       clock edge.
     - minor
     - Capture sign once, on the falling edge of refck, with an input delay in the SDC.
     - not yet (logic)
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
     - not yet (logic bench case with the ring held 1% off)
