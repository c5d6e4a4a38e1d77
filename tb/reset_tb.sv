// Reset test: every output of the sequencer and the model known from the first edge after rst_n.
`timescale 1ns / 1ps

module reset_tb;

  localparam real CLOCK_NS      = 5.0;
  localparam real VREF_V        = 0.3;
  localparam int  SAMPLE_CYCLES = 240;
  localparam int  REPORT_LIMIT  = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic [3:0] int_cycles;
  logic       rst_ph, int_ph, hold_ph, adc_track, valid;
  real        vref;
  real        charge_fc;
  real        bl_charge, delivered_fc, out;
  logic       adc_busy;
  real        adc_sample, conversion_ns;
  int         adc_conversions;

  // CLOCK, SEQUENCER, MODEL, STAND-INS
  always #(CLOCK_NS / 2.0) clk = ~clk;

  sequencer dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (start),
    .int_cycles (int_cycles),
    .rst_ph     (rst_ph),
    .int_ph     (int_ph),
    .hold_ph    (hold_ph),
    .adc_track  (adc_track),
    .valid      (valid)
  );

  colamp_model model (
    .rst_ph    (rst_ph),
    .hold_ph   (hold_ph),
    .vref      (vref),
    .bl_charge (bl_charge),
    .out       (out)
  );

  bitline_array array (
    .int_ph       (int_ph),
    .hold_ph      (hold_ph),
    .charge_fc    (charge_fc),
    .give_back_fc (8.0),
    .bl_charge    (bl_charge),
    .delivered_fc (delivered_fc)
  );

  column_adc #(.SEED(23)) adc (
    .clk           (clk),
    .adc_track     (adc_track),
    .hold_start    (1'b0),
    .out           (out),
    .start         (start),
    .busy          (adc_busy),
    .sample        (adc_sample),
    .conversion_ns (conversion_ns),
    .conversions   (adc_conversions)
  );

  // SAMPLING
  // From the first rising clock edge after rst_n falls, 1 ps after every rising edge. A real output counts as
  // unknown when it is NaN or infinite.
  logic sampling = 1'b0;
  int   samples = 0;
  int   unknown_outputs = 0;

  task automatic count_unknown(input logic value, input string name);
    if (value === 1'bx || value === 1'bz) begin
      unknown_outputs++;
      if (unknown_outputs <= REPORT_LIMIT)
        $display("UNKNOWN %s = %b at %0.3f ns", name, value, $realtime);
    end
  endtask

  always @(posedge clk) begin
    #0.001;
    if (sampling) begin
      samples++;
      count_unknown(rst_ph, "rst_ph");
      count_unknown(int_ph, "int_ph");
      count_unknown(hold_ph, "hold_ph");
      count_unknown(adc_track, "adc_track");
      count_unknown(valid, "valid");
      if (out != out || out > 1.0e30 || out < -1.0e30) begin
        unknown_outputs++;
        if (unknown_outputs <= REPORT_LIMIT)
          $display("UNKNOWN out = %f at %0.3f ns", out, $realtime);
      end
    end
  end

  // POWER-UP
  // Every register starts unknown and rst_n is low from time zero. It is released mid-cycle, asserted once more
  // in the middle of an integrate, and the run goes on through several conversions.
  initial begin
    vref       = VREF_V;
    rst_n      = 1'b0;
    int_cycles = 4'd7;
    charge_fc  = 30.0;

    @(posedge clk);
    sampling = 1'b1;

    #(3 * CLOCK_NS + 1.3);
    rst_n = 1'b1;

    @(posedge int_ph);
    int_cycles = 4'd0;
    charge_fc  = 60.0;
    #(2 * CLOCK_NS + 0.7);
    rst_n = 1'b0;
    #(1.5 * CLOCK_NS);
    rst_n = 1'b1;

    @(posedge int_ph);
    int_cycles = 4'd15;
    charge_fc  = 0.0;
  end

  initial begin
    repeat (SAMPLE_CYCLES + 1) @(posedge clk);
    #1.0;
    $display("reset_tb: %0d samples of 6 outputs over %0d conversions", samples, adc_conversions);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
