###############################################################################
# Created by write_sdc
###############################################################################
current_design pll_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref_clk -period 8.0000 [get_ports {ref_clk}]
set_clock_uncertainty -setup 0.2000 ref_clk
set_clock_uncertainty -hold 0.0500 ref_clk
set_input_delay 0.1600 -clock [get_clocks {ref_clk}] -clock_fall -min -add_delay [get_ports {early}]
set_input_delay 0.4000 -clock [get_clocks {ref_clk}] -clock_fall -max -add_delay [get_ports {early}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0125 [get_ports {coarse[5]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
