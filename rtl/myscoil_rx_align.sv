// ==============================================================================
// myscoil_rx_align.sv                     bit-slip search on the alignment word
// ==============================================================================

module myscoil_rx_align #(
  parameter int unsigned MatchWords = 8,
  parameter int unsigned HoldCycles = 1
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        clear_i,
  input  logic        enable_i,
  input  logic [15:0] word_i,
  output logic [3:0]  slip_o,
  output logic        aligned_o
);

  // A new slip reaches word_i through the gearbox's output register, so the
  // comparison holds off for HoldCycles after every step.
  logic [3:0] slip_q, slip_d;
  logic [1:0] hold_q, hold_d;
  logic [3:0] count_q, count_d;
  logic       aligned_q, aligned_d;

  always_comb begin
    slip_d    = slip_q;
    hold_d    = hold_q;
    count_d   = count_q;
    aligned_d = aligned_q;

    if (clear_i) begin
      slip_d    = '0;
      hold_d    = 2'(HoldCycles);
      count_d   = '0;
      aligned_d = 1'b0;
    end else if (enable_i && !aligned_q) begin
      if (hold_q != '0) begin
        hold_d = hold_q - 2'd1;
      end else if (word_i == myscoil_pkg::AlignWord) begin
        if (count_q == 4'(MatchWords - 1)) aligned_d = 1'b1;
        count_d = count_q + 4'd1;
      end else begin
        slip_d  = slip_q + 4'd1;
        hold_d  = 2'(HoldCycles);
        count_d = '0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      slip_q    <= '0;
      hold_q    <= 2'(HoldCycles);
      count_q   <= '0;
      aligned_q <= 1'b0;
    end else begin
      slip_q    <= slip_d;
      hold_q    <= hold_d;
      count_q   <= count_d;
      aligned_q <= aligned_d;
    end
  end

  assign slip_o    = slip_q;
  assign aligned_o = aligned_q;

endmodule
