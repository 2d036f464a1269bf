* ------------------------------------------------------------------
* div23.spice  TSPC divide-by-2/3 cell
* ------------------------------------------------------------------
* Both flops keep the state that is high for one clock only (q and
* modout) on their dynamic third stage. That stage droops on a clock
* edge only when its output should stay high, which these two never do.
* Both also float while clk is low, which in the last cells lasts
* several ring periods. With a 1.4 GHz clock a low modout in the last
* cell leaks up by as much as 0.25 V (ff, 125 C, 0.665 V).

.subckt div23 clk modin p modout out vdd vss
.param ja=7.29e-16 jp=5.4e-8

* ------------------------------------------------------------------
* Prescaler flop, q next = not (q or modout and p)
* ------------------------------------------------------------------
Npa1c pre1 clk pa1u vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}        $ 2 fins: stage 1 has a whole clock low to settle
Npa1q pa1u q pa1m vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}          $ 2 fins: in series with Npa1c
Npa1m pa1m modout vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}      $ 2 fins: in series with Npa1c
Npa1p pa1m p vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}           $ 2 fins: in series with Npa1c
Nna1q pre1 q vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}           $ 2 fins: pulls pre1 down after q rises
Nna1p pre1 p na1s vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}          $ 2 fins: p is static, so it sits next to pre1 and shares no charge
Nna1m na1s modout vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}      $ 2 fins: in series with Nna1p

Npa2 pre2 clk vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}          $ 2 fins: precharge in half a clock
Nna2d pre2 pre1 na2s vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: q rises well inside the clock high
Nna2c na2s clk vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}         $ 2 fins: in series with Nna2d

Npa3 q pre2 vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}            $ 2 fins: q drives one inverter and its own stage 1
Nna3c q clk na3s vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}           $ 2 fins: next to q, so q shares no charge as clk falls
Nna3d na3s pre2 vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}        $ 2 fins: in series with Nna3c

* ------------------------------------------------------------------
* End-of-cycle flop, modout next = modin and q
* ------------------------------------------------------------------
Npb1c end1 clk pb1u vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}        $ 2 fins: three in series still settle in a clock low
Npb1q pb1u qb pb1m vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}         $ 2 fins: in series with Npb1c
Npb1m pb1m modinb vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}      $ 2 fins: in series with Npb1c
Nnb1q end1 qb vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}          $ 2 fins: end1 falls in a clock low
Nnb1m end1 modinb vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}      $ 2 fins: end1 falls in a clock low

Npb2 end2 clk vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}          $ 2 fins: precharge in half a clock
Nnb2d end2 end1 nb2s vss nmos_lvt nfin=7 l=20n asej={7*ja} adej={7*ja} psej={8*jp} pdej={8*jp}       $ 7 fins: modout rises through one stage more than it falls
Nnb2c nb2s clk vss vss nmos_lvt nfin=7 l=20n asej={7*ja} adej={7*ja} psej={8*jp} pdej={8*jp}         $ 7 fins: in series with Nnb2d

Npb3 modout end2 vdd vdd pmos_lvt nfin=10 l=20n asej={10*ja} adej={10*ja} psej={11*jp} pdej={11*jp}  $ 10 fins: rise as fast as the fall, so out stays high a full clock
Nnb3c modout clk nb3s vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}      $ 3 fins: next to modout, out settles in a third of a clock at ff
Nnb3d nb3s end2 vss vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}        $ 3 fins: in series with Nnb3c

* ------------------------------------------------------------------
* Inverters
* ------------------------------------------------------------------
Npi modinb modin vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}       $ 1 fin: light load on the next cell's modout
Nni modinb modin vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}       $ 1 fin: as Npi
Npq qb q vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}               $ 2 fins: drives stage 1 and the output inverter
Nnq qb q vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}               $ 2 fins: as Npq
Npo out qb vdd vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}             $ 3 fins: drives the next cell's clock, about 20 fins
Nno out qb vss vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}             $ 3 fins: as Npo

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_pre1   pre1   vss {0.15f*wire*cfactor}
Cw_pa1u   pa1u   vss {0.15f*wire*cfactor}
Cw_pa1m   pa1m   vss {0.15f*wire*cfactor}
Cw_na1s   na1s   vss {0.15f*wire*cfactor}
Cw_pre2   pre2   vss {0.15f*wire*cfactor}
Cw_na2s   na2s   vss {0.15f*wire*cfactor}
Cw_q      q      vss {0.15f*wire*cfactor}
Cw_na3s   na3s   vss {0.15f*wire*cfactor}
Cw_end1   end1   vss {0.15f*wire*cfactor}
Cw_pb1u   pb1u   vss {0.15f*wire*cfactor}
Cw_pb1m   pb1m   vss {0.15f*wire*cfactor}
Cw_end2   end2   vss {0.15f*wire*cfactor}
Cw_nb2s   nb2s   vss {0.15f*wire*cfactor}
Cw_nb3s   nb3s   vss {0.15f*wire*cfactor}
Cw_modinb modinb vss {0.15f*wire*cfactor}
Cw_qb     qb     vss {0.15f*wire*cfactor}
.ends
