// Replays a column run's charge and phases into the model and writes its output every 10 ps.
`timescale 1ns / 1ps

module settle_tb;

  logic rst_ph = 1'b1;
  logic hold_ph = 1'b0;
  real  vref = 0.3;
  real  bl_charge = 0.0;
  real  out;

  colamp_model #(
`include "model_parameters.svh"
  ) dut (
    .rst_ph(rst_ph),
    .hold_ph(hold_ph),
    .vref(vref),
    .bl_charge(bl_charge),
    .out(out)
  );

  // STIMULUS
  integer stimulus, written, count;
  real at, charge, next_time;
  integer reset_level, hold_level;
  initial begin
    stimulus = $fopen("model_stimulus.txt", "r");
    written = $fopen("model_out.txt", "w");
    if (stimulus == 0 || written == 0) begin
      $display("model bench: cannot open its files");
      $finish;
    end
    count = 0;
    while (!$feof(stimulus)) begin
      if ($fscanf(stimulus, "%f %f %d %d\n", at, charge, reset_level, hold_level) == 4) begin
        if (at > $realtime)
          #(at - $realtime);
        bl_charge = charge;
        rst_ph = reset_level[0];
        hold_ph = hold_level[0];
        count = count + 1;
      end else begin
        $display("model bench: unreadable stimulus line after %0d lines", count);
        $finish;
      end
    end
    $fclose(stimulus);
    $fclose(written);
    $display("model run complete, %0d stimulus lines", count);
    $finish;
  end

  // OUTPUT
  always #0.01 $fwrite(written, "%.6e %.9e\n", $realtime * 1.0e-9, out);

endmodule
