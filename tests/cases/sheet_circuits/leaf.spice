* ------------------------------------------------------------------
* leaf.spice  two devices, one of them at twice the minimum length
* ------------------------------------------------------------------

.subckt leaf a y vdd vss
Np y a vdd vdd pmos_lvt nfin=3 l=20n   $ 3 fins, 3 sites
Nn y a vss vss nmos_lvt
+ nfin=2 l=40n                         $ 2 fins, 4 sites
Cy y vss 1f
.ends leaf
