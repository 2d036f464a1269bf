* ------------------------------------------------------------------
* ring.spice  three-stage starved ring with edge-replacement mux
* ------------------------------------------------------------------
* fbr is a replica of an inverting stage driven by fb. It closes the
* select window from fb's own rising edge, so the close never waits
* for the reference.

.subckt ring refg sel selb ph1 ph2 ph3 fbr vbn vbp b0 b1 b2 b3 vdd vss
.param ja=7.29e-16 jp=5.4e-8

* ------------------------------------------------------------------
* Stage 1, inverting mux (AOI22)
* ------------------------------------------------------------------
Np1s vp1 vbp vdd vdd pmos_lvt nfin=12 l=40n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}   $ starve, same as stages 2 and 3
Np1a vm1 ph3 vp1 vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}    $ 4 fins: stronger than the starve device
Np1b vm1 selb vp1 vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Np1c ph1 refg vm1 vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Np1d ph1 sel vm1 vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Nn1a ph1 ph3 xf vss nmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}    $ 8 fins: fb and refg paths equal
Nn1b xf selb vn1 vss nmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
Nn1c ph1 refg xr vss nmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}   $ 8 fins: mux mismatch share of the budget
Nn1d xr sel vn1 vss nmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
Nn1s vn1 vbn vss vss nmos_lvt nfin=12 l=40n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}   $ starve, twice minimum length for flicker

* ------------------------------------------------------------------
* Stages 2 and 3, starved inverters
* ------------------------------------------------------------------
Np2s vp2 vbp vdd vdd pmos_lvt nfin=12 l=40n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
Np2 ph2 ph1 vp2 vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Nn2 ph2 ph1 vn2 vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Nn2s vn2 vbn vss vss nmos_lvt nfin=12 l=40n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}

Np3s vp3 vbp vdd vdd pmos_lvt nfin=12 l=40n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
Np3 ph3 ph2 vp3 vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Nn3 ph3 ph2 vn3 vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Nn3s vn3 vbn vss vss nmos_lvt nfin=12 l=40n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}

* ------------------------------------------------------------------
* Replica stage for the window close
* ------------------------------------------------------------------
Nprs vpr vbp vdd vdd pmos_lvt nfin=12 l=40n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
Npr fbr ph3 vpr vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Nnr fbr ph3 vnr vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Nnrs vnr vbn vss vss nmos_lvt nfin=12 l=40n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}

* ------------------------------------------------------------------
* Band bank, binary loads on every stage and the replica
* ------------------------------------------------------------------
* Each bit is 2^i unit loads, a 1-fin nmos switch and cu for each
* unit, so every bit has the same switch time constant.
Nb1_0 ph1 b0 c1_0 vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nb1_1 ph1 b1 c1_1 vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nb1_2 ph1 b2 c1_2 vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
Nb1_3 ph1 b3 c1_3 vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Cb1_0 c1_0 vss {cu*cfactor}
Cb1_1 c1_1 vss {2*cu*cfactor}
Cb1_2 c1_2 vss {4*cu*cfactor}
Cb1_3 c1_3 vss {8*cu*cfactor}
Nb2_0 ph2 b0 c2_0 vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nb2_1 ph2 b1 c2_1 vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nb2_2 ph2 b2 c2_2 vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
Nb2_3 ph2 b3 c2_3 vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Cb2_0 c2_0 vss {cu*cfactor}
Cb2_1 c2_1 vss {2*cu*cfactor}
Cb2_2 c2_2 vss {4*cu*cfactor}
Cb2_3 c2_3 vss {8*cu*cfactor}
Nb3_0 ph3 b0 c3_0 vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nb3_1 ph3 b1 c3_1 vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nb3_2 ph3 b2 c3_2 vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
Nb3_3 ph3 b3 c3_3 vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Cb3_0 c3_0 vss {cu*cfactor}
Cb3_1 c3_1 vss {2*cu*cfactor}
Cb3_2 c3_2 vss {4*cu*cfactor}
Cb3_3 c3_3 vss {8*cu*cfactor}
Nbr_0 fbr b0 cr_0 vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nbr_1 fbr b1 cr_1 vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nbr_2 fbr b2 cr_2 vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
Nbr_3 fbr b3 cr_3 vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Cbr_0 cr_0 vss {cu*cfactor}
Cbr_1 cr_1 vss {2*cu*cfactor}
Cbr_2 cr_2 vss {4*cu*cfactor}
Cbr_3 cr_3 vss {8*cu*cfactor}
.param cu=1f

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_vp1 vp1 vss {0.15f*wire*cfactor}
Cw_vm1 vm1 vss {0.15f*wire*cfactor}
Cw_xf xf vss {0.15f*wire*cfactor}
Cw_xr xr vss {0.15f*wire*cfactor}
Cw_vn1 vn1 vss {0.15f*wire*cfactor}
Cw_vp2 vp2 vss {0.15f*wire*cfactor}
Cw_vn2 vn2 vss {0.15f*wire*cfactor}
Cw_vp3 vp3 vss {0.15f*wire*cfactor}
Cw_vn3 vn3 vss {0.15f*wire*cfactor}
Cw_vpr vpr vss {0.15f*wire*cfactor}
Cw_vnr vnr vss {0.15f*wire*cfactor}
.ends ring
