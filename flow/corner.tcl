read_liberty $::env(TIMING_LIBRARY)
read_db $::env(TIMING_RESULTS)/6_final.odb

# Extraction
# Each corner extracts the routed layout with its own OpenRCX rules, maximum at slow and minimum at fast,
# where the flow's own extraction uses the platform's single nominal set.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)
report_parasitic_annotation -report_unannotated

# Constraints
set ::clock_tree_built 1
read_sdc $::env(TIMING_CONSTRAINTS)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Slack
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

# Cell area
# Fill cells hold no logic and are left out; tap cells are counted.
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set area 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} continue
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts "area_um2 = [format %.2f $area]"
