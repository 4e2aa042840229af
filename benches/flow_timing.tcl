# ONE CORNER
# Every session loads one corner's Liberty alone, because a second corner in the same session can
# mix the clock latencies of the two into one check.
set corner $::env(FLOW_TIMING_CORNER)
switch -exact -- $corner {
  slow { set libraries $::env(SLOW_LIB_FILES) }
  fast { set libraries $::env(FAST_LIB_FILES) }
  default { error "unknown corner $corner" }
}

# ROUTED BLOCK
foreach library $libraries {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# PARASITICS
# The flow's own OpenRCX extraction, written by its final report step. The platform has one set of
# rules, so both corners read the same nominal RC.
read_spef $::env(RESULTS_DIR)/6_final.spef

# CHECKS
if {![check_setup -verbose]} {
  error "check_setup reports missing constraints"
}
with_output_to_variable annotation { report_parasitic_annotation }
puts $annotation
if {![regexp {Found 0 unannotated drivers\.} $annotation]
    || ![regexp {Found 0 partially unannotated drivers\.} $annotation]} {
  error "nets without parasitics"
}

# PATHS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4

# WORST SLACK
# Over every path group, the reset's recovery and removal checks included.
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e6} {
    error "no constrained path"
  }
}
puts [format "timing %s setup %.4f hold %.4f" $corner $setup $hold]
