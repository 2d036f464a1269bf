sense flop: flip straight and swapped
* ------------------------------------------------------------------
* mm_flop.sp  flop flip from ring-like refg and fb
* ------------------------------------------------------------------
* The mm_* subcircuits are copies of ring and retime devices taken
* from the seeded cell netlist, and mdll/mismatch.py places them
* ahead of this body. Each run starts from the operating point and
* holds one window around fb, the second rise of ph3. The flip is
* bisected on refg's delay after fb, straight and then swapped.
.param band=6 vc=0.38 per=250p t0=60p
.param span=12 tol=0.2 fbdelay=52.5 refdelay=50.2
.param swapv=0 tref=1 lead=70p width=150p stepmax=1p
.param ja=7.29e-16 jp=5.4e-8
* q is read 150 ps after fb's own rise, which can come tens of ps after
* fbdelay's estimate with the wire loads doubled
.csparam tstop={t0+per+fbdelay*1p+250p}
.csparam tfbn={t0+per}
.csparam span={span}
.csparam tol={tol}
.csparam stepmax={stepmax}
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

* the flop's window, selp, follows the retimer's two inverters
vwin  pwin 0 pulse(0 {vdd} {t0+per-lead} 20p 20p {width} 1)
xdwin pwin win vdd mm_driver
xselb win  selpb vdd mm_inv fn=2 fp=2
xsel  selpb selp vdd mm_inv fn=6 fp=6
vswap swap 0 {vdd*swapv}

* ------------------------------------------------------------------
* Flop and its loads
* ------------------------------------------------------------------
xsaff refg ph3 selp swap q qb vdd 0 saff

* refg and fb into the mux and the PFD, fb into the replica stage,
* q and qb into the logic
xlrgm  refg lrgm  vdd mm_inv fn=10 fp=4
xlrgp  refg lrgp  vdd mm_inv fn=8 fp=2
xlfbm  ph3  lfbm  vdd mm_inv fn=10 fp=4
xlfbr  ph3  lfbr  vdd mm_inv fn=16 fp=16
xlfbp  ph3  lfbp  vdd mm_inv fn=8 fp=2
xlq    q    lq    vdd mm_inv fn=3 fp=3
xlqb   qb   lqb   vdd mm_inv fn=3 fp=3
Cw_ph2  ph2  0 {1f*wire*cfactor}
Cw_ph3  ph3  0 {1f*wire*cfactor}
Cw_refg refg 0 {1f*wire*cfactor}
Cw_selp selp 0 {1f*wire*cfactor}
Cw_swap swap 0 {1f*wire*cfactor}
Cw_q    q    0 {1f*wire*cfactor}
Cw_qb   qb   0 {1f*wire*cfactor}
Cw_vbn  vbn  0 {1f*wire*cfactor}
Cw_vbp  vbp  0 {1f*wire*cfactor}

* ------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------
* The bracket is kept in measured offsets, since the drivers' delays
* are known only after a run. q is read 150 ps after fb, where a
* latch near its flip has long decided at tt. An output within 30%
* of mid-supply counts as undecided and fails the bench.
.control
let half = 0.35
let tfb = tfbn + fbdelay*1e-12
let dref = refdelay*1e-12
let tsource = 0
let tq = 0
let lo = 0
let hi = 0
let mid = 0
let seen = 0
let first = 0
let undecided = 0
let runs = 0
let dtm = 0

foreach s 0 1
  alterparam swapv = $s
  let lo = -span
  let hi = span
  let seen = 0
  while hi - lo gt tol
    let mid = (lo + hi)/2
    let tsource = tfb + mid*1e-12 - dref
    alterparam tref = $&tsource
    reset
    tran 0.5p $&tstop 0 $&stepmax
    let half = 0.5*v(vdd)[0]
    meas tran tfbx when v(ph3)=$&half rise=2
    meas tran trg when v(refg)=$&half rise=1
    let tq = tfbx + 150e-12
    meas tran qnow find v(q) at=$&tq
    let first = qnow gt half
    if $s eq 1
      let first = 1 - first
    end
    let undecided = undecided + (abs(qnow - half) lt 0.3*v(vdd)[0])
    let runs = runs + 1
    let dtm = (trg - tfbx)*1e12
    let dref = trg - tsource
    let tfb = tfbx
    if first eq 1
      if dtm gt lo
        let lo = dtm
      end
      let seen = seen + 1
    else
      if dtm lt hi
        let hi = dtm
      end
      let seen = seen + 100
    end
    destroy all
  end
  echo "mm_flip_lo_ps_$s = $&lo"
  echo "mm_flip_hi_ps_$s = $&hi"
  echo "mm_flip_seen_$s = $&seen"
end
echo "mm_flop_undecided = $&undecided"
echo "mm_flop_runs = $&runs"
.endc
.end
