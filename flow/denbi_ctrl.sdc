current_design denbi_ctrl

set clock_period 20.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# microcontroller port, launched on the same clock edge
set controller_inputs [list [get_ports rst_n] [get_ports load] [get_ports {code[*]}]]
set_input_delay -clock clk -max 6.0 $controller_inputs
set_input_delay -clock clk -min 1.0 $controller_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $controller_inputs

# code lines to both DACAs, read back by the controller
set_output_delay -clock clk -max 6.0 [get_ports {b[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {b[*]}]
set_load 0.02 [get_ports {b[*]}]
