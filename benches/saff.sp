saff testbench: flip points, swap, resolution, hold and power
* ------------------------------------------------------------------
* saff.sp  sense-amplifier flop flip points and power
* ------------------------------------------------------------------
.param ja=7.29e-16 jp=5.4e-8

* dt is the fb edge minus the refg edge in ps. sel opens selopen ps
* before the earlier edge, or with late=1 closes selclose ps after the
* later one.
.param dt=0 swapv=0 qpre=0 late=0 selopen=40 selclose=40 selwidth=125
.param tedge=150 period=4000 swapstep=0
.param tsel={late ? tedge+max(dt,0)+selclose-selwidth : tedge+min(dt,0)-selopen}

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd  vdd  0 {vdd}
vdut vdut 0 {vdd}

* ------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------
* Two kit-size inverters behind each ideal pulse give edges of about
* 20 ps. Timing figures use the measured crossings, not the pulses.
.subckt driver a y vdd
.param ja=7.29e-16 jp=5.4e-8
Nn1 m a 0   0   nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Np1 m a vdd vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Nn2 y m 0   0   nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Np2 y m vdd vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Cm  m 0 {1f*cfactor}
.ends driver

* gate load of the next stage
.subckt gateload a vdd fins=2
.param ja=7.29e-16 jp=5.4e-8
Nn y a 0   0   nmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
Np y a vdd vdd pmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
.ends gateload

vref  pref  0 pulse(0 {vdd} {(tedge-20)*1p}    20p 20p 1n    {period*1p})
vfb   pfb   0 pulse(0 {vdd} {(tedge+dt-20)*1p} 20p 20p 1n    {period*1p})
vsel  psel  0 pulse(0 {vdd} {(tsel-20)*1p}     20p 20p {(selwidth-20)*1p} {period*1p})
vswap pswap 0 pulse({swapv*vdd} {swapstep*vdd} 2n 20p 20p 10n 20n)
xdref  pref  refg vdd driver
xdfb   pfb   fb   vdd driver
xdsel  psel  sel  vdd driver
xdswap pswap swap vdd driver

* ------------------------------------------------------------------
* Flop and loads
* ------------------------------------------------------------------
* refg, fb and sel also drive 8-fin mux and PFD inputs. q and qb each
* see a kit flop input. vpin measures the charge into the refg pin.
vpin  refg refgpin 0
xsaff refgpin fb sel swap q qb vdut 0 saff
xlref refg vdd gateload fins=8
xlfb  fb   vdd gateload fins=8
xlsel sel  vdd gateload fins=8
xlq   q    vdd gateload fins=3
xlqb  qb   vdd gateload fins=3
Cw_refg refg 0 {1f*wire*cfactor}
Cw_fb   fb   0 {1f*wire*cfactor}
Cw_sel  sel  0 {1f*wire*cfactor}
Cw_swap swap 0 {1f*wire*cfactor}
Cw_q    q    0 {1f*wire*cfactor}
Cw_qb   qb   0 {1f*wire*cfactor}

* The output latch is preset, opposite to the expected decision, by a
* pull-down that lets go before the window, so a flop that fails to
* decide cannot pass by holding. .ic on q and qb made the operating
* point fail at ss, -40 C.
vpreq  preq  0 pulse({(1-qpre)*vdd} 0 50p 10p 10p {period*4p} {period*8p})
vpreqb preqb 0 pulse({qpre*vdd}     0 50p 10p 10p {period*4p} {period*8p})
Npreq  q  preq  0 0 nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
Npreqb qb preqb 0 0 nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
.option method=trap

.control
let tol   = 0.005
let tq    = 400e-12
let half  = 0.35
let high  = 0
let lo    = 0
let hi    = 0
let mid   = 0
let dvt   = 0
let go    = 0
let f000  = 0
let f001  = 0
let f010  = 0
let f011  = 0
let f100  = 0
let f110  = 0
let right = 0
let runs  = 0
let delay = 0
let low   = 0

* ------------------------------------------------------------------
* Flip points
* ------------------------------------------------------------------
* Each flip point is bisected from both starting states of the output
* latch. The pass with m=1 repeats it with a 10 mV threshold shift on
* one latch input device and on one shaper pull-down, to show the swap
* cancelling offsets behind the switch.
foreach m 0 1
  foreach s 0 1
    foreach p 0 1
      let go = 1 - $m*$p
      if go eq 1
        let lo = -5
        let hi = 5
        let dvt = 0.01*$m
        alterparam swapv = $s
        alterparam qpre = $p
        while hi - lo gt tol
          let mid = (lo + hi)/2
          alterparam dt = $&mid
          reset
          alter @n.xsaff.nsl_ia[delvtrand] = $&dvt
          alter @n.xsaff.nsa_n[delvtrand] = $&dvt
          tran 0.5p 410p 0 1p
          meas tran qnow find v(q) at=$&tq
          let half = 0.5*v(vdd)[0]
          let high = qnow gt half
          if $s eq 1
            let high = 1 - high
          end
          if high eq 1
            let hi = mid
          else
            let lo = mid
          end
          destroy all
        end
        let f$m$s$p = (lo + hi)/2
      end
    end
  end
end

let flip0  = (f000 + f001)/2
let flip1  = (f010 + f011)/2
let offset = (flip0 + flip1)/2
let swing  = (flip0 - flip1)/2
let band   = max(abs(f000 - f001), abs(f010 - f011))
let resolution = band/2 + tol
let skewed = (f100 + f110)/2
let skew0  = f100
let skew1  = f110
echo "saff_flip0_ps = $&flip0"
echo "saff_flip1_ps = $&flip1"
echo "saff_offset_ps = $&offset"
echo "saff_halfdiff_ps = $&swing"
echo "saff_resolution_ps = $&resolution"
echo "saff_skew_flip0_ps = $&skew0"
echo "saff_skew_flip1_ps = $&skew1"
echo "saff_skew_offset_ps = $&skewed"

* ------------------------------------------------------------------
* Decisions at +-1 and +-20 ps
* ------------------------------------------------------------------
* late=1 moves the window to close 40 ps after the later edge.
alterparam qpre = 0
foreach l 0 1
  foreach s 0 1
    foreach d 20 -20 1 -1
      let expect = $d gt 0
      if $s eq 1
        let expect = 1 - expect
      end
      let pre = 1 - expect
      alterparam late = $l
      alterparam swapv = $s
      alterparam dt = $d
      alterparam qpre = $&pre
      reset
      tran 0.5p 410p 0 1p
      meas tran qnow find v(q) at=$&tq
      let half = 0.5*v(vdd)[0]
      let high = qnow gt half
      let right = right + (high eq expect)
      let runs = runs + 1
      let go = ($l eq 0) * ($s eq 0) * ($d eq 1)
      if go eq 1
        meas tran tfb when v(fb)=$&half rise=1
        meas tran tqr when v(q)=$&half rise=1
        let delay = (tqr - tfb)*1e12
      end
      destroy all
    end
  end
end
echo "saff_decisions_right = $&right"
echo "saff_decisions = $&runs"
echo "saff_delay_ps = $&delay"

* ------------------------------------------------------------------
* Regeneration time constant and decision time
* ------------------------------------------------------------------
* q's rise after the later input edge grows as tau ln(1/dt) near the
* flip. The logic captures sign on refck's fall, about 2 ns after the
* window, so the smallest input resolved by then is also given, as the
* log10 of ps because it is far below any offset in the loop.
let tdec = vector(4)
let din  = vector(4)
let k = 0
foreach d 2 0.2 0.02 0.002
  let flipat = flip0
  let dnow = flipat + $d
  alterparam late = 0
  alterparam swapv = 0
  alterparam dt = $&dnow
  alterparam qpre = 0
  reset
  tran 0.5p 2400p 0 1p
  let half = 0.5*v(vdd)[0]
  meas tran tr when v(refg)=$&half rise=1
  meas tran tf when v(fb)=$&half rise=1
  meas tran tqr when v(q)=$&half rise=1
  let tdec[k] = (tqr - max(tr, tf))*1e12
  let din[k] = $d
  let k = k + 1
  destroy all
end
let tau = (tdec[3] - tdec[0])/ln(1000)
let decide = tdec[0]
let slow = tdec[3]
let resolve = log10(0.002) - (2000 - slow)/tau/ln(10)
echo "saff_tau_ps = $&tau"
echo "saff_decision_ps = $&decide"
echo "saff_decision_slow_ps = $&slow"
echo "saff_resolve_log10_ps = $&resolve"

* ------------------------------------------------------------------
* Shortest window close after the later edge
* ------------------------------------------------------------------
* selclose is bisected for dt = +-1 ps. The figure is the measured gap
* from the later input edge to sel falling at the last passing point.
let margin = 0
foreach d 1 -1
  let expect = $d gt 0
  let pre = 1 - expect
  let lo = 0
  let hi = 60
  let gap = 0
  alterparam late = 1
  alterparam swapv = 0
  alterparam dt = $d
  alterparam qpre = $&pre
  while hi - lo gt 0.5
    let mid = (lo + hi)/2
    alterparam selclose = $&mid
    reset
    tran 0.5p 410p 0 1p
    meas tran qnow find v(q) at=$&tq
    let half = 0.5*v(vdd)[0]
    let high = qnow gt half
    if high eq expect
      let hi = mid
      meas tran tr when v(refg)=$&half rise=1
      meas tran tf when v(fb)=$&half rise=1
      meas tran ts when v(sel)=$&half fall=1
      let gap = (ts - max(tr, tf))*1e12
    else
      let lo = mid
    end
    destroy all
  end
  let margin = max(margin, gap)
end
alterparam selclose = 40
echo "saff_close_margin_ps = $&margin"

* ------------------------------------------------------------------
* Hold over a reference cycle, power
* ------------------------------------------------------------------
* swap is raised between the two windows, so q must hold high for a
* whole cycle and then fall at the second decision.
alterparam late = 0
alterparam dt = 1
alterparam swapv = 0
alterparam qpre = 0
alterparam swapstep = 1
reset
tran 0.5p 4410p 0 1p
let half = 0.5*v(vdd)[0]
let low  = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]
meas tran tref when v(refg)=$&half rise=1
meas tran tfbe when v(fb)=$&half rise=1
meas tran qlow min v(q) from=400p to=4180p
meas tran qlast find v(q) at=4400p
meas tran ivdd avg i(vdut) from=100p to=4100p
meas tran r20 when v(refg)=$&low rise=1
meas tran r80 when v(refg)=$&high rise=1
meas tran qpin integ i(vpin) from=100p to=250p
let holds = (qlow gt 0.9*v(vdd)[0]) * (qlast lt 0.1*v(vdd)[0])
let power = -ivdd*v(vdd)[0]*1e6
let edges = (tfbe - tref)*1e12
let rise = (r80 - r20)*1e12
let cin = qpin/v(vdd)[0]*1e15
echo "saff_hold_ok = $&holds"
echo "saff_dt_check_ps = $&edges"
echo "saff_input_rise_ps = $&rise"
echo "saff_input_ff = $&cin"
echo "saff_power_uw = $&power"
.endc
.end
