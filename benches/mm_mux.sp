mux stage: replaced edge against the ring's own edge
* ------------------------------------------------------------------
* mm_mux.sp  zero of the replaced edge at the mux stage
* ------------------------------------------------------------------
* The mm_* subcircuits are copies of ring and retime devices taken
* from the seeded cell netlist, and mdll/mismatch.py places them
* ahead of this body. fb is the second rise of ph3. The first run has
* no window and gives the ring's own ph1 fall. The next two open the
* window and place refg dta and dtb after fb at the pins.
.param band=6 vc=0.38 per=250p t0=60p
.param dta=-3 dtb=3 fbdelay=52.5 refdelay=50.2
.param win=0 tref=1 lead=70p width=150p
.param ja=7.29e-16 jp=5.4e-8
.csparam tstop={t0+per+180p}
.csparam tfbn={t0+per}
.csparam dta={dta}
.csparam dtb={dtb}
.csparam fbdelay={fbdelay}
.csparam refdelay={refdelay}
.option method=trap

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
* ph2 makes two ring periods, so the window meets a stage with one
* cycle of history behind it
vph2  pph2 0 pwl(0 {vdd} {t0-10p} {vdd} {t0+10p} 0 {t0+per/2-10p} 0 {t0+per/2+10p} {vdd}
+ {t0+per-10p} {vdd} {t0+per+10p} 0 {t0+1.5*per-10p} 0 {t0+1.5*per+10p} {vdd})
xdph2 pph2 ph2 vdd mm_driver
xs3   ph2 ph3 vbn vbp b0 b1 b2 b3 vdd 0 mm_stage3

vref  pref 0 pulse(0 {vdd} {tref-10p} 20p 20p {per} 1)
xdref pref ref vdd mm_driver
xgate rgb en ref vdd vdd 0 mm_refgate
xqst  rgb refg vbn vbp b0 b1 b2 b3 vdd 0 mm_refstage

* sel opens lead before fb and closes width later, after ph1 has
* fallen; selb leads sel by one inverter, as in the retimer
vwin  pwin 0 pulse(0 {vdd*win} {t0+per-lead} 20p 20p {width} 1)
xdwin pwin win vdd mm_driver
xselb win  selb vdd mm_inv fn=12 fp=12
xsel  selb sel  vdd mm_inv fn=14 fp=14

* ------------------------------------------------------------------
* Mux stage and its loads
* ------------------------------------------------------------------
xmux refg sel selb ph1 ph2 ph3 vbn vbp b0 b1 b2 b3 vdd 0 mm_mux
xs2  ph1 ph2l vbn vbp b0 b1 b2 b3 vdd 0 mm_stage2

* ph1 into the retimer and the output buffer, fb into the replica
* stage, the PFD and the flop, refg into the PFD and the flop
xlph1a ph1  lph1a vdd mm_inv fn=2 fp=2
xlph1b ph1  lph1b vdd mm_inv fn=2 fp=2
xlfbr  ph3  lfbr  vdd mm_inv fn=16 fp=16
xlfbp  ph3  lfbp  vdd mm_inv fn=8 fp=2
xlfbf  ph3  lfbf  vdd mm_inv fn=6 fp=6
xlrgp  refg lrgp  vdd mm_inv fn=8 fp=2
xlrgf  refg lrgf  vdd mm_inv fn=6 fp=6
Cw_ph1  ph1  0 {1f*wire*cfactor}
Cw_ph2  ph2  0 {1f*wire*cfactor}
Cw_ph3  ph3  0 {1f*wire*cfactor}
Cw_refg refg 0 {1f*wire*cfactor}
Cw_sel  sel  0 {1f*wire*cfactor}
Cw_selb selb 0 {1f*wire*cfactor}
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
let dt_ps = 0
let ph1_ps = 0
let open_ps = 0
let close_ps = 0
let fb_ps = 0
let ring_ps = 0
let k = 0

* ring path: no window, refg near fb
let tsource = tfb - dref
alterparam win = 0
alterparam tref = $&tsource
reset
tran 0.5p $&tstop 0 1p
let half = 0.5*v(vdd)[0]
meas tran tfbx when v(ph3)=$&half rise=2
meas tran trg when v(refg)=$&half rise=1
meas tran tph1 when v(ph1)=$&half fall=2
let dref = trg - tsource
let tfb = tfbx
let fb_ps = tfbx*1e12
let ring_ps = (tph1 - tfbx)*1e12
echo "mm_fb_ps = $&fb_ps"
echo "mm_ring_ph1_ps = $&ring_ps"
destroy all

* reference path at dta and dtb
foreach target $&dta $&dtb
  let tsource = tfb + $target*1e-12 - dref
  alterparam win = 1
  alterparam tref = $&tsource
  reset
  tran 0.5p $&tstop 0 1p
  meas tran tfbx when v(ph3)=$&half rise=2
  meas tran trg when v(refg)=$&half rise=1
  meas tran tph1 when v(ph1)=$&half fall=2
  meas tran topen when v(sel)=$&half rise=1
  meas tran tclose when v(sel)=$&half fall=1
  let dt_ps = (trg - tfbx)*1e12
  let ph1_ps = (tph1 - tfbx)*1e12
  let open_ps = (tfbx - topen)*1e12
  let close_ps = (tclose - tph1)*1e12
  echo "mm_dt_ps_$&k = $&dt_ps"
  echo "mm_ph1_ps_$&k = $&ph1_ps"
  echo "mm_open_ps_$&k = $&open_ps"
  echo "mm_close_ps_$&k = $&close_ps"
  let k = k + 1
  destroy all
end
.endc
.end
