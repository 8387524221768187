// ==============================================================================
// prbs7.sv                                PRBS7 generator, 16 bits a word
// ==============================================================================

module prbs7 (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [6:0]  seed_i,
  output logic [15:0] word_o
);

  // ---- state -----------------------------------------------------------------
  // state_q holds the last seven bits sent, bit 0 the earliest. The all-zero
  // state never occurs in a running LFSR, so after reset it means "start from
  // the seed", and the first word is already valid before the first clock.
  logic [6:0]  state_q, state_d;
  logic [6:0]  seed;
  logic [22:0] stream;

  // A zero seed would lock the register at zero, so it is replaced by all ones.
  assign seed = (seed_i == '0) ? 7'h7f : seed_i;

  // ---- next word, x^7 + x^6 + 1 ----------------------------------------------
  assign stream[6:0] = (state_q == '0) ? seed : state_q;

  for (genvar i = 0; i < 16; i++) begin : g_bit
    assign stream[i + 7] = stream[i + 1] ^ stream[i];
  end

  assign word_o  = stream[22:7];
  assign state_d = stream[22:16];

  // ---- register --------------------------------------------------------------
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= '0;
    end else begin
      state_q <= state_d;
    end
  end

endmodule
