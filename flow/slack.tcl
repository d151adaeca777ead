# One corner for each session, so that clock latencies are not mixed
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# rst_n reaches only an asynchronous set, so its release is timed by recovery
set sta_recovery_removal_checks_enabled 1

report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

puts "worst_setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "worst_hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"

# GROUPS
# A group with no constrained path prints "none", never a number.
set controls [get_ports {up[*] dn[*] up_dummy dn_dummy track_h track_l top_on latch_clk}]
set groups [list \
  comp     [list -from [get_ports comp] -to [all_registers -data_pins]] \
  range    [list -from [get_ports range_sel]] \
  reset    [list -from [get_ports rst_n]] \
  control  [list -to $controls] \
  code     [list -to [get_ports {dout[*] done}]]]

foreach {name selection} $groups {
  set ends [find_timing_paths {*}$selection -path_delay max -group_path_count 1 -sort_by_slack]
  if {[llength $ends] == 0} {
    puts "group_slack $name none"
    continue
  }
  set worst ""
  foreach end $ends {
    set slack [get_property $end slack]
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
  report_checks {*}$selection -path_delay max -format full_clock_expanded -digits 4
  puts "group_slack $name [format %.4f $worst]"
}

# UNCONSTRAINED
# The timer's own check, less its list of outputs without an output delay:
# every output is bounded by set_max_delay instead, and an output left without
# it shows up as an unconstrained endpoint.
set unconstrained 0
foreach error [sta::check_timing_cmd 1 0 1 1 1 1 1] {
  puts [lindex $error 0]
  foreach object [lrange $error 1 end] {
    puts "  unconstrained: $object"
    incr unconstrained
  }
}
puts "unconstrained_count $unconstrained"
