* ------------------------------------------------------------------
* cp.spice  current-steering charge pump with imbalance trim
* ------------------------------------------------------------------
.subckt cp up upb dn dnb t0 t1 t2 t3 t4 icp pre vctrl vdd vss
.param ja=7.29e-16 jp=5.4e-8

* The up sources run at 0.1 uA a fin, the nmos mirror and down source at
* 0.05 uA a fin and every cascode at 0.5 uA a fin. Sources stay on, and
* the steering switches sit at the output ends of the branches. The idle
* branch goes to the dummy node, which a follower holds at vctrl, so the
* switched node stays at one voltage and the current reaches vctrl within
* the switches' own edge.

* ------------------------------------------------------------------
* Reference and cascode bias
* ------------------------------------------------------------------
* the bias block sinks Iref from icp, the gate and drain of this cascoded diode
* 50 fins, twice minimum length: 10 uA, matching
Nref ref_s icp vdd vdd pmos_lvt nfin=50 l=40n asej={50*ja} adej={50*ja} psej={51*jp} pdej={51*jp}
* 20 fins: cascode density
Nref_cas icp cas_p ref_s vdd pmos_lvt nfin=20 l=40n asej={20*ja} adej={20*ja} psej={21*jp} pdej={21*jp}

* pmos cascode gate for the reference and copy branches, from two stacked
* diodes at 2.4 uA; the density ratio to the cascodes leaves the sources 70
* to 115 mV of headroom over the corners.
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
* Up source: base 0.68 Icp and trim legs of 0.02 to 0.32 Icp
* ------------------------------------------------------------------
* One source fin is 0.005 Icp, so code 16 (base and t4 leg) is 200 fins and
* 20 uA. The gates sit on vgp from the servo below, which sets the up
* current equal to the down current at vctrl.

* base, 4 x 34 fins, twice minimum length: 136 fins for matching
Nbase1 up_src vgp vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}
Nbase2 up_src vgp vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}
Nbase3 up_src vgp vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}
Nbase4 up_src vgp vdd vdd pmos_lvt nfin=34 l=40n asej={34*ja} adej={34*ja} psej={35*jp} pdej={35*jp}

* legs: 4, 8, 16, 2 x 16 and 4 x 16 fins for 0.02 to 0.32 Icp
Nleg0 leg0 vgp vdd vdd pmos_lvt nfin=4 l=40n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
Nleg1 leg1 vgp vdd vdd pmos_lvt nfin=8 l=40n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Nleg2 leg2 vgp vdd vdd pmos_lvt nfin=16 l=40n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
Nleg3a leg3 vgp vdd vdd pmos_lvt nfin=16 l=40n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
Nleg3b leg3 vgp vdd vdd pmos_lvt nfin=16 l=40n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
Nleg4a leg4 vgp vdd vdd pmos_lvt nfin=16 l=40n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
Nleg4b leg4 vgp vdd vdd pmos_lvt nfin=16 l=40n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
Nleg4c leg4 vgp vdd vdd pmos_lvt nfin=16 l=40n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
Nleg4d leg4 vgp vdd vdd pmos_lvt nfin=16 l=40n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}

* leg switches, about 10 mV drop at the leg current
* 1 fin: 0.4 uA
Nleg0_sw up_src trimb0 leg0 vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
* 1 fin: 0.8 uA
Nleg1_sw up_src trimb1 leg1 vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
* 2 fins: 1.6 uA
Nleg2_sw up_src trimb2 leg2 vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 4 fins: 3.2 uA
Nleg3_sw up_src trimb3 leg3 vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 8 fins: 6.4 uA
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

* steering switches
* 16 fins: 40 mV drop at 26 uA at ss, the same in either branch
Nup_sw vctrl upb up_src vdd pmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 16 fins: equal to the vctrl switch
Nup_dsw dummy up up_src vdd pmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}

* ------------------------------------------------------------------
* Down source through an nmos mirror
* ------------------------------------------------------------------
* 100 fins, twice minimum length: 20 uA into the nmos diode, matching
Ncopy copy_s icp vdd vdd pmos_lvt nfin=100 l=40n asej={100*ja} adej={100*ja} psej={101*jp} pdej={101*jp}
* 40 fins: cascode density
Ncopy_cas copy_out cas_p copy_s vdd pmos_lvt nfin=40 l=40n asej={40*ja} adej={40*ja} psej={41*jp} pdej={41*jp}
* 16 fins: level shift that holds the copy cascode drain near the middle
* of the window, as the down cascode's drain sits
Nshift copy_out copy_out mirror vss nmos_lvt nfin=16 l=40n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 40 fins: cascode density
Nmir_cas mirror cas_n mir_s vss nmos_lvt nfin=40 l=40n asej={40*ja} adej={40*ja} psej={41*jp} pdej={41*jp}
* 400 fins, twice minimum length: diode matched to the down source. Both
* run in weak inversion, so their current mismatch falls only with fins.
Nmir mir_s mirror vss vss nmos_lvt nfin=400 l=40n asej={400*ja} adej={400*ja} psej={401*jp} pdej={401*jp}

* down source, cascode and steering switches
* 400 fins, twice minimum length: 20 uA, matched to the diode
Ndn dn_src mirror vss vss nmos_lvt nfin=400 l=40n asej={400*ja} adej={400*ja} psej={401*jp} pdej={401*jp}
* 40 fins, twice minimum length: cascode density at 20 uA
Ndn_cas dn_out cas_n dn_src vss nmos_lvt nfin=40 l=40n asej={40*ja} adej={40*ja} psej={41*jp} pdej={41*jp}
* 16 fins: the gate load matches the up switch, so the PFD halves see one
* load, and the nmos tail charge balances the pmos one
Ndn_sw vctrl dn dn_out vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 16 fins: equal to the vctrl switch
Ndn_dsw dummy dnb dn_out vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}

* ------------------------------------------------------------------
* Up servo
* ------------------------------------------------------------------
* A replica of the code-16 up source feeds a replica of the down branch.
* The amplifier moves vgp until their joint node sits at vctrl, so up and
* down match at the voltage that the output switches see, with no up
* cascode, whose headroom ran out at the top of the window at ss.
* 4 x 50 fins: the up source at code 16
Nrep_up1 rep_up vgp vdd vdd pmos_lvt nfin=50 l=40n asej={50*ja} adej={50*ja} psej={51*jp} pdej={51*jp}
Nrep_up2 rep_up vgp vdd vdd pmos_lvt nfin=50 l=40n asej={50*ja} adej={50*ja} psej={51*jp} pdej={51*jp}
Nrep_up3 rep_up vgp vdd vdd pmos_lvt nfin=50 l=40n asej={50*ja} adej={50*ja} psej={51*jp} pdej={51*jp}
Nrep_up4 rep_up vgp vdd vdd pmos_lvt nfin=50 l=40n asej={50*ja} adej={50*ja} psej={51*jp} pdej={51*jp}
* 16 fins: always-on copy of the up switch
Nrep_upsw rep rep_up_g rep_up vdd pmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 16 fins: always-on copy of the down switch
Nrep_dnsw rep rep_dn_g rep_dn vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 40 fins: down cascode
Nrep_dncas rep_dn cas_n rep_dn_s vss nmos_lvt nfin=40 l=40n asej={40*ja} adej={40*ja} psej={41*jp} pdej={41*jp}
* 400 fins: down source
Nrep_dn rep_dn_s mirror vss vss nmos_lvt nfin=400 l=40n asej={400*ja} adej={400*ja} psej={401*jp} pdej={401*jp}
* 1 fin: the switch copies' gates, tied through devices, not to the rails
Nrep_tie_p rep_dn_g vss vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nrep_tie_n rep_up_g vdd vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* amplifier, nmos input for the range down to 0.25 V at ss; rep drives the
* diode side, so vgp rises when rep lies above vctrl
* 16 fins: 0.125 uA a side
Nsv_a sv_m rep sv_t vss nmos_lvt nfin=16 l=80n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 16 fins: same
Nsv_b vgp vctrl sv_t vss nmos_lvt nfin=16 l=80n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 5 fins: 0.25 uA from the down mirror; a low gm keeps the loop's
* crossing below the replica node's own pole
Nsv_t sv_t mirror vss vss nmos_lvt nfin=5 l=40n asej={5*ja} adej={5*ja} psej={6*jp} pdej={6*jp}
* 4 fins: mirror load
Nsv_pa sv_m sv_m vdd vdd pmos_lvt nfin=4 l=80n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 4 fins: same
Nsv_pb vgp sv_m vdd vdd pmos_lvt nfin=4 l=80n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* dominant pole on vgp
Csv vgp vss {2p*cfactor}

* ------------------------------------------------------------------
* Dummy follower
* ------------------------------------------------------------------
* Two stages, so that the dummy node stays within a fraction of a mV of
* vctrl while it takes the idle currents, which differ by the trim's
* imbalance, up to 6.4 uA. A five-device follower left 12 mV at code 12 at
* ss, and the switched nodes carried that step into vctrl at every pulse.
* The input pair is nmos, so its range reaches 0.25 V at ss.
* 128 fins, four times minimum length: 4 uA a side; the pair's and the
* loads' thresholds set the follower's offset, and each mV of it moves the
* balance by about 0.6 ps at tt
Nfol_a fol_m dummy fol_t vss nmos_lvt nfin=128 l=80n asej={128*ja} adej={128*ja} psej={129*jp} pdej={129*jp}
* 128 fins: same
Nfol_b fol_o vctrl fol_t vss nmos_lvt nfin=128 l=80n asej={128*ja} adej={128*ja} psej={129*jp} pdej={129*jp}
* 160 fins: 8 uA from the down mirror
Nfol_t fol_t mirror vss vss nmos_lvt nfin=160 l=40n asej={160*ja} adej={160*ja} psej={161*jp} pdej={161*jp}
* 128 fins, four times minimum length: mirror load, wide for its offset
Nfol_pa fol_m fol_m vdd vdd pmos_lvt nfin=128 l=80n asej={128*ja} adej={128*ja} psej={129*jp} pdej={129*jp}
* 128 fins: same
Nfol_pb fol_o fol_m vdd vdd pmos_lvt nfin=128 l=80n asej={128*ja} adej={128*ja} psej={129*jp} pdej={129*jp}
* 256 fins, four times minimum length: output stage at the loads' current
* density, so fol_o rests where fol_m does and the first stage has no
* offset of its own; an nmos output stage left 15 mV at ss
Nfol_p dummy fol_o vdd vdd pmos_lvt nfin=256 l=80n asej={256*ja} adej={256*ja} psej={257*jp} pdej={257*jp}
* 160 fins: 8 uA from the down mirror, above the largest idle imbalance
Nfol_n dummy mirror vss vss nmos_lvt nfin=160 l=40n asej={160*ja} adej={160*ja} psej={161*jp} pdej={161*jp}
* Miller capacitor
Cfol dummy fol_o {50f*cfactor}

* ------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------
* Divider to 0.375 V, the middle of the window, 5 kohm Thevenin
Rpreset_top preset vdd {9.33k*rfactor}
Rpreset_bot preset vss {10.77k*rfactor}

* 2 fins: settles 640 fF to the preset level within about 10 ns
Npre_n vctrl pre preset vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 2 fins: same
Npre_p vctrl preb preset vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 1 fin: static level
Npreb_p preb pre vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Npreb_n preb pre vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* integrating capacitor, 640 fF: the ring's gain per volt rose 1.6 times
* with the range margin, and 400 fF then put the loop gain at 0.42 at tt,
* a bandwidth of 22 MHz
Cint vctrl vss {640f*cfactor}

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_ref_s      ref_s     vss {0.15f*wire*cfactor}
Cw_cas_p      cas_p     vss {0.15f*wire*cfactor}
Cw_cas_p_s    cas_p_s   vss {0.15f*wire*cfactor}
Cw_cas_n      cas_n     vss {0.15f*wire*cfactor}
Cw_cas_n_s    cas_n_s   vss {0.15f*wire*cfactor}
Cw_up_src     up_src    vss {0.15f*wire*cfactor}
Cw_leg0       leg0      vss {0.15f*wire*cfactor}
Cw_leg1       leg1      vss {0.15f*wire*cfactor}
Cw_leg2       leg2      vss {0.15f*wire*cfactor}
Cw_leg3       leg3      vss {0.15f*wire*cfactor}
Cw_leg4       leg4      vss {0.15f*wire*cfactor}
Cw_trimb0     trimb0    vss {0.15f*wire*cfactor}
Cw_trimb1     trimb1    vss {0.15f*wire*cfactor}
Cw_trimb2     trimb2    vss {0.15f*wire*cfactor}
Cw_trimb3     trimb3    vss {0.15f*wire*cfactor}
Cw_trimb4     trimb4    vss {0.15f*wire*cfactor}
Cw_copy_s     copy_s    vss {0.15f*wire*cfactor}
Cw_copy_out   copy_out  vss {0.15f*wire*cfactor}
Cw_mirror     mirror    vss {0.15f*wire*cfactor}
Cw_mir_s      mir_s     vss {0.15f*wire*cfactor}
Cw_dn_src     dn_src    vss {0.15f*wire*cfactor}
Cw_dn_out     dn_out    vss {0.15f*wire*cfactor}
Cw_vgp       vgp       vss {0.15f*wire*cfactor}
Cw_rep       rep       vss {0.15f*wire*cfactor}
Cw_rep_up    rep_up    vss {0.15f*wire*cfactor}
Cw_rep_dn    rep_dn    vss {0.15f*wire*cfactor}
Cw_rep_dn_s  rep_dn_s  vss {0.15f*wire*cfactor}
Cw_rep_up_g  rep_up_g  vss {0.15f*wire*cfactor}
Cw_rep_dn_g  rep_dn_g  vss {0.15f*wire*cfactor}
Cw_sv_m      sv_m      vss {0.15f*wire*cfactor}
Cw_sv_t      sv_t      vss {0.15f*wire*cfactor}
Cw_dummy      dummy     vss {0.15f*wire*cfactor}
Cw_fol_m      fol_m     vss {0.15f*wire*cfactor}
Cw_fol_o      fol_o     vss {0.15f*wire*cfactor}
Cw_fol_t      fol_t     vss {0.15f*wire*cfactor}
Cw_preset     preset    vss {0.15f*wire*cfactor}
Cw_preb       preb      vss {0.15f*wire*cfactor}
.ends
