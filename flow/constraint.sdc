current_design sequencer

# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# INPUTS
# start and int_cycles are launched by registers of the accelerator on the same clock.
set controls [get_ports {start int_cycles[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 1.5 $controls
set_input_delay -clock clk -min 0.2 $controls

# ASYNCHRONOUS RESET
# rst_n may come from a pad or a power-on reset with no timing to clk, and only the two synchroniser
# flops take it, so its paths are false. The synchronised reset that they release is timed by the
# recovery and removal checks of every other flop.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# OUTPUTS
# Each phase drives one level shifter (about 10 fF of gate and junction) and its wire.
set_load 0.020 [all_outputs]
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
