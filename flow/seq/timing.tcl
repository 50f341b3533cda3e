source [file join [file dirname [info script]] load.tcl]

report_clock_properties
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# arrivals at each output and at the input of the cell that drives it
foreach output [all_outputs] {
  set port [get_full_name $output]
  puts "arrival port $port"
  report_arrival -digits 4 $output
  foreach pin [get_pins -of_objects [get_nets $port] -filter {direction==output}] {
    set cell [get_cells -of_objects $pin]
    foreach input [get_pins -of_objects $cell -filter {direction==input}] {
      puts "arrival driver $port [get_full_name $input] [get_property $cell ref_name]"
      report_arrival -digits 4 $input
    }
  }
}

report_checks -path_delay max -digits 4 -fields {slew cap input_pin}
report_checks -path_delay min -digits 4 -fields {slew cap input_pin}
