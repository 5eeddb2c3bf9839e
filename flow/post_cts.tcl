# Repair after the clock tree

# Read the constraints again so that port delays follow the built tree
set ::clock_tree_built 1
source $::env(HEALTH_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
