ring stage noise at points of one cycle
* ------------------------------------------------------------------
* noise.sp  stage current noise over one ring cycle
* ------------------------------------------------------------------
.param band=6 vc=0.36 per=250p points=32 tsample=2.5n
.csparam points={points}
.csparam vsup={vdd}
.csparam tsample={tsample}
.csparam per_s={per}
.option method=trap

.subckt loadinv a y vdd vss fins=2
.param ja=7.29e-16 jp=5.4e-8
Np y a vdd vdd pmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
Nn y a vss vss nmos_lvt nfin={fins} l=20n asej={fins*ja} adej={fins*ja} psej={(fins+1)*jp} pdej={(fins+1)*jp}
.ends

* ------------------------------------------------------------------
* Shared controls
* ------------------------------------------------------------------
vb0  b0  0 {vdd*(band-2*floor(band/2))}
vb1  b1  0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2  b2  0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3  b3  0 {vdd*floor(band/8)}
vsel sel 0 0
vnin nin 0 0 ac 1
rnin nin 0 1k

* ------------------------------------------------------------------
* Free ring, as the ring bench
* ------------------------------------------------------------------
vdda   vdda   0 {vdd}
vctla  vctrla 0 {vc}
vena   ena    0 {vdd}
vselba selba  0 {vdd}
vrgba  rgba   0 {vdd}
vicpa  icpa   0 0.35
xbias vctrla ena vbn vbp icpa vdda 0 bias
xring rgba refg sel selba ph1 ph2 ph3 fbr fbr2 vbn vbp b0 b1 b2 b3 vdda 0 ring
xl1 ph1  l1 vdda 0 loadinv fins=4       $ outbuf 4, retimer 4
xl2 ph2  l2 vdda 0 loadinv fins=12      $ divider 4, retimer 19
xl3 ph3  l3 vdda 0 loadinv fins=11      $ PFD 10, flop switches 12
xlg refg lg vdda 0 loadinv fins=11      $ PFD 10, flop switches 12
xlr fbr  lr vdda 0 loadinv fins=8       $ retimer 16
xls fbr2 ls vdda 0 loadinv fins=3       $ retimer 6
cw1 ph1  0 {1f*wire*cfactor}
cw2 ph2  0 {1f*wire*cfactor}
cw3 ph3  0 {1f*wire*cfactor}
cwr fbr  0 {1f*wire*cfactor}
cws fbr2 0 {1f*wire*cfactor}
cwg refg 0 {1f*wire*cfactor}
cwb rgba 0 {1f*wire*cfactor}

* ------------------------------------------------------------------
* Held ring, unpowered during the run
* ------------------------------------------------------------------
* Each node is held at the free ring's value at one point of the cycle,
* and the current noise into its holding source is what that stage's
* switching current carries there. The ideal bias keeps the shared bias
* noise out, since noise_bias.sp takes it with its correlation.
vddh   vddh  0 0
vselbh selbh 0 0
vrgbh  rgbh  0 0
vbnh   vbnh  0 0 ac 0
vbph   vbph  0 0 ac 0
xringh rgbh refgh sel selbh h1 h2 h3 fbrh fbr2h vbnh vbph b0 b1 b2 b3 vddh 0 ring
vh1 h1 0 0
vh2 h2 0 0
vh3 h3 0 0
hs1 s1 0 vh1 1
hs2 s2 0 vh2 1
hs3 s3 0 vh3 1

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
* Steps of a hundredth of a period are enough to place the points.
.ic v(ph1)=0 v(ph2)={vdd} v(ph3)=0
.tran {per/100} {tsample} 0 {per/100}

.control
run

* cycle points
let look = tsample - 3*per_s
let vhalf = vsup/2
meas tran rise_a when v(ph3)=$&vhalf rise=1 td=$&look
meas tran rise_b when v(ph3)=$&vhalf rise=2 td=$&look
meas tran vbn_mean avg v(vbn) from=$&rise_a to=$&rise_b
meas tran vbp_mean avg v(vbp) from=$&rise_a to=$&rise_b
let period = rise_b - rise_a
echo "noise_period $&period"
echo "noise_bias_point $&vbn_mean $&vbp_mean"
setplot const
let held1 = vector(points)
let held2 = vector(points)
let held3 = vector(points)
let i = 0
while i < points
  let t = tran1.rise_a + i*tran1.period/points
  setplot tran1
  meas tran at1 find v(ph1) at=$&const.t
  meas tran at2 find v(ph2) at=$&const.t
  meas tran at3 find v(ph3) at=$&const.t
  setplot const
  let v1 = tran1.at1
  let v2 = tran1.at2
  let v3 = tran1.at3
  let held1[i] = v1
  let held2[i] = v2
  let held3[i] = v3
  echo "noise_point $&i $&v1 $&v2 $&v3"
  let i = i + 1
end

* Free ring off, held ring on at the free ring's mean bias. With the
* free ring powered, every operating point took seconds of gmin
* stepping, because the ring has no stable DC point.
let bias_n = tran1.vbn_mean
let bias_p = tran1.vbp_mean
foreach source vdda vctla vena vselba vrgba vicpa
  alter $source dc = 0
end
foreach source vddh vselbh vrgbh
  alter $source dc = $&vsup
end
alter vbnh dc = $&bias_n
alter vbph dc = $&bias_p
destroy all
setplot const

* Stage spectra and bias slopes at each point. One ac run gives both
* slopes, vbn driven in phase and vbp in quadrature, because at 1 kHz
* the held currents are real.
alter vbnh acmag = 1
alter vbph acmag = 1
alter vbph acphase = 90
let i = 0
while i < points
  let v1 = held1[i]
  let v2 = held2[i]
  let v3 = held3[i]
  alter vh1 dc = $&v1
  alter vh2 dc = $&v2
  alter vh3 dc = $&v3
  foreach node 1 2 3
    noise v(s$node) vnin dec 4 1e3 1e10
    setplot previous
    let m = 0
    while m < length(frequency)
      let f = frequency[m]
      let d = onoise_spectrum[m]
      echo "noise_stage $&const.i $node $&f $&d"
      let m = m + 1
    end
    destroy all
    setplot const
  end
  ac lin 1 1e3 1e3
  let gn1 = real(i(vh1))
  let gn2 = real(i(vh2))
  let gn3 = real(i(vh3))
  let gp1 = imag(i(vh1))
  let gp2 = imag(i(vh2))
  let gp3 = imag(i(vh3))
  echo "noise_slope $&const.i $&gn1 $&gn2 $&gn3 $&gp1 $&gp2 $&gp3"
  destroy all
  setplot const
  let i = i + 1
end
quit
.endc
.end
