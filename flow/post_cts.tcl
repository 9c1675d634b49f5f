# Timing repair after the clock tree

# Port delays count from the mean clock arrival, which exists only once the tree is built, so
# the constraints are read again here and the stock repair after CTS is skipped.
set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
