# Controls from the accelerator on the left edge, phases and valid on the right.
set_io_pin_constraint -pin_names {clk rst_n start int_cycles[0] int_cycles[1] int_cycles[2] int_cycles[3]} -region left:*
set_io_pin_constraint -pin_names {rst_ph int_ph hold_ph adc_track valid} -region right:*
