olive-mdll acquisition and out-of-window flag on transistors
* ------------------------------------------------------------------
* acquire.sp  whole loop under the logic's hold and acq schedule
* ------------------------------------------------------------------
* injen, hold and acq are the logic's outputs, changed on refck's fall.
* The lines vinj, vholds, vacqs, vstrobe and vrelease below give the
* first release alone and are replaced by the schedule of the run.
.param band=15 code=16 ndiv=12 vc0=0.35 tref=0.5n tstop=40n tmax=5p
.option method=trap
* as the loop deck, 1 GOhm on every node for the pump's switch nodes
.option rshunt=1e9

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Reference, 250 MHz through 50 ohm and a pad
* ------------------------------------------------------------------
vref src 0 pulse(0 {vdd} {tref} 50p 50p 1.95n 4n)
rsrc src refin {50*rfactor}
cpad refin 0 {20f*cfactor}

* ------------------------------------------------------------------
* Codes and the logic's outputs
* ------------------------------------------------------------------
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*floor(code/16)}
vp0 p0 0 {vdd*(ndiv-2*floor(ndiv/2))}
vp1 p1 0 {vdd*(floor(ndiv/2)-2*floor(ndiv/4))}
vp2 p2 0 {vdd*(floor(ndiv/4)-2*floor(ndiv/8))}
vp3 p3 0 {vdd*(floor(ndiv/8)-2*floor(ndiv/16))}
vp4 p4 0 {vdd*floor(ndiv/16)}
ven en 0 {vdd}
vinj injen 0 pwl(0 0 16.5n 0 16.52n {vdd})
vholds holds 0 pwl(0 {vdd} 32.5n {vdd} 32.52n 0)
vacqs acqs 0 0
vstrobe strobe 0 0
vrelease release 0 0

* ------------------------------------------------------------------
* Hand-over, as the logic's rule
* ------------------------------------------------------------------
* holds and acqs are the schedule without a hand-over. oow is taken
* after refck's fall of each pumped cycle (strobe), and once two bursts
* in a row were clean, the hand-over flop sets just ahead of the next
* hold's clearing (release), which clears acq and ends the holds. done
* rises on the sixth refck rise after that, and the run stops there.
aadc [oow strobe release holds acqs refck] [oowd strobed released holdsd acqsd refckd] adc
ainside oowd inside inverter
aclean inside strobed null null clean cleanb flop
aolder clean strobed null null older olderb flop
aready [clean older] ready and2
anext [ready handed] handnext or2
ahand handnext released null null handed handedb flop
ahold [holdsd handedb] holdd and2
aacq [acqsd handedb] acqd and2
ad1 handed refckd null null d1 d1b flop
ad2 d1 refckd null null d2 d2b flop
ad3 d2 refckd null null d3 d3b flop
ad4 d3 refckd null null d4 d4b flop
ad5 d4 refckd null null d5 d5b flop
ad6 d5 refckd null null d6 d6b flop
adac [holdd acqd d6] [hold acq done] dac
.model adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2e-11 t_fall=2e-11)
.model flop d_dff(clk_delay=1e-11 set_delay=1e-11 reset_delay=1e-11 rise_delay=1e-11 fall_delay=1e-11 ic=0)
.model and2 d_and(rise_delay=1e-11 fall_delay=1e-11)
.model or2 d_or(rise_delay=1e-11 fall_delay=1e-11)
.model inverter d_inverter(rise_delay=1e-11 fall_delay=1e-11)
vpre pre 0 0
vswap swap 0 0

* ------------------------------------------------------------------
* IP and its loads
* ------------------------------------------------------------------
xdut refin ckout p0 p1 p2 p3 p4 b0 b1 b2 b3 t0 t1 t2 t3 t4 en injen hold acq pre swap sign oow divout refck vctrl vdd 0 mdll
csw ckout 0 {20f*cfactor}
xsg sign sgo vdd 0 loadgate
xso oow  soo vdd 0 loadgate
.subckt loadgate a y vdd vss
.param ja=7.29e-16 jp=5.4e-8
Np y a vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nn y a vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
.ends

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
* As the loop deck, the run starts from an operating point with the
* ring's phases and vctrl held and the PFD's states guessed cleared.
.ic v(vctrl)={vc0} v(xdut.ph1)=0 v(xdut.ph2)={vdd} v(xdut.ph3)=0
.nodeset v(xdut.xpfd.set_up)=0 v(xdut.xpfd.set_dn)=0 v(xdut.xpfd.rst)=0
+ v(xdut.xpfd.stateb_up)={vdd} v(xdut.xpfd.stateb_dn)={vdd}
.tran 1p {tstop} 0 {tmax}

.control
stop when v(done) > 0.3
run
wrdata acquire.txt v(refck) v(xdut.refg) v(xdut.ph3) v(vctrl) v(xdut.sel) v(oow) v(xdut.up) v(xdut.dn) v(hold) v(acq) v(xdut.selr) v(xdut.selp)
quit
.endc
.end
