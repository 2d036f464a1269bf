* ------------------------------------------------------------------
* saff.spice  sense-amplifier flop for the residual phase sign
* ------------------------------------------------------------------
.subckt saff refg fb sel swap q qb vdd vss
.param ja=7.29e-16 jp=5.4e-8

* ------------------------------------------------------------------
* Swap switch
* ------------------------------------------------------------------
* The swap sits ahead of the gates, so gates, shapers and latch all
* change sides and only the switch mismatch is left in the midpoint.
* Swapping the shaped ramps instead left about 2 ps rms of gate and
* shaper mismatch that the midpoint cannot remove.
Nsw_p  swapb  swap   vdd    vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ static, size not critical
Nsw_n  swapb  swap   vss    vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ static, size not critical

* straight: refg to ina, fb to inb
Nst_na refg   swapb  ina    vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}       $ 3 fins: switch mismatch near 0.14 ps rms
Nst_pa refg   swap   ina    vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}       $ 3 fins: switch mismatch near 0.14 ps rms
Nst_nb fb     swapb  inb    vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}       $ as refg
Nst_pb fb     swap   inb    vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}       $ as refg

* crossed: refg to inb, fb to ina
Nx_na  refg   swap   inb    vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}       $ as refg
Nx_pa  refg   swapb  inb    vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}       $ as refg
Nx_nb  fb     swap   ina    vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}       $ as refg
Nx_pb  fb     swapb  ina    vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}       $ as refg

* ------------------------------------------------------------------
* Input gates
* ------------------------------------------------------------------
* Sides a and b are exact copies down to the wire loads. With swap low
* side a carries refg.

* side a
Nga_p1 gatea  ina    vdd    vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}       $ 1 fin: releases only, keeps the input light
Nga_p2 gatea  sel    vdd    vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: releases when the window closes
Nga_n1 gatea  ina    stacka vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}       $ 3 fins: gate falls early enough in a short window at ss
Nga_n2 stacka sel    vss    vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}       $ 4 fins: sel settles first and is not loaded by the ring
Nia_p  starta gatea  vdd    vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}       $ 3 fins: fast start of the ramp
Nia_n  starta gatea  vss    vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: releases when the window closes

* side b
Ngb_p1 gateb  inb    vdd    vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}       $ as side a
Ngb_p2 gateb  sel    vdd    vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ as side a
Ngb_n1 gateb  inb    stackb vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}       $ as side a
Ngb_n2 stackb sel    vss    vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}       $ as side a
Nib_p  startb gateb  vdd    vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}       $ as side a
Nib_n  startb gateb  vss    vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ as side a

* ------------------------------------------------------------------
* Edge shapers
* ------------------------------------------------------------------
Nsa_p  rampa  starta vdd    vdd pmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}       $ 1 fin, 40 nm: slow release keeps the ramps apart after the window
Nsa_n  rampa  starta vss    vss nmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}       $ 1 fin, 40 nm: with 4 fF sets a ramp of about 50 ps
Csa    rampa  vss {4f*cfactor}
Nsb_p  rampb  startb vdd    vdd pmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}       $ as side a
Nsb_n  rampb  startb vss    vss nmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}       $ as side a
Csb    rampb  vss {4f*cfactor}

* ------------------------------------------------------------------
* Latch clock
* ------------------------------------------------------------------
* Two stacks in opposite order make the AND of both starts symmetric.
Nck_pa clkb   starta vdd    vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: releases only
Nck_pb clkb   startb vdd    vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: releases only
Nck_n1 clkb   starta clkab  vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: same load on both starts
Nck_n2 clkab  startb vss    vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: same load on both starts
Nck_n3 clkb   startb clkba  vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ mirror stack
Nck_n4 clkba  starta vss    vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ mirror stack

* clk is set when both starts are high and cleared only once the window
* has closed and the latch has decided, so a window that shuts soon
* after the later edge cannot reset the latch undecided. In between clk
* is held by its own capacitance. A static keeper made the operating
* point bistable, so a weak leak clears an undecided hold instead.
Nck_p  clk    clkb   vdd    vdd pmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}       $ 6 fins: drives the tail and four precharge gates
Nck_nc clk    clkb   clkn   vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}       $ 4 fins: clear is not timing critical
Nck_da clkn   bufa   vss    vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}       $ 4 fins: same load on both decisions
Nck_db clkn   bufb   vss    vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}       $ 4 fins: same load on both decisions
Nkc_l1 clk    clkb   leak   vss nmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}       $ two weak devices in series clear clk in about 100 ps
Nkc_l2 leak   clkb   vss    vss nmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}       $ two weak devices in series clear clk in about 100 ps

* ------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------
* The ramps fall from vdd, so the earlier edge gives the lower input
* and outa falls when rampa is the higher one.
Nsl_t  tail   clk    vss    vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}  $ 16 fins: does not starve the input pair
Nsl_ia nodea  rampa  tail   vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}  $ 16 fins: input pair
Nsl_ib nodeb  rampb  tail   vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}  $ 16 fins: input pair
Nsl_na outa   outb   nodea  vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}       $ 6 fins: regeneration within about 15 ps at tt
Nsl_nb outb   outa   nodeb  vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}       $ 6 fins: regeneration within about 15 ps at tt
Nsl_pa outa   outb   vdd    vdd pmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}       $ 6 fins: regeneration within about 15 ps at tt
Nsl_pb outb   outa   vdd    vdd pmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}       $ 6 fins: regeneration within about 15 ps at tt
Nsl_ra outa   clk    vdd    vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: precharge
Nsl_rb outb   clk    vdd    vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: precharge
Nsl_xa nodea  clk    vdd    vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: clears the last decision
Nsl_xb nodeb  clk    vdd    vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: clears the last decision

* ------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------
* The latch outputs are buffered first. Driving the SR gates directly
* made their load depend on the stored state, which gave the flop a
* hysteresis of its own.
Nbf_pa bufa   outa   vdd    vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: light latch load
Nbf_na bufa   outa   vss    vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: light latch load
Nbf_pb bufb   outb   vdd    vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ as outa side
Nbf_nb bufb   outb   vss    vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ as outa side
Nrs_p  resetn bufa   vdd    vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: releases only
Nrs_n  resetn bufa   vss    vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}       $ 3 fins: fast fall into the output driver
Nsn_p  setn   bufb   vdd    vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ as resetn
Nsn_n  setn   bufb   vss    vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}       $ as resetn

* q and qb are driven straight from the decisions and kept by a weak
* pair in between. A NAND latch took two gate delays more and missed
* short windows at ss. q rises when outb falls, which with swap low
* means refg came first.
Nsr_ps q      setn   vdd    vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}       $ 4 fins: drives the logic input and 1 fF of wire
Nsr_nr q      bufa   vss    vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}       $ 4 fins: drives the logic input and 1 fF of wire
Nsr_pr qb     resetn vdd    vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}       $ as q
Nsr_ns qb     bufb   vss    vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}       $ as q
Nkp_q  q      qb     vdd    vdd pmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}       $ 1 fin, 40 nm: keeper, loses to the drivers
Nkn_q  q      qb     vss    vss nmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}       $ 1 fin, 40 nm: keeper, loses to the drivers
Nkp_qb qb     q      vdd    vdd pmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}       $ as q keeper
Nkn_qb qb     q      vss    vss nmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}       $ as q keeper

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_gatea  gatea  vss {0.15f*wire*cfactor}
Cw_stacka stacka vss {0.15f*wire*cfactor}
Cw_starta starta vss {0.15f*wire*cfactor}
Cw_rampa  rampa  vss {0.15f*wire*cfactor}
Cw_gateb  gateb  vss {0.15f*wire*cfactor}
Cw_stackb stackb vss {0.15f*wire*cfactor}
Cw_startb startb vss {0.15f*wire*cfactor}
Cw_rampb  rampb  vss {0.15f*wire*cfactor}
Cw_swapb  swapb  vss {0.15f*wire*cfactor}
Cw_ina    ina    vss {0.15f*wire*cfactor}
Cw_inb    inb    vss {0.15f*wire*cfactor}
Cw_clkb   clkb   vss {0.15f*wire*cfactor}
Cw_clkab  clkab  vss {0.15f*wire*cfactor}
Cw_clkba  clkba  vss {0.15f*wire*cfactor}
Cw_clk    clk    vss {0.15f*wire*cfactor}
Cw_clkn   clkn   vss {0.15f*wire*cfactor}
Cw_leak   leak   vss {0.15f*wire*cfactor}
Cw_tail   tail   vss {0.15f*wire*cfactor}
Cw_nodea  nodea  vss {0.15f*wire*cfactor}
Cw_nodeb  nodeb  vss {0.15f*wire*cfactor}
Cw_outa   outa   vss {0.15f*wire*cfactor}
Cw_outb   outb   vss {0.15f*wire*cfactor}
Cw_bufa   bufa   vss {0.15f*wire*cfactor}
Cw_bufb   bufb   vss {0.15f*wire*cfactor}
Cw_resetn resetn vss {0.15f*wire*cfactor}
Cw_setn   setn   vss {0.15f*wire*cfactor}

.ends saff
