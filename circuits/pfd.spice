* ------------------------------------------------------------------
* pfd.spice  level-gated phase-frequency detector
* ------------------------------------------------------------------
* sel gates fb and selr gates refg and times the reset's window term.
* They are one window in injected operation. In acquisition selr stays
* open for the reference cycle, so the reset follows both states alone.
.subckt pfd refg fb sel selr up upb dn dnb vdd vss
.param ja=7.29e-16 jp=5.4e-8

* ------------------------------------------------------------------
* Up half (refg)
* ------------------------------------------------------------------

* input gate
* 2 fins: refg load held down, the 8-fin nmos being most of it
Ngate1_up_p clkb_up refg vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 2 fins: matches the refg device
Ngate2_up_p clkb_up selr vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 8 fins: refg's slow edge turns this device's threshold into up-side
* delay, 1.4 ps of balance a sigma at 2 fins and 0.6 ps at 8
Ngate1_up_n clkb_up refg clkb_up_s vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 8 fins: sized with the refg device, so that a reference edge 10 ps after
* fb still sets the state before the 5.0 GHz window closes at ss with the
* wire loads doubled (at 2 fins it missed it)
Ngate2_up_n clkb_up_s selr vss vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 8 fins: sharp clock edge from a slow 2-fin gate output
Nclk_up_p clk_up clkb_up vdd vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 8 fins: same edge rate falling
Nclk_up_n clk_up clkb_up vss vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}

* arm node, precharged while the gated clock is low
* 1 fin: precharge has the rest of the reference period
Narm_up_p arm_up clk_up vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
* 4 fins: the reset empties the arm node, so a gated clock still high
* after the reset cannot set the state again
Narm_up_n arm_up rst vss vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}

* set: setb = nand(clk, arm)
* 4 fins: setb rises once the arm node falls
Nset1_up_p setb_up arm_up vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 2 fins: setb high while the gated clock is low
Nset2_up_p setb_up clk_up vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 6 fins: set delay, stacked
Nset1_up_n setb_up clk_up setb_up_s vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
* 6 fins: matches the clock device
Nset2_up_n setb_up_s arm_up vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}

* state: set_up = nor(rst, and(setb, stateb)), stateb = not set_up. The
* state holds through the window's close, and the reset ends it in one
* gate, so the reset loop is three gates and the RC.
* 12 fins: fast rise into the reset gate and both output paths
Nst1_up_p set_up_p setb_up vdd vdd pmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
* 2 fins: keeper
Nst2_up_p set_up_p stateb_up vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 16 fins: in series with both, so the reset wins
Nst3_up_p set_up rst set_up_p vdd pmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 4 fins: the reset's own pull-down
Nst3_up_n set_up rst vss vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 2 fins: stacked keeper pull-down
Nst1_up_n set_up setb_up set_up_s vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nst2_up_n set_up_s stateb_up vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 1 fin: feedback inverter
Nstb_up_p stateb_up set_up vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nstb_up_n stateb_up set_up vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* outputs, one inverter pair against a pass gate and inverter
* The output stages are twice their first size, so the pump's switch gates
* keep their edges with the wire loads doubled. At the first size the
* balance moved 1.8 ps over the control window at ff with wire = 2.
* 8 fins: pre-driver, sized with the pass gate for equal crossing times
Ndrv_up_p drive_up set_up vdd vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 8 fins: same
Ndrv_up_n drive_up set_up vss vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 14 fins: the pmos switch it drives is on, so at its largest, while up
* rises; the extra fins even up against dn
Nout_up_p up drive_up vdd vdd pmos_lvt nfin=14 l=20n asej={14*ja} adej={14*ja} psej={15*jp} pdej={15*jp}
* 12 fins: pump switch gate and 1 to 2 fF of wire in about 5 ps
Nout_up_n up drive_up vss vss nmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
* 4 fins: pass-gate delay equal to the pre-driver
Npass_up_n pass_up vdd set_up vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 4 fins: same
Npass_up_p pass_up vss set_up vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 12 fins: equal load to up
Noutb_up_p upb pass_up vdd vdd pmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
* 12 fins: same
Noutb_up_n upb pass_up vss vss nmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}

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
* 8 fins: as the up half
Ngate2_dn_n clkb_dn_s sel vss vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 8 fins: as the up half
Nclk_dn_p clk_dn clkb_dn vdd vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 8 fins: as the up half
Nclk_dn_n clk_dn clkb_dn vss vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}

* arm node, precharged while the gated clock is low
* 1 fin: as the up half
Narm_dn_p arm_dn clk_dn vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
* 4 fins: as the up half
Narm_dn_n arm_dn rst vss vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}

* set: setb = nand(clk, arm)
* 4 fins: as the up half
Nset1_dn_p setb_dn arm_dn vdd vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 2 fins: as the up half
Nset2_dn_p setb_dn clk_dn vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 6 fins: as the up half
Nset1_dn_n setb_dn clk_dn setb_dn_s vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}
* 6 fins: as the up half
Nset2_dn_n setb_dn_s arm_dn vss vss nmos_lvt nfin=6 l=20n asej={6*ja} adej={6*ja} psej={7*jp} pdej={7*jp}

* state, as the up half
* 12 fins: as the up half
Nst1_dn_p set_dn_p setb_dn vdd vdd pmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
* 2 fins: as the up half
Nst2_dn_p set_dn_p stateb_dn vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 16 fins: as the up half
Nst3_dn_p set_dn rst set_dn_p vdd pmos_lvt nfin=16 l=20n asej={16*ja} adej={16*ja} psej={17*jp} pdej={17*jp}
* 4 fins: as the up half
Nst3_dn_n set_dn rst vss vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 2 fins: as the up half
Nst1_dn_n set_dn setb_dn set_dn_s vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nst2_dn_n set_dn_s stateb_dn vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 1 fin: as the up half
Nstb_dn_p stateb_dn set_dn vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nstb_dn_n stateb_dn set_dn vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* outputs
* 8 fins: as the up half
Ndrv_dn_p drive_dn set_dn vdd vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 8 fins: as the up half
Ndrv_dn_n drive_dn set_dn vss vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
* 12 fins: pump switch gate and wire, as up
Nout_dn_p dn drive_dn vdd vdd pmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
* 14 fins: mirror of the up pull-up, for the nmos switch that is on while
* dn falls
Nout_dn_n dn drive_dn vss vss nmos_lvt nfin=14 l=20n asej={14*ja} adej={14*ja} psej={15*jp} pdej={15*jp}
* 4 fins: as the up half
Npass_dn_n pass_dn vdd set_dn vss nmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 4 fins: as the up half
Npass_dn_p pass_dn vss set_dn vdd pmos_lvt nfin=4 l=20n asej={4*ja} adej={4*ja} psej={5*jp} pdej={5*jp}
* 12 fins: equal load to dn
Noutb_dn_p dnb pass_dn vdd vdd pmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}
* 12 fins: same
Noutb_dn_n dnb pass_dn vss vss nmos_lvt nfin=12 l=20n asej={12*ja} adej={12*ja} psej={13*jp} pdej={13*jp}

* ------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------
* The reset follows both states, or either state once the window has
* closed, so a lone edge ends one reset delay after the close and a pair
* of edges is never cut short by it. rstpb = not maj(set_up, set_dn, selb),
* with selb from selr.
* 1 fin: static window level
Nselb_p selb selr vdd vdd pmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nselb_n selb selr vss vss nmos_lvt nfin=1 l=20n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
* 2 fins: majority gate, both states
Nmaj1_p rstpb set_up maj_p1 vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nmaj2_p maj_p1 set_dn vdd vdd pmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nmaj1_n rstpb set_up maj_n1 vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
Nmaj2_n maj_n1 set_dn vss vss nmos_lvt nfin=2 l=20n asej={2*ja} adej={2*ja} psej={3*jp} pdej={3*jp}
* 1 fin, twice minimum length: majority gate, window closed and either
* state, weak so that a close while both states are set hardly speeds the
* reset
Nmaj3_p rstpb selb maj_p2 vdd pmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nmaj4_p maj_p2 set_up vdd vdd pmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nmaj5_p maj_p2 set_dn vdd vdd pmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nmaj3_n rstpb selb maj_n2 vss nmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nmaj4_n maj_n2 set_up vss vss nmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}
Nmaj5_n maj_n2 set_dn vss vss nmos_lvt nfin=1 l=40n asej={1*ja} adej={1*ja} psej={2*jp} pdej={2*jp}

* reset delay trim: the loop's gates set the minimum on-time, and a larger
* RC ran the pulse past ph3's fall at ss
Rdly rstpb rstd {1k*rfactor}
Cdly rstd vss {1f*cfactor}
* 8 fins: both state gates and both arm nodes
Nrst_p rst rstd vdd vdd pmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}
Nrst_n rst rstd vss vss nmos_lvt nfin=8 l=20n asej={8*ja} adej={8*ja} psej={9*jp} pdej={9*jp}

* ------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------
Cw_clkb_up      clkb_up       vss {0.15f*wire*cfactor}
Cw_clkb_up_s    clkb_up_s     vss {0.15f*wire*cfactor}
Cw_clk_up       clk_up        vss {0.15f*wire*cfactor}
Cw_arm_up       arm_up        vss {0.15f*wire*cfactor}
Cw_setb_up      setb_up       vss {0.15f*wire*cfactor}
Cw_setb_up_s    setb_up_s     vss {0.15f*wire*cfactor}
Cw_set_up       set_up        vss {0.15f*wire*cfactor}
Cw_set_up_p     set_up_p      vss {0.15f*wire*cfactor}
Cw_set_up_s     set_up_s      vss {0.15f*wire*cfactor}
Cw_stateb_up    stateb_up     vss {0.15f*wire*cfactor}
Cw_drive_up     drive_up      vss {0.15f*wire*cfactor}
Cw_pass_up      pass_up       vss {0.15f*wire*cfactor}
Cw_clkb_dn      clkb_dn       vss {0.15f*wire*cfactor}
Cw_clkb_dn_s    clkb_dn_s     vss {0.15f*wire*cfactor}
Cw_clk_dn       clk_dn        vss {0.15f*wire*cfactor}
Cw_arm_dn       arm_dn        vss {0.15f*wire*cfactor}
Cw_setb_dn      setb_dn       vss {0.15f*wire*cfactor}
Cw_setb_dn_s    setb_dn_s     vss {0.15f*wire*cfactor}
Cw_set_dn       set_dn        vss {0.15f*wire*cfactor}
Cw_set_dn_p     set_dn_p      vss {0.15f*wire*cfactor}
Cw_set_dn_s     set_dn_s      vss {0.15f*wire*cfactor}
Cw_stateb_dn    stateb_dn     vss {0.15f*wire*cfactor}
Cw_drive_dn     drive_dn      vss {0.15f*wire*cfactor}
Cw_pass_dn      pass_dn       vss {0.15f*wire*cfactor}
Cw_selb         selb          vss {0.15f*wire*cfactor}
Cw_maj_p1       maj_p1        vss {0.15f*wire*cfactor}
Cw_maj_n1       maj_n1        vss {0.15f*wire*cfactor}
Cw_maj_p2       maj_p2        vss {0.15f*wire*cfactor}
Cw_maj_n2       maj_n2        vss {0.15f*wire*cfactor}
Cw_rstpb        rstpb         vss {0.15f*wire*cfactor}
Cw_rstd         rstd          vss {0.15f*wire*cfactor}
Cw_rst          rst           vss {0.15f*wire*cfactor}
.ends
