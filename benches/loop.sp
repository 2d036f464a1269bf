olive-mdll closed loop on transistors from the phase release
* ------------------------------------------------------------------
* loop.sp  whole loop from hold and release to its closing cycles
* ------------------------------------------------------------------
* Injection starts at tinj, once the divider has run from its cold
* start. hold is set from the start, so the ring runs to its first
* window after tinj and waits there. The logic clears hold on refck's
* fall four cycles after injen rises, so the ring waits about 16 ns,
* and the next reference edge releases ring and divider together.
* The whole run keeps one step, tmax, and the in-situ ring runs that the
* model is fitted on take the same step, since the period's error at a
* given step is what the comparison must cancel. At 5 ps the periods came
* out up to 1.4 ps off, unevenly, as the edges beat against the steps, and
* at 2.5 ps the in-situ period at the tt lock point was 0.18 ps longer
* than at 1.25 ps, 200 steps a ring period, which the benches now pass.
.param band=6 code=16 ndiv=16 vc0=0.35 inj=1 tref=0.5n tinj=2.6n trel=18.6n tstop=30n tmax=1.25p
.param release=1 tpower=0 clamp=0
.option method=trap
* At ff the pump's switch nodes float between windows, and the solver
* stopped on them as a window opened. 1 GOhm on every node ends that; on
* VCTRL it moves the balance by about 0.05 ps.
.option rshunt=1e9

vdd vdd 0 {vdd}

* ------------------------------------------------------------------
* Reference, 250 MHz through 50 ohm and a pad
* ------------------------------------------------------------------
* vmove moves the rise of reference edge kmove after the release by
* dmove (negative for early), a pulse in series between the moved edge
* and its place, so the level stays whole across both ramps.
.param kmove=1000 dmove=0
vref src s1 pulse(0 {vdd} {tref} 50p 50p 1.95n 4n)
vmove s1 0 pulse(0 {vdd*(dmove<0 ? 1 : -1)*(abs(dmove)>0 ? 1 : 0)}
+ {tref+4n*(ceil((trel-tref)/4n)+kmove)+min(dmove,0)} 50p 50p {max(abs(dmove)-50p, 1p)} 1000n)
rsrc src refin {50*rfactor}
cpad refin 0 {20f*cfactor}

* ------------------------------------------------------------------
* Codes held by the logic during the run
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
vinj injen 0 pwl(0 {vdd*inj*(1-release)} {tinj} {vdd*inj*(1-release)} {tinj+20p} {vdd*inj})
vhold hold 0 pwl(0 {vdd*release} {trel} {vdd*release} {trel+20p} 0)
vpre pre 0 0
vacq acq 0 0
vswap swap 0 0

* ------------------------------------------------------------------
* Control voltage clamp for the free ring's step floor
* ------------------------------------------------------------------
* With clamp set, 1 ohm holds vctrl at vc0 so that the ring's periods
* move only with the step. Otherwise 1 TOhm leaves it free.
vclamp vclamp 0 {vc0}
rclamp vctrl vclamp {1/(clamp+1e-12)}

* ------------------------------------------------------------------
* IP and its loads
* ------------------------------------------------------------------
xdut refin ckout p0 p1 p2 p3 p4 b0 b1 b2 b3 t0 t1 t2 t3 t4 en injen hold acq pre swap sign oow divout refck vctrl vdd 0 mdll
csw ckout 0 {20f*cfactor}
xsg sign sgo vdd 0 loadgate
.subckt loadgate a y vdd vss
.param ja=7.29e-16 jp=5.4e-8
Np y a vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nn y a vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
.ends

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
* The run starts from an operating point with the ring's phases and
* vctrl held, so the bias lines, the pump's up servo and its dummy
* follower start settled, as they are after the band search. From uic
* the servo's 2 pF gate took about 10 ns and moved vctrl by 5 mV at the
* start. The PFD's states are guessed cleared, which the operating point
* at ff needed in the pump's benches.
.ic v(vctrl)={vc0} v(xdut.ph1)=0 v(xdut.ph2)={vdd} v(xdut.ph3)=0
.nodeset v(xdut.xpfd.set_up)=0 v(xdut.xpfd.set_dn)=0 v(xdut.xpfd.rst)=0
+ v(xdut.xpfd.stateb_up)={vdd} v(xdut.xpfd.stateb_dn)={vdd}
.tran 1p {tstop} 0 {tmax}
.meas tran loop_idd avg i(vdd) from={tpower} to={tstop}

.control
run
wrdata loop.txt v(refck) v(xdut.refg) v(xdut.ph3) v(ckout) v(vctrl) v(xdut.sel) v(sign) v(xdut.ph2) v(divout) v(hold) v(oow)
quit
.endc
.end
