# ------------------------------------------------------------------------------
# corner_report.tcl    routed timing at one Liberty corner
# ------------------------------------------------------------------------------
# One corner loaded at a time, so that no clock mixes two corners' latencies.
# The project's own constraints are read, because fb's period follows the
# corner (CORNER_NAME) and the flow's written copy holds the slow one.

read_liberty $::env(CORNER_LIB)
read_db      $::env(RESULTS)/6_final.odb
read_sdc     $::env(SDC)

# The SPEF reader finds no name with brackets that the flow made
# (clkbuf_leaf_3_in_vec[0], modulator.d\[13\]), so the flow's own final
# report leaves those nets without parasitics. Such instances and inner nets
# are renamed in this session, then extracted and read back.
set block    [ord::get_db_block]
set brackets [list "\\\[" _ "\\\]" _ "\[" _ "\]" _]
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[regexp {[][]} $name]} { $inst rename [string map $brackets $name] }
}
foreach net [$block getNets] {
  set name [$net getName]
  if {[llength [$net getBTerms]] == 0 && [regexp {[][]} $name]} {
    $net rename [string map $brackets $name]
  }
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef $::env(WORK)/corner_$::env(CORNER_NAME).spef
write_spef $spef
read_spef  $spef
set_propagated_clock [all_clocks]

# The constraints in force, written back, show the derate.
set written $::env(WORK)/corner_$::env(CORNER_NAME).sdc
write_sdc $written
puts "corner $::env(CORNER_NAME) [file tail $::env(CORNER_LIB)]"
puts [exec grep {^set_timing_derate} $written]
report_clock_properties
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
