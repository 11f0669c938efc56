# Scilane logic, times in ps and loads in fF
current_design sl_logic
source /opt/signoff/sdc.tcl

set ref_period 4000
set ring_period 1000

create_clock -name ref_logic -period $ref_period [get_ports ref_logic]
create_clock -name presc_q -period $ring_period [get_ports presc_q]
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set data_inputs [get_ports {reg_address* reg_write_data* reg_write}]
set async_inputs [get_ports {rst_n bbs_q}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# port budgets against the reference tree
set outside [at_mean_arrival ref_logic]
set_input_delay {*}$outside -max 1000 $data_inputs
set_input_delay {*}$outside -min 0 $data_inputs
set_input_delay {*}$outside -max 0 $async_inputs
set_input_delay {*}$outside -min 0 $async_inputs
set_output_delay {*}$outside -max 1000 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The ring count crosses in Gray code into a two-flop synchroniser, so only a bound on the skew
# between its bits matters: one ring-clock period, with clock latency left out and no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks presc_q] -to [get_clocks ref_logic] $ring_period
set_false_path -hold -from [get_clocks presc_q] -to [get_clocks ref_logic]

# The reset and the sampler's bit arrive at any time and each meets a synchroniser first, so they
# keep only a bound of one ring-clock period and no hold check.
set_max_delay -from $async_inputs $ring_period
set_false_path -hold -from $async_inputs
