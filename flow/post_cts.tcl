# Timing repair after the tree, in place of the stock one (SKIP_CTS_REPAIR_TIMING)
# The SDC is read again with clock_tree_built set, so that its port budgets take their reference pin from the
# built tree. SDC_FILE is no longer set at this step, hence SAR_CTRL_SDC.
set ::clock_tree_built 1
source $::env(SAR_CTRL_SDC)
set_propagated_clock [all_clocks]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
