// Vector ports around the sequencer for ngspice's d_cosim.
`timescale 1ns / 1ps
module sequencer_cosim (
  input  logic [6:0] pins_in,   // clk, rst_n, start, int_cycles[3:0] from bit 0 up
  output logic [4:0] pins_out   // rst_ph, int_ph, hold_ph, adc_track, valid from bit 0 up
);

  sequencer core (
    .clk        (pins_in[0]),
    .rst_n      (pins_in[1]),
    .start      (pins_in[2]),
    .int_cycles (pins_in[6:3]),
    .rst_ph     (pins_out[0]),
    .int_ph     (pins_out[1]),
    .hold_ph    (pins_out[2]),
    .adc_track  (pins_out[3]),
    .valid      (pins_out[4])
  );

endmodule
