* ------------------------------------------------------------------
* mdll.spice  top of the sheet tests, a pair and a leaf
* ------------------------------------------------------------------

.subckt mdll a y vdd vss
xpair a m vdd vss pair
xone  m y vdd vss leaf
.ends mdll

.subckt pair a y vdd vss
.param k=1
x1 a m vdd vss leaf
x2 m y vdd vss leaf k={k}
Nk y vdd vss vss nmos_lvt nfin=4 l=20n
.ends pair
