* ------------------------------------------------------------------
* outbuf.spice  tapered driver for the sampling-switch gate
* ------------------------------------------------------------------
.subckt outbuf in out vdd vss
.param ja=7.29e-16 jp=5.4e-8

* Taper of about 3 per stage from the ring's 2-fin limit to 21 fF
Ns1_p n1  in vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: largest load the ring stage takes
Ns1_n n1  in vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}       $ 2 fins: largest load the ring stage takes
Ns2_p n2  n1 vdd vdd pmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}       $ 6 fins: taper of 3
Ns2_n n2  n1 vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}       $ 6 fins: taper of 3
Ns3_p n3  n2 vdd vdd pmos_lvt nfin=18 l=20n asej={18*ja} adej={18*ja} psej={19*jp} pdej={19*jp}  $ 18 fins: taper of 3
Ns3_n n3  n2 vss vss nmos_lvt nfin=18 l=20n asej={18*ja} adej={18*ja} psej={19*jp} pdej={19*jp}  $ 18 fins: taper of 3
Ns4_p out n3 vdd vdd pmos_lvt nfin=54 l=20n asej={54*ja} adej={54*ja} psej={55*jp} pdej={55*jp}  $ 54 fins: taper of 3 into 21 fF
Ns4_n out n3 vss vss nmos_lvt nfin=54 l=20n asej={54*ja} adej={54*ja} psej={55*jp} pdej={55*jp}  $ 54 fins: taper of 3 into 21 fF

Cw_n1 n1 vss {0.15f*wire*cfactor}
Cw_n2 n2 vss {0.15f*wire*cfactor}
Cw_n3 n3 vss {0.15f*wire*cfactor}

.ends outbuf
