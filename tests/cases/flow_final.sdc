###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref_clk -period 8.0000 [get_ports {ref_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_false_path -hold\
    -from [get_clocks {ref_clk}]\
    -to [get_clocks {clk250}]
