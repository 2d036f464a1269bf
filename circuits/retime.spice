* ------------------------------------------------------------------
* retime.spice  select window, reference gate and phase release
* ------------------------------------------------------------------
* en is one ring period wide, launched by ph2 about T/3 before the
* window. sel opens on fbr's rise and closes once the replaced edge has
* left the mux (ph1), with fbr2 as the deadline when no reference comes.
* refg is the reference gated by en alone, so the PFD sees an early
* reference as early. The mux itself waits for the ring (ring.spice).
*
* hold is set and cleared by the logic on refck's fall. While it is set
* the gate stops the reference and the deadline is off, so the ring
* waits in its next window with ph2 low, which also stops the divider.
* The first reference edge after hold clears releases both, and the
* deadline returns once ph2 has answered that edge. selp, the window of
* the PFD and the flop, stays low until then, so the pump sees neither
* the wait nor the release.

.subckt retime d injen hold ph1 ph2 fbr fbr2 ref sel selb selp rgb vbn vbp vdd vss
.param ja=7.29e-16 jp=5.4e-8

* ------------------------------------------------------------------
* Injection enable, dg = d and injen
* ------------------------------------------------------------------
Ng1 dgb d vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}      $ 2 fins: light load on the divider
Ng2 dgb injen vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ng3 dgb d g1x vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ng4 g1x injen vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ng5 dg dgb vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ng6 dg dgb vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}

* ------------------------------------------------------------------
* Flop 1, TSPC, dg to q1b
* ------------------------------------------------------------------
Na1 a1x dg vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Na2 a1 ph2 a1x vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Na3 a1 dg vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Na4 a2 ph2 vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Na5 a2 a1 a2x vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Na6 a2x ph2 vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Na7 q1b a2 vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Na8 q1b ph2 a3x vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Na9 a3x a2 vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}

* The ring only ever waits with its window open, so q1b and q2 are
* both low then and float with ph2 low. Each is held low by an nmos
* stack gated by its complement and by the second stage of its flop,
* which is off whenever stage 3 pulls high, so the keeper never fights
* a driver. b1 is q1b's complement while ph2 is low.
Nak1  q1b   b1    ak1x  vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: 9.1 uA against 22 nA of leakage from Na7 (ff, 0.665 V, 125 C)
Nak2  ak1x  a2    vss   vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Nak1
Cw_ak1x ak1x vss {0.15f*wire*cfactor}

* ------------------------------------------------------------------
* Flop 2, TSPC, q1b to q2 one period later
* ------------------------------------------------------------------
Nb1 b1x q1b vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nb2 b1 ph2 b1x vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nb3 b1 q1b vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nb4 b2 ph2 vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nb5 b2 b1 b2x vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nb6 b2x ph2 vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nb7 q2 b2 vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nb8 q2 ph2 b3x vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nb9 b3x b2 vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}

* q2 is kept low in the same way, its complement from a separate inverter
Nbk1  q2b   q2    vdd   vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: inverter for the keeper alone
Nbk2  q2b   q2    vss   vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Nbk1
Nbk3  q2    q2b   bk1x  vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Nak1, against Nb7
Nbk4  bk1x  b2    vss   vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Nak1
Cw_q2b  q2b  vss {0.15f*wire*cfactor}
Cw_bk1x bk1x vss {0.15f*wire*cfactor}

* ------------------------------------------------------------------
* en = q1 and not q2
* ------------------------------------------------------------------
Nc1 c1x q1b vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}    $ series pair, twice the nmos
Nc2 en q2 c1x vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
Nc3 en q1b vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nc4 en q2 vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}

* ------------------------------------------------------------------
* Release latch, wait set by hold and cleared by ph2 once hold is low
* ------------------------------------------------------------------
Nh1 holdb hold  vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: static
Nh2 holdb hold  vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: static
Nw1 waitb hold  w1x vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: latch, not timing critical
Nw2 w1x   wait  vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nw3 waitb hold  vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nw4 waitb wait  vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nw5 wait  waitb w2x vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nw6 w2x   ph2   vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nw7 w2x   holdb vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nw8 wait  waitb vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nw9 wait  ph2   w3x vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nw10 w3x  holdb vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* ------------------------------------------------------------------
* late = ph1 and not (fbr2 and not wait)
* ------------------------------------------------------------------
* late keeps the window open after fbr falls until the replaced edge
* has left the mux, or until fbr2 rises when no reference has come.
* Closing on ph2, stage 2's answer, took four gates more and let sel
* fall after ph3 had begun to fall above 5 GHz, which delayed the next
* rise of ph1. The mux closes cleanly on a falling ph1, so ph1 is used.
Nk1 lx1  ph1n  vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}   $ 4 fins: series pull-up
Nk2 late fbr2  lx1 vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
Nk3 late waitb lx1 vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
Nk4 late ph1n  vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: ph1n closes the window
Nk5 late fbr2  lx2 vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nk6 lx2  waitb vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}

* ------------------------------------------------------------------
* sel = en and (fbr or late), with selb
* ------------------------------------------------------------------
Nd1 sx   en   vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}   $ 4 fins: into one inverter
Nd2 sx   fbr  dx  vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}   $ 8 fins: series pair
Nd3 dx   late vdd vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Nd4 sx   fbr  ex  vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}   $ 6 fins: stacked under en
Nd5 sx   late ex  vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
Nd6 ex   en   vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
Nd7 win  sx   vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}   $ 4 fins: drives the selb buffer
Nd8 win  sx   vss vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* selb switches one inverter ahead of sel, so the mux paths overlap
* briefly at both window edges instead of leaving mb undriven.
Nd9 selb win  vdd vdd pmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}   $ 6 fins: mux gates and the sel inverter
Nd10 selb win vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
Nd11 sel selb vdd vdd pmos_lvt nfin=10 l=20n asej={10*ja} adej={10*ja} psej={11*jp} pdej={11*jp}   $ 10 fins: mux, PFD, flop and gate inputs
Nd12 sel selb vss vss nmos_lvt nfin=10 l=20n asej={10*ja} adej={10*ja} psej={11*jp} pdej={11*jp}

* ------------------------------------------------------------------
* selp = sel and not wait
* ------------------------------------------------------------------
Nf1 selpb win   vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: into one inverter
Nf2 selpb waitb vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nf3 selpb win   fx  vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}   $ 3 fins: stacked
Nf4 fx    waitb vss vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Nf5 selp  selpb vdd vdd pmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}   $ 6 fins: PFD and flop gates
Nf6 selp  selpb vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}

* ------------------------------------------------------------------
* rgb = not (ref and en and not hold)
* ------------------------------------------------------------------
* ph1 reaches the window gate through one small inverter, so its load
* does not depend on the window's state.
Np1 ph1n ph1  vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: light load on the ring
Nn1 ph1n ph1  vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ne1 rgb  en    vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: releases only
Ne2 rgb  ref   vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ne3 rgb  holdb vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ne6 rgb  ref   e1x vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}   $ ref next to the output, it sets the edge
Ne9 e1x  en    e3x vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}   $ three high, three times the pmos
Ne10 e3x holdb vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}

* ------------------------------------------------------------------
* Bias dummy
* ------------------------------------------------------------------
* While the ring waits, its starve devices sit at zero drain voltage
* and carry no current. Once released they take gate charge from vbn
* and vbp, which shortened the first cycle by about 1.8 ps at tt. These
* devices conduct while the ring waits and stop as ph2 answers the
* release, so the bias lines keep their charge. 14 fins balance the
* ring's draw at tt.
Nxn dxn  vbn   vss vss nmos_lvt nfin=14 l=40n asej={14*ja} adej={14*ja} psej={15*jp} pdej={15*jp}   $ 14 fins: nmos dummy, l as the starve devices
Nxs dxn  waitb vdd vdd pmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}   $ 12 fins: holds dxn near vdd at the dummy's current
Nxp dxp  vbp   vdd vdd pmos_lvt nfin=14 l=40n asej={14*ja} adej={14*ja} psej={15*jp} pdej={15*jp}   $ as Nxn, pmos
Nxt dxp  wait  vss vss nmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}   $ as Nxs, holds dxp near ground

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_dxn dxn vss {0.15f*wire*cfactor}
Cw_dxp dxp vss {0.15f*wire*cfactor}
Cw_dgb dgb vss {0.15f*wire*cfactor}
Cw_g1x g1x vss {0.15f*wire*cfactor}
Cw_dg dg vss {0.15f*wire*cfactor}
Cw_a1x a1x vss {0.15f*wire*cfactor}
Cw_a1 a1 vss {0.15f*wire*cfactor}
Cw_a2 a2 vss {0.15f*wire*cfactor}
Cw_a2x a2x vss {0.15f*wire*cfactor}
Cw_a3x a3x vss {0.15f*wire*cfactor}
Cw_q1b q1b vss {0.15f*wire*cfactor}
Cw_b1x b1x vss {0.15f*wire*cfactor}
Cw_b1 b1 vss {0.15f*wire*cfactor}
Cw_b2 b2 vss {0.15f*wire*cfactor}
Cw_b2x b2x vss {0.15f*wire*cfactor}
Cw_b3x b3x vss {0.15f*wire*cfactor}
Cw_q2 q2 vss {0.15f*wire*cfactor}
Cw_c1x    c1x    vss {0.15f*wire*cfactor}
Cw_en     en     vss {0.15f*wire*cfactor}
Cw_holdb  holdb  vss {0.15f*wire*cfactor}
Cw_waitb  waitb  vss {0.15f*wire*cfactor}
Cw_wait   wait   vss {0.15f*wire*cfactor}
Cw_w1x    w1x    vss {0.15f*wire*cfactor}
Cw_w2x    w2x    vss {0.15f*wire*cfactor}
Cw_w3x    w3x    vss {0.15f*wire*cfactor}
Cw_lx1    lx1    vss {0.15f*wire*cfactor}
Cw_lx2    lx2    vss {0.15f*wire*cfactor}
Cw_late   late   vss {0.15f*wire*cfactor}
Cw_sx     sx     vss {0.15f*wire*cfactor}
Cw_dx     dx     vss {0.15f*wire*cfactor}
Cw_ex     ex     vss {0.15f*wire*cfactor}
Cw_win    win    vss {0.15f*wire*cfactor}
Cw_ph1n   ph1n   vss {0.15f*wire*cfactor}
Cw_e1x    e1x    vss {0.15f*wire*cfactor}
Cw_e3x    e3x    vss {0.15f*wire*cfactor}
Cw_selpb  selpb  vss {0.15f*wire*cfactor}
Cw_fx     fx     vss {0.15f*wire*cfactor}
.ends retime
