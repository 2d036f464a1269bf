* ------------------------------------------------------------------
* mdll.spice  olive-mdll top level, blocks and their wire loads
* ------------------------------------------------------------------

.subckt mdll refin ckout p0 p1 p2 p3 p4 b0 b1 b2 b3 t0 t1 t2 t3 t4 en injen hold acq pre swap sign oow divout refck vctrl vdd vss

* ------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------
xrefrx  refin refck vdd vss refrx
xbias   vctrl en vbn vbp icp vdd vss bias
xring   rgb refg sel selb ph1 ph2 ph3 fbr fbr2 vbn vbp b0 b1 b2 b3 vdd vss ring
xdiv    ph2 p0 p1 p2 p3 p4 divout vdd vss divider
xretime divout injen hold acq ph1 ph2 fbr fbr2 refck sel selb selp selr rgb oow vbn vbp vdd vss retime
xpfd    refg ph3 selp selr up upb dn dnb vdd vss pfd
xcp     up upb dn dnb t0 t1 t2 t3 t4 icp pre vctrl vdd vss cp
xsaff   refg ph3 selp swap sign signb vdd vss saff
xout    ph1 ckout vdd vss outbuf

* ------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------
Cw_refck  refck  vss {1f*wire*cfactor}
Cw_vbn    vbn    vss {1f*wire*cfactor}
Cw_vbp    vbp    vss {1f*wire*cfactor}
Cw_icp    icp    vss {1f*wire*cfactor}
Cw_refg   refg   vss {1f*wire*cfactor}
Cw_sel    sel    vss {1f*wire*cfactor}
Cw_selb   selb   vss {1f*wire*cfactor}
Cw_selp   selp   vss {1f*wire*cfactor}
Cw_selr   selr   vss {1f*wire*cfactor}
Cw_ph1    ph1    vss {1f*wire*cfactor}
Cw_ph2    ph2    vss {1f*wire*cfactor}
Cw_ph3    ph3    vss {1f*wire*cfactor}
Cw_fbr    fbr    vss {1f*wire*cfactor}
Cw_fbr2   fbr2   vss {1f*wire*cfactor}
Cw_rgb    rgb    vss {1f*wire*cfactor}
Cw_divout divout vss {1f*wire*cfactor}
Cw_up     up     vss {1f*wire*cfactor}
Cw_upb    upb    vss {1f*wire*cfactor}
Cw_dn     dn     vss {1f*wire*cfactor}
Cw_dnb    dnb    vss {1f*wire*cfactor}
Cw_vctrl  vctrl  vss {1f*wire*cfactor}
Cw_sign   sign   vss {1f*wire*cfactor}
Cw_signb  signb  vss {1f*wire*cfactor}
Cw_acq    acq    vss {1f*wire*cfactor}
Cw_oow    oow    vss {1f*wire*cfactor}
Cw_ckout  ckout  vss {1f*wire*cfactor}
.ends mdll
