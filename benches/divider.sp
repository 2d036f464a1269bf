divider period, pulse widths, delay and power at one ratio and clock
.param fclk=4g
.param ndiv=16
.param cedge=0
.param ja=7.29e-16 jp=5.4e-8
.param tsettle={(ndiv+4)/fclk}
.param tstop={(4.5*ndiv+6)/fclk}
.csparam fclk={fclk}
.csparam vsupply={vdd}
.csparam tsettle={tsettle}
.option method=trap

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
* The divider has its own supply so that its power leaves out the
* clock drivers and the load. Both supplies ramp up from zero under
* uic, because the TSPC nodes that float with the clock low leave the
* operating point without a solution.
vdd  vdd   0 pwl(0 0 100p {vdd})
vdiv vddiv 0 pwl(0 0 100p {vdd})

* ------------------------------------------------------------------
* Clock through two 2-fin inverters
* ------------------------------------------------------------------
vclk clkideal 0 pulse(0 {vdd} {0.25/fclk} 10p 10p {0.5/fclk-10p} {1/fclk})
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
xdiv clk p0 p1 p2 p3 p4 out vddiv 0 divider

* retimer flop input
Npl outb out vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nnl outb out 0   0   nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}

cw_clk clk 0 {1f*wire*cfactor}
cw_out out 0 {1f*wire*cfactor}
cw_p0  p0  0 {1f*wire*cfactor}
cw_p1  p1  0 {1f*wire*cfactor}
cw_p2  p2  0 {1f*wire*cfactor}
cw_p3  p3  0 {1f*wire*cfactor}
cw_p4  p4  0 {1f*wire*cfactor}

* cedge is zero by default. About 4 fF slows the clock edges to the
* 30 to 50 ps of the ring stage that drives clk in the loop.
cedge  clk 0 {cedge}

* ------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------
.tran 1p {tstop} 0 1p uic

* Each edge is found after the edge before it, so the launching clock
* edge is the last one less than a clock period ahead of out. out has
* settled once it is within 10% of the supply of its final level.
.control
run
let tclk = 1/fclk
let vhalf = vsupply/2
meas tran tr1 when v(out)=$&vhalf rise=1 td=$&tsettle
meas tran tf1 when v(out)=$&vhalf fall=1 td=$&tr1
meas tran tr2 when v(out)=$&vhalf rise=1 td=$&tf1
meas tran tr3 when v(out)=$&vhalf rise=2 td=$&tf1
let rise_window = tr2-tclk
let fall_window = tf1-tclk
meas tran tclk_rise when v(clk)=$&vhalf rise=1 td=$&rise_window
meas tran tclk_fall when v(clk)=$&vhalf rise=1 td=$&fall_window
let vtop = 0.9*vsupply
let vbottom = 0.1*vsupply
meas tran tr2_settled when v(out)=$&vtop rise=1 td=$&tclk_rise
meas tran tf1_settled when v(out)=$&vbottom fall=1 td=$&tclk_fall
meas tran idiv avg i(vdiv) from=$&tr2 to=$&tr3

let div_period_ratio = (tr3-tr2)*fclk
let div_period_step = (tr3-tr2-(tr2-tr1))*fclk
let div_high_clk = (tf1-tr1)*fclk
let div_low_clk = (tr2-tf1)*fclk
let div_delay_ps = (tr2-tclk_rise)*1e12
let div_fall_delay_ps = (tf1-tclk_fall)*1e12
let settle_rise = tr2_settled-tclk_rise
let settle_fall = tf1_settled-tclk_fall
let div_settle_ps = (settle_rise+settle_fall+abs(settle_rise-settle_fall))*0.5e12
let div_settle_clk = div_settle_ps*1e-12*fclk
let div_power_uw = -idiv*vsupply*1e6
print div_period_ratio div_period_step div_high_clk div_low_clk
print div_delay_ps div_fall_delay_ps div_settle_ps div_settle_clk div_power_uw
quit
.endc
