# ------------------------------------------------------------------
# constraint.sdc  mdll_logic clocks, ports and derate
# ------------------------------------------------------------------
# The asap7 libraries count time in ps and capacitance in fF.

current_design mdll_logic

# ------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------
# divout runs fastest in the top band at ff with N = 12. That rate times
# 1.1 is 0.90 GHz (1110 ps) on the ff fit, and the period is rounded down
# from it for margin.
set refck_period  4000
set divout_period 1000

create_clock -name refck  -period $refck_period  [get_ports refck]
create_clock -name divout -period $divout_period [get_ports divout]

set_clock_groups -asynchronous -group refck -group divout

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------
# Port environment
# ------------------------------------------------------------------
set control_outputs [get_ports {en pre injen hold acq swap band[*] trim[*] ndiv[*]}]
set bus_inputs      [get_ports {addr[*] wdata[*] we}]

set_input_transition 20 [all_inputs]
set_load             2  [all_outputs]

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
# The sense flop's decision and the window flag arrive up to 500 ps after
# refck's rise and hold until the next rise, which is 2500 ps and 2000 ps
# after the fall.
set_input_delay -clock refck -clock_fall -max 2500 [get_ports {sign oow}]
set_input_delay -clock refck -clock_fall -min 2000 [get_ports {sign oow}]

set_input_delay -clock refck -max 1600 $bus_inputs
set_input_delay -clock refck -min 0    $bus_inputs

set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------
# The controls leave on refck's fall and must settle 1000 ps ahead of the
# next rise, where the analog blocks act on them.
set_output_delay -clock refck -max 1000 $control_outputs
set_output_delay -clock refck -min 0    $control_outputs

set_output_delay -clock refck -max 1600 [get_ports {rdata[*]}]
set_output_delay -clock refck -min 0    [get_ports {rdata[*]}]

# ------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
