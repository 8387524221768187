// ==============================================================================
// reset_known_tb.sv                    PRBS7 and gearbox outputs in reset
// ==============================================================================

`timescale 1ns/1ps

module reset_known_tb;

  logic        clk;
  logic        clk_word;
  logic        rst_n;
  logic [15:0] word;
  logic [7:0]  byte_out;
  logic        valid;

  prbs7 u_prbs (
    .clk_i  (clk_word),
    .rst_ni (rst_n),
    .seed_i (7'h7f),
    .word_o (word)
  );

  myscoil_tx_gearbox u_gearbox (
    .clk_i      (clk),
    .clk_word_i (clk_word),
    .rst_ni     (rst_n),
    .word_i     (word),
    .byte_o     (byte_out),
    .valid_o    (valid)
  );

  // ---- checks ----------------------------------------------------------------
  task automatic expect_known(string step);
    if ((^{word, byte_out, valid}) === 1'bx) begin
      $fatal(1, "reset_known_tb: unknown output %s (word %h byte %h valid %b)",
             step, word, byte_out, valid);
    end
  endtask

  initial begin
    clk      = 1'b0;
    clk_word = 1'b0;
    rst_n    = 1'b1;

    // reset with the clocks stopped
    #1 rst_n = 1'b0;
    #1 expect_known("in reset, clocks stopped");
    if (byte_out !== 8'h00 || valid !== 1'b0) begin
      $fatal(1, "reset_known_tb: byte %h valid %b in reset", byte_out, valid);
    end

    // clocks running in reset
    repeat (8) begin
      #2 clk = ~clk;
      if (clk) clk_word = ~clk_word;
      expect_known("in reset, clocks running");
    end

    // after release
    #1 rst_n = 1'b1;
    repeat (16) begin
      #2 clk = ~clk;
      if (clk) clk_word = ~clk_word;
      expect_known("after reset");
    end
    if (valid !== 1'b1) begin
      $fatal(1, "reset_known_tb: no valid byte four words after reset");
    end
    $display("reset_known_tb: outputs known");
    $finish;
  end

endmodule
