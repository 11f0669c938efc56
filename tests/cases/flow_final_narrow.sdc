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
create_clock -name presc_q -period 1000.0000 [get_ports {presc_q}]
set_clock_uncertainty -setup 50.0000 presc_q
set_propagated_clock [get_clocks {presc_q}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {presc_q}]\
    -to [get_clocks {ref_logic}] 1000.0000
set_false_path -hold\
    -from [get_clocks {presc_q}]\
    -to [get_clocks {ref_logic}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 2.0000 [get_ports {locked}]
set_timing_derate -early 0.9800
set_timing_derate -late 1.0400
