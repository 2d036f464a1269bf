ring impulse sensitivity from charge kicks
* ------------------------------------------------------------------
* isf.sp  ring phase shift per kick charge, three nodes
* ------------------------------------------------------------------
.param band=6 vc=0.36 per=250p charge=0.5f kicks=16 settle=2 warm=6n
.param spacing={1p*floor((settle+1/kicks)*per/1p+0.5)} peak={charge/2p}
.option method=trap

* ------------------------------------------------------------------
* Ring, bias and loads as the ring bench
* ------------------------------------------------------------------
vdd  vdd   0 {vdd}
vctl vctrl 0 {vc}
ven  en    0 {vdd}
vb0  b0    0 {vdd*(band-2*floor(band/2))}
vb1  b1    0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2  b2    0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3  b3    0 {vdd*floor(band/8)}
vsel sel   0 0
vselb selb 0 {vdd}
vrgb rgb   0 {vdd}
vicp icp   0 0.35
xbias vctrl en vbn vbp icp vdd 0 bias
xring rgb refg sel selb ph1 ph2 ph3 fbr fbr2 vbn vbp b0 b1 b2 b3 vdd 0 ring
xl1 ph1  l1 vdd 0 loadinv fins=4        $ outbuf 4, retimer 4
xl2 ph2  l2 vdd 0 loadinv fins=12       $ divider 4, retimer 19
xl3 ph3  l3 vdd 0 loadinv fins=11       $ PFD 10, flop switches 12
xlg refg lg vdd 0 loadinv fins=11       $ PFD 10, flop switches 12
xlr fbr  lr vdd 0 loadinv fins=8        $ retimer 16
xls fbr2 ls vdd 0 loadinv fins=3        $ retimer 6
cw1 ph1  0 {1f*wire*cfactor}
cw2 ph2  0 {1f*wire*cfactor}
cw3 ph3  0 {1f*wire*cfactor}
cwr fbr  0 {1f*wire*cfactor}
cws fbr2 0 {1f*wire*cfactor}
cwg refg 0 {1f*wire*cfactor}
cwb rgb  0 {1f*wire*cfactor}
.subckt loadinv a y vdd vss fins=2
.param ja=7.29e-16 jp=5.4e-8
Np y a vdd vdd pmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
Nn y a vss vss nmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
.ends

* ------------------------------------------------------------------
* Kicks
* ------------------------------------------------------------------
* Each node in turn takes a train of kicks, one every settle + 1/kicks
* periods, so successive kicks step through the cycle. A pulse width of
* 0 means the whole run in ngspice, so each kick has a 1 ps top. The
* spacing is rounded to 1 ps because unrounded, two breakpoints fell
* within 1e-24 s and the run stopped with a time step too small.
ik1 0 ph1 pulse(0 {peak} {warm} 1p 1p 1p {spacing} {kicks})
ik2 0 ph2 pulse(0 {peak} {warm+kicks*spacing} 1p 1p 1p {spacing} {kicks})
ik3 0 ph3 pulse(0 {peak} {warm+2*kicks*spacing} 1p 1p 1p {spacing} {kicks})

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
* The operating point sets the bias before the ring starts, and the
* ring's own kickback on the bias still moves its period by 0.03% over
* the first 5 ns, so the kicks wait for warm.
.ic v(ph1)=0 v(ph2)={vdd} v(ph3)=0
.tran 1p {warm+3*kicks*spacing+4*per} 0 {per/200}
.save v(ph3) @ik1[current] @ik2[current] @ik3[current]

.control
run
wrdata isf.txt v(ph3) @ik1[current] @ik2[current] @ik3[current]
quit
.endc
.end
