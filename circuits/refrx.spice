* ------------------------------------------------------------------
* refrx.spice  reference receiver inverter chain
* ------------------------------------------------------------------
.subckt refrx in out vdd vss
.param ja=7.29e-16 jp=5.4e-8

* First stage
* The pad edge is slow (50 ps, about 14 mV/ps), so every 1 mV rms of
* noise at this input adds about 0.07 ps rms of jitter. This stage is
* made large for low noise and hands the next stage an edge of a few ps,
* where noise hardly matters.
Nin_p  mid in  vdd vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}       $ 8 fins: low noise, 1 fF on the pad
Nin_n  mid in  vss vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}       $ 8 fins: threshold near vdd/2 with the pmos

* Output stage
Nout_p out mid vdd vdd pmos_lvt nfin=24 l=20n asej={24*ja} adej={24*ja} psej={25*jp} pdej={25*jp}  $ 24 fins: 20-80% edges near 7 ps into 6 fF
Nout_n out mid vss vss nmos_lvt nfin=24 l=20n asej={24*ja} adej={24*ja} psej={25*jp} pdej={25*jp}  $ 24 fins: as pmos, equal edges

Cw_mid mid vss {0.15f*wire*cfactor}

.ends refrx
