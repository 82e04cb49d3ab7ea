current_design wimn_seq
create_clock -name clk_ref -period 62.5000 [get_ports {clk_ref}]
set_propagated_clock [get_clocks {clk_ref}]
set_false_path\
    -from [list [get_ports {rst_n}]\
           [get_ports {wake}]]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
