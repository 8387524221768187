// ==============================================================================
// myscoil_tx_gearbox.sv                  16:8 gearbox, low byte first
// ==============================================================================

module myscoil_tx_gearbox (
  input  logic        clk_i,
  input  logic        clk_word_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  output logic [7:0]  byte_o,
  output logic        valid_o
);

  // ---- word side, 125 MHz ----------------------------------------------------
  logic [15:0] word_q;
  logic        toggle_q;

  always_ff @(posedge clk_word_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q   <= '0;
      toggle_q <= 1'b0;
    end else begin
      word_q   <= word_i;
      toggle_q <= ~toggle_q;
    end
  end

  // ---- byte side, 250 MHz ----------------------------------------------------
  // clk_word_i must be clk_i divided by two, rising edges aligned. word_q is
  // taken only on the clk_i edge between two word edges, where it has been
  // stable for half a word, so the crossing needs no synchroniser.
  logic       toggle_seen_q;
  logic       word_new;
  logic [7:0] byte_q, byte_d;
  logic [7:0] high_q, high_d;
  logic       valid_q, valid_d;

  assign word_new = toggle_q ^ toggle_seen_q;
  assign byte_d   = word_new ? word_q[7:0]  : high_q;
  assign high_d   = word_new ? word_q[15:8] : high_q;
  assign valid_d  = valid_q | word_new;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      toggle_seen_q <= 1'b0;
      byte_q        <= '0;
      high_q        <= '0;
      valid_q       <= 1'b0;
    end else begin
      toggle_seen_q <= toggle_q;
      byte_q        <= byte_d;
      high_q        <= high_d;
      valid_q       <= valid_d;
    end
  end

  assign byte_o  = byte_q;
  assign valid_o = valid_q;

endmodule
