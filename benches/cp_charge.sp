PFD and pump: net charge per cycle at a held vctrl
* ------------------------------------------------------------------
* cp_charge.sp  PFD and pump charge per cycle against vctrl
* ------------------------------------------------------------------
.param dt=0 vc=0.35
.param ja=7.29e-16 jp=5.4e-8
.option method=trap

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------
* refg and fb rise together, dt apart, inside a 105 ps window. Each comes
* from an ideal 20 ps edge through two kit inverters.
.subckt bench_driver in out vdd vss fins=1
.param ja=7.29e-16 jp=5.4e-8
Nfirst_p mid in vdd vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Nfirst_n mid in vss vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Nlast_p out mid vdd vdd pmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
Nlast_n out mid vss vss nmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
.ends

vsel  sel_src  0 pulse(0 {vdd} 1n         20p 20p 105p 4n)
vrefg refg_src 0 pulse(0 {vdd} {1.02n+dt} 20p 20p 500p 4n)
vfb   fb_src   0 pulse(0 {vdd} 1.02n      20p 20p 105p 4n)
xsel_drv  sel_src  sel  vdd 0 bench_driver fins=3
xrefg_drv refg_src refg vdd 0 bench_driver fins=1
xfb_drv   fb_src   fb   vdd 0 bench_driver fins=1

Cw_refg refg 0 {1f*wire*cfactor}
Cw_fb   fb   0 {1f*wire*cfactor}
Cw_sel  sel  0 {1f*wire*cfactor}
Cw_up   up   0 {1f*wire*cfactor}
Cw_upb  upb  0 {1f*wire*cfactor}
Cw_dn   dn   0 {1f*wire*cfactor}
Cw_dnb  dnb  0 {1f*wire*cfactor}
Cw_icp  icp  0 {1f*wire*cfactor}

* ------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------
* Trim code 16, preset off, Iref an ideal 10 uA. The source vout holds
* vctrl, and the current into it is the pump's output.
xpfd refg fb sel up upb dn dnb vdd 0 pfd
xcp up upb dn dnb 0 0 0 0 vdd icp 0 vctrl vdd 0 cp
iref icp 0 10u
vout vctrl 0 {vc}

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
* The charge is summed over the second cycle, from 4.9 to 8.9 ns, since
* the first one starts from the operating point. It counts positive out
* of vctrl, so a later refg (positive dt) raises it. Its slope against dt
* is taken at 0.35 V from a second run 3 ps late, and each balance is the
* dt that brings its charge to zero on that slope.
.control
set num_threads=1

foreach tag 25 35 45
  alterparam vc = $tag/100
  alterparam dt = 0
  reset
  tran 0.5p 9n
  let q = integ(-i(vout))
  meas tran q_first find q at=4.9n
  meas tran q_second find q at=8.9n
  let charge = 1e15*(q_second - q_first)
  set charge_{$tag} = "$&charge"
  echo "cp_charge_0v{$tag}_fc = $&charge"
  destroy all
end

* slope at 0.35 V
alterparam vc = 0.35
alterparam dt = 3p
reset
tran 0.5p 9n
let q = integ(-i(vout))
meas tran q_first find q at=4.9n
meas tran q_second find q at=8.9n
let late = 1e15*(q_second - q_first)
let slope = 1e3*(late - ($charge_35))/3
echo "cp_charge_slope_ua = $&slope"
* against the nominal 20 uA
let slope_icp = slope/20
echo "cp_charge_slope_icp = $&slope_icp"

* balance at each voltage and its spread
let balance_25 = -1e3*($charge_25)/slope
let balance_35 = -1e3*($charge_35)/slope
let balance_45 = -1e3*($charge_45)/slope
echo "cp_balance_0v25_ps = $&balance_25"
echo "cp_balance_0v35_ps = $&balance_35"
echo "cp_balance_0v45_ps = $&balance_45"
let balances = vector(3)
let balances[0] = balance_25
let balances[1] = balance_35
let balances[2] = balance_45
let spread = vecmax(balances) - vecmin(balances)
echo "cp_balance_spread_ps = $&spread"
.endc
.end
