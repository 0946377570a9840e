read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)

if { ![check_setup -verbose -no_input_delay -no_clock -multiple_clock -loops -generated_clocks] } {
  error "check_setup found unclocked registers, inputs without delay, loops or clock errors"
}

proc worst { delay args } {
  set slack ""
  foreach path [find_timing_paths -path_delay $delay -group_path_count 1000 {*}$args] {
    set path_slack [get_property $path slack]
    if { $slack eq "" || $path_slack < $slack } {
      set slack $path_slack
    }
  }
  if { ![string is double -strict $slack] } {
    error "no $delay path $args"
  }
  return $slack
}

# slack, recovery and removal included
report_checks -path_delay min_max -group_path_count 1000 -format full_clock_expanded
puts "setup_slack_ns = [worst max]"
puts "hold_slack_ns = [worst min]"

set async_pins [all_registers -async_pins]
puts "recovery_slack_ns = [worst max -to $async_pins]"
puts "removal_slack_ns = [worst min -to $async_pins]"

# electrical
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "slew_violations = [sta::max_slew_violation_count]"
puts "cap_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"

puts "antenna_violations = [check_antennas]"

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![[$inst getMaster] isFiller] } {
    incr cells
  }
}
puts "cells = $cells"
