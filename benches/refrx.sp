refrx testbench: delay, edges, duty cycle and power
* ------------------------------------------------------------------
* refrx.sp  reference receiver delay, edges and power
* ------------------------------------------------------------------
.param ja=7.29e-16 jp=5.4e-8
.param period=4000 edge=50

vdd  vdd  0 {vdd}
vdut vdut 0 {vdd}

* ------------------------------------------------------------------
* 50 ohm source and pad
* ------------------------------------------------------------------
vsrc src 0 pulse(0 {vdd} 500p {edge*1p} {edge*1p} {(period/2-edge)*1p} {period*1p})
Rsrc src in {50*rfactor}
Cpad in 0 {20f*cfactor}

* ------------------------------------------------------------------
* Receiver and its loads
* ------------------------------------------------------------------
* refck goes to the logic clock, the retimer and the PFD and flop
* gates, about 5 fF of gates plus 1 fF of wire.
.subckt gateload a vdd fins=2
.param ja=7.29e-16 jp=5.4e-8
Nn y a 0   0   nmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
Np y a vdd vdd pmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
.ends gateload

xrx in refck vdut 0 refrx
xl1 refck vdd gateload fins=20
xl2 refck vdd gateload fins=20
Cw_in    in    0 {1f*wire*cfactor}
Cw_refck refck 0 {1f*wire*cfactor}

.option method=trap
.tran 0.5p {(2*period+600)*1p} 0 1p

* ------------------------------------------------------------------
* Figures from the second reference cycle
* ------------------------------------------------------------------
.meas tran tin_r   when v(in)={0.5*vdd}    rise=2
.meas tran tin_f   when v(in)={0.5*vdd}    fall=2
.meas tran tout_r  when v(refck)={0.5*vdd} rise=2
.meas tran tout_f  when v(refck)={0.5*vdd} fall=2
.meas tran tout_r2 when v(refck)={0.5*vdd} rise=3
.meas tran r20 when v(refck)={0.2*vdd} rise=2
.meas tran r80 when v(refck)={0.8*vdd} rise=2
.meas tran f80 when v(refck)={0.8*vdd} fall=2
.meas tran f20 when v(refck)={0.2*vdd} fall=2
.meas tran ivdd avg i(vdut) from={(period+500)*1p} to={(2*period+500)*1p}
.meas tran refrx_delay_rise_ps param='(tout_r-tin_r)*1e12'
.meas tran refrx_delay_fall_ps param='(tout_f-tin_f)*1e12'
.meas tran refrx_delay_ps param='(tout_r-tin_r+tout_f-tin_f)*0.5e12'
.meas tran refrx_rise_ps param='(r80-r20)*1e12'
.meas tran refrx_fall_ps param='(f20-f80)*1e12'
.meas tran refrx_duty_pct param='100*(tout_f-tout_r)/(tout_r2-tout_r)'
.meas tran refrx_power_uw param='-ivdd*vdd*1e6'
.end
