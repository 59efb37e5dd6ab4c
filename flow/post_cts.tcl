# Repair after the clock tree

# Reload the constraints with propagated clocks
set ::clock_tree_built 1
source $::env(COUNTER_SDC)

# Repair setup and hold, then legalize
repair_timing_helper
detailed_placement
