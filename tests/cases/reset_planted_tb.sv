// ==============================================================================
// reset_planted_tb.sv                     known unknown bits for the reset count
// ==============================================================================

`timescale 1ns/1ps

module reset_tb;

  import reset_count_pkg::*;

  localparam int unsigned Outputs = 4;

  logic       clk = 1'b0;
  logic       rst_n;
  int         cycle;
  logic [7:0] fixed_x;
  logic [7:0] fixed_z;
  logic [3:0] never_loaded;
  logic       late_x;

  always #4ns clk = ~clk;

  // 2 X bits, 2 Z bits, 4 bits that no clock loads, 1 bit X on one cycle only
  assign fixed_x = 8'b0000_0xx0;
  assign fixed_z = 8'b00zz_0000;
  assign late_x  = (cycle == 5) ? 1'bx : 1'b0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cycle <= 0;
    else        cycle <= cycle + 1;
  end

  always_ff @(posedge clk) begin
    if (cycle < 0) never_loaded <= 4'd0;
  end

  string                name [Outputs];
  logic [MaskWidth-1:0] mask [Outputs];

  task automatic sample();
    mask[0] |= unknown_mask(MaskWidth'(fixed_x));
    mask[1] |= unknown_mask(MaskWidth'(fixed_z));
    mask[2] |= unknown_mask(MaskWidth'(never_loaded));
    mask[3] |= unknown_mask(MaskWidth'(late_x));
  endtask

  initial begin
    name = '{"fixed_x", "fixed_z", "never_loaded", "late_x"};
    for (int i = 0; i < Outputs; i++) mask[i] = '0;

    #1ns rst_n = 1'b0;
    repeat (4) @(negedge clk);
    sample();

    rst_n = 1'b1;
    repeat (16) begin
      @(negedge clk);
      sample();
    end

    begin
      int unsigned total;
      total = 0;
      for (int i = 0; i < Outputs; i++) begin
        if (count_ones(mask[i]) != 0) $display("unknown %s %0d", name[i], count_ones(mask[i]));
        total += count_ones(mask[i]);
      end
      $display("reset_unknowns = %0d", total);
      $display("reset_test done");
    end
    $finish;
  end

endmodule
