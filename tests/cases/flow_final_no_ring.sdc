###############################################################################
# Created by write_sdc
###############################################################################
current_design sl_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref_logic -period 4000.0000 [get_ports {ref_logic}]
set_clock_uncertainty -setup 50.0000 ref_logic
set_propagated_clock [get_clocks {ref_logic}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 2.0000 [get_ports {locked}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
