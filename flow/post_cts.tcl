# Port budgets and crossings follow the built tree, so the constraints are read again before repair
set ::clock_tree_built 1
source $::env(KOSRIN_SDC)
repair_timing_helper -max_iterations $::env(KOSRIN_REPAIR_ITERATIONS)

# The first pass can stop short on the falling-edge counters' reset removal (RSZ-0064), because
# a buffer there costs recovery slack on the same net. This pass may spend that slack, and the
# final report shows both checks.
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -allow_setup_violations -max_iterations 50 -verbose

detailed_placement
check_placement -verbose
