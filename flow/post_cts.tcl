# ==============================================================================
# post_cts.tcl    Timing repair once the clock tree is built
# ==============================================================================

# The SDC is read again so that the register port's budgets count from the
# built tree's mean arrival. The flow has unset SDC_FILE by this step.
set ::clock_tree_built 1
source $::env(PLL_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
