# LOAD
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# PARASITICS
# Drivers without parasitics are counted only where they drive a net. The tree's dummy loads
# (clkload*) have no net on their output.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set unannotated_nets 0
foreach line [split $annotation "\n"] {
  set pin [get_pins -quiet [string trim $line]]
  if { [llength $pin] != 1 || [$pin net] == "NULL" } {
    continue
  }
  set net [$pin net]
  if { [llength [get_pins -of_objects $net]] > 1 || [llength [get_ports -quiet -of_objects $net]] > 0 } {
    incr unannotated_nets
  }
}

# REPORTS
set constraints_clean [check_setup -verbose]
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4

# FIGURES
puts "timing constraints_clean $constraints_clean"
puts "timing unannotated_nets $unannotated_nets"
puts "timing setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "timing hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
