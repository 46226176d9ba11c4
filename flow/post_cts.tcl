# Timing repair after the clock tree

# Read the constraints again with the tree built
set ::clock_tree_built 1
source $::env(CONSTRAINT_SDC)

# Repair setup and hold, then legalize
repair_timing_helper
detailed_placement
check_placement -verbose
