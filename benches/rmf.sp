ring, mux and flop at one replaced edge
* ------------------------------------------------------------------
* rmf.sp  replaced-edge period error and flop sign
* ------------------------------------------------------------------
* By hand this is the cold start with the reference held low. It stops
* when the first window opens and writes every node for the restarts.
* sel glitches while the cold start and the bias settle, so the stop waits 4 ns,
* and it waits for sel above the middle of the supply at every corner.
.param band=6 vc=0.36 ndiv=16 inj=1 swapv=0 tref=1 refper=4n tstop=12n warm=1 code=16
.csparam warm={warm}
.param ja=7.29e-16 jp=5.4e-8
.option method=trap

* ------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------
vdd  vdd   0 {vdd}
vctl vctrl 0 {vc}
ven  en    0 {vdd}
vinj injen 0 {vdd*inj}
vhold hold 0 0
vacq acq   0 0
vcp  cpout 0 {vc}
vpre pre   0 0
vsw  swap  0 {vdd*swapv}
vb0  b0    0 {vdd*(band-2*floor(band/2))}
vb1  b1    0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2  b2    0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3  b3    0 {vdd*floor(band/8)}
vt0  t0    0 {vdd*(code-2*floor(code/2))}
vt1  t1    0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2  t2    0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3  t3    0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4  t4    0 {vdd*floor(code/16)}
vp0  p0    0 {vdd*(ndiv-2*floor(ndiv/2))}
vp1  p1    0 {vdd*(floor(ndiv/2)-2*floor(ndiv/4))}
vp2  p2    0 {vdd*(floor(ndiv/4)-2*floor(ndiv/8))}
vp3  p3    0 {vdd*(floor(ndiv/8)-2*floor(ndiv/16))}
vp4  p4    0 {vdd*floor(ndiv/16)}

* ------------------------------------------------------------------
* Reference through two 2-fin inverters
* ------------------------------------------------------------------
* tref is the start of the source's 20 ps rising edge. Its default
* lies past the run, so the reference stays low.
vref refsrc 0 pulse(0 {vdd} {tref} 20p 20p {refper/2-20p} {refper})
xr1  refsrc refb vdd 0 loadgate
xr2  refb   ref  vdd 0 loadgate

* ------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------
xbias   vctrl en vbn vbp icp vdd 0 bias
xring   rgb refg sel selb ph1 ph2 ph3 fbr fbr2 vbn vbp b0 b1 b2 b3 vdd 0 ring
xdiv    ph2 p0 p1 p2 p3 p4 divout vdd 0 divider
xretime divout injen hold acq ph1 ph2 fbr fbr2 ref sel selb selp selr rgb oow vbn vbp vdd 0 retime
xsaff   refg ph3 selp swap q qb vdd 0 saff

* ------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------
* PFD and pump on the bias's pump reference. The pump's output is held
* at vctrl by vcp, whose current gives the pump's charge in each window.
* outbuf's input loads ph1, logic inputs load q and divout.
xpfdb refg ph3 selp selr up upb dn dnb vdd 0 pfd
xcp   up upb dn dnb t0 t1 t2 t3 t4 icp pre cpout vdd 0 cp
xlo  ph1    lo  vdd 0 loadgate
xlq  q      lq  vdd 0 loadgate
xld  divout ld  vdd 0 loadgate

Cw_vbn    vbn    0 {1f*wire*cfactor}
Cw_vbp    vbp    0 {1f*wire*cfactor}
Cw_icp    icp    0 {1f*wire*cfactor}
Cw_ref    ref    0 {1f*wire*cfactor}
Cw_refg   refg   0 {1f*wire*cfactor}
Cw_sel    sel    0 {1f*wire*cfactor}
Cw_selr   selr   0 {1f*wire*cfactor}
Cw_oow    oow    0 {1f*wire*cfactor}
Cw_selb   selb   0 {1f*wire*cfactor}
Cw_ph1    ph1    0 {1f*wire*cfactor}
Cw_ph2    ph2    0 {1f*wire*cfactor}
Cw_ph3    ph3    0 {1f*wire*cfactor}
Cw_fbr    fbr    0 {1f*wire*cfactor}
Cw_fbr2   fbr2   0 {1f*wire*cfactor}
Cw_rgb    rgb    0 {1f*wire*cfactor}
Cw_divout divout 0 {1f*wire*cfactor}
Cw_q      q      0 {1f*wire*cfactor}
Cw_qb     qb     0 {1f*wire*cfactor}
Cw_swap   swap   0 {1f*wire*cfactor}
Cw_up     up     0 {1f*wire*cfactor}
Cw_upb    upb    0 {1f*wire*cfactor}
Cw_dn     dn     0 {1f*wire*cfactor}
Cw_dnb    dnb    0 {1f*wire*cfactor}

.subckt loadgate a y vdd vss
.param ja=7.29e-16 jp=5.4e-8
Np y a vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nn y a vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
.ends


* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
* The divider and retimer hold dynamic nodes, so the run starts from
* initial conditions. A restart replaces this .ic with every node.
.ic v(ph1)=0 v(ph2)={vdd} v(ph3)=0 v(vbn)=0.4 v(vbp)=0.3
.tran 1p {tstop} 0 1p uic

.control
if warm > 0
  stop when time > 4n when v(sel) > 0.5
end
run
wrdata rmf.txt v(ph1) v(ph3) v(refg) v(sel) v(q) v(xsaff.outa) v(xsaff.outb) v(xsaff.rampa) v(xsaff.rampb) v(xsaff.clk) v(divout) i(vcp)
if warm > 0
  write rmf.raw
  let vhalf = v(vdd)[0]/2
  meas tran tfb10 when v(ph3)=$&vhalf rise=10
  meas tran tfb14 when v(ph3)=$&vhalf rise=14
  meas tran tsel when v(sel)=$&vhalf rise=1 td=4n
  let rmf_free_period_ps = (tfb14 - tfb10)/4*1e12
  let rmf_first_window_ns = tsel*1e9
  echo "rmf_free_period_ps = $&rmf_free_period_ps"
  echo "rmf_first_window_ns = $&rmf_first_window_ns"
end
.endc
.end
