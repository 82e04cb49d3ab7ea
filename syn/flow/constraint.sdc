current_design wimn_seq

# CLOCK
create_clock -name clk_ref -period 62.5 [get_ports clk_ref]

# PINS
# bw_sel is a static pin and the enables go to analog blocks, so a fifth of
# the period on each side is ample.
set_input_delay 12.5 -clock clk_ref [get_ports bw_sel]
set_output_delay 12.5 -clock clk_ref [get_ports {bias_en tia_en lo_en ready}]

# wake and rst_n are asynchronous to clk_ref. Only wake_meta samples wake, and
# every other flop that either pin clears loads its cleared value again on the
# first edge after release, so neither pin needs a setup, hold or recovery
# check. The cut of lo_en and ready by wake is left untimed as well.
set_false_path -from [get_ports {wake rst_n}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
