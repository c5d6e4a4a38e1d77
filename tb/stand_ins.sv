// Array and ADC stand-ins for the sequencer testbenches.
`timescale 1ns / 1ps

// BITLINE ARRAY
// Takes its charge in equal steps over TRANSFER_NS from the rising int_ph, and gives some back only after
// hold_ph has risen, as an array whose drivers return charge must.
module bitline_array #(
  parameter real TRANSFER_NS        = 2.0,
  parameter int  TRANSFER_STEPS     = 20,
  parameter real GIVE_BACK_DELAY_NS = 1.0
) (
  input  logic int_ph,
  input  logic hold_ph,
  input  real  charge_fc,      // taken on the next rising int_ph
  input  real  give_back_fc,   // returned after the next rising hold_ph
  output real  bl_charge,      // C, positive out of the bitline
  output real  delivered_fc    // charge of the last transfer
);

  initial begin
    bl_charge    = 0.0;
    delivered_fc = 0.0;
  end

  always @(posedge int_ph) begin
    delivered_fc = charge_fc;
    repeat (TRANSFER_STEPS) begin
      #(TRANSFER_NS / TRANSFER_STEPS);
      bl_charge = bl_charge + delivered_fc * 1.0e-15 / TRANSFER_STEPS;
    end
  end

  always @(posedge hold_ph) begin
    #(GIVE_BACK_DELAY_NS);
    repeat (TRANSFER_STEPS) begin
      #(TRANSFER_NS / TRANSFER_STEPS);
      bl_charge = bl_charge - give_back_fc * 1.0e-15 / TRANSFER_STEPS;
    end
  end

endmodule

// COLUMN ADC
// Samples out when its switch opens and converts for 20 to 60 ns. The first conversions take fixed times that
// include both ends of the range, the rest a seeded uniform draw. start rises on the falling clock edge after
// the conversion, so the sequencer never sees it change on its own edge.
module column_adc #(
  parameter int SEED = 11
) (
  input  logic clk,
  input  logic adc_track,
  input  logic hold_start,     // keeps start low for a test
  input  real  out,
  output logic start,
  output logic busy,
  output real  sample,
  output real  conversion_ns,
  output int   conversions
);

  int seed = SEED;

  function automatic real next_conversion_ns(input int index);
    case (index)
      0:       return 20.0;
      1:       return 60.0;
      2:       return 33.3;
      3:       return 47.1;
      4:       return 24.6;
      5:       return 58.2;
      default: return $dist_uniform(seed, 20000, 60000) / 1000.0;
    endcase
  endfunction

  initial begin
    start         = 1'b0;
    busy          = 1'b0;
    sample        = 0.0;
    conversion_ns = 0.0;
    conversions   = 0;
  end

  // A switch that was never closed (x at power-up) starts no conversion
  logic tracked = 1'b0;

  always @(posedge adc_track)
    tracked = 1'b1;

  always @(negedge adc_track) begin
    if (tracked) begin
      tracked       = 1'b0;
      sample        = out;
      busy          = 1'b1;
      start         = 1'b0;
      conversion_ns = next_conversion_ns(conversions);
      conversions   = conversions + 1;
      #(conversion_ns);
      busy = 1'b0;
    end
  end

  always @(negedge clk)
    start <= !busy && !hold_start;

endmodule
