pfd testbench
* ------------------------------------------------------------------
* pfd.sp  PFD timing with the pump switches as load
* ------------------------------------------------------------------
vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------
* Two kit-style inverters after each ideal source. The 1-fin last stage
* gives about 20 ps edges on refg and fb at typical.
.subckt bench_driver in out vdd vss fins=1
.param ja=7.29e-16 jp=5.4e-8
Nfirst_p mid in vdd vdd pmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Nfirst_n mid in vss vss nmos_lvt nfin=3 l=20n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Nlast_p out mid vdd vdd pmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
Nlast_n out mid vss vss nmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
Cw_mid mid vss {0.15f*wire*cfactor}
.ends

* ------------------------------------------------------------------
* Stimulus, one case every 4 ns (250 MHz)
* ------------------------------------------------------------------
* sel source opens at 1, 5, 9, 13, 17 and 21 ns for 125 ps.
*   1 ns   refg and fb together, 40 ps into the window
*   5 ns   refg 10 ps early
*   9 ns   refg 10 ps late
*   13 ns  fb alone
*   17 ns  refg high before the window opens, fb 40 ps in
*   21 ns  refg and fb together 83 ps (T/3 at 4 GHz) into the window
vsel sel_src 0 pwl(0 0 1n 0 1.02n {vdd} 1.125n {vdd} 1.145n 0
+ 5n 0 5.02n {vdd} 5.125n {vdd} 5.145n 0 9n 0 9.02n {vdd} 9.125n {vdd} 9.145n 0
+ 13n 0 13.02n {vdd} 13.125n {vdd} 13.145n 0 17n 0 17.02n {vdd} 17.125n {vdd} 17.145n 0
+ 21n 0 21.02n {vdd} 21.125n {vdd} 21.145n 0)
vrefg refg_src 0 pwl(0 0 1.02n 0 1.04n {vdd} 1.6n {vdd} 1.62n 0
+ 5.01n 0 5.03n {vdd} 5.6n {vdd} 5.62n 0 9.03n 0 9.05n {vdd} 9.6n {vdd} 9.62n 0
+ 16.87n 0 16.89n {vdd} 17.6n {vdd} 17.62n 0 21.063n 0 21.083n {vdd} 21.6n {vdd} 21.62n 0)
vfb fb_src 0 pwl(0 0 1.02n 0 1.04n {vdd} 1.145n {vdd} 1.165n 0
+ 5.02n 0 5.04n {vdd} 5.145n {vdd} 5.165n 0 9.02n 0 9.04n {vdd} 9.145n {vdd} 9.165n 0
+ 13.02n 0 13.04n {vdd} 13.145n {vdd} 13.165n 0 17.02n 0 17.04n {vdd} 17.145n {vdd} 17.165n 0
+ 21.063n 0 21.083n {vdd} 21.188n {vdd} 21.208n 0)
xsel_drv  sel_src  sel  vdd 0 bench_driver fins=3
xrefg_drv refg_src refg vdd 0 bench_driver fins=1
xfb_drv   fb_src   fb   vdd 0 bench_driver fins=1

* ------------------------------------------------------------------
* Device under test, pump as its load
* ------------------------------------------------------------------
* The bias block sinks the pump's reference as in the IP. pre is held
* high for the first 0.8 ns so vctrl starts at the preset level.
xpfd refg fb sel sel up upb dn dnb vdd 0 pfd
xcp up upb dn dnb 0 0 0 0 vdd icp pre vctrl vdd 0 cp
xbias vctrl vdd vbn vbp icp vdd 0 bias
Cw_vbn vbn 0 {1f*wire*cfactor}
Cw_vbp vbp 0 {1f*wire*cfactor}
vpre pre 0 pwl(0 {vdd} 0.8n {vdd} 0.82n 0)

* 1 fF between blocks
Cw_refg  refg  0 {1f*wire*cfactor}
Cw_fb    fb    0 {1f*wire*cfactor}
Cw_sel   sel   0 {1f*wire*cfactor}
Cw_up    up    0 {1f*wire*cfactor}
Cw_upb   upb   0 {1f*wire*cfactor}
Cw_dn    dn    0 {1f*wire*cfactor}
Cw_dnb   dnb   0 {1f*wire*cfactor}
Cw_icp   icp   0 {1f*wire*cfactor}
Cw_pre   pre   0 {1f*wire*cfactor}
Cw_vctrl vctrl 0 {1f*wire*cfactor}

.option method=trap

* The pump servo's operating point needs a 1 Tohm shunt on every node to
* converge at ff, 0.7 pA at most.
.option rshunt=1e12
* The PFD's states start cleared: without the hint the operating point at
* ff, code 12, did not converge.
.nodeset v(xpfd.set_up)=0 v(xpfd.set_dn)=0 v(xpfd.rst)=0 v(xpfd.stateb_up)={vdd} v(xpfd.stateb_dn)={vdd}
.tran 0.5p 22.6n

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
* on-time, coincident
.meas tran t_on_up trig v(up) val={vdd/2} rise=1 td=1n targ v(up) val={vdd/2} fall=1 td=1n
.meas tran pfd_on_up_ps param='t_on_up*1e12'
.meas tran t_on_dn trig v(dn) val={vdd/2} rise=1 td=1n targ v(dn) val={vdd/2} fall=1 td=1n
.meas tran pfd_on_dn_ps param='t_on_dn*1e12'

* 10 ps early and late
.meas tran t_up_early trig v(up) val={vdd/2} rise=1 td=5n targ v(up) val={vdd/2} fall=1 td=5n
.meas tran pfd_up_early_ps param='t_up_early*1e12'
.meas tran t_dn_early trig v(dn) val={vdd/2} rise=1 td=5n targ v(dn) val={vdd/2} fall=1 td=5n
.meas tran pfd_dn_early_ps param='t_dn_early*1e12'
.meas tran t_up_late trig v(up) val={vdd/2} rise=1 td=9n targ v(up) val={vdd/2} fall=1 td=9n
.meas tran pfd_up_late_ps param='t_up_late*1e12'
.meas tran t_dn_late trig v(dn) val={vdd/2} rise=1 td=9n targ v(dn) val={vdd/2} fall=1 td=9n
.meas tran pfd_dn_late_ps param='t_dn_late*1e12'
.meas tran pfd_diff_early_ps param='pfd_up_early_ps-pfd_dn_early_ps'
.meas tran pfd_diff_late_ps param='pfd_dn_late_ps-pfd_up_late_ps'
* input skew as it reaches the pins
.meas tran t_pin_early trig v(refg) val={vdd/2} rise=1 td=5n targ v(fb) val={vdd/2} rise=1 td=5n
.meas tran pfd_pin_early_ps param='t_pin_early*1e12'
.meas tran t_pin_late trig v(fb) val={vdd/2} rise=1 td=9n targ v(refg) val={vdd/2} rise=1 td=9n
.meas tran pfd_pin_late_ps param='t_pin_late*1e12'

* lone fb pulse; it ends one reset delay after sel falls
.meas tran t_lone_dn trig v(dn) val={vdd/2} rise=1 td=13n targ v(dn) val={vdd/2} fall=1 td=13n
.meas tran pfd_lone_dn_ps param='t_lone_dn*1e12'
.meas tran t_lone_end trig v(sel) val={vdd/2} fall=1 td=13n targ v(dn) val={vdd/2} fall=1 td=13n
.meas tran pfd_lone_end_ps param='t_lone_end*1e12'
.meas tran pfd_lone_up_v max v(up) from=13n to=13.4n
.meas tran t_delay trig v(fb) val={vdd/2} rise=1 td=1n targ v(dn) val={vdd/2} rise=1 td=1n
.meas tran pfd_delay_ps param='t_delay*1e12'

* level gating: up follows the window opening
.meas tran t_gate_up trig v(sel) val={vdd/2} rise=1 td=17n targ v(up) val={vdd/2} rise=1 td=17n
.meas tran pfd_gate_up_ps param='t_gate_up*1e12'

* lock timing, T/6 left in the window
.meas tran t_on_t3_up trig v(up) val={vdd/2} rise=1 td=21n targ v(up) val={vdd/2} fall=1 td=21n
.meas tran pfd_on_t3_up_ps param='t_on_t3_up*1e12'
.meas tran t_on_t3_dn trig v(dn) val={vdd/2} rise=1 td=21n targ v(dn) val={vdd/2} fall=1 td=21n
.meas tran pfd_on_t3_dn_ps param='t_on_t3_dn*1e12'

* complements cross together (positive: the complement leads)
.meas tran t_skew_up_rise trig v(upb) val={vdd/2} fall=1 td=1n targ v(up) val={vdd/2} rise=1 td=1n
.meas tran pfd_skew_up_rise_ps param='t_skew_up_rise*1e12'
.meas tran t_skew_up_fall trig v(upb) val={vdd/2} rise=1 td=1n targ v(up) val={vdd/2} fall=1 td=1n
.meas tran pfd_skew_up_fall_ps param='t_skew_up_fall*1e12'
.meas tran t_skew_dn_rise trig v(dnb) val={vdd/2} fall=1 td=1n targ v(dn) val={vdd/2} rise=1 td=1n
.meas tran pfd_skew_dn_rise_ps param='t_skew_dn_rise*1e12'
.meas tran t_skew_dn_fall trig v(dnb) val={vdd/2} rise=1 td=1n targ v(dn) val={vdd/2} fall=1 td=1n
.meas tran pfd_skew_dn_fall_ps param='t_skew_dn_fall*1e12'

* input edges, 20 to 80 percent
.meas tran t_edge_refg trig v(refg) val={0.2*vdd} rise=1 td=1n targ v(refg) val={0.8*vdd} rise=1 td=1n
.meas tran pfd_edge_refg_ps param='t_edge_refg*1e12'
.meas tran t_edge_fb trig v(fb) val={0.2*vdd} rise=1 td=1n targ v(fb) val={0.8*vdd} rise=1 td=1n
.meas tran pfd_edge_fb_ps param='t_edge_fb*1e12'

* vctrl step over the last case (coincident, after five cycles of activity),
* the charge a locked loop must cancel; the step includes the pump tails
.meas tran vctrl_before find v(vctrl) at=20.95n
.meas tran vctrl_after find v(vctrl) at=22.55n
.meas tran pfd_vctrl_v param='vctrl_before'
.meas tran pfd_vctrl_step_uv param='1e6*(vctrl_after-vctrl_before)'
.end
