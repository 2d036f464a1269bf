ring tuning at one band and control voltage
.param band=8 vc=0.35 tstop=12n refv=0
.option method=trap
vdd vdd 0 {vdd}
vctl vctrl 0 {vc}
ven en 0 {vdd}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}
vsel sel 0 0
vselb selb 0 {vdd}
vref refg 0 {refv}
xbias vctrl en vbn vbp icp vdd 0 bias
vicp icp 0 0.35
xring refg sel selb ph1 ph2 ph3 fbr vbn vbp b0 b1 b2 b3 vdd 0 ring
* next-stage loads, as 2-fin gates: outbuf on ph1; divider, retimer
* flops and ph2 inverter on ph2; PFD and the flop's switched input
* (about seven gates) on ph3; the retimer's NAND3 on fbr
xl1 ph1 l1 vdd 0 loadinv
xl2a ph2 l2a vdd 0 loadinv
xl2b ph2 l2b vdd 0 loadinv
xl2c ph2 l2c vdd 0 loadinv
xl2d ph2 l2d vdd 0 loadinv
xl2e ph2 l2e vdd 0 loadinv
xl3a ph3 l3a vdd 0 loadinv
xl3b ph3 l3b vdd 0 loadinv
xl3c ph3 l3c vdd 0 loadinv
xl3d ph3 l3d vdd 0 loadinv
xl3e ph3 l3e vdd 0 loadinv
xl3f ph3 l3f vdd 0 loadinv
xl3g ph3 l3g vdd 0 loadinv
xl3h ph3 l3h vdd 0 loadinv
xlra fbr lra vdd 0 loadinv
xlrb fbr lrb vdd 0 loadinv
xlrc fbr lrc vdd 0 loadinv
cw1 ph1 0 {1f*wire*cfactor}
cw2 ph2 0 {1f*wire*cfactor}
cw3 ph3 0 {1f*wire*cfactor}
cwr fbr 0 {1f*wire*cfactor}
.subckt loadinv a y vdd vss
.param ja=7.29e-16 jp=5.4e-8
Np y a vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nn y a vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
.ends
.ic v(ph1)=0 v(ph2)={vdd} v(ph3)=0
.tran 1p {tstop} uic
.meas tran t1 when v(ph3)={vdd/2} rise=4
.meas tran t2 when v(ph3)={vdd/2} rise=9
.meas tran fosc_ghz param='5/(t2-t1)/1e9'
.meas tran idd avg i(vdd) from={tstop/2} to={tstop}
.meas tran ring_power_uw param='-idd*vdd*1e6'
.meas tran vbn_v avg v(vbn) from={tstop/2} to={tstop}
.meas tran vbp_v avg v(vbp) from={tstop/2} to={tstop}
.meas tran icp_ua avg i(vicp) from={tstop/2} to={tstop}
.end
