settling run, behavioural ring and divider fitted at the corner
.param band=8 code=16 ndiv=16 vc0=0.35 tstop=194n inj=1 tref=2n
.param ta=250p tb=0 tc=0 kc=1 cst=50f
.option method=trap
vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Reference, 250 MHz through 50 ohm and a pad
* ------------------------------------------------------------------
vref src 0 pulse(0 {vdd} {tref} 50p 50p 1.95n 4n)
rsrc src refin 50
cpad refin 0 {20f*cfactor}

* ------------------------------------------------------------------
* Codes held during the run
* ------------------------------------------------------------------
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*floor(code/16)}
ven en 0 {vdd}
vinj injen 0 {vdd*inj}
vpre pre 0 0
vswap swap 0 0

* ------------------------------------------------------------------
* Transistor blocks, joined as in the top level
* ------------------------------------------------------------------
xrefrx  refin refck vdd 0 refrx
xbias   vctrl en vbn vbp icp vdd 0 bias
xretime divout injen ph2 fbr refck sel selb refg vdd 0 retime
xpfd    refg ph3 sel up upb dn dnb vdd 0 pfd
xcp     up upb dn dnb t0 t1 t2 t3 t4 icp pre vctrl vdd 0 cp
xsaff   refg ph3 sel swap sign signb vdd 0 saff
xout    ph1 ckout vdd 0 outbuf
csw ckout 0 {20f*cfactor}
Cw_refck  refck  0 {1f*wire*cfactor}
Cw_icp    icp    0 {1f*wire*cfactor}
Cw_refg   refg   0 {1f*wire*cfactor}
Cw_sel    sel    0 {1f*wire*cfactor}
Cw_selb   selb   0 {1f*wire*cfactor}
Cw_ph1    ph1    0 {1f*wire*cfactor}
Cw_ph2    ph2    0 {1f*wire*cfactor}
Cw_ph3    ph3    0 {1f*wire*cfactor}
Cw_fbr    fbr    0 {1f*wire*cfactor}
Cw_divout divout 0 {1f*wire*cfactor}
Cw_up     up     0 {1f*wire*cfactor}
Cw_upb    upb    0 {1f*wire*cfactor}
Cw_dn     dn     0 {1f*wire*cfactor}
Cw_dnb    dnb    0 {1f*wire*cfactor}
Cw_vctrl  vctrl  0 {1f*wire*cfactor}

* ------------------------------------------------------------------
* Behavioural ring, period ta + tb v + tc v^2 from the ring bench
* ------------------------------------------------------------------
* Each stage slews its node toward the inverse of its input with a
* current set by vctrl. kc is found by a run with injection off.
.func istage() {kc*3*cst*vdd/(ta+tb*v(vctrl)+tc*v(vctrl)*v(vctrl))}
.func aim(x) {0.5*vdd*(1-tanh((x-0.5*vdd)/0.02))}
bmux mx 0 v={(v(sel)*v(refg)+(vdd-v(sel))*v(ph3))/vdd}
b1 0 ph1 i={istage()*tanh((aim(v(mx))-v(ph1))/0.05)}
b2 0 ph2 i={istage()*tanh((aim(v(ph1))-v(ph2))/0.05)}
b3 0 ph3 i={istage()*tanh((aim(v(ph2))-v(ph3))/0.05)}
br 0 fbr i={istage()*tanh((aim(v(ph3))-v(fbr))/0.05)}
c1 ph1 0 {cst}
c2 ph2 0 {cst}
c3 ph3 0 {cst}
cr fbr 0 {cst}

* ------------------------------------------------------------------
* Behavioural divider
* ------------------------------------------------------------------
abr [ph2] [clkd] adcb
.model adcb adc_bridge(in_low={0.49*vdd} in_high={0.51*vdd} rise_delay=1e-13 fall_delay=1e-13)
adiv clkd divd fdiv
.model fdiv d_fdiv(div_factor={ndiv} high_cycles=1 i_count=0 rise_delay=1e-13 fall_delay=1e-13)
adac [divd] [divout] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

.ic v(vctrl)={vc0} v(ph1)=0 v(ph2)={vdd} v(ph3)=0 v(fbr)={vdd}
.tran 1p {tstop} 0 2.5p uic
.meas tran settle_idd avg i(vdd) from={tstop-64n} to={tstop}
.control
run
wrdata settle.txt v(refg) v(ph3) v(ckout) v(vctrl) v(sel) v(sign) v(ph2) v(divout)
quit
.endc
.end
