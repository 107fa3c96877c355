# ==============================================================================
# config.mk    pll_ctrl in the stock OpenROAD flow, IHP SG13G2
# ==============================================================================

export DESIGN_NAME        = pll_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export PLL_SDC            = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# Timing and repair at both ends of the kit
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05

# The kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Timing repair waits for the tree, so that the port budgets follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(DESIGN_DIR)/post_cts.tcl

# Metric reports at the final step only. Those of the earlier steps are read
# by nothing and took about 0.9 CPU-minute.
export SKIP_REPORT_METRICS  = 1
export PRE_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_metrics.tcl

# Worst slack and bank arrival of each corner for benches/flow.py
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_report.tcl

# Tracks on the cells' own grid
export MAKE_TRACKS        = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(DESIGN_DIR)/fastroute.tcl

# One access point per cell pin (flow/pin_access.tcl)
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/pin_access.tcl

# Detailed routing takes the pin access points that the global route step
# has already stored, rather than working them out again (about a CPU-minute).
# These arguments replace the flow's own, so its defaults are repeated here.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# No static IR drop report, which nothing reads
export PWR_NETS_VOLTAGES  =
export GND_NETS_VOLTAGES  =

export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
