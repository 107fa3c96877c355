# ==============================================================================
# constraint.sdc    pll_ctrl timing at 125 MHz with a 5% derate
# ==============================================================================

current_design pll_ctrl

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name ref_clk -period 8.0 [get_ports ref_clk]
create_clock -name tap     -period 4.0 [get_ports tap]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set register_inputs  [get_ports {cfg_sel cfg_write cfg_addr[*] cfg_wdata[*]}]
set register_outputs [get_ports {cfg_rdata[*] lock cal_fail}]
set bank_outputs     [get_ports {coarse[*] fine_bin[*] fine_unary[*] dco_en bias_en div_rst}]
set amp_outputs      [get_ports {amp[*] amp_en}]
set amp_inputs       [get_ports {amp_hi amp_lo}]

set_driving_cell -lib_cell sg13g2_buf_4   -pin X [get_ports {ref_clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4   -pin X $register_inputs
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q [get_ports early]
set_driving_cell -lib_cell sg13g2_inv_1   -pin Y [get_ports tap]
set_driving_cell -lib_cell sg13g2_inv_1   -pin Y $amp_inputs

# Each bank line drives a kit buffer over about 100 um of Metal2 (10 fF)
set_load 0.010  $register_outputs
set_load 0.010  $amp_outputs
set_load 0.0125 $bank_outputs

# ------------------------------------------------------------------------------
# Register port
# ------------------------------------------------------------------------------

set outside [at_mean_arrival ref_clk]
set_input_delay  {*}$outside -max 2.0 $register_inputs
set_input_delay  {*}$outside -min 0.1 $register_inputs
set_output_delay {*}$outside -max 2.0 $register_outputs
set_output_delay {*}$outside -min 0.0 $register_outputs

# ------------------------------------------------------------------------------
# Analog interface
# ------------------------------------------------------------------------------

# The detector's kit flop retimes early on the falling ref edge, through an
# inverter from the ref pin. Kit Liberty puts early 0.40 ns (slow) and 0.16 ns
# (fast) after that edge, and the logic samples it on the next rising edge.
set_input_delay -clock ref_clk -clock_fall -max 0.40 [get_ports early]
set_input_delay -clock ref_clk -clock_fall -min 0.16 [get_ports early]

# The banks act on a code as soon as it arrives, and the loop counts on it
# within the period of its decision. The codes are due within these times
# after the ref edge at the pin (ns), which the analog half sees without the
# tree, so at least three quarters of each step lands in that period. The
# loop deck and the model take the same times as the logic's delay, with the
# typical figure between the two corners.
set bank_due_slow 2.0
set bank_due_fast 1.2
set bank_due_tt   1.6

# The slow budget is the output delay at both corners, and the flow bench
# holds the fast arrival to its own budget.
set_output_delay -clock ref_clk -max [expr {8.0 - $bank_due_slow}] $bank_outputs
set_output_delay -clock ref_clk -min 0.0 $bank_outputs

# The tail DAC's code settles over 16 cycles before amp_det is read, so its
# lines take the register port's budget. amp_det's levels are valid within
# the period after its own clock edge and go straight into a flop.
set_output_delay {*}$outside -max 2.0 $amp_outputs
set_output_delay {*}$outside -min 0.0 $amp_outputs
set_input_delay  -clock ref_clk -max 6.0 $amp_inputs
set_input_delay  -clock ref_clk -min 0.1 $amp_inputs

# ------------------------------------------------------------------------------
# Tap crossing
# ------------------------------------------------------------------------------

# A Gray count stays exact only while its bits skew by less than one tap
# period, so the crossing keeps a 4 ns bound rather than a clock group, and
# the synchroniser's hold check is dropped.
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks tap] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks tap] -to [get_clocks ref_clk]
