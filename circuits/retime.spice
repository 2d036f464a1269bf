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
*
* With acq set the mux window opens only while the ring waits, so the
* release still starts the ring and no other reference edge reaches the
* mux. The reference gate stays open, and the PFD's reference half (selr)
* opens on the first reference fall after the release and shuts when hold
* is set, both while the reference is low. Its fb half keeps one window a
* divided cycle, en and fbr, which opens only after fb has fallen.

.subckt retime d injen hold acq ph1 ph2 fbr fbr2 ref sel selb selp selr rgb oow vbn vbp vdd vss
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
* en's rise sets the window's opening at ss, N = 20, with the wire
* loads doubled. q1b's device sits next to en, so c1x is already
* charged through q2's when q1b falls.
Nc1 en q1b c1x vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}    $ 8 fins: series pair into 28 fins of en loads
Nc2 c1x q2 vdd vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}     $ as Nc1, static through the opening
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
* sel = en and selen and (fbr or late), with selb
* ------------------------------------------------------------------
* selen sits at the foot of the stack below en, static through a
* window. A gated copy of en ahead of sx opened the window 8 ps late at
* ss, N = 20, where en comes close to fbr. With the wire loads doubled
* the opening chain from fbr to sel took 53 ps at ss, N = 20, so every
* stage of it is sized for that edge.
Nd1 sx   en   vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}   $ 4 fins: into one inverter
Nd13 sx  selen vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: static in a window
Nd2 sx   fbr  dx  vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}   $ 8 fins: series pair
Nd3 dx   late vdd vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Nd4 sx   fbr  ex  vss nmos_lvt nfin=10 l=20n asej={10*ja} adej={10*ja} psej={11*jp} pdej={11*jp}   $ 10 fins: fbr's slow ramp into a stack of three
Nd5 sx   late ex  vss nmos_lvt nfin=10 l=20n asej={10*ja} adej={10*ja} psej={11*jp} pdej={11*jp}
Nd6 ex   en   ey  vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}   $ 16 fins: in series, no more load on en
Nd14 ey  selen vss vss nmos_lvt nfin=24 l=20n asej={24*ja} adej={24*ja} psej={25*jp} pdej={25*jp}   $ 24 fins: static, so size costs no time
Nd7 win  sx   vdd vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}   $ 8 fins: drives the selb buffer
Nd8 win  sx   vss vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* selb switches one inverter ahead of sel, so the mux paths overlap
* briefly at both window edges instead of leaving mb undriven.
Nd9 selb win  vdd vdd pmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}   $ 12 fins: mux gates, the sel inverter and 2 fF at wire = 2
Nd10 selb win vss vss nmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
Nd11 sel selb vdd vdd pmos_lvt nfin=14 l=20n asej={14*ja} adej={14*ja} psej={15*jp} pdej={15*jp}   $ 14 fins: mux, PFD, flop and gate inputs
Nd12 sel selb vss vss nmos_lvt nfin=14 l=20n asej={14*ja} adej={14*ja} psej={15*jp} pdej={15*jp}

* ------------------------------------------------------------------
* Acquisition controls
* ------------------------------------------------------------------
* selen = not (acq and not wait), the mux window's enable
Nm1 selen acq   vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: static
Nm2 selen waitb vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nm3 selen acq   m1x vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: stacked
Nm4 m1x   waitb vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}

* eng = en or acq, the reference gate's enable
No1 o1x   en    vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: stacked
No2 engb  acq   o1x vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
No3 engb  en    vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: light load on en
No4 engb  acq   vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
No5 eng   engb  vdd vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}   $ 3 fins: the gate's en devices
No6 eng   engb  vss vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}

* refb and refd, the reference for the flag and the PFD's acquisition
* gate, so that refck carries one 1-fin inverter more than before
Nr1 refb  ref   vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: light load on refck
Nr2 refb  ref   vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nr21 refd refb  vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: four flag inputs
Nr22 refd refb  vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}

* acqg = acq and not wait and (not ref or acqg), set and cleared only
* while the reference is low, so the PFD never sees its gate open on a
* reference that is high
Nr3 acqgb acq   vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: latch
Nr4 acqgb waitb vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nr5 r1x   refb  vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nr6 acqgb acqg  r1x vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nr7 acqgb acq   r2x vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: stack of three
Nr8 r2x   waitb r3x vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nr9 r3x   refb  vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nr10 r3x  acqg  vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nr11 acqg acqgb vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nr12 acqg acqgb vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* aeb = not (acqg and en and fbr), the fb window of acquisition
Nr13 aeb  acqg  vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: light load on fbr
Nr14 aeb  en    vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nr15 aeb  fbr   vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nr16 aeb  fbr   r4x vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nr17 r4x  en    r5x vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nr18 r5x  acqg  vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nr19 ae   aeb   vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nr20 ae   aeb   vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* ------------------------------------------------------------------
* selp = not wait and (sel or ae), selr = selp or acqg
* ------------------------------------------------------------------
* With acq low, ae stays low and the gate's delay from win is that of
* the former nand.
Nf1 selpb win   fy  vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: into one inverter
Nf7 fy    ae    vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}   $ 4 fins: static, in series with win
Nf2 selpb waitb vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nf3 selpb win   fx  vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}   $ 3 fins: stacked
Nf8 selpb ae    fx  vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Nf4 fx    waitb vss vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Nf5 selp  selpb vdd vdd pmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}   $ 6 fins: PFD fb half and flop gates
Nf6 selp  selpb vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
Nf9 selr  selpb vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}   $ 4 fins: PFD reference half and reset
Nf10 selr acqgb vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nf11 selr selpb fz  vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}   $ 6 fins: stacked
Nf12 fz   acqgb vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}

* ------------------------------------------------------------------
* Out-of-window flag
* ------------------------------------------------------------------
* armed is en as it stood when the reference last fell, so it is low for
* a reference that was already high as the gate opened. The flop takes
* not (ref and armed) as selp shuts (sel, or ae in acquisition),
* which also flags a reference still low at the deadline. It holds until
* the next window, past refck's fall, where the logic samples it.
Ns1 s1x    en     vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: latch, light load on en
Ns2 armedb refd   s1x vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns3 armedb refb   s2x vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns4 s2x    en     vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns5 armed  armedb vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns6 armed  armedb vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns7 s3x    armed  vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns8 armedb refb   s3x vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns9 armedb refd   s4x vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns10 s4x   armed  vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* miss = not (ref and armed)
Ns11 miss  refd   vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns12 miss  armed  vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns13 miss  refd   s5x vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ns14 s5x   armed  vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}

* flop clock from selp, two small inverters
Ns15 fckb  selp   vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: light load on selp
Ns16 fckb  selp   vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns17 fck   fckb   vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: four clock inputs
Ns18 fck   fckb   vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}

* master, open while selp is high. wait clears it, so the flag is low
* from the release's first cycle until a window has shut.
Ns19 s7x   miss   vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: static flop
Ns20 fmb   fckb   s7x vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns21 fmb   fck    s8x vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns22 s8x   miss   vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns23 s15x  fmb    vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: stacked
Ns24 fm    wait   s15x vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ns25 fm    fmb    vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns26 fm    wait   vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns27 s9x   fm     vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns28 fmb   fck    s9x vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns29 fmb   fckb   s10x vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns30 s10x  fm     vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* slave, open while selp is low, held through oow
Ns31 s11x  fm     vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns32 fsb   fck    s11x vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns33 fsb   fckb   s12x vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns34 s12x  fm     vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns35 oow   fsb    vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: wire to the logic
Ns36 oow   fsb    vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ns37 s13x  oow    vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns38 fsb   fckb   s13x vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns39 fsb   fck    s14x vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ns40 s14x  oow    vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* ------------------------------------------------------------------
* rgb = not (ref and eng and not hold)
* ------------------------------------------------------------------
* ph1 reaches the window gate through one small inverter, so its load
* does not depend on the window's state.
Np1 ph1n ph1  vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: light load on the ring
Nn1 ph1n ph1  vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ne1 rgb  eng   vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ 2 fins: releases only
Ne2 rgb  ref   vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ne3 rgb  holdb vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ne6 rgb  ref   e1x vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}   $ ref next to the output, it sets the edge
Ne9 e1x  eng   e3x vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}   $ three high, three times the pmos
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
Cw_selen  selen  vss {0.15f*wire*cfactor}
Cw_m1x    m1x    vss {0.15f*wire*cfactor}
Cw_o1x    o1x    vss {0.15f*wire*cfactor}
Cw_engb   engb   vss {0.15f*wire*cfactor}
Cw_eng    eng    vss {0.15f*wire*cfactor}
Cw_refb   refb   vss {0.15f*wire*cfactor}
Cw_refd   refd   vss {0.15f*wire*cfactor}
Cw_acqgb  acqgb  vss {0.15f*wire*cfactor}
Cw_acqg   acqg   vss {0.15f*wire*cfactor}
Cw_r1x    r1x    vss {0.15f*wire*cfactor}
Cw_r2x    r2x    vss {0.15f*wire*cfactor}
Cw_r3x    r3x    vss {0.15f*wire*cfactor}
Cw_aeb    aeb    vss {0.15f*wire*cfactor}
Cw_r4x    r4x    vss {0.15f*wire*cfactor}
Cw_r5x    r5x    vss {0.15f*wire*cfactor}
Cw_ae     ae     vss {0.15f*wire*cfactor}
Cw_fy     fy     vss {0.15f*wire*cfactor}
Cw_fz     fz     vss {0.15f*wire*cfactor}
Cw_s1x    s1x    vss {0.15f*wire*cfactor}
Cw_armedb armedb vss {0.15f*wire*cfactor}
Cw_s2x    s2x    vss {0.15f*wire*cfactor}
Cw_armed  armed  vss {0.15f*wire*cfactor}
Cw_s3x    s3x    vss {0.15f*wire*cfactor}
Cw_s4x    s4x    vss {0.15f*wire*cfactor}
Cw_miss   miss   vss {0.15f*wire*cfactor}
Cw_s5x    s5x    vss {0.15f*wire*cfactor}
Cw_fck    fck    vss {0.15f*wire*cfactor}
Cw_ey     ey     vss {0.15f*wire*cfactor}
Cw_s15x   s15x   vss {0.15f*wire*cfactor}
Cw_fckb   fckb   vss {0.15f*wire*cfactor}
Cw_s7x    s7x    vss {0.15f*wire*cfactor}
Cw_fmb    fmb    vss {0.15f*wire*cfactor}
Cw_s8x    s8x    vss {0.15f*wire*cfactor}
Cw_fm     fm     vss {0.15f*wire*cfactor}
Cw_s9x    s9x    vss {0.15f*wire*cfactor}
Cw_s10x   s10x   vss {0.15f*wire*cfactor}
Cw_s11x   s11x   vss {0.15f*wire*cfactor}
Cw_fsb    fsb    vss {0.15f*wire*cfactor}
Cw_s12x   s12x   vss {0.15f*wire*cfactor}
Cw_s13x   s13x   vss {0.15f*wire*cfactor}
Cw_s14x   s14x   vss {0.15f*wire*cfactor}
.ends retime
