====================
olive-mdll datasheet
====================

1. Design
=========

olive-mdll is a multiplying delay-locked loop that clocks the sampling switches of a
time-interleaved ADC. It multiplies a 250 MHz reference by an integer N of 12 to 20 to give 3.0 to
5.0 GHz, and it is rated at 4.0 GHz with N = 16. It is a pre-layout design on the ASAP7
low-threshold FinFET models at 0.7 V. The oscillator is a three-stage current-starved ring with 16
load bands, whose first stage is a multiplexer that replaces one ring edge with the reference edge
in every reference cycle. A level-gated PFD and a charge pump set the ring current through the
bias block. A sense-amplifier flop reads the sign of the residual phase error, and the control
logic trims the pump's up and down imbalance with a 5-bit code until that error is gone, once with
the flop's inputs straight and once swapped so that the flop's own offset cancels. The logic also
runs the cold start, the band search and lock detection.

2. Pins and supplies
====================

The analog macro (subcircuit mdll in circuits/mdll.spice) has the pins below. The controls come
from the control logic, which refck clocks.

==========  =========  ===============================================================
Pin         Direction  Function
==========  =========  ===============================================================
refin       input      250 MHz reference, driven through 50 ohm
ckout       output     output clock into the 20 fF sampling-switch gate
p0 to p4    input      divider ratio N in binary, p0 least significant, 8 to 31
b0 to b3    input      ring band, b0 least significant, band 0 fastest
t0 to t4    input      charge-pump imbalance trim code, 16 at mid range
en          input      bias enable
injen       input      reference injection enable
hold        input      holds the ring in its next window, and so the divider, for the release
acq         input      acquisition, the mux takes only the release edge and the PFD compares
                       the reference with fb over the whole reference cycle
pre         input      presets VCTRL to the middle of the control window
swap        input      swaps the sense flop's inputs
sign        output     sense flop's decision on the residual phase error
oow         output     out-of-window flag of the cycle just past, valid at refck's fall
divout      output     ring clock divided by N, to the logic's edge counter
refck       output     full-swing reference clock, clocks the logic
vctrl       analog     control voltage on the integrating capacitor
vdd         supply     0.7 V, within 5%
vss         supply     ground
==========  =========  ===============================================================

3. Register map
===============

The registers sit behind the logic's synchronous register port (addr, wdata, we, rdata). A write
takes effect on the refck rise with we high, and rdata gives the addressed register one cycle
later. Unused addresses read 0. The fields and reset values are those of rtl/mdll_regs.sv.

=======  =============  =============================================  ===========  =====  ======================================
Address  Name           Fields                                         Access       Reset  Function
=======  =============  =============================================  ===========  =====  ======================================
0        CONTROL        0 enable                                       read, write  0x00   starts the sequence, 0 returns to idle
1        RATIO          4:0 N                                          read, write  0x10   divider ratio. Values outside 8 to 31 are ignored, and a write while enabled restarts the search.
2        BAND_OVERRIDE  3:0 band, 7 enable                             read, write  0x00   band driven in place of the sequencer's
3        TRIM_OVERRIDE  4:0 code, 7 enable                             read, write  0x10   trim code driven in place of the sequencer's
4        SWAP_OVERRIDE  0 swap, 7 enable                               read, write  0x00   swap driven in place of the sequencer's
5        STATUS         0 lock, 1 loss of lock, 2 calibration failure  read, write  0x00   loss of lock is held until 1 is written to bit 1
6        BAND           3:0 band                                       read         0x00   band on the band outputs
7        TRIM           4:0 code                                       read         0x10   code on the trim outputs
8        STATE          3:0 state                                      read         0x00   sequencer state
9        COUNT          7:0 count                                      read         0x00   last completed divout count
10       ACQUIRE        3:0 M                                          read, write  0x03   re-release period of acquisition, M - 2 cycles pumped. Values outside 3 to 15 are ignored.
11       FLAGS          7:0 count                                      read, clear  0x00   cycles with oow high since the last read, held at 255
12       HANDOVER       6:0 cycles                                     read         0x00   cycles from the first release of the last acquisition to its hand-over, 0 until it hands over
=======  =============  =============================================  ===========  =====  ======================================

.. include:: datasheet_tables.rst

8. Plots
========

The plots are made by mdll/plots.py from the run |run| and from the model fits in fits/. Each
carries the script and the run in its title or footer.

.. figure:: plots/tuning.png

   Tuning curves of the 16 bands at tt, ss and ff. The lines are the model fits to the schematic
   ring benches, and the dots are the band ends that the run's blocks bench printed, so a gap
   between them shows a fit older than the run.

.. figure:: plots/lock.png

   Lock transient after the phase release at N = 16 and tt. The left panel is the model's pull-in
   from the preset control voltage. The right panel is the transistor loop of the run's loop bench
   (schematic), cycle by cycle, beside the model from the same start.

.. figure:: plots/phase_noise.png

   Phase noise by source at tt and N = 16. It is an estimate from .noise at the cycle's bias
   points and the ring's impulse sensitivity, carried through the model's loop, and not a
   periodic noise analysis. The reference path and the output buffer enter as budget shares.

.. figure:: plots/layout.png

   Routed layout of the control logic, drawn by flow/layout_plot.py from the final DEF of the run
   of flow/run.sh at revision fec59e706f3b rather than from the sign-off run.
