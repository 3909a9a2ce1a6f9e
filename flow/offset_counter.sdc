current_design offset_counter

set clk_period 488.28125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.03 [all_outputs]

# the modulator's bit moves within 40 ns of the rising clk edge and holds
# until the next one, and the tester drives start and rst_n on that edge too
set inputs [get_ports {bit_in start rst_n}]
set_input_delay -clock clk -max 40.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# the tester reads code and done at the rising edge
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
