=======================
olive-mdll logic layout
=======================

1. Design
=========

The control logic in rtl/ (top mdll_logic) is placed and routed as a digital block of its own in
the kit's stock OpenROAD flow, ORFS under ``$FLOW_HOME`` with platform asap7 and the low-threshold
cells. The flow runs unchanged from the configuration in flow/config.mk and the constraints in
flow/constraint.sdc. yosys reads the SystemVerilog with read_slang, and the flow then goes through
floorplan, placement, clock tree, global and detailed routing, fill and its final report, which
extracts the routed parasitics with OpenRCX. The GDS stream-out is not run, because no figure reads
it. ``make lvs`` is left out, because it fails as installed.

Synthesis maps to the slow libraries (CORNER = WC). Placement, the clock tree, timing repair and
the final timing carry two corners, listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 16 32

   * - Corner
     - Libraries
     - Supply
     - Temperature
     - Use
   * - slow
     - WC_NLDM_LIB_FILES (SS)
     - 0.63 V
     - 100 C
     - synthesis, repair, sign-off slack
   * - fast
     - BC_NLDM_LIB_FILES (FF)
     - 0.77 V
     - 25 C
     - repair, sign-off slack

After the clock tree is built the stock repair is skipped (SKIP_CTS_REPAIR_TIMING = 1), and
flow/post_cts.tcl sources the project's SDC again with propagated clocks, repairs setup and hold
with 20 ps margins and legalises the placement. The core is sized for 30% utilisation with a
placement density of 0.45, which the detailed router finishes in three iterations.

2. Running
==========

The flow runs from the project's root with::

    bash flow/run.sh

It works in ``$SIGNOFF_DIR`` when that is set and in build/flow otherwise, and empties its flow
folder first, so every run starts from the RTL. An unset or unwritable HOME is replaced by a folder
inside the work folder. NUM_CORES sets the tool threads (2 by default). The script prints the
figures below as ``name = number`` lines and exits non-zero, with the reason on stderr, when a flow
step fails or a report is missing or cannot be read.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Source
   * - setup_slack_ns, hold_slack_ns
     - worst over both corners, from flow/slack.tcl on the routed database and its extracted
       parasitics
   * - setup_slack_slow_ns and the other three
     - the same, for each corner and check
   * - route_violations
     - the detailed router's violation count, which must agree with the entries of its DRC
       report
   * - area_um2, cell_count
     - the final report's cell classes, less fill and tap cells
   * - cpu_s
     - user and system time of every child process of the script

flow/figures.py reads the reports. tests/test_flow.py checks it on the reports in tests/cases/flow_*
and needs no flow run.

The script also writes the revision it ran on to revision.txt in the work folder. ``make
layout-plot`` then draws doc/plots/layout.png with flow/layout_plot.py from that folder's final DEF
(FLOW_RUN, build/flow by default) and the LEF files that the flow read. The plot shows the cells,
the power grid, the routed wires of each metal layer and the die and core boxes, and its footer
names the run and its revision. The DEF holds no core box, so the core is drawn as the extent of
the placement rows. The script fails and removes the old plot when the DEF or a LEF file cannot be
read, when the drawn wire length differs from the router's by more than 1 um plus 0.1%, or when the
die area, core area or cell count differs from the final report's. The plot is kept out of the flow
bench, because a sign-off run must not rewrite a committed file. tests/test_layout_plot.py checks
the DEF reader on tests/cases/layout_* and needs no flow run.

3. Constraints
==============

Times in the SDC are in ps, as in the asap7 libraries. The clocks and port budgets are given below.
A 5% derate applies to every delay (set_timing_derate, early 0.95 and late 1.05).

.. list-table::
   :header-rows: 1
   :widths: 22 20 14 44

   * - Clock or port
     - Reference
     - Value
     - Reason
   * - refck
     - clock
     - 4000 ps
     - reference at 250 MHz
   * - divout
     - clock
     - 1000 ps
     - fastest divider output is the top band at ff with N = 12, times 1.1, which is 0.90 GHz
       (1110 ps) on the ff fit, rounded down for margin
   * - sign, oow
     - refck fall
     - 2000 to 2500 ps
     - the sense flop's decision and the window flag come up to 500 ps after refck's rise and hold
       until the next rise, and both are sampled on refck's fall
   * - addr, wdata, we
     - refck rise
     - 0 to 1600 ps
     - register port driven from refck
   * - en, pre, injen, hold, acq, swap, band, trim, ndiv
     - refck rise
     - 0 to 1000 ps
     - launched on refck's fall and settled 1000 ps ahead of the next rise
   * - rdata
     - refck rise
     - 0 to 1600 ps
     - read by the register port on the next rise
   * - rst_n
     - none
     - false path
     - asynchronous reset, released through the two-flop pipe on refck

refck and divout are asynchronous clock groups. The window crosses into the divout domain through
the two-flop synchroniser, the counter's clear is an asynchronous reset released while the window
is shut, and the count is read back when it is static. Inputs have a 20 ps transition and outputs
a 2 fF load.

The bus inputs' minimum delay of 0 ps lies below the clock tree's insertion delay, so the hold
repair adds delay buffers on those paths (160 repair buffers in all in the run of section 4).

4. Results
==========

The figures below come from one run of flow/run.sh on 93f69ee, the revision that added the
acquisition's ports and registers, with the default two threads and SIGNOFF_DIR=build/flow-logic.
The run took 7 minutes and 422 CPU seconds.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - slow
     - fast
   * - Worst setup slack
     - 0.563 ns
     - 0.777 ns
   * - Worst hold slack
     - 0.044 ns
     - 0.022 ns

The other results are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 30

   * - Figure
     - Value
   * - Detailed-route violations
     - 0
   * - Cell area, less fill and tap cells
     - 208.45 um2
   * - Cells, less fill and tap cells
     - 1745
   * - Flip-flops
     - 197
   * - Core area
     - 607.7 um2
   * - Die area
     - 830.2 um2
   * - CPU time
     - 422 s

5. Planted fault
================

tests/faults/divout_period_short.patch drops a zero from divout's period in the SDC, so the
counter is timed at 100 ps. On a copy of the project with the patch applied, flow/run.sh ran to
the end and printed a setup slack of -0.319 ns at the slow corner and -0.113 ns at the fast one,
with hold slack of 0.023 ns and no route violations. The fault therefore fails the flow_setup row
and no other.
