cp testbench
* ------------------------------------------------------------------
* cp.sp  pump currents across vctrl, trim step and power
* ------------------------------------------------------------------
vdd vdd 0 {vdd}
vdd_drv vdd_drv 0 {vdd}

* ------------------------------------------------------------------
* Static drivers
* ------------------------------------------------------------------
* Each control reaches the pump through a kit-style inverter from an
* ideal level, so the sources below hold the complement of each pin.
.subckt bench_inverter in out vdd vss
.param ja=7.29e-16 jp=5.4e-8
Ninv_p out in vdd vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Ninv_n out in vss vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
.ends

vup_in  up_in  0 0
vupb_in upb_in 0 {vdd}
vdn_in  dn_in  0 {vdd}
vdnb_in dnb_in 0 0
vt0_in  t0_in  0 {vdd}
vt1_in  t1_in  0 {vdd}
vt2_in  t2_in  0 {vdd}
vt3_in  t3_in  0 {vdd}
vt4_in  t4_in  0 0
vpre_in pre_in 0 {vdd}
xup_drv  up_in  up  vdd_drv 0 bench_inverter
xupb_drv upb_in upb vdd_drv 0 bench_inverter
xdn_drv  dn_in  dn  vdd_drv 0 bench_inverter
xdnb_drv dnb_in dnb vdd_drv 0 bench_inverter
xt0_drv  t0_in  t0  vdd_drv 0 bench_inverter
xt1_drv  t1_in  t1  vdd_drv 0 bench_inverter
xt2_drv  t2_in  t2  vdd_drv 0 bench_inverter
xt3_drv  t3_in  t3  vdd_drv 0 bench_inverter
xt4_drv  t4_in  t4  vdd_drv 0 bench_inverter
xpre_drv pre_in pre vdd_drv 0 bench_inverter

* ------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------
* Iref is an ideal 10 uA bench source into the reference diode. vctrl is
* pinned by a swept source, and the current into it is the pump output.
xcp up upb dn dnb t0 t1 t2 t3 t4 icp pre vctrl vdd 0 cp
iref icp 0 10u
vctrl vctrl 0 0.375

Cw_up    up    0 {1f*wire*cfactor}
Cw_upb   upb   0 {1f*wire*cfactor}
Cw_dn    dn    0 {1f*wire*cfactor}
Cw_dnb   dnb   0 {1f*wire*cfactor}
Cw_icp   icp   0 {1f*wire*cfactor}
Cw_pre   pre   0 {1f*wire*cfactor}

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
.control
set num_threads=1

* code 16, up on and down steered to the dummy node
op
let vdd_v = v(vdd)
set vsup = "$&vdd_v"
let vicp = v(icp)
echo "cp_vicp_v = $&vicp"
dc vctrl 0.1 0.6 0.0125
let iup = i(vctrl)
set plot_up = "$curplot"

* down on and up steered to the dummy node
alter vup_in dc=$vsup
alter vupb_in dc=0
alter vdn_in dc=0
alter vdnb_in dc=$vsup
dc vctrl 0.1 0.6 0.0125
let idn = -i(vctrl)
let iup = {$plot_up}.iup
let vc = v(vctrl)
let mm = 100*(iup-idn)/idn
let mmabs = abs(mm)

* window ends and middle (sweep indices 12, 22 and 32)
let iup_lo = 1e6*iup[12]
let iup_mid = 1e6*iup[22]
let iup_hi = 1e6*iup[32]
let idn_lo = 1e6*idn[12]
let idn_mid = 1e6*idn[22]
let idn_hi = 1e6*idn[32]
set idn_ref = "$&idn_mid"
echo "cp_iup_low_ua = $&iup_lo"
echo "cp_iup_ua = $&iup_mid"
echo "cp_iup_high_ua = $&iup_hi"
echo "cp_idn_low_ua = $&idn_lo"
echo "cp_idn_ua = $&idn_mid"
echo "cp_idn_high_ua = $&idn_hi"

* worst mismatch over 0.25 to 0.50 V, and at the middle
let worst = vecmax(mmabs[12,32])
let mm_mid = mm[22]
echo "cp_mismatch_pct = $&worst"
echo "cp_mismatch_mid_pct = $&mm_mid"

* widest window around 0.375 V within 3 percent
let k = 22
while k > 0
  if mmabs[k-1] > 3
    break
  end
  let k = k - 1
end
let win_lo = vc[k]
let k = 22
while k < 40
  if mmabs[k+1] > 3
    break
  end
  let k = k + 1
end
let win_hi = vc[k]
echo "cp_window_low_v = $&win_lo"
echo "cp_window_high_v = $&win_hi"

* idle, both steered to the dummy node: the current into vctrl is leakage
alter vup_in dc=$vsup
alter vupb_in dc=0
alter vdn_in dc=$vsup
alter vdnb_in dc=0
dc vctrl 0.25 0.5 0.125
let leak = 1e9*i(vctrl)
let leak_lo = leak[0]
let leak_hi = leak[2]
echo "cp_idle_low_na = $&leak_lo"
echo "cp_idle_high_na = $&leak_hi"

* power, pump idle at the middle of the window
op
let pwr = -1e6*v(vdd)*i(vdd)
echo "cp_power_uw = $&pwr"

* trim, up current at 0.375 V for codes 12, 15, 16, 17, 20, 0 and 31
* (the sources hold each bit inverted)
alter vup_in dc=0
alter vupb_in dc=$vsup
alter vt0_in dc=$vsup
alter vt1_in dc=$vsup
alter vt2_in dc=0
alter vt3_in dc=0
alter vt4_in dc=$vsup
op
let icode = 1e6*i(vctrl)
set i12 = "$&icode"
alter vt0_in dc=0
alter vt1_in dc=0
op
let icode = 1e6*i(vctrl)
set i15 = "$&icode"
alter vt0_in dc=$vsup
alter vt1_in dc=$vsup
alter vt2_in dc=$vsup
alter vt3_in dc=$vsup
alter vt4_in dc=0
op
let icode = 1e6*i(vctrl)
set i16 = "$&icode"
alter vt0_in dc=0
op
let icode = 1e6*i(vctrl)
set i17 = "$&icode"
alter vt0_in dc=$vsup
alter vt2_in dc=0
op
let icode = 1e6*i(vctrl)
set i20 = "$&icode"
alter vt0_in dc=$vsup
alter vt1_in dc=$vsup
alter vt2_in dc=$vsup
alter vt3_in dc=$vsup
alter vt4_in dc=$vsup
op
let icode = 1e6*i(vctrl)
set i0 = "$&icode"
alter vt0_in dc=0
alter vt1_in dc=0
alter vt2_in dc=0
alter vt3_in dc=0
alter vt4_in dc=0
op
let icode = 1e6*i(vctrl)
set i31 = "$&icode"
let lsb = 100*( $i20 - $i12 ) / 8 / $idn_ref
let step16 = 100*( $i16 - $i15 ) / $idn_ref
let step17 = 100*( $i17 - $i16 ) / $idn_ref
let lsb_ua = ( $i20 - $i12 ) / 8
echo "cp_lsb_pct = $&lsb"
echo "cp_lsb_ua = $&lsb_ua"
echo "cp_step_15_16_pct = $&step16"
echo "cp_step_16_17_pct = $&step17"
let code0 = 100*( $i0 - $idn_ref ) / $idn_ref
let code31 = 100*( $i31 - $idn_ref ) / $idn_ref
echo "cp_code0_pct = $&code0"
echo "cp_code31_pct = $&code31"
.endc
.end
