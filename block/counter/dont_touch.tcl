# the netlist is placed as written: no repair may resize, remove or buffer it.
# signal nets are marked before the supplies exist; supplies are connected
# before the instances are marked, since global_connect skips a dont-touch one
set_dont_touch [get_nets *]
set nets [llength [get_nets *]]
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells *]
puts "dont_touch: [llength [get_cells *]] instances, $nets signal nets"
