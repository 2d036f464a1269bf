* ------------------------------------------------------------------
* cp.spice  current-steering charge pump with imbalance trim
* ------------------------------------------------------------------
.subckt cp up upb dn dnb t0 t1 t2 t3 t4 icp pre vctrl vdd vss
.param ja=7.29e-16 jp=5.4e-8

* The pmos sources run at 0.2 uA a fin, the nmos mirror and down source at
* 0.05 uA a fin and every cascode at 0.5 uA a fin. Each branch has the same
* switch (or an always-on copy of it) between source and cascode, so the
* mirror ratios are the fin ratios. The steering switches sit below the
* sources, so the node that changes branch stays at one voltage and each
* cascode drain stays on its own output. A switch after the cascode would
* carry its node between the dummy level and vctrl every cycle, about
* 0.35 fC at the window ends.

* ------------------------------------------------------------------
* Reference and cascode bias
* ------------------------------------------------------------------
* the bias block sinks Iref from icp, the gate and drain of this cascoded diode
* 50 fins, twice minimum length: 10 uA, matching
Nref ref_s icp vdd vdd pmos_lvt nfin=50 l=40n asej={50*ja} adej={50*ja} psej={51*jp} pdej={51*jp}
* 8 fins: always-on copy of the up switch at half the current
Nref_sw ref_c vss ref_s vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 20 fins: cascode density
Nref_cas icp cas_p ref_c vdd pmos_lvt nfin=20 l=40n asej={20*ja} adej={20*ja} psej={21*jp} pdej={21*jp}

* pmos cascode gate from two stacked diodes at 2.4 uA; the density ratio to
* the cascodes leaves the sources 70 to 115 mV of headroom over the corners.
* A shift of cas_p moves the pump's balance, so this bias is sized for
* matching, not for its current.
* 2 fins: diode stack
Ncas_p1 cas_p_s cas_p vdd vdd pmos_lvt nfin=2 l=40n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 2 fins: diode stack
Ncas_p2 cas_p cas_p cas_p_s vdd pmos_lvt nfin=2 l=40n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 48 fins: 2.4 uA from the nmos mirror, in weak inversion, where its
* threshold moved the balance 1.6 ps a sigma at 6 fins
Ncas_p_sink cas_p mirror vss vss nmos_lvt nfin=48 l=40n asej={48*ja} adej={48*ja} psej={49*jp} pdej={49*jp}

* nmos cascode gate, the same way at 1.6 uA
* 8 fins: 1.6 uA from the reference
Ncas_n_src cas_n icp vdd vdd pmos_lvt nfin=8 l=40n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 1 fin: diode stack
Ncas_n1 cas_n cas_n cas_n_s vss nmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
* 1 fin: diode stack
Ncas_n2 cas_n_s cas_n vss vss nmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* ------------------------------------------------------------------
* Up source: base 0.52 Icp and trim legs of 0.03 to 0.48 Icp
* ------------------------------------------------------------------
* One source fin is 0.01 Icp, so code 16 (base and t4 leg) is 100 fins and
* 20 uA.

* base, 4 x 13 fins, twice minimum length: 52 fins for matching
Nbase1 up_src icp vdd vdd pmos_lvt nfin=13 l=40n asej={13*ja} adej={13*ja} psej={14*jp} pdej={14*jp}
Nbase2 up_src icp vdd vdd pmos_lvt nfin=13 l=40n asej={13*ja} adej={13*ja} psej={14*jp} pdej={14*jp}
Nbase3 up_src icp vdd vdd pmos_lvt nfin=13 l=40n asej={13*ja} adej={13*ja} psej={14*jp} pdej={14*jp}
Nbase4 up_src icp vdd vdd pmos_lvt nfin=13 l=40n asej={13*ja} adej={13*ja} psej={14*jp} pdej={14*jp}

* legs: 3, 6, 12, 2 x 12 and 4 x 12 fins for 0.03 to 0.48 Icp
Nleg0 leg0 icp vdd vdd pmos_lvt nfin=3 l=40n asej={3*ja} adej={3*ja} psej={4*jp} pdej={4*jp}
Nleg1 leg1 icp vdd vdd pmos_lvt nfin=6 l=40n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
Nleg2 leg2 icp vdd vdd pmos_lvt nfin=12 l=40n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
Nleg3a leg3 icp vdd vdd pmos_lvt nfin=12 l=40n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
Nleg3b leg3 icp vdd vdd pmos_lvt nfin=12 l=40n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
Nleg4a leg4 icp vdd vdd pmos_lvt nfin=12 l=40n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
Nleg4b leg4 icp vdd vdd pmos_lvt nfin=12 l=40n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
Nleg4c leg4 icp vdd vdd pmos_lvt nfin=12 l=40n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
Nleg4d leg4 icp vdd vdd pmos_lvt nfin=12 l=40n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}

* leg switches, about 10 mV drop at the leg current
* 1 fin: 0.6 uA
Nleg0_sw up_src trimb0 leg0 vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
* 1 fin: 1.2 uA
Nleg1_sw up_src trimb1 leg1 vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
* 2 fins: 2.4 uA
Nleg2_sw up_src trimb2 leg2 vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 4 fins: 4.8 uA
Nleg3_sw up_src trimb3 leg3 vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 8 fins: 9.6 uA
Nleg4_sw up_src trimb4 leg4 vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}

* trim inverters
* 1 fin: static levels
Ntrim0_p trimb0 t0 vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ntrim0_n trimb0 t0 vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ntrim1_p trimb1 t1 vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ntrim1_n trimb1 t1 vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ntrim2_p trimb2 t2 vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ntrim2_n trimb2 t2 vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ntrim3_p trimb3 t3 vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ntrim3_n trimb3 t3 vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ntrim4_p trimb4 t4 vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Ntrim4_n trimb4 t4 vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* steering switches and cascodes
* 16 fins: 10 mV drop at 20 uA; the drop moves with the code and costs
* trim step, so it is kept small
Nup_sw up_v upb up_src vdd pmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 16 fins: equal to the vctrl branch
Nup_dsw up_d up up_src vdd pmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 40 fins, twice minimum length: cascode density at 20 uA
Nup_cas vctrl cas_p up_v vdd pmos_lvt nfin=40 l=40n asej={40*ja} adej={40*ja} psej={41*jp} pdej={41*jp}
* 40 fins: equal to the vctrl branch
Nup_dcas dummy cas_p up_d vdd pmos_lvt nfin=40 l=40n asej={40*ja} adej={40*ja} psej={41*jp} pdej={41*jp}

* ------------------------------------------------------------------
* Down source through an nmos mirror
* ------------------------------------------------------------------
* 100 fins, twice minimum length: 20 uA into the nmos diode, matching
Ncopy copy_s icp vdd vdd pmos_lvt nfin=100 l=40n asej={100*ja} adej={100*ja} psej={101*jp} pdej={101*jp}
* 16 fins: always-on copy of the up switch
Ncopy_sw copy_c vss copy_s vdd pmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 40 fins: cascode density
Ncopy_cas copy_out cas_p copy_c vdd pmos_lvt nfin=40 l=40n asej={40*ja} adej={40*ja} psej={41*jp} pdej={41*jp}
* 16 fins: level shift that holds the copy cascode drain near the middle
* of the window, where the up cascode drain sits, for equal ratios there
Nshift copy_out copy_out mirror vss nmos_lvt nfin=16 l=40n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 40 fins: cascode density
Nmir_cas mirror cas_n mir_c vss nmos_lvt nfin=40 l=40n asej={40*ja} adej={40*ja} psej={41*jp} pdej={41*jp}
* 16 fins: always-on copy of the down switch
Nmir_sw mir_c vdd mir_s vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 400 fins, twice minimum length: diode matched to the down source. Both
* run in weak inversion, so their current mismatch falls only with fins.
Nmir mir_s mirror vss vss nmos_lvt nfin=400 l=40n asej={400*ja} adej={400*ja} psej={401*jp} pdej={401*jp}

* down source, steering switches and cascodes
* 400 fins, twice minimum length: 20 uA, matched to the diode
Ndn dn_src mirror vss vss nmos_lvt nfin=400 l=40n asej={400*ja} adej={400*ja} psej={401*jp} pdej={401*jp}
* 16 fins: the gate load matches the up switch, so the PFD halves see one
* load, and the nmos tail charge balances the pmos one
Ndn_sw dn_v dn dn_src vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 16 fins: equal to the vctrl branch
Ndn_dsw dn_d dnb dn_src vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 40 fins, twice minimum length: cascode density at 20 uA
Ndn_cas vctrl cas_n dn_v vss nmos_lvt nfin=40 l=40n asej={40*ja} adej={40*ja} psej={41*jp} pdej={41*jp}
* 40 fins: equal to the vctrl branch
Ndn_dcas dummy cas_n dn_d vss nmos_lvt nfin=40 l=40n asej={40*ja} adej={40*ja} psej={41*jp} pdej={41*jp}

* ------------------------------------------------------------------
* Dummy node and preset
* ------------------------------------------------------------------
* Divider to 0.375 V, the middle of the window, 5 kohm Thevenin; the trim
* imbalance moves it by at most 45 mV.
Rdummy_top dummy vdd {9.33k*rfactor}
Rdummy_bot dummy vss {10.77k*rfactor}

* preset switch to the dummy divider, so preset draws no current of its own
* 2 fins: settles 400 fF to the dummy level within a few ns
Npre_n vctrl pre dummy vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 2 fins: same
Npre_p vctrl preb dummy vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 1 fin: static level
Npreb_p preb pre vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Npreb_n preb pre vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* integrating capacitor, 400 fF until the loop is tuned
Cint vctrl vss {400f*cfactor}

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_ref_s     ref_s     vss {0.15f*wire*cfactor}
Cw_ref_c     ref_c     vss {0.15f*wire*cfactor}
Cw_cas_p     cas_p     vss {0.15f*wire*cfactor}
Cw_cas_p_s   cas_p_s   vss {0.15f*wire*cfactor}
Cw_cas_n     cas_n     vss {0.15f*wire*cfactor}
Cw_cas_n_s   cas_n_s   vss {0.15f*wire*cfactor}
Cw_up_src    up_src    vss {0.15f*wire*cfactor}
Cw_leg0      leg0      vss {0.15f*wire*cfactor}
Cw_leg1      leg1      vss {0.15f*wire*cfactor}
Cw_leg2      leg2      vss {0.15f*wire*cfactor}
Cw_leg3      leg3      vss {0.15f*wire*cfactor}
Cw_leg4      leg4      vss {0.15f*wire*cfactor}
Cw_trimb0    trimb0    vss {0.15f*wire*cfactor}
Cw_trimb1    trimb1    vss {0.15f*wire*cfactor}
Cw_trimb2    trimb2    vss {0.15f*wire*cfactor}
Cw_trimb3    trimb3    vss {0.15f*wire*cfactor}
Cw_trimb4    trimb4    vss {0.15f*wire*cfactor}
Cw_up_v      up_v      vss {0.15f*wire*cfactor}
Cw_up_d      up_d      vss {0.15f*wire*cfactor}
Cw_copy_s    copy_s    vss {0.15f*wire*cfactor}
Cw_copy_c    copy_c    vss {0.15f*wire*cfactor}
Cw_copy_out  copy_out  vss {0.15f*wire*cfactor}
Cw_mirror    mirror    vss {0.15f*wire*cfactor}
Cw_mir_c     mir_c     vss {0.15f*wire*cfactor}
Cw_mir_s     mir_s     vss {0.15f*wire*cfactor}
Cw_dn_src    dn_src    vss {0.15f*wire*cfactor}
Cw_dn_v      dn_v      vss {0.15f*wire*cfactor}
Cw_dn_d      dn_d      vss {0.15f*wire*cfactor}
Cw_dummy     dummy     vss {0.15f*wire*cfactor}
Cw_preb      preb      vss {0.15f*wire*cfactor}
.ends
