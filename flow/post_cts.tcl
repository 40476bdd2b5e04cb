# Port budgets on the built tree

# Read the constraints again, so that the ports count from the tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(ASSEMBLER_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
