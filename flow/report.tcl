# FINAL LAYOUT
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
foreach corner {slow fast} {
  foreach file $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $file
  }
}
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# PATHS
report_checks -corner slow -path_delay max -fields {slew cap} -digits 3
report_checks -corner fast -path_delay min -fields {slew cap} -digits 3
check_setup -verbose

# FIGURES
foreach corner {slow fast} {
  puts "corner $corner setup [worst_slack -corner $corner -max] hold [worst_slack -corner $corner -min]"
}
puts "antenna_nets [check_antennas]"
