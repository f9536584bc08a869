# PORT BUDGETS ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# REPAIR
repair_timing_helper
source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
