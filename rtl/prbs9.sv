// ==============================================================================
// prbs9.sv                                PRBS9 generator, 16 bits a word
// ==============================================================================

module prbs9 (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [8:0]  seed_i,
  output logic [15:0] word_o
);

  // ---- state -----------------------------------------------------------------
  // state_q holds the last nine bits sent, bit 0 the earliest. After reset the
  // all-zero state means "start from the seed", as in prbs7.
  logic [8:0]  state_q, state_d;
  logic [8:0]  seed;
  logic [24:0] stream;

  assign seed = (seed_i == '0) ? 9'h1ff : seed_i;

  // ---- next word, x^9 + x^5 + 1 ----------------------------------------------
  assign stream[8:0] = (state_q == '0) ? seed : state_q;

  for (genvar i = 0; i < 16; i++) begin : g_bit
    assign stream[i + 9] = stream[i + 4] ^ stream[i];
  end

  assign word_o  = stream[24:9];
  assign state_d = stream[24:16];

  // ---- register --------------------------------------------------------------
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= '0;
    end else begin
      state_q <= state_d;
    end
  end

endmodule
