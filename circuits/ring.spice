* ------------------------------------------------------------------
* ring.spice  three-stage starved ring with edge-replacement mux
* ------------------------------------------------------------------
* Every stage is starved only until its output crosses mid-supply. A
* small inverter on the output then shorts the starve device of the
* side that is driving, so the node reaches its rail well before the
* next edge and the ring keeps no memory of when the reference came.
* Without it the nodes never settled and a late reference moved every
* later edge by about twice its delay.

.subckt ring rgb refg sel selb ph1 ph2 ph3 fbr fbr2 vbn vbp b0 b1 b2 b3 vdd vss
.param ja=7.29e-16 jp=5.4e-8 cu=1.6f

* ------------------------------------------------------------------
* Stage 1, mux of ph3 (sel low) and refg (sel high), then starved
* ------------------------------------------------------------------
* The mux is two small clocked inverters on mb, ahead of the starved
* inverter. A starved mux with the inputs on ph1 itself coupled fb's
* rise into ph1 through 56 fins of gate overlap whenever fb and the
* reference came together, which is where the loop locks.
*
* The select devices sit next to mb, so the side that is off shows mb
* the same load whatever its input does. With the data devices next to
* mb, refg's level moved the ring period by 2% (5 ps).
*
* Between windows ma2 sits between two devices that are off. Left
* floating, it sank to -150 mV as sel and refg fell, and the loop ran in
* a two-cycle limit cycle near lock. Held at ground it did the same, and
* held at vdd by Nmak the loop settles (loop decks by hand at tt). With
* ma2 at vdd refg has one more node to discharge, which put the replaced
* edge's zero 1.8 ps early, so Nmaj holds the ring side's ma1 at vdd in
* the same way while ph3 is low and both sides discharge alike.
*
* The reference side also waits for ph2 to have fallen, so a reference
* that comes before ph1 has risen cannot turn ph1 back and stop the
* ring. The reference itself is not held back, so the PFD sees an early
* reference as early. The ring side has an always-on device in its
* place.
Nph2p ph2b ph2  vdd vdd pmos_lvt nfin=2  l=20n asej={2*ja}  adej={2*ja}  psej={3*jp}  pdej={3*jp}    $ 2 fins: light load on ph2
Nph2n ph2b ph2  vss vss nmos_lvt nfin=2  l=20n asej={2*ja}  adej={2*ja}  psej={3*jp}  pdej={3*jp}    $ as Nph2p

Nma2 mb   selb ma1 vss nmos_lvt nfin=10 l=20n asej={10*ja} adej={10*ja} psej={11*jp} pdej={11*jp}   $ 10 fins: three high, switches low on the input edge
Nma1 ma1  ph3  ma0 vss nmos_lvt nfin=10 l=20n asej={10*ja} adej={10*ja} psej={11*jp} pdej={11*jp}   $ as Nma2
Nma0 ma0  vdd  vss vss nmos_lvt nfin=10 l=20n asej={10*ja} adej={10*ja} psej={11*jp} pdej={11*jp}   $ as Nma2, in place of Nma5
Nma4 mb   sel  ma2 vss nmos_lvt nfin=10 l=20n asej={10*ja} adej={10*ja} psej={11*jp} pdej={11*jp}   $ as Nma2, reference side
Nma3 ma2  refg ma3 vss nmos_lvt nfin=10 l=20n asej={10*ja} adej={10*ja} psej={11*jp} pdej={11*jp}   $ as Nma2, reference side
Nma5 ma3  ph2b vss vss nmos_lvt nfin=10 l=20n asej={10*ja} adej={10*ja} psej={11*jp} pdej={11*jp}   $ as Nma2, waits for ph2 low
Nmak ma2  sel  vdd vdd pmos_lvt nfin=1  l=20n asej={1*ja}  adej={1*ja}  psej={2*jp}  pdej={2*jp}    $ 1 fin: holds ma2 between windows
Nmaj ma1  ph3  vdd vdd pmos_lvt nfin=1  l=20n asej={1*ja}  adej={1*ja}  psej={2*jp}  pdej={2*jp}    $ 1 fin: ma1 precharged as ma2
Nmp2 mb   sel  mp1 vdd pmos_lvt nfin=4  l=20n asej={4*ja}  adej={4*ja}  psej={5*jp}  pdej={5*jp}    $ 4 fins: rise comes from the ring alone
Nmp1 mp1  ph3  vdd vdd pmos_lvt nfin=4  l=20n asej={4*ja}  adej={4*ja}  psej={5*jp}  pdej={5*jp}    $ as Nmp2
Nmp4 mb   selb mp2 vdd pmos_lvt nfin=4  l=20n asej={4*ja}  adej={4*ja}  psej={5*jp}  pdej={5*jp}    $ as Nmp2, reference side
Nmp3 mp2  refg vdd vdd pmos_lvt nfin=4  l=20n asej={4*ja}  adej={4*ja}  psej={5*jp}  pdej={5*jp}    $ as Nmp2, reference side
Nmi1 m    mb   vdd vdd pmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}   $ 12 fins: sharp edge into the starved stage
Nmi2 m    mb   vss vss nmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}   $ as Nmi1

Np1s vp1  vbp  vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}   $ starve, 34 fins for band 0's top at ss with doubled wires
Np1  ph1  m    vp1 vdd pmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}   $ 16 fins: short finish once bypassed
Nn1  ph1  m    vn1 vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}   $ as Np1
Nn1s vn1  vbn  vss vss nmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}   $ starve, twice minimum length for flicker

* ------------------------------------------------------------------
* Stages 2 and 3
* ------------------------------------------------------------------
Np2s vp2  vbp  vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}   $ starve
Np2  ph2  ph1  vp2 vdd pmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}   $ 16 fins: short finish once bypassed
Nn2  ph2  ph1  vn2 vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}   $ as Np2
Nn2s vn2  vbn  vss vss nmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}   $ starve

Np3s vp3  vbp  vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}   $ starve
Np3  ph3  ph2  vp3 vdd pmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}   $ as Np2
Nn3  ph3  ph2  vn3 vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}   $ as Np2
Nn3s vn3  vbn  vss vss nmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}   $ starve

* ------------------------------------------------------------------
* Replica stages for the window
* ------------------------------------------------------------------
* fbr follows fb one stage later and opens the window, fbr2 one stage
* after that and is the window's deadline when no reference comes.
Nprs vpr  vbp  vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}   $ starve, as the ring
Npr  fbr  ph3  vpr vdd pmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}   $ as Np2
Nnr  fbr  ph3  vnr vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}   $ as Np2
Nnrs vnr  vbn  vss vss nmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}   $ starve, as the ring

Nps2 vps  vbp  vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}   $ starve, as the ring
Nps  fbr2 fbr  vps vdd pmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}   $ as Np2
Nns  fbr2 fbr  vns vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}   $ as Np2
Nns2 vns  vbn  vss vss nmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}   $ starve, as the ring

* ------------------------------------------------------------------
* Reference output stage
* ------------------------------------------------------------------
* A copy of stage 3 on the ring's bias and band, so refg reaches the
* mux, the PFD and the flop with fb's slope. Only the rise matters, so
* the fall is not starved and ends before ph3 falls. A slow fall ran
* into ph1's next rise and stretched that period by 2 ps.
Nqps vq   vbp  vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}   $ starve, as stage 3
Nqp  refg rgb  vq  vdd pmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}   $ as Np3
Nqn  refg rgb  vss vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}   $ as Np3, fall not starved
Nqdp qd   refg vdd vdd pmos_lvt nfin=6  l=20n asej={6*ja}  adej={6*ja}  psej={7*jp}  pdej={7*jp}    $ 6 fins: zero of the replaced edge near the flop's flip
Nqdn qd   refg vss vss nmos_lvt nfin=6  l=20n asej={6*ja}  adej={6*ja}  psej={7*jp}  pdej={7*jp}    $ as Nqdp

* ------------------------------------------------------------------
* Starve bypass
* ------------------------------------------------------------------
xk1 ph1  vp1 vn1 vdd vss ringbypass
xk2 ph2  vp2 vn2 vdd vss ringbypass
xk3 ph3  vp3 vn3 vdd vss ringbypass
xkr fbr  vpr vnr vdd vss ringbypass
xks fbr2 vps vns vdd vss ringbypass
xkq refg vq  vss vdd vss ringbypass

* ------------------------------------------------------------------
* Band bank on every stage
* ------------------------------------------------------------------
xb1 ph1  b0 b1 b2 b3 vss ringbank cu={cu}
xb2 ph2  b0 b1 b2 b3 vss ringbank cu={cu}
xb3 ph3  b0 b1 b2 b3 vss ringbank cu={cu}
xbr fbr  b0 b1 b2 b3 vss ringbank cu={cu}
xbs fbr2 b0 b1 b2 b3 vss ringbank cu={cu}
xbq refg b0 b1 b2 b3 vss ringbank cu={cu}

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_ma1 ma1 vss {0.15f*wire*cfactor}
Cw_ma2 ma2 vss {0.15f*wire*cfactor}
Cw_ma0 ma0 vss {0.15f*wire*cfactor}
Cw_ma3 ma3 vss {0.15f*wire*cfactor}
Cw_ph2b ph2b vss {0.15f*wire*cfactor}
Cw_mp1 mp1 vss {0.15f*wire*cfactor}
Cw_mp2 mp2 vss {0.15f*wire*cfactor}
Cw_mb  mb  vss {0.15f*wire*cfactor}
Cw_m   m   vss {0.15f*wire*cfactor}
Cw_vp1 vp1 vss {0.15f*wire*cfactor}
Cw_vn1 vn1 vss {0.15f*wire*cfactor}
Cw_vp2 vp2 vss {0.15f*wire*cfactor}
Cw_vn2 vn2 vss {0.15f*wire*cfactor}
Cw_vp3 vp3 vss {0.15f*wire*cfactor}
Cw_vn3 vn3 vss {0.15f*wire*cfactor}
Cw_vpr vpr vss {0.15f*wire*cfactor}
Cw_vnr vnr vss {0.15f*wire*cfactor}
Cw_vps vps vss {0.15f*wire*cfactor}
Cw_vns vns vss {0.15f*wire*cfactor}
Cw_vq  vq  vss {0.15f*wire*cfactor}
Cw_qd  qd  vss {0.15f*wire*cfactor}
.ends ring

* ------------------------------------------------------------------
* Starve bypass of one stage
* ------------------------------------------------------------------
* Once out has crossed, sense shorts the starve device on the side that
* now holds out, so the rail is reached at once. The driving side stays
* starved until the next crossing, so the delay still follows vctrl.
.subckt ringbypass out vp vn vdd vss
.param ja=7.29e-16 jp=5.4e-8
Nsp sense out  vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: light load on the ring node
Nsn sense out  vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: threshold near mid-supply
Nbp vp    sense vdd vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}  $ 8 fins: a fraction of the starve resistance
Nbn vn    sense vss vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}  $ as Nbp
Cw_sense sense vss {0.15f*wire*cfactor}
.ends ringbypass

* ------------------------------------------------------------------
* Band bank of one node
* ------------------------------------------------------------------
* Each bit is 2^i unit loads. The switch sits below its capacitor with
* its source on ground, so it is fully on at any node voltage. A switch
* between the node and the capacitor could not pass the upper half of
* the swing and left a slow tail on every edge.
.subckt ringbank node b0 b1 b2 b3 vss
.param ja=7.29e-16 jp=5.4e-8 cu=1.6f
C0 node c0 {cu*cfactor}
C1 node c1 {2*cu*cfactor}
C2 node c2 {4*cu*cfactor}
C3 node c3 {8*cu*cfactor}
N0 c0 b0 vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ one fin a unit, equal time constants
N1 c1 b1 vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}   $ as N0
N2 c2 b2 vss vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}   $ as N0
N3 c3 b3 vss vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}   $ as N0
.ends ringbank
