outbuf testbench: delay, edges, duty distortion and power at 4 GHz
* ------------------------------------------------------------------
* outbuf.sp  output buffer delay, edges, duty and power
* ------------------------------------------------------------------
.param ja=7.29e-16 jp=5.4e-8
.param period=250 cycles=8 cring=0.5f

vdd  vdd  0 {vdd}
vdut vdut 0 {vdd}

* ------------------------------------------------------------------
* Ring-like drive
* ------------------------------------------------------------------
* A weak inverter into the ring node capacitance gives edges of about
* 40 ps, as a starved ring stage does.
vsrc src 0 pulse(0 {vdd} 100p 10p 10p {(period/2-10)*1p} {period*1p})
Nrp ring src vdd vdd pmos_lvt nfin=1 l=40n asej={ja} adej={ja} psej={2*jp} pdej={2*jp}
Nrn ring src 0   0   nmos_lvt nfin=1 l=40n asej={ja} adej={ja} psej={2*jp} pdej={2*jp}
Cring ring 0 {cring*cfactor}

* ------------------------------------------------------------------
* Buffer and sampling-switch load
* ------------------------------------------------------------------
xbuf ring ckout vdut 0 outbuf
Cw_ring  ring  0 {1f*wire*cfactor}
Cw_ckout ckout 0 {1f*wire*cfactor}
Cload    ckout 0 {20f*cfactor}

.option method=trap
.tran 0.5p {(cycles*period+100)*1p} 0 1p

* ------------------------------------------------------------------
* Figures from the later cycles
* ------------------------------------------------------------------
.meas tran tin_r   when v(ring)={0.5*vdd}  rise=5
.meas tran tin_f   when v(ring)={0.5*vdd}  fall=6
.meas tran tin_r2  when v(ring)={0.5*vdd}  rise=6
.meas tran tout_r  when v(ckout)={0.5*vdd} rise=5
.meas tran tout_f  when v(ckout)={0.5*vdd} fall=6
.meas tran in20 when v(ring)={0.2*vdd} rise=5
.meas tran in_high max v(ring) from={(4*period+100)*1p} to={(cycles*period+100)*1p}
.meas tran in_low  min v(ring) from={(4*period+100)*1p} to={(cycles*period+100)*1p}
.meas tran r20 when v(ckout)={0.2*vdd} rise=5
.meas tran r80 when v(ckout)={0.8*vdd} rise=5
.meas tran f80 when v(ckout)={0.8*vdd} fall=5
.meas tran f20 when v(ckout)={0.2*vdd} fall=5
.meas tran ivdd avg i(vdut) from={(4*period+100)*1p} to={(cycles*period+100)*1p}
* The stand-in's edge is read from 20 to 50% with its swing beside it, because
* at ss with the wire loads doubled it tops out near 78% of the supply.
.meas tran outbuf_in_rise_ps param='(tin_r-in20)*1e12'
.meas tran outbuf_in_swing_pct param='100*(in_high-in_low)/vdd'
.meas tran outbuf_delay_ps param='(tout_r-tin_r+tout_f-tin_f)*0.5e12'
.meas tran outbuf_rise_ps param='(r80-r20)*1e12'
.meas tran outbuf_fall_ps param='(f20-f80)*1e12'
.meas tran outbuf_duty_pct param='100*((tout_f-tout_r)-(tin_f-tin_r))/(tin_r2-tin_r)'
.meas tran outbuf_power_uw param='-ivdd*vdd*1e6'
.meas tran outbuf_power_core_uw param='(-ivdd*vdd-20f*cfactor*vdd*vdd/(period*1p))*1e6'
.end
