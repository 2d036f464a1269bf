bias start-up, operating point and power
* ------------------------------------------------------------------
* bias.sp  bias start-up into the ring and pump loads
* ------------------------------------------------------------------
.param vc=0.35 code=16 ton=3n tstop=63n
.csparam ton_at={ton}
.param ja=7.29e-16 jp=5.4e-8
.option method=trap

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
* The bias has its own supply so that its power leaves out the pump
* reference, which draws icp from the pump's supply. With the bias off
* the pump's nodes float, and the operating point failed at ff and cold
* ss, so both supplies ramp up under uic and en follows later.
vdd   vdd   0 pwl(0 0 100p {vdd})
vbias vddb  0 pwl(0 0 100p {vdd})

* ------------------------------------------------------------------
* Control voltage and enable
* ------------------------------------------------------------------
vctl  vcsrc 0 {vc}
rctl  vcsrc vctrl 1k

ven   ensrc 0 pulse(0 {vdd} {ton-10p} 20p 20p 1 2)
Npe1  enb   ensrc vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nne1  enb   ensrc 0   0   nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Npe2  en    enb   vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nne2  en    enb   0   0   nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}

* ------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------
* vsense carries the current into the bias block's icp pin.
xbias  vctrl en vbn vbp icpb vddb 0 bias
vsense icp icpb 0

* ------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------
* gates of the ring's starve devices, five nmos and six pmos of 34 fins
* and 40 nm, source and drain on the rail as the ring holds them
* between edges
Nln1 0   vbn 0   0   nmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}
Nln2 0   vbn 0   0   nmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}
Nln3 0   vbn 0   0   nmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}
Nln4 0   vbn 0   0   nmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}
Nln5 0   vbn 0   0   nmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}
Nlp1 vdd vbp vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}
Nlp2 vdd vbp vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}
Nlp3 vdd vbp vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}
Nlp4 vdd vbp vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}
Nlp5 vdd vbp vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}
Nlp6 vdd vbp vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}

* Pump with up and dn off at the balanced code. Its reference diode
* loads icp and its integrating capacitor sits on vctrl.
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*floor(code/16)}
vup  up  0 0
vupb upb 0 {vdd}
vdn  dn  0 0
vdnb dnb 0 {vdd}
vpre pre 0 0
xcp up upb dn dnb t0 t1 t2 t3 t4 icp pre vctrl vdd 0 cp

Cw_vctrl vctrl 0 {1f*wire*cfactor}
Cw_en    en    0 {1f*wire*cfactor}
Cw_vbn   vbn   0 {1f*wire*cfactor}
Cw_vbp   vbp   0 {1f*wire*cfactor}
Cw_icp   icp   0 {1f*wire*cfactor}

* ------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------
* Nothing switches after the enable edge, so 5 ps steps are enough
* for a start-up time quoted in ns.
.tran 1p {tstop} 0 5p uic

* Final values are the means over the last 5 ns. Start-up ends when
* both vbn and vbp last enter 1% of their final values. The run must
* also end inside that band, or the figure is not printed. The pump
* reference current is timed the same way, on its own.
.control
run
let vsup = v(vdd)[length(time)-1]
let tend = time[length(time)-1]
let tavg = tend - 5n
let tlook = ton_at - 100p
meas tran ten when v(en)=$&vsup/2 rise=1 td=$&tlook
meas tran vbn_end avg v(vbn) from=$&tavg to=$&tend
meas tran vbp_end avg v(vbp) from=$&tavg to=$&tend
meas tran icp_end avg i(vsense) from=$&tavg to=$&tend
meas tran idd_end avg i(vbias) from=$&tavg to=$&tend
let errn = abs(v(vbn)/vbn_end - 1)
let errp = abs(v(vbp)/vbp_end - 1)
let erri = abs(i(vsense)/icp_end - 1)
let tn = 0
let tp = 0
let ti = 0
meas tran tn when errn=0.01 fall=last
meas tran tp when errp=0.01 fall=last
meas tran ti when erri=0.01 fall=last
meas tran errn_tail max errn from=$&tavg to=$&tend
meas tran errp_tail max errp from=$&tavg to=$&tend
meas tran erri_tail max erri from=$&tavg to=$&tend
let settled = (errn_tail lt 0.01) * (errp_tail lt 0.01) * (tn gt ten) * (tp gt ten)
let icp_settled = (erri_tail lt 0.01) * (ti gt ten)
let bias_startup_ns = (max(tn, tp) - ten)*1e9
let bias_icp_startup_ns = (ti - ten)*1e9
let bias_vbn_v = vbn_end
let bias_vbp_v = vbp_end
let bias_icp_ua = icp_end*1e6
let bias_power_uw = -idd_end*vsup*1e6
echo "bias_settled = $&settled"
if settled eq 1
  echo "bias_startup_ns = $&bias_startup_ns"
end
if icp_settled eq 1
  echo "bias_icp_startup_ns = $&bias_icp_startup_ns"
end
echo "bias_vbn_v = $&bias_vbn_v"
echo "bias_vbp_v = $&bias_vbp_v"
echo "bias_icp_ua = $&bias_icp_ua"
echo "bias_power_uw = $&bias_power_uw"
quit
.endc
.end
