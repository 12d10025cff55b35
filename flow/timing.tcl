# Times the routed rx_dig at one library corner, with that corner's Liberty
# alone loaded, the project's SDC and the routed layout's extracted SPEF.
# flow/run.py sets FLOW_ODB, FLOW_SPEF, FLOW_SDC, FLOW_LIB and FLOW_CORNER,
# and reads the lines that start with 'figure' or 'skew'.

foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIB FLOW_CORNER} {
  if { ![info exists ::env($name)] } { error "$name is not set" }
}
foreach name {FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_LIB} {
  if { ![file exists $::env($name)] } { error "$name: $::env($name) does not exist" }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Every net that reaches a load must carry its extracted parasitics. The
# drivers of nothing (the clock tree's load cells, unused register bits) have
# no wire and are left out.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } { continue }
  set pins [get_pins -quiet $name]
  set net [expr { [llength $pins] ? [get_nets -quiet -of_objects $pins] : [get_nets -quiet $name] }]
  if { [llength $net] == 0 } { continue }
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  set outputs [get_ports -quiet -of_objects $net -filter "direction == output"]
  if { [llength $loads] + [llength $outputs] } { incr unannotated }
}
puts "figure $::env(FLOW_CORNER) unannotated_nets $unannotated"

check_setup -verbose

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay max -to [get_ports {alpha[*]}] -group_path_count 3 -endpoint_path_count 2 \
  -fields {slew cap fanout} -digits 3

# Setup and recovery, hold and removal: the timer's worst over every check, in ns.
puts "figure $::env(FLOW_CORNER) setup_slack_ns [format %.4f [worst_slack -max]]"
puts "figure $::env(FLOW_CORNER) hold_slack_ns [format %.4f [worst_slack -min]]"

# ALPHA SKEW
# The widest skew into each alpha line: its latest arrival less the earliest
# arrival of any alpha line, its own included, with credit for the clock tree
# that the two paths share. It is read from the SDC's data checks as the window
# less the slack, with the output delays and the uncertainty taken away, so it
# comes after every figure above.
foreach port [get_ports {alpha[*]}] { unset_output_delay -clock clk150 $port }
set_clock_uncertainty -setup 0 [all_clocks]
for {set line 0} {$line < 3} {incr line} {
  set ends [find_timing_paths -path_delay max -to [get_ports alpha[$line]] -group_path_count 1 -endpoint_path_count 1]
  if { [llength $ends] != 1 || ![[lindex $ends 0] is_data_check] } {
    error "alpha\[$line\] has no data check"
  }
  set end [lindex $ends 0]
  set skew [expr { -1e9 * ([$end margin] + [$end slack]) }]
  puts "skew $::env(FLOW_CORNER) alpha\[$line\] [format %.4f $skew]"
}
