# ------------------------------------------------------------------
# slack.tcl  worst slack of the routed logic at each corner
# ------------------------------------------------------------------

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(PLATFORM_TCL)
source $::env(SCRIPTS_DIR)/read_liberty.tcl

read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(MDLL_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# ------------------------------------------------------------------
# Worst slack, in seconds
# ------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check kind} {setup max hold min} {
        set slack [sta::worst_slack_scene $scene $kind]
        puts $report [format "%s %s %.6e" $corner $check $slack]
    }
}
close $report

# ------------------------------------------------------------------
# Worst paths
# ------------------------------------------------------------------
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded >> $paths
}
