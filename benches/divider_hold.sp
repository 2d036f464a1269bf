divider count across a stopped clock
* ------------------------------------------------------------------
* divider_hold.sp  divider count across a stopped clock
* ------------------------------------------------------------------
.param fclk=4g
.param ndiv=16
.param skip=66 phase=0 tmax=5p
.param tstart={(2*ndiv+phase+0.9)/fclk}
.param tstop={(5*ndiv+phase+skip+2)/fclk}
.param ja=7.29e-16 jp=5.4e-8
.csparam fclk={fclk}
.csparam vsupply={vdd}
.csparam ndiv={ndiv}
.csparam skip={skip}
.csparam tstart={tstart}
.option method=trap

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd  vdd   0 pwl(0 0 100p {vdd})

* ------------------------------------------------------------------
* Clock with skip periods left out
* ------------------------------------------------------------------
* The gate only moves while the clock is low, so clk stays low for
* skip periods from tstart, as ph2 does while the ring waits.
vclk clkfree 0 pulse(0 {vdd} {0.25/fclk} 10p 10p {0.5/fclk-10p} {1/fclk})
vrun run 0 pwl(0 1 {tstart} 1 {tstart+1p} 0 {tstart+skip/fclk} 0 {tstart+skip/fclk+1p} 1)
bclk clkideal 0 v={v(clkfree)*v(run)}
Npd1 clkb clkideal vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nnd1 clkb clkideal 0   0   nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Npd2 clk  clkb     vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nnd2 clk  clkb     0   0   nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}

* ------------------------------------------------------------------
* Ratio bits from ndiv
* ------------------------------------------------------------------
vp0 p0 0 {vdd*(ndiv-2*floor(ndiv/2))}
vp1 p1 0 {vdd*(floor(ndiv/2)-2*floor(ndiv/4))}
vp2 p2 0 {vdd*(floor(ndiv/4)-2*floor(ndiv/8))}
vp3 p3 0 {vdd*(floor(ndiv/8)-2*floor(ndiv/16))}
vp4 p4 0 {vdd*floor(ndiv/16)}

* ------------------------------------------------------------------
* Divider and its loads
* ------------------------------------------------------------------
xdiv clk p0 p1 p2 p3 p4 out vdd 0 divider
Npl outb out vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nnl outb out 0   0   nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
cw_clk clk 0 {1f*wire*cfactor}
cw_out out 0 {1f*wire*cfactor}

* ------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------
* The out rises on both sides of the stop must lie N clocks apart once
* the skipped periods are taken off, and so must the two rises after.
* Only the count is judged, so the step may reach 5 ps.
.tran 1p {tstop} 0 {tmax} uic
.control
run
let vhalf = vsupply/2
let tclk = 1/fclk
let tskip = skip*tclk
let tback = tstart-tclk*ndiv
meas tran t0 when v(out)=$&vhalf rise=1 td=$&tback
let tnext = t0+tclk
meas tran t2 when v(out)=$&vhalf rise=1 td=$&tnext
let tlate = t2+tclk
meas tran t3 when v(out)=$&vhalf rise=1 td=$&tlate
let tlater = t3+tclk
meas tran t4 when v(out)=$&vhalf rise=1 td=$&tlater
let hold_across_clk = (t2-t0-tskip)*fclk
let hold_after_clk = (t3-t2)*fclk
let hold_next_clk = (t4-t3)*fclk
print hold_across_clk hold_after_clk hold_next_clk
quit
.endc
