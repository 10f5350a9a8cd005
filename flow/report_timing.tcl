# Timing of the routed design at one Liberty corner (run by scripts/flow_bench.py once for each of the flow's
# corners, slow and fast): the final database, the flow's written SDC, the RCX extraction of the routed wires.
# Prints "javlo_timing setup|hold CORNER SLACK_NS" and the counts of check_setup's complaints.
#   env: JAVLO_RESULTS (ORFS results folder), DESIGN_NAME, JAVLO_CORNER, JAVLO_LIB
set results $::env(JAVLO_RESULTS)
set corner  $::env(JAVLO_CORNER)
read_liberty $::env(JAVLO_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "javlo_timing setup $corner [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "javlo_timing hold $corner [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# Every endpoint constrained, every register clocked: check_setup writes nothing when all is well.
set check_file [file join [pwd] check_setup_$corner.txt]
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks > $check_file
set fh [open $check_file]
set lines [llength [lsearch -all -inline -not [split [read $fh] "\n"] ""]]
close $fh
puts "javlo_timing check $corner $lines"

# The routed block's size and content, for the datasheet (fill cells aside).
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "javlo_size die_width_um [format %.2f [expr {double([$die dx]) / $dbu}]]"
puts "javlo_size die_height_um [format %.2f [expr {double([$die dy]) / $dbu}]]"
puts "javlo_size core_area_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"
puts "javlo_size cells $cells"
puts "javlo_size cell_area_um2 [format %.1f $cell_area]"
puts "javlo_size registers [llength [all_registers]]"
