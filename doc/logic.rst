========================
olive-mdll control logic
========================

1. Design
=========

The control logic starts the loop from cold, finds the ring's band, releases the phase, trims the
charge pump's offset and then tracks drift. It is plain synthesisable SystemVerilog in rtl/, one
module a file, clocked by refck at 250 MHz with an active-low asynchronous reset that is released
on refck. Every analog control leaves the logic from a flop on refck's falling edge, half a
reference cycle away from the replaced edge, so no code changes while a select window is open.

The modules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Contents
   * - mdll_logic
     - top level, reset synchroniser, the falling-edge output flops and the sign flop
   * - mdll_sequencer
     - start-up sequence, band search, phase release, offset trim, tracking, lock and failure
   * - mdll_counter
     - reference-timed count window and the divout edge counter with its synchroniser
   * - mdll_regs
     - register block on the register port

2. Ports
========

The ports of mdll_logic are given in the following table. The analog names are those of
circuits/mdll.spice.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Port
     - Width
     - Direction
     - Function
   * - refck
     - 1
     - in
     - reference clock, 250 MHz
   * - rst_n
     - 1
     - in
     - reset, active low, asserted asynchronously
   * - divout
     - 1
     - in
     - divider output, counted on its rising edge
   * - sign
     - 1
     - in
     - sense flop output, captured on refck's falling edge
   * - addr, wdata, we
     - 4, 8, 1
     - in
     - register port, written on refck's rising edge
   * - rdata
     - 8
     - out
     - register read data, one cycle after addr
   * - en
     - 1
     - out
     - bias enable
   * - pre
     - 1
     - out
     - VCTRL preset to mid window
   * - injen
     - 1
     - out
     - injection enable
   * - hold
     - 1
     - out
     - ring and divider hold, released on the first refck rise after it falls
   * - swap
     - 1
     - out
     - sense flop input swap
   * - band
     - 4
     - out
     - ring load band (b0 to b3), higher is slower
   * - trim
     - 5
     - out
     - pump imbalance code (t0 to t4), 16 is the middle
   * - ndiv
     - 5
     - out
     - divider ratio N (p0 to p4)

3. Sequence
===========

A write of 1 to the enable bit starts the sequence, and a write of 0 returns the logic to idle
from any state. The states and their controls are given below. The state number is readable in
the STATE register.

.. list-table::
   :header-rows: 1
   :widths: 6 16 8 8 8 8 46

   * - State
     - Name
     - en
     - pre
     - injen
     - hold
     - Action
   * - 0
     - idle
     - 0
     - 1
     - 0
     - 1
     - waits for enable
   * - 1
     - bias
     - 1
     - 1
     - 0
     - 1
     - 25 cycles for the bias to start
   * - 2
     - search
     - 1
     - 1
     - 0
     - 1
     - four trial bands, MSB first, counted over 32 cycles
   * - 3
     - pair
     - 1
     - 1
     - 0
     - 1
     - the result and its neighbour counted over 128 cycles
   * - 4
     - release
     - 1
     - 1, then 0
     - 0, then 1
     - 1
     - 4 cycles of preset, then 4 cycles with injection on while the ring waits
   * - 11
     - acquire
     - 1
     - 0
     - 1
     - 1 in 5
     - 20 re-releases, each after 3 pumped cycles and 1 held cycle
   * - 5
     - pull-in
     - 1
     - 0
     - 1
     - 0
     - 32-cycle count windows until two in a row read 32
   * - 6
     - trim straight
     - 1
     - 0
     - 1
     - 0
     - 5-bit approximation with swap low
   * - 7
     - trim swapped
     - 1
     - 0
     - 1
     - 0
     - 5-bit approximation with swap high
   * - 8
     - track
     - 1
     - 0
     - 1
     - 0
     - locked, one code step per 64-cycle vote
   * - 9
     - fail
     - 1
     - 1
     - 0
     - 1
     - calibration failure with an end band counting outward, held until enable is cleared or N
       is written
   * - 10
     - held
     - 1
     - 0
     - 1
     - 0
     - calibration failure of the trim, with band, code and clock held until enable is cleared or N
       is written

3.1 Band search
---------------

The divider output is counted by a counter in its own clock domain. The reference side opens a
window of exactly 32 or 128 reference cycles, and the window reaches the counter through one
two-flop synchroniser clocked by divout. The window opens and closes on refck's falling edge. Once
injection is on, divout's edges sit within half a ring period of refck's rise, so a window edge
on the rise would fall among them and the count would change with the sign of the phase error. The
counter is cleared asynchronously while the window is shut, and its value is read 3.5 cycles after
the window closes, when it no longer moves. It saturates at 255. Each measurement takes the window
plus 10 cycles, which covers the band's settling (4 cycles), the drain (4 cycles) and the
handshake.

The search is MSB first from band 8. A count of at least 32 keeps the trial bit, because the ring
is at or above the target frequency and a higher band is slower. The result and its slower
neighbour (its faster one at band 15) are then counted over 128 cycles, and the band whose count
lies nearer 128 is kept. A tie keeps the search result.

3.2 Phase release and pull-in
-----------------------------

The release state first presets VCTRL with injection off and then turns injection on with hold
still set, so the ring runs to its next window and waits there. Hold is cleared on refck's fall
after 8 cycles, and the next reference edge releases ring and divider together.

The acquire state follows the release. The ring runs injected with the pump on, and hold is set
again for exactly one cycle in five. The timing from each release edge is given below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycle
     - Action
   * - 0
     - release edge, no charge
   * - 1 to 3
     - pumped, at the window's saturated charge when the reference lies outside it
   * - 4
     - hold set (rises on refck's fall 3.5 cycles after the release edge), the ring waits in its
       next window and the PFD's window stays shut, so no charge
   * - 5
     - hold cleared one period later, and this edge is the next release

The cold start releases a few per cent off frequency, up to about 8% on the fits and an estimated
13.7% at ff with N = 12. Without the re-release the phase error grows by the ring's frequency error
every cycle, VCTRL overshoots the lock point and a reference that walks past its own high half
gives a DN of the wrong sign (design failures 1.83). The re-release bounds the error to the growth
of three cycles, well inside the reference's high half, so the saturated charge keeps its sign.
After 20 re-releases (100 cycles) the state hands over to pull-in, with hold cleared and the count
window started exactly as the release state did before, so the last re-release is pull-in's own
release. The acquire state is numbered 11, after the states that were already readable in the
STATE register.

Pull-in is judged by 32-cycle count windows. Two windows in a row that read 32 end it. A fourth
window without that gives up the attempt.

3.3 Offset trim
---------------

The sign is captured once a cycle, on refck's falling edge, in a single flop. The swap in force
for that cycle is removed by an XOR ahead of the flop, so the captured bit reads 1 when fb is late
in both swap states. A late majority calls for a higher code, which raises the up current and
moves the pump's balance earlier.

Each of the five bits, MSB first, sets its trial code, waits 32 cycles for the loop to settle and
then counts 16 signs. More than 8 late signs keep the bit. The approximation runs once with swap
low and once with swap high, and the midpoint of the two codes, rounded up, is kept. This takes 240
cycles for each pass.

3.4 Lock, tracking and loss of lock
-----------------------------------

Lock is declared when the swapped pass ends with neither pass's code at 0 or 31 and their
midpoint within codes 2 to 29, so that tracking starts at least two codes inside the trim's range.
In tracking the count windows go on. Every 64 cycles the code moves one step up when more than 32
of the signs were late, one step down when fewer were, and stays when exactly 32 were, and swap is
toggled.

Loss of lock is flagged in two ways. A count window that reads other than 32 restarts the search.
A tracking step onto code 0 or 31 ends the attempt instead (section 3.5) and never starts a new
search, because the balance has left the trim's range and a new search would find the same band
and code again. The loss flag stays set until it is cleared through the STATUS register.

3.5 Retry and calibration failure
---------------------------------

An attempt ends without lock on a pull-in time-out, a count other than 32 during the trim, a trim
that does not meet the lock rule of section 3.4, or a tracking step onto code 0 or 31. The first
such attempt is retried once from the release with the other band of the final pair. The retry
stays spent through a search restarted by loss of lock, and is given back only by the enable, a
ratio write, or a search that follows a failed retry. A second attempt that ends is handled as
given below, where an end band is band 0 counting below 128 or band 15 counting above 128 over the
pair's 128 cycles.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Second attempt
     - Next state
     - Outputs
   * - either band of the pair an end band counting outward
     - fail (9)
     - injection off, ring and divider held
   * - trim out of range at the end of the passes, or a tracking step onto code 0 or 31
     - held (10)
     - band and code held (the midpoint, or the code at the range end), injection on, so the clock
       runs on at the target frequency
   * - pull-in time-out or count other than 32
     - search (2)
     - the search starts again

An end band that only counts outward at mid window but locks is not a failure. Neither failure
state asserts lock, and both raise the calibration failure bit.

4. Timing
=========

The steps of a cold start take the reference cycles given below, counted from the enable write.
The testbench measured lock 1143 cycles (4.57 us) after enable in every cold case (model, RTL in
Icarus, on the committed fits).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step
     - Cycles
     - Make-up
   * - Bias
     - 25
     - fixed
   * - Band search
     - 168
     - 4 windows of 32 plus 10
   * - Neighbour count
     - 276
     - 2 windows of 128 plus 10
   * - Release
     - 8
     - preset 4, wait 4
   * - Acquisition
     - 100
     - 20 re-releases of 5 cycles
   * - Pull-in and lock detection
     - 84
     - 2 windows of 32 plus 10, at least
   * - Offset trim
     - 480
     - 2 passes of 5 bits of 48 cycles
   * - Total to lock
     - 1143
     - from the bench, including the register write

The retry repeats the release, acquisition, pull-in and trim (672 cycles), so a calibration that
fails at the trim after its retry flags the failure 1815 cycles after enable.

5. Register map
===============

The registers sit behind the synchronous register port. A write takes effect on the refck rise
with we high, and rdata gives the addressed register one cycle later. Unused addresses read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 18 22 12 10 30

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Function
   * - 0
     - CONTROL
     - 0 enable
     - read, write
     - 0x00
     - starts the sequence, 0 returns to idle
   * - 1
     - RATIO
     - 4:0 N
     - read, write
     - 0x10
     - divider ratio, 12 to 20 rated. Values outside 8 to 31 are ignored. A write while enabled
       restarts the search.
   * - 2
     - BAND_OVERRIDE
     - 3:0 band, 7 enable
     - read, write
     - 0x00
     - band driven in place of the sequencer's
   * - 3
     - TRIM_OVERRIDE
     - 4:0 code, 7 enable
     - read, write
     - 0x10
     - trim code driven in place of the sequencer's
   * - 4
     - SWAP_OVERRIDE
     - 0 swap, 7 enable
     - read, write
     - 0x00
     - swap driven in place of the sequencer's, and removed from the sign
   * - 5
     - STATUS
     - 0 lock, 1 loss of lock, 2 calibration failure
     - read, bit 1 write 1 to clear
     - 0x00
     - loss of lock is held until cleared
   * - 6
     - BAND
     - 3:0
     - read
     - 0x00
     - band on the band outputs
   * - 7
     - TRIM
     - 4:0
     - read
     - 0x10
     - code on the trim outputs
   * - 8
     - STATE
     - 3:0
     - read
     - 0x00
     - sequencer state, section 3
   * - 9
     - COUNT
     - 7:0
     - read
     - 0x00
     - last completed divout count

6. Clocks and crossings
=======================

refck clocks everything except the edge counter, which divout clocks at the ring frequency over N.
That is about 0.9 GHz at ff with N = 12, and more for the accepted ratios below 12. The two clocks are asynchronous. Three signals cross between
them. The window enters the divout domain through the two-flop synchroniser. The counter's clear
is an asynchronous reset from a refck flop and is released only while the window is shut. The
count returns to refck when it is static. The outputs, the sign flop and the window flop are
clocked on refck's fall, so paths between them and the rising-edge logic have half a cycle (2 ns).
The sign needs an input delay against refck's fall.

7. Testbench
============

The cocotb bench in tb/test_logic.py runs the RTL in Icarus against the reference-cycle model of
mdll/cycle.py. The model's flop turns at the fit's flip plus the flop's own offset with swap low
and at the flip less that offset with swap high, so the midpoint of the two passes lands on the
flip. At each refck fall it reads the controls, steps the model, and drives divout's
edges at the model's times in the next cycle and the sign 200 ps after the reference edge. The
model's fits are fits/tt.json, ss.json and ff.json, which `make fits` writes from the blocks bench
at each corner (schematic). The made-up fits in tests/cases serve the model's own tests. The bench reads the status through the register port and a few
sequencer and counter registers directly. The reset test, tb/reset_tb.sv, is a plain Icarus
testbench that holds reset with every input unknown, runs the sequence, resets again mid-cycle and
counts every output bit that is X or Z.

The bench runs with::

    python3 -m mdll.logic            # every case and the reset test
    python3 -m mdll.logic cold_tt_n16 ring_stops

Each case runs in its own simulator process, two at a time unless MDLL_JOBS gives another number. The command prints each case, then
failures, unknown_outputs and the CPU time, and exits non-zero when a simulation cannot run. The
whole bench took 110 CPU-seconds in the last run here.

The cases and their checks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Case
     - Checks
   * - cold_{tt,ss,ff}_n{12,16,20}
     - lock within 1500 cycles, the band nearest the target, both trim codes and their midpoint
       exactly as the fit gives them, the midpoint's balance within one code of the flip, then 768
       cycles of tracking with lock held, the code within two steps and the replaced edge within
       1.5 ps of the flip
   * - count_fast_5, count_slow_5, count_fast_20, count_slow_20
     - band forced, ring set 5% or 20% off, every 32-cycle and 128-cycle count at the floor or
       ceiling of its exact value, and the COUNT register
   * - end_band_0, end_band_15
     - as the cold cases, with the target in band 0 (N = 30) and band 15 (N = 8, ring 4% fast),
       both counting outward at mid window
   * - no_band_fast, no_band_slow
     - target beyond band 0 (ss, N = 31) and beyond band 15 (ff, N = 8): failure flagged after a
       retry with the other band, injection off, and lock never asserted
   * - held_1pct_off
     - after lock the ring is held 1% slow with VCTRL frozen: loss of lock flagged, lock again once
       VCTRL is free, and the flag cleared by a write
   * - ring_stops
     - after lock divout stops: loss of lock from the count, then failure and no further lock
   * - ratio_change
     - out-of-range ratios ignored, then N = 16 to 20 restarts the search and locks again
   * - sign_near_capture
     - the sign is right only from 5 ps before to 5 ps after the capture edge and inverted
       elsewhere, with the same lock and codes as cold_tt_n16
   * - sign_noisy
     - every fifth sign inverted, with the codes of the fit
   * - flop_offset_plus, flop_offset_minus
     - flop's own offsets of +2.5 ps (tt) and -2.3 ps (ss), so the straight and swapped codes differ
       and the midpoint is checked
   * - flip_offset_plus, flip_offset_minus
     - as the cold case at tt and N = 16, with the flip at +3 ps and the flop's own offset at +2 ps
       and -2 ps: lock on the flip, not on zero error
   * - balance_off_15, balance_off_14
     - balance at code 16 placed 15.5 and 14.5 codes above the flip at tt, so both passes end at
       code 31 and at code 30: failure flagged after one retry with the other band, one search
       only, lock never asserted, then 1000 cycles in the held state with band, code and
       injection unchanged and a divout edge every cycle
   * - drift_past_end
     - 200 cycles after lock at tt the balance drifts one code every 256 cycles: loss of lock
       flagged at the range end, one retry, failure flagged, then the held state as above with no
       further search
   * - far_slow_ss, far_fast_ff
     - as the cold cases at N = 12, with the ring moved 8% slow (ss) and 8% fast (ff) from the
       release on, after a search on the fit's own ring: lock within 1500 cycles (6 us)
   * - every case with a release
     - an acquisition after every release, hold high on exactly the fifth cycle of each of its 20
       periods, and on the k-th cycle after each re-release an error within k times the ring's
       frequency error at that release, plus the fit's kick and zero and 1 ps
   * - reset
     - no unknown output bit in reset, after it and while running, and the reset values

In the last run here (logic bench by hand with MDLL_JOBS=1, model, RTL in Icarus, on the committed
fits), all 31 cases passed, the reset test found no unknown output, and the whole bench took 182
CPU-seconds. The worst error during acquisition was 0.99 of its bound (held_1pct_off, far_slow_ss).
The model clips the error at half a ring period, so the bound is not yet tested against a growing
error.

The ss fit puts the pump's balance 11.3 ps late of the flip at code 16, with a step of 0.78 ps a
code, so the balance crosses the flip at code 30.4. In cold_ss_n12, cold_ss_n16 and cold_ss_n20
both trim passes end at code 30, outside the lock range of 2 to 29, the retry with the other band
ends there too, and the logic flags the calibration failure at cycle 1815 and holds code 30 with
the clock running (state 10), without asserting lock. flop_offset_minus adds a flop offset of -2.3
ps to the same fit, the straight pass ends at code 31, and the case ends held at code 29. The
model's trim step is the DC step of the up current, and the PFD and pump deck gives a larger one
(design failures 1.33). In end_band_15 the tt fit's band 15 is no slower than about 2.08 GHz at the
window's low end with the ring 4% fast, so N = 8 at 2.0 GHz is out of reach, and the logic retries
with band 14 and flags the calibration failure in state 9 without asserting lock. The case was
sized on a made-up fit, and N = 8 lies outside the rated 12 to 20.

The cases that pass include the new ones of the range end. balance_off_15 and balance_off_14 flag
the failure at cycle 1815 after one search and one retry and hold codes 31 and 30, and
drift_past_end flags loss of lock at the range end, retries once and flags the failure 4056 cycles
after its drift starts, holding code 31 on band 7. held_1pct_off flags loss of lock 825 cycles
after the ring is held, when tracking steps onto code 31, and the retry with the other band locks
once VCTRL is free. The rules give no detection time, and a faster detector in the logic would
shorten it. The fits have no noise, so the majority votes are exercised only by the inverted
signs of sign_noisy and sign_near_capture. In the model one divout edge comes every cycle while
injection is on, so pull-in never times out there, and the count path to loss of lock and to the
retry is exercised only by ring_stops.

8. Lock time
============

The blocks bench runs the cold-start cases at every N from 12 to 20 on the fit it has just made at
its corner, through the same cocotb runner (``logic.cold_starts``), and prints each ratio's lock
time as ``lock_us_nN``. ``lock_us`` is the worst of N = 12, 16 and 20, the ratios the
specification's row was first judged at, and ``lock_us_ratio_max`` the worst of all nine. A ratio
that does not lock, or that locks and then fails one of its case's checks, is printed as an error
and leaves out each worst figure that covers it. The band and trim code that each cold start ends on
also set the model's lock point, bandwidth and DJ at that ratio (Loop at every ratio, section 1).
The start-up steps have fixed lengths, so the figure changes only when a step needs a retry.
``python3 -m mdll.logic --lock-time FIT.json`` runs N = 12, 16 and 20 by hand. On the committed fits
of the present circuits, with the bare ring's curve of Loop at every ratio (section 2), it was 4.57
us (1143 cycles) at every ratio from 12 to 20 at tt, ss and ff with the acquire state, against 4.17
us before it (model, RTL in Icarus).

The loop bench takes its band and trim code from one such cold start on its corner's fit, through
``logic.calibrate(fit, n)`` (``python3 -m mdll.logic --calibrate FIT.json N`` by hand). Its results
are given in the following table. A calibration failure, a start that does not lock and a lock
dropped while tracking raise LockError, and a simulation that cannot run raises BenchError.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Result
     - Meaning
   * - band
     - band on the band outputs at lock
   * - code
     - trim code at lock, the midpoint of the two passes
   * - code_straight, code_swapped
     - the codes of the straight and swapped passes
   * - code_tracked
     - trim code after 768 cycles of tracking
   * - lock_cycles, lock_us
     - lock time from the enable write
   * - misses
     - the case's other failed checks (codes or band other than the model's, replaced edge), as text
   * - cpu_s
     - CPU time of the run
