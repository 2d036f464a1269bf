bias and pump noise at the lock point
* ------------------------------------------------------------------
* noise_bias.sp  shared bias noise and pump current noise
* ------------------------------------------------------------------
.param band=6 vc=0.36 code=16

* ------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------
vdd   vdd  0 {vdd}
vctl  vctrl 0 {vc} ac 0
ven   en   0 {vdd}
vb0   b0   0 {vdd*(band-2*floor(band/2))}
vb1   b1   0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2   b2   0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3   b3   0 {vdd*floor(band/8)}
vsel  sel  0 0
vselb selb 0 {vdd}
vrgb  rgb  0 {vdd}
vt0   t0   0 {vdd*(code-2*floor(code/2))}
vt1   t1   0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2   t2   0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3   t3   0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4   t4   0 {vdd*floor(code/16)}
vup   up   0 {vdd}
vupb  upb  0 0
vdn   dn   0 {vdd}
vdnb  dnb  0 0
vpre  pre  0 0
vnin  nin  0 0 ac 1
rnin  nin  0 1k

* ------------------------------------------------------------------
* Bias with a held ring as its load
* ------------------------------------------------------------------
xbias vctrl en vbn vbp icp vdd 0 bias
vicp icp 0 0.35
xring rgb refg sel selb c1 c2 c3 fbr fbr2 vbn vbp b0 b1 b2 b3 vdd 0 ring
vc1 c1 0 0
vc2 c2 0 {vdd}
vc3 c3 0 0
esumn sumn 0 vbn 0 1
esum  sum  sumn vbp 0 1
Cw_vbn vbn 0 {1f*wire*cfactor}
Cw_vbp vbp 0 {1f*wire*cfactor}

* ------------------------------------------------------------------
* Pump on its own bias copy
* ------------------------------------------------------------------
* Up and down are both on, as for coincident edges at lock.
xbiasp vctrl en vbnp vbpp icpp vdd 0 bias
xcp up upb dn dnb t0 t1 t2 t3 t4 icpp pre cpout vdd 0 cp
vcp cpout 0 {vc}
hcp scp 0 vcp 1
Cw_icpp icpp 0 {1f*wire*cfactor}

* ------------------------------------------------------------------
* Spectra and bias gain
* ------------------------------------------------------------------
* The sum's spectrum gives the correlation of vbn and vbp, which move
* in opposite directions for a change of the bias current.
.control
foreach out vbn vbp sum scp
  noise v($out) vnin dec 2 1e3 1e10
  setplot previous
  let m = 0
  while m < length(frequency)
    let f = frequency[m]
    let d = onoise_spectrum[m]
    echo "noise_bias $out $&f $&d"
    let m = m + 1
  end
  destroy all
  setplot const
end
alter vctl acmag = 1
ac lin 1 1e3 1e3
let gain_n = real(v(vbn))
let gain_p = real(v(vbp))
echo "noise_bias_gain $&gain_n $&gain_p"
quit
.endc
.end
