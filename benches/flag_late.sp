flag's late bound in acquisition, the reference moved later each window
* ------------------------------------------------------------------
* flag_late.sp  retime bench with a swept late reference
* ------------------------------------------------------------------
* vsweep is replaced by the run's edges, one a divided cycle, each a
* little later against fb than the one before.
* tmax caps the step as in the retime deck, so the free ring runs at the
* period that the retime deck's acquisition run gave the sweep.
.param band=8 vc=0.35 ndiv=16 tstop=20n acq=1 tmax=2p
.option method=trap
vdd vdd 0 {vdd}
vctl vctrl 0 {vc}
ven en 0 {vdd}
vinj injen 0 {vdd}
vhold hold 0 0
vacq acq 0 {acq*vdd}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}
vp0 p0 0 {vdd*(ndiv-2*floor(ndiv/2))}
vp1 p1 0 {vdd*(floor(ndiv/2)-2*floor(ndiv/4))}
vp2 p2 0 {vdd*(floor(ndiv/4)-2*floor(ndiv/8))}
vp3 p3 0 {vdd*(floor(ndiv/8)-2*floor(ndiv/16))}
vp4 p4 0 {vdd*floor(ndiv/16)}
vicp icp 0 0.35

xbias vctrl en vbn vbp icp vdd 0 bias
xring rgb refg sel selb ph1 ph2 ph3 fbr fbr2 vbn vbp b0 b1 b2 b3 vdd 0 ring
xdiv ph2 p0 p1 p2 p3 p4 divout vdd 0 divider
xretime divout injen hold acq ph1 ph2 fbr fbr2 ref sel selb selp selr rgb oow vbn vbp vdd 0 retime

* ph2 keeps the retime bench's load, and the reference comes from a
* source of its own through the same gate
xr1 ph2 refx vdd 0 loadgate
vsweep refs 0 {vdd}
xr2 refs ref vdd 0 loadgate

* PFD, flop and output buffer gates on the ring phases
xl1 ph1 l1 vdd 0 loadgate
xl3a ph3 l3a vdd 0 loadgate
xl3b ph3 l3b vdd 0 loadgate
xlra refg lra vdd 0 loadgate
xlrb refg lrb vdd 0 loadgate
xlsa selp lsa vdd 0 loadgate
xlsb selr lsb vdd 0 loadgate
xlo oow lo vdd 0 loadgate
cw1 ph1 0 {1f*wire*cfactor}
cw2 ph2 0 {1f*wire*cfactor}
cw3 ph3 0 {1f*wire*cfactor}
cwr fbr 0 {1f*wire*cfactor}
cwf fbr2 0 {1f*wire*cfactor}
cwb rgb 0 {1f*wire*cfactor}
cws sel 0 {1f*wire*cfactor}
cwsr selr 0 {1f*wire*cfactor}
cwo oow 0 {1f*wire*cfactor}
cwsb selb 0 {1f*wire*cfactor}
cwg refg 0 {1f*wire*cfactor}
cwd divout 0 {1f*wire*cfactor}
cwx refx 0 {1f*wire*cfactor}
.subckt loadgate a y vdd vss
.param ja=7.29e-16 jp=5.4e-8
Np y a vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nn y a vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
.ends

.ic v(ph1)=0 v(ph2)={vdd} v(ph3)=0
.tran 1p {tstop} 0 {tmax} uic
.control
run
wrdata flag_late.txt v(ph3) v(refg) v(selp) v(oow) v(xretime.miss) v(xretime.fm) v(xretime.fck)
quit
.endc
.end
