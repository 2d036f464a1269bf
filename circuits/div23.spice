* ------------------------------------------------------------------
* div23.spice  TSPC divide-by-2/3 cell
* ------------------------------------------------------------------
* Both flops keep the state that is high for one clock only (q and
* modout) on their dynamic third stage. That stage droops on a clock
* edge only when its output should stay high, which these two never do.
*
* While the ring waits in its window (about 16 ns at the release) clk
* stops low in the first cell and at either level in the others, and
* at ss the floating nodes lost the count. Every node that a stopped
* clock leaves floating therefore has a keeper that conducts only
* while no clocked stage drives the node, so it never fights a driver
* and one fin is enough. At ff, 0.665 V and 125 C a 1-fin
* keeper stack gives 9.1 uA (nmos) or 6.7 uA (pmos) with its node 0.1 V
* off the rail, against 11 nA (nmos) or 22 nA (pmos) of leakage from
* a 2-fin device.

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
* Prescaler flop keepers
* ------------------------------------------------------------------
* pre1 floats low with clk high once q has fallen
Npk1i  pre1b   pre1    vdd     vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: inverter for the keeper alone
Nnk1i  pre1b   pre1    vss     vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Npk1i
Nnk1   pre1    pre1b   nk1s    vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: 9.1 uA against 11 nA of leakage
Nnk1c  nk1s    clk     vss     vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Nnk1, off while stage 1 drives

* pre2 floats either way with clk high
Npk2i  pre2b   pre2    vdd     vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Npk1i
Nnk2i  pre2b   pre2    vss     vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Npk1i
Npk2   pre2    pre2b   pk2s    vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: 6.7 uA against 22 nA of leakage
Npk2d  pk2s    pre1    vdd     vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Npk2, off while pre1 discharges pre2
Nnk2   pre2    pre2b   nk2s    vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Nnk1
Nnk2c  nk2s    clk     vss     vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Nnk1, off while pre2 precharges

* q floats either way with clk low
Npk3   q       qb      pk3s    vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Npk2
Npk3c  pk3s    clk     vdd     vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Npk2, off while stage 3 drives
Nnk3   q       qb      nk3s    vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Nnk1
Nnk3d  nk3s    pre2    vss     vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Nnk1, off while pre2 is low and q rises

* ------------------------------------------------------------------
* End-of-cycle flop keepers
* ------------------------------------------------------------------
Npe1i  end1b   end1    vdd     vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Npk1i
Nne1i  end1b   end1    vss     vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Npk1i
Nne1   end1    end1b   ne1s    vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Nnk1
Nne1c  ne1s    clk     vss     vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Nnk1c

Npe2i  end2b   end2    vdd     vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Npk1i
Nne2i  end2b   end2    vss     vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Npk1i
Npe2   end2    end2b   pe2s    vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Npk2
Npe2d  pe2s    end1    vdd     vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Npk2d
Nne2   end2    end2b   ne2s    vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Nnk1
Nne2c  ne2s    clk     vss     vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Nnk2c

Npe3i  modoutb modout  vdd     vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ 1 fin: light load on modout
Nne3i  modoutb modout  vss     vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Npe3i
Npe3   modout  modoutb pe3s    vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Npk2
Npe3c  pe3s    clk     vdd     vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Npk3c
Nne3   modout  modoutb ne3s    vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Nnk1
Nne3d  ne3s    end2    vss     vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}   $ as Nnk3d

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
Cw_pre1b   pre1b   vss {0.15f*wire*cfactor}
Cw_nk1s    nk1s    vss {0.15f*wire*cfactor}
Cw_pre2b   pre2b   vss {0.15f*wire*cfactor}
Cw_pk2s    pk2s    vss {0.15f*wire*cfactor}
Cw_nk2s    nk2s    vss {0.15f*wire*cfactor}
Cw_pk3s    pk3s    vss {0.15f*wire*cfactor}
Cw_nk3s    nk3s    vss {0.15f*wire*cfactor}
Cw_end1b   end1b   vss {0.15f*wire*cfactor}
Cw_ne1s    ne1s    vss {0.15f*wire*cfactor}
Cw_end2b   end2b   vss {0.15f*wire*cfactor}
Cw_pe2s    pe2s    vss {0.15f*wire*cfactor}
Cw_ne2s    ne2s    vss {0.15f*wire*cfactor}
Cw_modoutb modoutb vss {0.15f*wire*cfactor}
Cw_pe3s    pe3s    vss {0.15f*wire*cfactor}
Cw_ne3s    ne3s    vss {0.15f*wire*cfactor}
.ends
