# Timing and antennas of the finished controller at one corner
read_liberty $::env(CHECK_LIB)
read_db $::env(CHECK_RESULTS)/6_final.odb
read_sdc $::env(CHECK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CHECK_RESULTS)/6_final.spef

# Every register input and every output must be timed, or its slack would read as infinite
foreach pin [concat [all_registers -data_pins] [all_registers -async_pins] [all_outputs]] {
  foreach check {slack_max slack_min} {
    set slack [get_property $pin $check]
    if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
      error "[get_full_name $pin] is not timed ($check $slack)"
    }
  }
}

set out [open $::env(CHECK_OUT) w]
puts $out "setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $out "hold [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $out "antenna [check_antennas]"
close $out
