# Global connections skip dont_touch instances, so the supply pins are joined first.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Floorplan repair and global placement remove buffers and resize cells. The netlist's cells are the design, so none
# may go or change, least of all the clock root ducat_clkbuf_4.
set cells [get_cells *]
set_dont_touch $cells

# clock root's net
set clock [get_nets -of_objects [get_pins clock_root/X]]
set_dont_touch $clock

puts "keep.tcl: dont_touch on [llength $cells] instances and on net [get_full_name $clock]"
