* ------------------------------------------------------------------
* bias.spice  control voltage to ring and pump currents
* ------------------------------------------------------------------
* The ring current is a fixed part set by rf plus a part set by
* vctrl through a degenerated nmos. Over 0.25 to 0.45 V vctrl tunes
* band 0 by about +-7% at ss and +-14% at ff, and the bands do the rest.

.subckt bias vctrl en vbn vbp icp vdd vss
.param ja=7.29e-16 jp=5.4e-8 rref=12k

* ------------------------------------------------------------------
* Current sum into the pmos diode
* ------------------------------------------------------------------
Npd vbp vbp vdd vdd pmos_lvt nfin=8 l=40n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}    $ diode, length of a ring starve device
Rf vbp xf {7k*rfactor}                                                                       $ fixed part, small so that vctrl tunes ss enough
Nfe xf en vss vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}      $ enable, small drop
Nv vbp vctrl xv vss nmos_lvt nfin=16 l=40n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}  $ tuning part, long for a smooth slope
Rv xv xe {500*rfactor}                                                                       $ degeneration, linear tuning
Nve xe en vss vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}

* ------------------------------------------------------------------
* Mirror to the nmos side
* ------------------------------------------------------------------
Npm vbn vbp vdd vdd pmos_lvt nfin=8 l=40n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}    $ copies the diode current one to one
Nnd vbn vbn vss vss nmos_lvt nfin=8 l=40n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}    $ diode, length of a ring starve device

* ------------------------------------------------------------------
* Pump reference
* ------------------------------------------------------------------
* The ring's gain per volt follows its tuning device's gm/I, near
* 1/(n kT/q), so the pump current comes from a beta multiplier, about
* n kT/q ln(K)/R, and their product holds the loop gain within 1.3
* times over the corners. A pump current mirrored from the ring's
* current followed the tuning gm instead, 3.6 times from ss to ff.
Nr1  vr  vr  vss vss nmos_lvt nfin=4  l=40n asej={4*ja}  adej={4*ja}  psej={5*jp}  pdej={5*jp}   $ diode, 1.7 uA a fin, near weak inversion
Nr2  vq  vr  xr  vss nmos_lvt nfin=32 l=40n asej={32*ja} adej={32*ja} psej={33*jp} pdej={33*jp}  $ K = 8
Rr   xr  vss {rref*rfactor}                                                                   $ n kT/q ln 8 over rref
Npq  vq  vq  vdd vdd pmos_lvt nfin=8  l=40n asej={8*ja}  adej={8*ja}  psej={9*jp}  pdej={9*jp}   $ pmos mirror, one to one
Npr  vr  vq  vdd vdd pmos_lvt nfin=8  l=40n asej={8*ja}  adej={8*ja}  psej={9*jp}  pdej={9*jp}   $ pmos mirror, one to one
Nicp icp vr  vss vss nmos_lvt nfin=6  l=40n asej={6*ja}  adej={6*ja}  psej={7*jp}  pdej={7*jp}   $ 1.5 times the multiplier's current, about 10 uA

* start-up: sg stays high until vr rises, and pulls vq down through Nst
Nsi  sg  vr  vss vss nmos_lvt nfin=8  l=20n asej={8*ja}  adej={8*ja}  psej={9*jp}  pdej={9*jp}   $ pulls sg low once vr is up
Nsp1 sg  vss s1  vdd pmos_lvt nfin=1  l=40n asej={1*ja}  adej={1*ja}  psej={2*jp}  pdej={2*jp}   $ weak pull-up of four in series
Nsp2 s1  vss s2  vdd pmos_lvt nfin=1  l=40n asej={1*ja}  adej={1*ja}  psej={2*jp}  pdej={2*jp}   $ as Nsp1
Nsp3 s2  vss s3  vdd pmos_lvt nfin=1  l=40n asej={1*ja}  adej={1*ja}  psej={2*jp}  pdej={2*jp}   $ as Nsp1
Nsp4 s3  enb vdd vdd pmos_lvt nfin=1  l=40n asej={1*ja}  adej={1*ja}  psej={2*jp}  pdej={2*jp}   $ as Nsp1, off while disabled
Nsoff sg enb vss vss nmos_lvt nfin=1  l=20n asej={1*ja}  adej={1*ja}  psej={2*jp}  pdej={2*jp}   $ no start-up current while disabled
Nst  vq  sg  vr  vss nmos_lvt nfin=1  l=20n asej={1*ja}  adej={1*ja}  psej={2*jp}  pdej={2*jp}   $ injects current into the diode at start
Nroff vr enb vss vss nmos_lvt nfin=2 l=20n asej={2*ja}  adej={2*ja}  psej={3*jp}  pdej={3*jp}   $ holds the reference off while disabled

* ------------------------------------------------------------------
* Disable
* ------------------------------------------------------------------
Nen enb en vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Npen enb en vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Npoff vbp en vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp} $ holds the ring off while disabled
Nnoff vbn enb vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}

* The reference stage switches on the ring's bias once a cycle. Without
* these its kick slowed the next ring edges by about 1 ps. They go to
* ground rather than to vdd because a capacitor on a supply node broke
* the restarts from a saved state under uic.
Cdn vbn vss {100f*cfactor}
Cdp vbp vss {100f*cfactor}
Cw_xf xf vss {0.15f*wire*cfactor}
Cw_xv xv vss {0.15f*wire*cfactor}
Cw_xe xe vss {0.15f*wire*cfactor}
Cw_enb enb vss {0.15f*wire*cfactor}
Cw_vr vr vss {0.15f*wire*cfactor}
Cw_vq vq vss {0.15f*wire*cfactor}
Cw_xr xr vss {0.15f*wire*cfactor}
Cw_sg sg vss {0.15f*wire*cfactor}
.ends bias
