# One corner a session, so that clock latencies are not mixed
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "clock_period [get_property [get_clocks clk] period]"

# Each report follows a "measure LABEL PORT KIND" line. The min paths have no
# required time, so they are reported as unconstrained.
proc report_outputs {label} {
  foreach port [get_ports [all_outputs]] {
    foreach kind {max min} {
      puts "measure $label [get_full_name $port] $kind"
      report_checks -to $port -path_delay $kind -unconstrained -format full_clock_expanded -digits 4
    }
  }

  # The receiver takes DOUT at the rising edge of DONE
  foreach kind {max min} {
    puts "measure $label done_rise $kind"
    report_checks -rise_to [get_ports done] -path_delay $kind -unconstrained -format full_clock_expanded -digits 4
  }
}

report_outputs derated

set_timing_derate -early 1.0
set_timing_derate -late 1.0
report_outputs nominal
