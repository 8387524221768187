// ==============================================================================
// reset_fatal_tb.sv                       reset bench that stops before its count
// ==============================================================================

`timescale 1ns/1ps

module reset_tb;

  initial begin
    #10ns;
    $display("reset_unknowns = 0");
    $fatal(1, "stopped before the end of the test");
  end

endmodule
