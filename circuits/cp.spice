* ------------------------------------------------------------------
* cp.spice  current-steering charge pump with imbalance trim
* ------------------------------------------------------------------
.subckt cp up upb dn dnb t0 t1 t2 t3 t4 icp pre vctrl vdd vss
.param ja=7.29e-16 jp=5.4e-8

* ------------------------------------------------------------------
* Reference and cascode bias
* ------------------------------------------------------------------
* Every pmos source runs at the same 0.2 uA a fin and every nmos source
* at the same density, each under a cascode of one density, so the mirror
* ratios are the fin ratios. The sources sit 70 to 110 mV from their rail,
* set by the stacked diodes below.

* reference diode, cascoded; the bias block sinks Iref from icp
* 50 fins, twice minimum length: 10 uA at 0.2 uA a fin, matching
Nref icp_d icp vdd vdd pmos_lvt nfin=50 l=40n asej={50*ja} adej={50*ja} psej={51*jp} pdej={51*jp}
* 20 fins: cascode at the density of the up cascode
Nref_cas icp cas_p icp_d vdd pmos_lvt nfin=20 l=40n asej={20*ja} adej={20*ja} psej={21*jp} pdej={21*jp}

* pmos cascode gate: two stacked 1-fin diodes at 1.2 uA
* 1 fin: density ratio to the cascodes sets the source headroom
Ncas_p1 cas_p_s cas_p vdd vdd pmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
* 1 fin: same
Ncas_p2 cas_p cas_p cas_p_s vdd pmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
* 6 fins: 1.2 uA from the nmos mirror
Ncas_p_sink cas_p mirror vss vss nmos_lvt nfin=6 l=40n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}

* nmos cascode gate: two stacked 1-fin diodes at 1.6 uA
* 8 fins: 1.6 uA from the pmos reference
Ncas_n_src cas_n icp vdd vdd pmos_lvt nfin=8 l=40n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 1 fin: density ratio to the cascodes sets the source headroom
Ncas_n1 cas_n cas_n cas_n_s vss nmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
* 1 fin: same
Ncas_n2 cas_n_s cas_n vss vss nmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* ------------------------------------------------------------------
* Up source: base 0.52 Icp and trim legs of 0.03 to 0.48 Icp
* ------------------------------------------------------------------
* One source fin is 0.01 Icp, so code 16 (base and t4 leg) is 100 fins,
* 20 uA. Each leg has its own cascode at the base density, so a leg keeps
* its current whatever the code. A leg is switched off by pulling its
* cascode gate to vdd, which leaves the mirror gate line untouched.

* base, 4 x 13 fins, twice minimum length: 52 fins for matching
Nbase1 base_src icp vdd vdd pmos_lvt nfin=13 l=40n asej={13*ja} adej={13*ja} psej={14*jp} pdej={14*jp}
Nbase2 base_src icp vdd vdd pmos_lvt nfin=13 l=40n asej={13*ja} adej={13*ja} psej={14*jp} pdej={14*jp}
Nbase3 base_src icp vdd vdd pmos_lvt nfin=13 l=40n asej={13*ja} adej={13*ja} psej={14*jp} pdej={14*jp}
Nbase4 base_src icp vdd vdd pmos_lvt nfin=13 l=40n asej={13*ja} adej={13*ja} psej={14*jp} pdej={14*jp}
* 21 fins: 0.5 uA a fin like every pmos cascode
Nbase_cas up_out cas_p base_src vdd pmos_lvt nfin=21 l=40n asej={21*ja} adej={21*ja} psej={22*jp} pdej={22*jp}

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

* leg cascodes, fins at 0.4 of the leg (nearest whole fin)
* 1 fin: 0.6 uA
Nleg0_cas up_out leg0_gate leg0 vdd pmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
* 2 fins: 1.2 uA
Nleg1_cas up_out leg1_gate leg1 vdd pmos_lvt nfin=2 l=40n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 5 fins: 2.4 uA
Nleg2_cas up_out leg2_gate leg2 vdd pmos_lvt nfin=5 l=40n asej={5*ja} adej={5*ja} psej={6*jp} pdej={6*jp}
* 10 fins: 4.8 uA
Nleg3_cas up_out leg3_gate leg3 vdd pmos_lvt nfin=10 l=40n asej={10*ja} adej={10*ja} psej={11*jp} pdej={11*jp}
* 19 fins: 9.6 uA
Nleg4_cas up_out leg4_gate leg4 vdd pmos_lvt nfin=19 l=40n asej={19*ja} adej={19*ja} psej={20*jp} pdej={20*jp}

* leg switches on the cascode gates: t high passes cas_p, t low pulls to vdd
* 1 fin: static, carries no current
Nleg0_on leg0_gate t0 cas_p vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nleg0_off leg0_gate t0 vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nleg1_on leg1_gate t1 cas_p vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nleg1_off leg1_gate t1 vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nleg2_on leg2_gate t2 cas_p vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nleg2_off leg2_gate t2 vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nleg3_on leg3_gate t3 cas_p vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nleg3_off leg3_gate t3 vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nleg4_on leg4_gate t4 cas_p vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nleg4_off leg4_gate t4 vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* steering pair
* 12 fins: 15 mV drop at the top of the window, which is pmos headroom bound
Nup_sw vctrl upb up_out vdd pmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
* 12 fins: equal to the vctrl side, so the source node sees one load
Nup_dummy dummy up up_out vdd pmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}

* ------------------------------------------------------------------
* Down source through an nmos mirror
* ------------------------------------------------------------------
* 100 fins, twice minimum length: 20 uA into the nmos diode, matching
Ncopy copy_d icp vdd vdd pmos_lvt nfin=100 l=40n asej={100*ja} adej={100*ja} psej={101*jp} pdej={101*jp}
* 40 fins: same cascode density as the up cascode
Ncopy_cas copy_out cas_p copy_d vdd pmos_lvt nfin=40 l=40n asej={40*ja} adej={40*ja} psej={41*jp} pdej={41*jp}
* 16 fins: level shift that holds the copy cascode drain near the middle
* of the window, where the up cascode drain sits, for equal ratios there
Nshift copy_out copy_out mirror vss nmos_lvt nfin=16 l=40n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 40 fins: cascode at the density of the down cascode
Nmir_cas mirror cas_n mirror_d vss nmos_lvt nfin=40 l=40n asej={40*ja} adej={40*ja} psej={41*jp} pdej={41*jp}
* 100 fins, twice minimum length: diode matched to the down source
Nmir mirror_d mirror vss vss nmos_lvt nfin=100 l=40n asej={100*ja} adej={100*ja} psej={101*jp} pdej={101*jp}

* down source, 100 fins and twice minimum length for matching
Ndn dn_src mirror vss vss nmos_lvt nfin=100 l=40n asej={100*ja} adej={100*ja} psej={101*jp} pdej={101*jp}
* 40 fins: down cascode, density of the diode cascode
Ndn_cas dn_out cas_n dn_src vss nmos_lvt nfin=40 l=40n asej={40*ja} adej={40*ja} psej={41*jp} pdej={41*jp}
* 4 fins: the nmos side has headroom, so the switch is kept small
Ndn_sw vctrl dn dn_out vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 4 fins: equal to the vctrl side
Ndn_dummy dummy dnb dn_out vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}

* ------------------------------------------------------------------
* Dummy node and preset
* ------------------------------------------------------------------
* Divider to 0.375 V, the middle of the window, with 5 kohm Thevenin
* resistance; the trim imbalance moves it at most 45 mV.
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
Cw_icp_d     icp_d     vss {0.15f*wire*cfactor}
Cw_cas_p     cas_p     vss {0.15f*wire*cfactor}
Cw_cas_p_s   cas_p_s   vss {0.15f*wire*cfactor}
Cw_cas_n     cas_n     vss {0.15f*wire*cfactor}
Cw_cas_n_s   cas_n_s   vss {0.15f*wire*cfactor}
Cw_base_src  base_src  vss {0.15f*wire*cfactor}
Cw_leg0      leg0      vss {0.15f*wire*cfactor}
Cw_leg1      leg1      vss {0.15f*wire*cfactor}
Cw_leg2      leg2      vss {0.15f*wire*cfactor}
Cw_leg3      leg3      vss {0.15f*wire*cfactor}
Cw_leg4      leg4      vss {0.15f*wire*cfactor}
Cw_leg0_gate leg0_gate vss {0.15f*wire*cfactor}
Cw_leg1_gate leg1_gate vss {0.15f*wire*cfactor}
Cw_leg2_gate leg2_gate vss {0.15f*wire*cfactor}
Cw_leg3_gate leg3_gate vss {0.15f*wire*cfactor}
Cw_leg4_gate leg4_gate vss {0.15f*wire*cfactor}
Cw_up_out    up_out    vss {0.15f*wire*cfactor}
Cw_copy_d    copy_d    vss {0.15f*wire*cfactor}
Cw_copy_out  copy_out  vss {0.15f*wire*cfactor}
Cw_mirror    mirror    vss {0.15f*wire*cfactor}
Cw_mirror_d  mirror_d  vss {0.15f*wire*cfactor}
Cw_dn_src    dn_src    vss {0.15f*wire*cfactor}
Cw_dn_out    dn_out    vss {0.15f*wire*cfactor}
Cw_dummy     dummy     vss {0.15f*wire*cfactor}
Cw_preb      preb      vss {0.15f*wire*cfactor}
.ends
