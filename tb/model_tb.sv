// One conversion of the model with charge given back in hold, for a Verilator build.
`timescale 1ns / 1ps

module model_tb;

  localparam real VREF_V   = 0.3;
  localparam real CHARGE_C = 30.0e-15;
  localparam int  STEPS    = 20;

  logic rst_ph  = 1'b1;
  logic hold_ph = 1'b0;
  real  vref      = VREF_V;
  real  bl_charge = 0.0;
  real  out;
  real  expected;

  colamp_model model (
    .rst_ph    (rst_ph),
    .hold_ph   (hold_ph),
    .vref      (vref),
    .bl_charge (bl_charge),
    .out       (out)
  );

  // One conversion with the sequencer's nominal timing, and charge given back during hold
  initial begin
    #25.0 rst_ph = 1'b0;
    #10.0;
    repeat (STEPS) begin
      #0.1 bl_charge = bl_charge + CHARGE_C / STEPS;
    end
    #38.0 hold_ph = 1'b1;
    #1.0 bl_charge = bl_charge - 0.5 * CHARGE_C;
    #14.0;

    // Within 0.1% of the 0.6 V full scale of vref, offset, injection and Q/Cf
    expected = VREF_V + model.OFFSET_V + model.INJECTION_V + CHARGE_C / model.CF_F;
    $display("model_tb: held %0.6f V, expected %0.6f V", out, expected);
    if (out - expected > 0.6e-3 || expected - out > 0.6e-3)
      $fatal(1, "model_tb: held output off by more than 0.1%% of full scale");
    $finish;
  end

endmodule
