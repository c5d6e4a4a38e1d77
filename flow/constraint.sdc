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
# start, int_cycles and rst_n are launched by registers of the accelerator on the same clock. The
# sequencer has no reset synchroniser, so the release of rst_n is timed as ordinary data (recovery
# and removal) and must come from such a register.
set controls [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 1.5 $controls
set_input_delay -clock clk -min 0.2 $controls

# OUTPUTS
# Each phase drives one level shifter (about 10 fF of gate and junction) and its wire.
set_load 0.020 [all_outputs]
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
