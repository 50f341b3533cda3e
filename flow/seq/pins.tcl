# setup and hold at the sequencer's pins against the rising edge of CLK, one corner loaded
source [file join [file dirname [info script]] load.tcl]

# with no input delay a path's setup slack is the period less the setup time at the pin, and its
# hold slack is the hold time at the pin with its sign turned
set period [get_property [get_clocks clk] period]
set_input_delay 0 -clock clk [get_ports {CE WE A[*] D[*] RSTN}]
foreach group {CE WE A D RSTN} {
  set ports [get_ports [expr {$group in {A D} ? "$group\[*\]" : $group}]]
  set setup [get_property [lindex [find_timing_paths -from $ports -path_delay max -group_path_count 1] 0] slack]
  set hold [get_property [lindex [find_timing_paths -from $ports -path_delay min -group_path_count 1] 0] slack]
  puts [format "pin %s setup_ns %.3f hold_ns %.3f" $group [expr {$period - $setup}] [expr {-$hold}]]
}
