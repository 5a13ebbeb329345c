# Port budgets after the clock tree

# Read the constraints again against the built tree
set ::clock_tree_built 1
source $::env(TESTER_SDC)

# Repair timing and legalise
repair_timing_helper
detailed_placement
