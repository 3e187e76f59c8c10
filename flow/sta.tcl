foreach name {RESULTS_DIR REPORTS_DIR SDC_FILE SLOW_LIB_FILES FAST_LIB_FILES} {
  if {![info exists ::env($name)]} { error "sta.tcl: $name is not set" }
}

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# the flow extracts one set of parasitics, which both corners take
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

proc worst_from {ports corner delay} {
  set paths [find_timing_paths -from $ports -path_delay $delay -corner $corner]
  if {[llength $paths] == 0} { error "sta.tcl: no $delay path from [get_full_name [lindex $ports 0]] at $corner" }
  return [get_property [lindex $paths 0] slack]
}

set inputs [get_ports {bits[*] rst_n}]
set comparator [get_ports {cmp cmpb}]

# the ratio ports are a false path, and the register that holds the ratio is timed
set ratio_ports [get_ports {ratio[*]}]
set held_ratio [get_cells {decimator.held_ratio*}]
if {[llength $held_ratio] != 2} { error "sta.tcl: [llength $held_ratio] ratio registers, not 2" }
set ratio_port_paths 0
foreach corner {slow fast} {
  foreach delay {max min} {
    incr ratio_port_paths [llength [find_timing_paths -from $ratio_ports -path_delay $delay -corner $corner]]
  }
}
puts "ratio_port_paths = $ratio_port_paths"

foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3 > $::env(REPORTS_DIR)/sta_setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3 > $::env(REPORTS_DIR)/sta_hold_$corner.rpt
  puts [format "setup_slack_%s_ns = %.4f" $corner [worst_slack -max -corner $corner]]
  puts [format "hold_slack_%s_ns = %.4f" $corner [worst_slack -min -corner $corner]]
  puts [format "input_setup_slack_%s_ns = %.4f" $corner [worst_from $inputs $corner max]]
  puts [format "input_hold_slack_%s_ns = %.4f" $corner [worst_from $inputs $corner min]]
  puts [format "comparator_setup_slack_%s_ns = %.4f" $corner [worst_from $comparator $corner max]]
  puts [format "comparator_hold_slack_%s_ns = %.4f" $corner [worst_from $comparator $corner min]]
  puts [format "ratio_setup_slack_%s_ns = %.4f" $corner [worst_from $held_ratio $corner max]]
  puts [format "ratio_hold_slack_%s_ns = %.4f" $corner [worst_from $held_ratio $corner min]]
}

check_antennas -report_file $::env(REPORTS_DIR)/sta_antennas.log
