`timescale 1ns / 1ps

module logic_stops_tb;

  initial begin
    #10;
    $display("FAIL sequence at 10.000 ns: stopped before the end");
    $fatal(1);
    $display("failures = 0");
  end

endmodule
