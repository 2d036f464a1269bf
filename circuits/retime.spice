* ------------------------------------------------------------------
* retime.spice  select window and reference gate from ring edges
* ------------------------------------------------------------------
* en is one ring period wide, launched by ph2 about T/3 before the
* window. sel is en gated by fbr, the replica stage's copy of fb, so
* it opens about T/6 after fb falls and closes about T/6 after fb
* rises, on ring edges alone. refg is the reference gated by en and by
* ph2 low, so an early reference reaches the mux only once ph2 has
* fallen. Earlier, it would cut the ring's wave in flight and stall
* the ring with sel held open.

.subckt retime d injen ph2 fbr ref sel selb refg vdd vss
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

* ------------------------------------------------------------------
* en = q1 and not q2
* ------------------------------------------------------------------
Nc1 c1x q1b vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}    $ series pair, twice the nmos
Nc2 en q2 c1x vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
Nc3 en q1b vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nc4 en q2 vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}

* ------------------------------------------------------------------
* sel = en and fbr
* ------------------------------------------------------------------
Nd1 selb en vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}    $ 4 fins: drives the mux's 20 fins of gate
Nd2 selb fbr vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
Nd3 selb fbr d1x vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}   $ stacked, 1.5 times for equal edges
Nd4 d1x en vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
Nd5 sel selb vdd vdd pmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}   $ mux, PFD and flop gates
Nd6 sel selb vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}

* ------------------------------------------------------------------
* refg = ref and en and not ph2
* ------------------------------------------------------------------
Nh1 ph2n ph2 vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}     $ 2 fins: light load on the ring
Nh2 ph2n ph2 vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ne1 rgb en vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ne2 rgb ref vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ne7 rgb ph2n vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Ne3 rgb ref e1x vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}    $ ref on the output side, sets the edge
Ne4 e1x ph2n e2x vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}   $ three high, three times the pmos
Ne8 e2x en vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
Ne5 refg rgb vdd vdd pmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}   $ mux, PFD and flop gates
Ne6 refg rgb vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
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
Cw_c1x c1x vss {0.15f*wire*cfactor}
Cw_en en vss {0.15f*wire*cfactor}
Cw_d1x d1x vss {0.15f*wire*cfactor}
Cw_ph2n ph2n vss {0.15f*wire*cfactor}
Cw_rgb rgb vss {0.15f*wire*cfactor}
Cw_e1x e1x vss {0.15f*wire*cfactor}
Cw_e2x e2x vss {0.15f*wire*cfactor}
.ends retime
