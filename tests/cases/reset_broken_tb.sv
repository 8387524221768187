// ==============================================================================
// reset_broken_tb.sv                      reset bench that does not compile
// ==============================================================================

module reset_tb;

  logic value

  initial $display("reset_unknowns = 0");

endmodule
