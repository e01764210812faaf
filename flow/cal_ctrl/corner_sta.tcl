read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)

# parasitics of this corner
define_process_corner -ext_model_index 0 $::env(CORNER)
extract_parasitics -ext_model_file $::env(CORNER_RC)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

set ::clock_tree_built 1
source $::env(CAL_CTRL_SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# drivers left without parasitics, other than those whose net reaches no load
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set block [ord::get_db_block]
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set slash [string last / $name]
  set instance [$block findInst [string range $name 0 [expr {$slash - 1}]]]
  if {$instance eq "NULL"} { incr unannotated; continue }
  set net [[$instance findITerm [string range $name [expr {$slash + 1}] end]] getNet]
  if {$net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} { incr unannotated }
}

with_output_to_variable unconstrained { check_setup -verbose -unconstrained_endpoints -no_clock -generated_clocks -loops }
puts $unconstrained

puts "corner = $::env(CORNER)"
puts "unannotated_drivers = $unannotated"
puts "setup_issues = [llength [lsearch -all -inline -not [split [string trim $unconstrained] "\n"] {}]]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
puts "setup_ns = [format %.4f [worst_slack -max]]"
puts "hold_ns = [format %.4f [worst_slack -min]]"
