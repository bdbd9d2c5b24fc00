# routed block
foreach lib $::env(LIBS) {
  read_liberty $lib
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "libraries: $::env(LIBS)"
check_setup -verbose

# The DET cells capture on both edges of CLK, so every pair of launching and capturing edge is its own set of paths;
# recovery and removal of RESET_B count as setup and hold.
proc worst { delay launch capture } {
  set ends [find_timing_paths -path_delay $delay -${launch}_from [all_clocks] -${capture}_to [all_clocks] \
    -group_path_count 1 -endpoint_path_count 1]
  set slack ""
  foreach end $ends {
    set value [get_property $end slack]
    if { $slack eq "" || $value < $slack } {
      set slack $value
    }
  }
  return $slack
}

set failed 0
set found 0
set table {}
foreach delay {max min} check {setup hold} {
  foreach launch {rise fall} {
    foreach capture {rise fall} {
      set slack [worst $delay $launch $capture]
      if { $slack eq "" } {
        lappend table [format "%-5s CLK %-4s to CLK %-4s  no path" $check $launch $capture]
        continue
      }
      incr found
      lappend table [format "%-5s CLK %-4s to CLK %-4s  worst slack %7.3f ns" $check $launch $capture $slack]
      if { $slack < 0 } {
        incr failed
      }
      report_checks -path_delay $delay -${launch}_from [all_clocks] -${capture}_to [all_clocks] \
        -format full_clock_expanded -fields {slew cap fanout} -digits 3
    }
  }
}

puts [join $table "\n"]
if { $found == 0 } {
  puts "slack: no timed path in the block"
  exit 1
}
if { $failed > 0 } {
  puts "slack: $failed of $found edge pairs with negative slack"
  exit 1
}
puts "slack: no negative slack in $found edge pairs"
