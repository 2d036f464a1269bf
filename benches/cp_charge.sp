PFD and pump: balance against vctrl and trim code
* ------------------------------------------------------------------
* cp_charge.sp  PFD and pump balance, trim step and current rise
* ------------------------------------------------------------------
.param vc=0.35 code=16 lone=0 dt=10p tring=250p acq=0 err=0 ontime=0 acqends=0
.param ja=7.29e-16 jp=5.4e-8
.csparam dt={dt}
.csparam acq={acq}
.csparam ontime={ontime}
.csparam acqends={acqends}
* Gear, not trap: under trap the current into vout alternated by 4 uA from
* step to step for 70 ps after each switch edge, and window charges 4 ps
* apart gave slopes from 14 to 27 uA at one corner.
.option method=gear

* The servo's operating point did not converge at ff after a trim change
* without a 1 Tohm shunt on every node, 0.7 pA at most.
.option rshunt=1e12
* The PFD's states start cleared: without the hint the operating point at
* ff, code 12, did not converge.
.nodeset v(xpfd.set_up)=0 v(xpfd.set_dn)=0 v(xpfd.rst)=0 v(xpfd.stateb_up)={vdd} v(xpfd.stateb_dn)={vdd}

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------
* Each run starts from the operating point and holds three windows 2 ns
* apart, half a ring period wide (tring), with fb rising a fifth of a
* period after each opening and high for half a period, as ph3 is
* (125 ps and 50 ps at 4 GHz). refg rises with fb in the first two and
* dt after it in the third; the first only settles the pump. The lone
* run keeps refg alone in the first window and fb alone in the second,
* each 500 ps wide. Each input comes from an ideal 20 ps edge through two
* kit inverters; the pulses of one input add in series.
*
* With acq set, selr stays high as in acquisition, sel keeps its windows
* for fb, and after the settling window the only edges are fb at 4.35 ns
* and refg err ps ahead of it (err > 0 for a slow ring), refg high for
* 2 ns as the reference is.
.subckt bench_driver in out vdd vss fins=1
.param ja=7.29e-16 jp=5.4e-8
Nfirst_p mid in vdd vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Nfirst_n mid in vss vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Nlast_p out mid vdd vdd pmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
Nlast_n out mid vss vss nmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
.ends

vsel  sel_src  0   pulse(0 {vdd} {0.35n-tring/5} 20p 20p {tring/2-20p+375p*lone} 2n)
vselr selr_src 0   pulse({vdd*acq} {vdd} {0.35n-tring/5} 20p 20p {tring/2-20p+375p*lone} 2n)
vref0 refg_src ref1 pulse(0 {vdd} 0.35n 20p 20p 480p 10n)
vref1 ref1     ref2 pulse(0 {vdd*(1-lone)*(1-acq)} 2.35n 20p 20p 480p 10n)
vref2 ref2     ref3 pulse(0 {vdd*(1-lone)*(1-acq)} {4.35n+dt} 20p 20p {480p-dt} 10n)
vref3 ref3     0   pulse(0 {vdd*acq} {4.35n-err*1p} 20p 20p 1.98n 10n)
vfb0  fb_src   fb1 pulse(0 {vdd*(1-lone)} 0.35n 20p 20p {tring/2-20p} 10n)
vfb1  fb1      fb2 pulse(0 {vdd*(1-acq)} 2.35n 20p 20p {tring/2-20p} 10n)
vfb2  fb2      0   pulse(0 {vdd*(1-lone)} 4.35n 20p 20p {tring/2-20p} 10n)
xsel_drv  sel_src  sel  vdd 0 bench_driver fins=3
xselr_drv selr_src selr vdd 0 bench_driver fins=3
xrefg_drv refg_src refg vdd 0 bench_driver fins=1
xfb_drv   fb_src   fb   vdd 0 bench_driver fins=1

* ------------------------------------------------------------------
* Control voltage and trim code
* ------------------------------------------------------------------
vout vctrl 0 {vc}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*floor(code/16)}

Cw_refg refg 0 {1f*wire*cfactor}
Cw_fb   fb   0 {1f*wire*cfactor}
Cw_sel  sel  0 {1f*wire*cfactor}
Cw_selr selr 0 {1f*wire*cfactor}
Cw_up   up   0 {1f*wire*cfactor}
Cw_upb  upb  0 {1f*wire*cfactor}
Cw_dn   dn   0 {1f*wire*cfactor}
Cw_dnb  dnb  0 {1f*wire*cfactor}
Cw_icp  icp  0 {1f*wire*cfactor}
Cw_vbn  vbn  0 {1f*wire*cfactor}
Cw_vbp  vbp  0 {1f*wire*cfactor}

* ------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------
* The bias block, on the held vctrl, sinks the pump's reference as in
* the IP. vout holds vctrl, and the current into it is the pump's output.
xpfd  refg fb sel selr up upb dn dnb vdd 0 pfd
xcp   up upb dn dnb t0 t1 t2 t3 t4 icp 0 vctrl vdd 0 cp
xbias vctrl vdd vbn vbp icp vdd 0 bias

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
* With acq set the deck runs one point an error of 50 to 1300 ps either
* way, each from its operating point, and stops; with acqends set as
* well it runs six of them, for the sign at the control window's ends. The charge into vctrl
* (fC, positive raises it) is summed from 0.1 ns before the first edge
* to 1.6 ns after the second, and point k prints cp_acq_err_ps_k,
* cp_acq_q_fc_k and both on-times.
*
* Charge counts positive out of vctrl, so a later refg raises it. Each
* measured window is summed from 0.1 ns before it opens for 1.6 ns, which
* takes in the pump's tail. Runs 0 to 4 hold code 16 at 0.25 to 0.45 V,
* runs 5 and 6 codes 12 and 20 at 0.35 V. Run r gives cp_charge_ac_k for
* k = 2r (refg with fb) and 2r + 1 (refg dt late). The on-times and the
* time from fb's rise to the pulse's end, which must come before ph3 (fb)
* falls about 125 ps after its rise at 4 GHz, come from the second window
* of run 2. cp_charge.txt keeps the lone run for the current's rise,
* positive into vctrl.
.control
set num_threads=1
if acq > 0
  let k = 0
  set errors = ( -1300 -1000 -700 -400 -200 -100 -50 50 100 200 400 700 1000 1300 )
  if acqends > 0
    set errors = ( -1300 -400 -50 50 400 1300 )
  end
  foreach e $errors
    alterparam err = $e
    reset
    let ev = $e
    let first = 4.25e-9 - 1e-12*ev
    let last = 4.35e-9
    if ev < 0
      let first = 4.25e-9
      let last = 4.35e-9 - 1e-12*ev
    end
    let to = last + 1.6e-9
    tran 0.5p 7.5n 0 2p
    meas tran q_acq integ i(vout) from=$&first to=$&to
    let half = 0.5*v(vdd)[0]
    meas tran t_up trig v(up) val=$&half rise=1 td=2.5n targ v(up) val=$&half fall=1 td=2.5n
    meas tran t_dn trig v(dn) val=$&half rise=1 td=2.5n targ v(dn) val=$&half fall=1 td=2.5n
    let q_fc = 1e15*q_acq
    let up_ps = 1e12*t_up
    let dn_ps = 1e12*t_dn
    echo "cp_acq_err_ps_$&k = $&ev"
    echo "cp_acq_q_fc_$&k = $&q_fc"
    echo "cp_acq_on_up_ps_$&k = $&up_ps"
    echo "cp_acq_on_dn_ps_$&k = $&dn_ps"
    let k = k + 1
    destroy all
  end
  quit
end
* With ontime set the deck runs run 2 alone (code 16 at 0.35 V), prints
* the two on-times as the full deck does, and stops.
if ontime > 0
  alterparam vc = 0.35
  reset
  tran 0.5p 6.2n 0 0.5p
  let half = 0.5*v(vdd)[0]
  meas tran t_on_up trig v(up) val=$&half rise=1 td=2.2n targ v(up) val=$&half fall=1 td=2.2n
  meas tran t_on_dn trig v(dn) val=$&half rise=1 td=2.2n targ v(dn) val=$&half fall=1 td=2.2n
  let on_up = 1e12*t_on_up
  let on_dn = 1e12*t_on_dn
  echo "pfd_on_up_ps = $&on_up"
  echo "pfd_on_dn_ps = $&on_dn"
  quit
end
* The window charges take a 0.5 ps step at most. At 2 ps the switch edges
* got a few points each, and with the wire loads doubled at ff the balance
* at 0.25 V read -5.1 ps where 1, 0.5 and 0.25 ps gave -2.6, -2.4 and -2.5.
let run = 0
foreach volts 0.25 0.30 0.35 0.40 0.45
  alterparam vc = $volts
  reset
  tran 0.5p 6.2n 0 0.5p
  meas tran q_together integ i(vout) from=2.2n to=3.8n
  meas tran q_late integ i(vout) from=4.2n to=5.8n
  let k = 2*run
  let q_ac = -1e18*q_together
  echo "cp_charge_ac_$&k = $&q_ac"
  let k = 2*run + 1
  let q_ac = -1e18*q_late
  echo "cp_charge_ac_$&k = $&q_ac"
  if run eq 2
    let half = 0.5*v(vdd)[0]
    meas tran t_on_up trig v(up) val=$&half rise=1 td=2.2n targ v(up) val=$&half fall=1 td=2.2n
    meas tran t_on_dn trig v(dn) val=$&half rise=1 td=2.2n targ v(dn) val=$&half fall=1 td=2.2n
    meas tran t_end trig v(fb) val=$&half rise=1 td=2.2n targ v(dn) val=$&half fall=1 td=2.2n
    let on_up = 1e12*t_on_up
    let on_dn = 1e12*t_on_dn
    let end_ps = 1e12*t_end
    echo "pfd_on_up_ps = $&on_up"
    echo "pfd_on_dn_ps = $&on_dn"
    echo "pfd_end_after_fb_ps = $&end_ps"
    let vdd_v = v(vdd)[0]
    echo "cp_charge_vdd_v = $&vdd_v"
  end
  let run = run + 1
  destroy all
end
alterparam vc = 0.35
foreach trim 12 20
  alterparam code = $trim
  reset
  tran 0.5p 6.2n 0 0.5p
  meas tran q_together integ i(vout) from=2.2n to=3.8n
  meas tran q_late integ i(vout) from=4.2n to=5.8n
  let k = 2*run
  let q_ac = -1e18*q_together
  echo "cp_charge_ac_$&k = $&q_ac"
  let k = 2*run + 1
  let q_ac = -1e18*q_late
  echo "cp_charge_ac_$&k = $&q_ac"
  let run = run + 1
  destroy all
end
let dt_ps = 1e12*dt
echo "cp_charge_dt_ps = $&dt_ps"

alterparam code = 16
alterparam lone = 1
reset
tran 0.5p 3.4n 0 2p
wrdata cp_charge.txt i(vout) v(up) v(dn)
.endc
.end
