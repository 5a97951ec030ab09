# The routed logic judged at the flow's two Liberty corners with the sign-off derates: worst setup
# and hold slack, the two paths the loop times (R25), cell count and area. Run by benches/flow.py
# through ORFS's `make run`, after `finish`.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set spef $::env(RESULTS_DIR)/6_final.spef
if { ![file exists $spef] } {
  puts "judge: no extracted parasitics ($spef)"
  exit 1
}
read_spef $spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

proc ns { ps } { return [format "%.4f" [expr { $ps / 1000.0 }]] }

# the worst slack of the paths that reach `to`, or fail when none is timed
proc path_slack { corner kind to } {
  set ends [find_timing_paths -to $to -path_delay $kind -corner $corner -group_path_count 1]
  if { [llength $ends] == 0 } {
    puts "judge: no $kind path to [get_full_name [lindex $to 0]] at $corner"
    exit 1
  }
  return [get_property [lindex $ends 0] slack]
}

set dtc_regs [get_cells -quiet {u_dtc_sync.*}]
if { [llength $dtc_regs] == 0 } {
  puts "judge: no register of u_dtc_sync found"
  exit 1
}
set dtc_d [get_pins -of_objects $dtc_regs -filter "direction == input"]
set p_ports [get_ports {p[*]}]

foreach corner {slow fast} {
  set setup [worst_slack -max -corner $corner]
  set hold  [worst_slack -min -corner $corner]
  puts "setup_slack_${corner}_ns = [ns $setup]"
  puts "hold_slack_${corner}_ns = [ns $hold]"
  puts "p_path_slack_${corner}_ns = [ns [path_slack $corner max $p_ports]]"
  puts "dtc_path_slack_${corner}_ns = [ns [path_slack $corner max $dtc_d]]"
  report_checks -path_delay max -corner $corner -to $p_ports -format full_clock_expanded \
    -fields {slew cap fanout} -digits 1
  report_checks -path_delay max -corner $corner -to $dtc_d -format full_clock_expanded -digits 1
  report_checks -path_delay max -corner $corner -group_path_count 3 -digits 1
  report_checks -path_delay min -corner $corner -group_path_count 3 -digits 1
}

set block [ord::get_db_block]
set cells 0
set std_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] == "CORE_SPACER" } { continue }
  if { [string match "TAPCELL*" [$master getName]] } { continue }
  incr cells
  set std_area [expr { $std_area + [$master getWidth] * [$master getHeight] }]
}
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]
puts "cells = $cells"
puts "std_cell_area_um2 = [format %.2f [expr { $std_area / $dbu / $dbu }]]"
puts "core_area_um2 = [format %.2f $core_area]"
puts "judge: done"
