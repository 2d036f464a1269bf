* ------------------------------------------------------------------
* bias.spice  control voltage to ring and pump currents
* ------------------------------------------------------------------
* The ring current is a fixed part set by rf plus a part set by
* vctrl through a degenerated nmos, so vctrl tunes about +-10% and the
* bands do the rest. The pump reference on icp is mirrored from the
* same current, so pump current follows the ring.

.subckt bias vctrl en vbn vbp icp vdd vss
.param ja=7.29e-16 jp=5.4e-8

* ------------------------------------------------------------------
* Current sum into the pmos diode
* ------------------------------------------------------------------
Npd vbp vbp vdd vdd pmos_lvt nfin=8 l=40n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}    $ diode, same size as a ring starve device
Rf vbp xf {4k*rfactor}                                                                       $ fixed part of the ring current
Nfe xf en vss vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}      $ enable, small drop
Nv vbp vctrl xv vss nmos_lvt nfin=8 l=40n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}    $ tuning part, long for a smooth slope
Rv xv xe {1k*rfactor}                                                                        $ degeneration, linear tuning
Nve xe en vss vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}

* ------------------------------------------------------------------
* Mirror to the nmos side
* ------------------------------------------------------------------
Npm vbn vbp vdd vdd pmos_lvt nfin=8 l=40n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}    $ copies the diode current one to one
Nnd vbn vbn vss vss nmos_lvt nfin=8 l=40n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}    $ diode, same size as a ring starve device

* ------------------------------------------------------------------
* Pump reference
* ------------------------------------------------------------------
Nicp icp vbn vss vss nmos_lvt nfin=2 l=40n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}  $ a quarter of the diode current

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
.ends bias
