* ------------------------------------------------------------------
* pfd.spice  level-gated phase-frequency detector
* ------------------------------------------------------------------
.subckt pfd refg fb sel up upb dn dnb vdd vss
.param ja=7.29e-16 jp=5.4e-8

* ------------------------------------------------------------------
* Up half (refg)
* ------------------------------------------------------------------

* input gate
* 2 fins: refg load held down, the 8-fin nmos being most of it
Ngate1_up_p clkb_up refg vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 2 fins: matches the refg device
Ngate2_up_p clkb_up sel vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 8 fins: refg's slow edge turns this device's threshold into up-side
* delay, 1.4 ps of balance a sigma at 2 fins and 0.6 ps at 8
Ngate1_up_n clkb_up refg clkb_up_s vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 2 fins: sel has settled before the edge
Ngate2_up_n clkb_up_s sel vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 8 fins: sharp clock edge from a slow 2-fin gate output
Nclk_up_p clk_up clkb_up vdd vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 8 fins: same edge rate falling
Nclk_up_n clk_up clkb_up vss vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}

* arm node, precharged while the gated clock is low
* 1 fin: precharge has a whole reference period
Narm_up_p arm_up clk_up vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
* The own set signal sits next to the arm node and the other side's at the
* bottom, so the later side never shares charge from its arm node. 7 fins
* here against 16 below balances the early and late pulse widths.
Nrst1_up arm_up set_up arm_up_s vss nmos_lvt nfin=7 l=20n asej={7*ja} adej={7*ja} psej={8*jp} pdej={8*jp}
* 16 fins: discharge strength sets most of the gate part of the on-time
Nrst2_up arm_up_s set_dn arm_up_r vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 1.8k: part of the reset delay is this resistor on gate capacitance, so
* the on-time spreads less over the corners than a gate delay does
Rrst_up arm_up_r vss {1.8k*rfactor}

* state: setb = nand(clk, arm)
* 8 fins: fast state reset once the arm node falls
Nset1_up_p setb_up arm_up vdd vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 2 fins: clears a lone pulse when the window closes
Nset2_up_p setb_up clk_up vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 6 fins: set delay, stacked
Nset1_up_n setb_up clk_up setb_up_s vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
* 6 fins: matches the clock device
Nset2_up_n setb_up_s arm_up vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
* 10 fins: fast rise into the reset stacks and both output paths
Nseti_up_p set_up setb_up vdd vdd pmos_lvt nfin=10 l=20n asej={10*ja} adej={10*ja} psej={11*jp} pdej={11*jp}
* 6 fins: fall matched to the rise
Nseti_up_n set_up setb_up vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}

* outputs, one inverter pair against a pass gate and inverter
* 4 fins: pre-driver, sized with the pass gate for equal crossing times
Ndrv_up_p drive_up set_up vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 4 fins: same
Ndrv_up_n drive_up set_up vss vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 7 fins: the pmos switch it drives is on, so at its largest, while up
* rises; the extra fin evens up against dn
Nout_up_p up drive_up vdd vdd pmos_lvt nfin=7 l=20n asej={7*ja} adej={7*ja} psej={8*jp} pdej={8*jp}
* 6 fins: 16-fin pump switch gate and 1 fF wire in about 5 ps
Nout_up_n up drive_up vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
* 2 fins: pass-gate delay equal to the pre-driver
Npass_up_n pass_up vdd set_up vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 2 fins: same
Npass_up_p pass_up vss set_up vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 6 fins: equal load to up
Noutb_up_p upb pass_up vdd vdd pmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
* 6 fins: same
Noutb_up_n upb pass_up vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}

* ------------------------------------------------------------------
* Down half (fb)
* ------------------------------------------------------------------

* input gate
* 2 fins: fb load held down, as the up half
Ngate1_dn_p clkb_dn fb vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 2 fins: matches the fb device
Ngate2_dn_p clkb_dn sel vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 8 fins: matching against fb's slow edge, as the up half
Ngate1_dn_n clkb_dn fb clkb_dn_s vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 2 fins: sel has settled before the edge
Ngate2_dn_n clkb_dn_s sel vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 8 fins: as the up half
Nclk_dn_p clk_dn clkb_dn vdd vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 8 fins: as the up half
Nclk_dn_n clk_dn clkb_dn vss vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}

* arm node
* 1 fin: as the up half
Narm_dn_p arm_dn clk_dn vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
* 7 fins: own set signal next to the arm node, as the up half
Nrst1_dn arm_dn set_dn arm_dn_s vss nmos_lvt nfin=7 l=20n asej={7*ja} adej={7*ja} psej={8*jp} pdej={8*jp}
* 16 fins: as the up half
Nrst2_dn arm_dn_s set_up arm_dn_r vss nmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 1.8k: as the up half
Rrst_dn arm_dn_r vss {1.8k*rfactor}

* state
* 8 fins: as the up half
Nset1_dn_p setb_dn arm_dn vdd vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 2 fins: as the up half
Nset2_dn_p setb_dn clk_dn vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 6 fins: as the up half
Nset1_dn_n setb_dn clk_dn setb_dn_s vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
* 6 fins: as the up half
Nset2_dn_n setb_dn_s arm_dn vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
* 10 fins: as the up half
Nseti_dn_p set_dn setb_dn vdd vdd pmos_lvt nfin=10 l=20n asej={10*ja} adej={10*ja} psej={11*jp} pdej={11*jp}
* 6 fins: as the up half
Nseti_dn_n set_dn setb_dn vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}

* outputs
* 4 fins: as the up half
Ndrv_dn_p drive_dn set_dn vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 4 fins: as the up half
Ndrv_dn_n drive_dn set_dn vss vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 6 fins: 16-fin pump switch gate and 1 fF wire, as up
Nout_dn_p dn drive_dn vdd vdd pmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
* 7 fins: mirror of the up pull-up, for the nmos switch that is on while
* dn falls
Nout_dn_n dn drive_dn vss vss nmos_lvt nfin=7 l=20n asej={7*ja} adej={7*ja} psej={8*jp} pdej={8*jp}
* 2 fins: as the up half
Npass_dn_n pass_dn vdd set_dn vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 2 fins: as the up half
Npass_dn_p pass_dn vss set_dn vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 6 fins: equal load to dn
Noutb_dn_p dnb pass_dn vdd vdd pmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
* 6 fins: same
Noutb_dn_n dnb pass_dn vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_clkb_up     clkb_up     vss {0.15f*wire*cfactor}
Cw_clkb_up_s   clkb_up_s   vss {0.15f*wire*cfactor}
Cw_clk_up      clk_up      vss {0.15f*wire*cfactor}
Cw_arm_up      arm_up      vss {0.15f*wire*cfactor}
Cw_arm_up_s    arm_up_s    vss {0.15f*wire*cfactor}
Cw_arm_up_r    arm_up_r    vss {0.15f*wire*cfactor}
Cw_setb_up     setb_up     vss {0.15f*wire*cfactor}
Cw_setb_up_s   setb_up_s   vss {0.15f*wire*cfactor}
Cw_set_up      set_up      vss {0.15f*wire*cfactor}
Cw_drive_up    drive_up    vss {0.15f*wire*cfactor}
Cw_pass_up     pass_up     vss {0.15f*wire*cfactor}
Cw_clkb_dn     clkb_dn     vss {0.15f*wire*cfactor}
Cw_clkb_dn_s   clkb_dn_s   vss {0.15f*wire*cfactor}
Cw_clk_dn      clk_dn      vss {0.15f*wire*cfactor}
Cw_arm_dn      arm_dn      vss {0.15f*wire*cfactor}
Cw_arm_dn_s    arm_dn_s    vss {0.15f*wire*cfactor}
Cw_arm_dn_r    arm_dn_r    vss {0.15f*wire*cfactor}
Cw_setb_dn     setb_dn     vss {0.15f*wire*cfactor}
Cw_setb_dn_s   setb_dn_s   vss {0.15f*wire*cfactor}
Cw_set_dn      set_dn      vss {0.15f*wire*cfactor}
Cw_drive_dn    drive_dn    vss {0.15f*wire*cfactor}
Cw_pass_dn     pass_dn     vss {0.15f*wire*cfactor}
.ends
