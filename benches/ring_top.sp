band 0 at the top of the control window
* ------------------------------------------------------------------
* ring_top.sp  fastest band at 0.45 V with the ring bench's loads
* ------------------------------------------------------------------
.param vc=0.45
.option method=trap
vdd vdd 0 {vdd}
vctl vctrl 0 {vc}
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vsel sel 0 0
vselb selb 0 {vdd}
vrgb rgb 0 {vdd}
xbias vctrl en vbn vbp icp vdd 0 bias
vicp icp 0 0.35
xring rgb refg sel selb ph1 ph2 ph3 fbr fbr2 vbn vbp b0 b1 b2 b3 vdd 0 ring

* next-stage loads, as the ring bench
xl1 ph1  l1 vdd 0 loadinv fins=4        $ outbuf 4, retimer 4
xl2 ph2  l2 vdd 0 loadinv fins=12       $ divider 4, retimer 19
xl3 ph3  l3 vdd 0 loadinv fins=11       $ PFD 10, flop switches 12
xlg refg lg vdd 0 loadinv fins=11       $ PFD 10, flop switches 12
xlr fbr  lr vdd 0 loadinv fins=8        $ retimer 16
xls fbr2 ls vdd 0 loadinv fins=3        $ retimer 6
cw1 ph1 0 {1f*wire*cfactor}
cw2 ph2 0 {1f*wire*cfactor}
cw3 ph3 0 {1f*wire*cfactor}
cwr fbr 0 {1f*wire*cfactor}
cws fbr2 0 {1f*wire*cfactor}
cwg refg 0 {1f*wire*cfactor}
cwb rgb 0 {1f*wire*cfactor}
.subckt loadinv a y vdd vss fins=2
.param ja=7.29e-16 jp=5.4e-8
Np y a vdd vdd pmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
Nn y a vss vss nmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
.ends

.ic v(ph1)=0 v(ph2)={vdd} v(ph3)=0 v(vbn)=0.4 v(vbp)=0.3
.tran 1p 2.6n 0 2p uic
.meas tran t1 when v(ph3)={vdd/2} rise=5
.meas tran t2 when v(ph3)={vdd/2} rise=10
.meas tran band0_top_ghz param='5/(t2-t1)/1e9'
.end
