PFD and pump: net charge of one window
* ------------------------------------------------------------------
* mm_pump.sp  PFD and pump balance from ring-like refg and fb
* ------------------------------------------------------------------
* The mm_* subcircuits are copies of ring and retime devices taken
* from the seeded cell netlist, and mdll/mismatch.py places them
* ahead of this body. Each run holds two windows one reference cycle
* apart, both with refg the same offset after fb, and the pump's
* output held at vc. The charge into vc is summed over the second
* cycle from its window's opening, which takes in the pump's tail.
* The first window only sets up the pump: after a start from the
* operating point it balanced about 3 ps away from the second, while
* the second and third agreed within 0.1 ps.
.param band=6 vc=0.38 per=250p t0=60p code=16
.param dta=-3 dtb=3 fbdelay=52.5 refdelay=50.2
.param tref=1 lead=70p width=150p cycle=4n stepmax=2p
.param ja=7.29e-16 jp=5.4e-8
.csparam tstop={t0+per+2*cycle}
.csparam tfbn={t0+per+cycle}
.csparam dta={dta}
.csparam dtb={dtb}
.csparam fbdelay={fbdelay}
.csparam refdelay={refdelay}
.csparam cycle={cycle}
.csparam stepmax={stepmax}
.option method=trap

* The pump servo's operating point needs a 1 Tohm shunt on every node to
* converge at ff, 0.7 pA at most.
.option rshunt=1e12
* The PFD's states start cleared: without the hint the operating point at
* ff, code 12, did not converge.
.nodeset v(xpfd.set_up)=0 v(xpfd.set_dn)=0 v(xpfd.rst)=0 v(xpfd.stateb_up)={vdd} v(xpfd.stateb_dn)={vdd}

* ------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------
vdd  vdd   0 {vdd}
vctl vctrl 0 {vc}
ven  en    0 {vdd}
vb0  b0    0 {vdd*(band-2*floor(band/2))}
vb1  b1    0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2  b2    0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3  b3    0 {vdd*floor(band/8)}

* ------------------------------------------------------------------
* Bench gates
* ------------------------------------------------------------------
.subckt mm_driver a y vdd
.param ja=7.29e-16 jp=5.4e-8
Nn1 m a 0   0   nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Np1 m a vdd vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Nn2 y m 0   0   nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Np2 y m vdd vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Cm  m 0 {1f*cfactor}
.ends mm_driver

.subckt mm_inv a y vdd fn=2 fp=2
.param ja=7.29e-16 jp=5.4e-8
Nn y a 0   0   nmos_lvt nfin={fn} l=20n asej={fn*ja} adej={fn*ja} psej={(fn+1)*jp} pdej={(fn+1)*jp}
Np y a vdd vdd pmos_lvt nfin={fp} l=20n asej={fp*ja} adej={fp*ja} psej={(fp+1)*jp} pdej={(fp+1)*jp}
.ends mm_inv

* ------------------------------------------------------------------
* Ring-like edges
* ------------------------------------------------------------------
* ph2 comes from a pulse, fb from a copy of stage 3 and refg from a
* copy of the reference gate and output stage, all on the bias block.
xbias vctrl en vbn vbp icp vdd 0 bias
* ph2 makes two ring periods ahead of each window, so the window meets
* a stage with one cycle of history behind it
vph2  pph2 0 pwl(0 {vdd} {t0-10p} {vdd} {t0+10p} 0 {t0+per/2-10p} 0 {t0+per/2+10p} {vdd}
+ {t0+per-10p} {vdd} {t0+per+10p} 0 {t0+1.5*per-10p} 0 {t0+1.5*per+10p} {vdd}
+ {cycle+t0-10p} {vdd} {cycle+t0+10p} 0 {cycle+t0+per/2-10p} 0 {cycle+t0+per/2+10p} {vdd}
+ {cycle+t0+per-10p} {vdd} {cycle+t0+per+10p} 0 {cycle+t0+1.5*per-10p} 0 {cycle+t0+1.5*per+10p} {vdd})
xdph2 pph2 ph2 vdd mm_driver
xs3   ph2 ph3 vbn vbp b0 b1 b2 b3 vdd 0 mm_stage3

vref  pref 0 pulse(0 {vdd} {tref-cycle-10p} 20p 20p {per} {cycle})
xdref pref ref vdd mm_driver
xgate rgb en ref vdd vdd 0 mm_refgate
xqst  rgb refg vbn vbp b0 b1 b2 b3 vdd 0 mm_refstage

* the window of the PFD, selp, follows the retimer's two inverters
vwin  pwin 0 pulse(0 {vdd} {t0+per-lead} 20p 20p {width} {cycle})
xdwin pwin win vdd mm_driver
xselb win  selpb vdd mm_inv fn=2 fp=2
xsel  selpb selp vdd mm_inv fn=6 fp=6

* ------------------------------------------------------------------
* PFD and pump
* ------------------------------------------------------------------
* vcp holds the pump's output at vc, and its current is the charge.
vt0  t0    0 {vdd*(code-2*floor(code/2))}
vt1  t1    0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2  t2    0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3  t3    0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4  t4    0 {vdd*floor(code/16)}
vpre pre   0 0
vcp  cpout 0 {vc}
xpfd refg ph3 selp selp up upb dn dnb vdd 0 pfd
xcp  up upb dn dnb t0 t1 t2 t3 t4 icp pre cpout vdd 0 cp

* refg and fb into the mux and the flop, fb into the replica stage
xlrgm  refg lrgm  vdd mm_inv fn=10 fp=4
xlrgf  refg lrgf  vdd mm_inv fn=6 fp=6
xlfbm  ph3  lfbm  vdd mm_inv fn=10 fp=4
xlfbr  ph3  lfbr  vdd mm_inv fn=16 fp=16
xlfbf  ph3  lfbf  vdd mm_inv fn=6 fp=6
Cw_ph2  ph2  0 {1f*wire*cfactor}
Cw_ph3  ph3  0 {1f*wire*cfactor}
Cw_refg refg 0 {1f*wire*cfactor}
Cw_selp selp 0 {1f*wire*cfactor}
Cw_up   up   0 {1f*wire*cfactor}
Cw_upb  upb  0 {1f*wire*cfactor}
Cw_dn   dn   0 {1f*wire*cfactor}
Cw_dnb  dnb  0 {1f*wire*cfactor}
Cw_icp  icp  0 {1f*wire*cfactor}
Cw_vbn  vbn  0 {1f*wire*cfactor}
Cw_vbp  vbp  0 {1f*wire*cfactor}

* ------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------
.control
let half = 0.35
let tfb = tfbn + fbdelay*1e-12
let dref = refdelay*1e-12
let tsource = 0
let tfrom = 0
let tto = 0
let dt_ps = 0
let charge_fc = 0
let tail_fc = 0
let topen_ps = 0
let k = 0

foreach target $&dta $&dtb
  let tsource = tfb + $target*1e-12 - dref
  alterparam tref = $&tsource
  reset
  tran 0.5p $&tstop 0 $&stepmax
  let half = 0.5*v(vdd)[0]
  meas tran tfbx when v(ph3)=$&half rise=4
  meas tran trg when v(refg)=$&half rise=2
  meas tran topen when v(selp)=$&half rise=2
  let tfrom = topen - 20e-12
  let tto = tfrom + cycle
  meas tran charge integ i(vcp) from=$&tfrom to=$&tto
  let tfrom = tto - 1e-9
  meas tran tail integ i(vcp) from=$&tfrom to=$&tto
  let topen_ps = topen*1e12
  let dt_ps = (trg - tfbx)*1e12
  let charge_fc = charge*1e15
  let tail_fc = tail*1e15
  echo "mm_dt_ps_$&k = $&dt_ps"
  echo "mm_charge_fc_$&k = $&charge_fc"
  echo "mm_tail_fc_$&k = $&tail_fc"
  echo "mm_open_ps_$&k = $&topen_ps"
  if k eq 0
    wrdata mm_pump_0.txt i(vcp)
  else
    wrdata mm_pump_1.txt i(vcp)
  end
  let dref = trg - tsource
  let tfb = tfbx
  let k = k + 1
  destroy all
end
.endc
.end
