# Final timing and power at one corner

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set corner $::env(FLOW_CORNER)

# Load one corner alone
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Unconstrained or unclocked endpoints
report_checks -unconstrained -format end > $reports/sta_${corner}_unconstrained.rpt
check_setup -verbose > $reports/sta_${corner}_check.rpt

# Worst paths for the record
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
  -digits 3 > $reports/sta_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
  -digits 3 > $reports/sta_${corner}_hold.rpt

# Print the figures
puts "corner $corner"
puts "worst_setup_ns [format %.4f [worst_slack -max]]"
puts "worst_hold_ns [format %.4f [worst_slack -min]]"
puts "setup_violations [llength [find_timing_paths -path_delay max -slack_max 0 -group_path_count 100000]]"
puts "hold_violations [llength [find_timing_paths -path_delay min -slack_max 0 -group_path_count 100000]]"
report_power -digits 6

# Count the placed cells
set block [ord::get_db_block]
set cells 0
set cell_area 0.0
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] == "CORE_WELLTAP"
       || [string match *decap* [$master getName]] } {
    continue
  }
  incr cells
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
set core [$block getCoreArea]
puts "cell_count $cells"
puts "cell_area_um2 [format %.1f $cell_area]"
puts "core_area_um2 [format %.1f [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]]"
