# Port budgets and crossings follow the built tree, so the constraints are read again before repair
set ::clock_tree_built 1
source $::env(KOSRIN_SDC)
repair_timing_helper -max_iterations $::env(KOSRIN_REPAIR_ITERATIONS)
detailed_placement
check_placement -verbose
