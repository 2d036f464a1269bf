* ------------------------------------------------------------------
* divider.spice  programmable divider, N = 8 to 31
* ------------------------------------------------------------------
* With p4 low, ext2 holds the third cell's modin high, so that cell
* ends the chain and the fourth cell runs idle.

.subckt divider clk p0 p1 p2 p3 p4 out vdd vss
.param ja=7.29e-16 jp=5.4e-8

* ------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------
Npk1 clk1 clk vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}          $ 2 fins: the ring stage sees one small gate
Nnk1 clk1 clk vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}          $ 2 fins: as Npk1
Npk2 clk2 clk1 vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}         $ 4 fins: fanout under three into the first cell's 22 clock fins
Nnk2 clk2 clk1 vss vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}         $ 4 fins: as Npk2

* ------------------------------------------------------------------
* Cell chain
* ------------------------------------------------------------------
X0 clk2   mod1 p0  out  clk3  vdd vss div23
X1 clk3   mod2 p1  mod1 clk4  vdd vss div23
X2 clk4   ext2 p2  mod2 clk5  vdd vss div23
X3 clk5   vdd  p3  mod3 clk6  vdd vss div23

* ------------------------------------------------------------------
* Range extension, ext2 = mod3 or not p4
* ------------------------------------------------------------------
Npe1 mod3b mod3 vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}        $ 1 fin: the last cells run at a quarter of the clock or less
Nne1 mod3b mod3 vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}        $ 1 fin: as Npe1
Npe2 ext2 mod3b vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}        $ 1 fin: ext2 has a whole third-cell cycle to settle
Npe3 ext2 p4 vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}           $ 1 fin: p4 is static
Nne2 ext2 mod3b nes vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}        $ 1 fin: as Npe2
Nne3 nes p4 vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}            $ 1 fin: as Npe3

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_clk1  clk1  vss {0.15f*wire*cfactor}
Cw_clk2  clk2  vss {0.15f*wire*cfactor}
Cw_clk3  clk3  vss {0.15f*wire*cfactor}
Cw_clk4  clk4  vss {0.15f*wire*cfactor}
Cw_clk5  clk5  vss {0.15f*wire*cfactor}
Cw_clk6  clk6  vss {0.15f*wire*cfactor}
Cw_mod1  mod1  vss {0.15f*wire*cfactor}
Cw_mod2  mod2  vss {0.15f*wire*cfactor}
Cw_mod3  mod3  vss {0.15f*wire*cfactor}
Cw_mod3b mod3b vss {0.15f*wire*cfactor}
Cw_ext2  ext2  vss {0.15f*wire*cfactor}
Cw_nes   nes   vss {0.15f*wire*cfactor}
.ends
