current_design channel_logic

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# the latches settle a few ns after the falling edge
set latch_inputs [get_ports {above[*] therm[*]}]
set_input_delay -clock clk -max [expr $period / 2 + 5.0] $latch_inputs
set_input_delay -clock clk -min [expr $period / 2] $latch_inputs

# reset is released away from the rising edge
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# the switch drivers need their phases well inside the period
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
