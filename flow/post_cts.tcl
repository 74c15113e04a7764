# Timing repair after the clock tree

# Read the constraints again so that port delays follow the built tree
set ::clock_tree_built 1
source $::env(CAL_FSM_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the inserted buffers
detailed_placement
check_placement -verbose
