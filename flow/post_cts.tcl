# adc8: timing repair after the clock tree, with port budgets from the built tree
# (SKIP_CTS_REPAIR_TIMING = 1 leaves this to here). SDC_FILE is unset by now: ADC8_SDC names it.
set ::clock_tree_built 1
source $::env(ADC8_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
