# Routed sequencer timing at one corner
foreach name {FINAL_ODB CORNER_LIB CORNER_RCX CORNER_NAME SDC_PATH SPEF_PATH} {
  if { ![info exists ::env($name)] } {
    puts stderr "corner_sta: $name is not set"
    exit 1
  }
}

# Load the routed layout and one corner
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc $::env(SDC_PATH)

# Extract this corner's wires and annotate every net
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX)
write_spef $::env(SPEF_PATH)
read_spef $::env(SPEF_PATH)
set_propagated_clock [all_clocks]

# Report the paths behind the figures
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

# Print both slacks, refusing a corner with nothing timed
foreach {kind limit} {setup max hold min} {
  set slack [sta::worst_slack_cmd $limit]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    puts stderr "corner_sta: no $kind path timed at $::env(CORNER_NAME)"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.3f" $kind $::env(CORNER_NAME) [expr {$slack * 1e9}]]
}
