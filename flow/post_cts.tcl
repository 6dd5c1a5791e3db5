# The port delays count from the tree's mean arrival at the registers, known only now.
# The SDC is read again and the repair held back by SKIP_CTS_REPAIR_TIMING runs against it.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
