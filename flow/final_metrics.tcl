# ==============================================================================
# final_metrics.tcl    Flow metrics for the final report only
# ==============================================================================

# config.mk skips the flow's metric reports at every step, and this step's
# report is turned on again because benches/flow.py reads its power section.
set ::env(SKIP_REPORT_METRICS) 0
