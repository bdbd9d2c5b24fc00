# ducat_clkbuf_4 is the designed clock root and drives every clock pin itself; CTS would put a tree of buffers below
# it, so it skips the net.
set clock [get_full_name [get_nets -of_objects [get_pins clock_root/X]]]
set_cts_config -skip_nets $clock
puts "clock.tcl: CTS skips net $clock"
