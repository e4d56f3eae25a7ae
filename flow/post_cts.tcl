set ::clock_tree_built 1
read_sdc $::env(FLOW_CONSTRAINTS)
set_propagated_clock [all_clocks]
# The constraints set port loads again, which the timer counts only after a fresh estimate.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
