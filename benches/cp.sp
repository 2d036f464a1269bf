cp testbench
* ------------------------------------------------------------------
* cp.sp  pump currents across vctrl, trim step and power
* ------------------------------------------------------------------
vdd vdd 0 {vdd}
vdd_drv vdd_drv 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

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
* The bias block, on the swept vctrl, sinks the pump's reference as in the
* IP, through vref, which reads it. It has a supply of its own, so the
* power is the pump's alone. The current into vctrl is the pump's
* output.
xcp up upb dn dnb t0 t1 t2 t3 t4 icp pre vctrl vdd 0 cp
xbias vctrl vdd_bias vbn vbp icp_bias vdd_bias 0 bias
vref icp icp_bias 0
vctrl vctrl 0 0.35

Cw_up    up    0 {1f*wire*cfactor}
Cw_upb   upb   0 {1f*wire*cfactor}
Cw_dn    dn    0 {1f*wire*cfactor}
Cw_dnb   dnb   0 {1f*wire*cfactor}
Cw_icp   icp   0 {1f*wire*cfactor}
Cw_pre   pre   0 {1f*wire*cfactor}
Cw_vbn   vbn   0 {1f*wire*cfactor}
Cw_vbp   vbp   0 {1f*wire*cfactor}

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
* The servo's operating point did not converge at ff after a trim change
* without a 1 Tohm shunt on every node, 0.7 pA at most.
.option rshunt=1e12

.control
set num_threads=1

* code 16, up on and down steered to the dummy node. Both sweeps run
* down from 0.6 V: at ff the servo's operating point did not converge
* from scratch at 0.1 V, where its input pair is off, and each later
* point starts from the one before.
op
let vdd_v = v(vdd)
set vsup = "$&vdd_v"
let vicp = v(icp)
echo "cp_vicp_v = $&vicp"
dc vctrl 0.6 0.1 -0.0125
let iup = i(vctrl)
set plot_up = "$curplot"

* down on and up steered to the dummy node
alter vup_in dc=$vsup
alter vupb_in dc=0
alter vdn_in dc=0
alter vdnb_in dc=$vsup
dc vctrl 0.6 0.1 -0.0125
let idn = -i(vctrl)
let iup = {$plot_up}.iup
let vc = v(vctrl)

* every point of the sweep, for the window search in mdll/pump.py
let k = 0
while k < length(vc)
  let point_v = vc[k]
  let point_up = 1e6*iup[k]
  let point_dn = 1e6*idn[k]
  echo "cp_sweep_v_$&k = $&point_v"
  echo "cp_sweep_up_ua_$&k = $&point_up"
  echo "cp_sweep_dn_ua_$&k = $&point_dn"
  let k = k + 1
end

* idle, both steered to the dummy node: the current into vctrl is leakage
alter vup_in dc=$vsup
alter vupb_in dc=0
alter vdn_in dc=$vsup
alter vdnb_in dc=0
dc vctrl 0.25 0.45 0.1
let leak = 1e9*i(vctrl)
let leak_lo = leak[0]
let leak_hi = leak[2]
echo "cp_idle_low_na = $&leak_lo"
echo "cp_idle_high_na = $&leak_hi"

* power and reference, pump idle at the middle of the window
op
let iref = 1e6*i(vref)
echo "cp_iref_ua = $&iref"
let pwr = -1e6*v(vdd)*i(vdd)
echo "cp_power_uw = $&pwr"

* trim, up current at 0.35 V for codes 12, 15, 16, 17, 20, 0 and 31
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
echo "cp_trim12_ua = $i12"
echo "cp_trim15_ua = $i15"
echo "cp_trim16_ua = $i16"
echo "cp_trim17_ua = $i17"
echo "cp_trim20_ua = $i20"
echo "cp_trim0_ua = $i0"
echo "cp_trim31_ua = $i31"
.endc
.end
