current_design seq

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports CLK]

# inputs come from kit buffers
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# data moves at the falling edge, into the low phase
set_input_delay [expr {$clk_period / 2}] -clock clk [get_ports {CE WE A[*] D[*]}]

# the falling-edge flops are reset too, so RSTN moves a quarter period after the falling edge
# rather than on it
set_input_delay [expr {$clk_period / 4}] -clock clk -clock_fall [get_ports RSTN]

# every output drives one kit buffer
set buffer_input [lindex [get_lib_pins */sg13g2_buf_1/A] 0]
set_load [get_property $buffer_input capacitance] [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
