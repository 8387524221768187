// ==============================================================================
// myscoil_rx_gearbox.sv                   8:16 gearbox with bit slip
// ==============================================================================

module myscoil_rx_gearbox #(
  parameter int unsigned Lanes = 16
) (
  input  logic                clk_i,
  input  logic                clk_byte_i,
  input  logic                rst_ni,
  input  logic [8*Lanes-1:0]  byte_i,
  input  logic                byte_valid_i,
  input  logic [4*Lanes-1:0]  slip_i,
  output logic [16*Lanes-1:0] word_o,
  output logic                word_valid_o
);

  // ---- word phase ------------------------------------------------------------
  // clk_byte_i rises with every clk_i edge and once between. The byte pair is
  // taken on the edge between, so it is stable for half a word at each clk_i
  // edge and the crossing needs no synchroniser.
  logic tick_q;
  logic tick_seen_q;
  logic between;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) tick_q <= 1'b0;
    else         tick_q <= ~tick_q;
  end

  always_ff @(posedge clk_byte_i or negedge rst_ni) begin
    if (!rst_ni) tick_seen_q <= 1'b0;
    else         tick_seen_q <= tick_q;
  end

  assign between = tick_q ^ tick_seen_q;

  // ---- byte pairs, clk_byte_i ------------------------------------------------
  logic [8*Lanes-1:0] byte_last_q;
  logic [8*Lanes-1:0] low_q;
  logic [8*Lanes-1:0] high_q;
  logic               byte_last_valid_q;
  logic               pair_valid_q;

  always_ff @(posedge clk_byte_i or negedge rst_ni) begin
    if (!rst_ni) begin
      byte_last_q       <= '0;
      low_q             <= '0;
      high_q            <= '0;
      byte_last_valid_q <= 1'b0;
      pair_valid_q      <= 1'b0;
    end else begin
      byte_last_q       <= byte_i;
      byte_last_valid_q <= byte_valid_i;
      if (between) begin
        low_q        <= byte_last_q;
        high_q       <= byte_i;
        pair_valid_q <= byte_last_valid_q && byte_valid_i;
      end
    end
  end

  // ---- slip, clk_i -----------------------------------------------------------
  // A slipped word takes bits from two byte pairs, so it is valid when both
  // pairs are.
  logic [16*Lanes-1:0] raw_q;
  logic [16*Lanes-1:0] old_q;
  logic [16*Lanes-1:0] word_q;
  logic                raw_valid_q;
  logic                old_valid_q;
  logic                word_valid_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      raw_valid_q  <= 1'b0;
      old_valid_q  <= 1'b0;
      word_valid_q <= 1'b0;
    end else begin
      raw_valid_q  <= pair_valid_q;
      old_valid_q  <= raw_valid_q;
      word_valid_q <= raw_valid_q && old_valid_q;
    end
  end

  for (genvar k = 0; k < Lanes; k++) begin : g_lane
    logic [31:0] window;
    logic [15:0] slipped;

    assign window  = {raw_q[16*k +: 16], old_q[16*k +: 16]};
    assign slipped = window[5'(slip_i[4*k +: 4]) +: 16];

    always_ff @(posedge clk_i or negedge rst_ni) begin
      if (!rst_ni) begin
        raw_q[16*k +: 16]  <= '0;
        old_q[16*k +: 16]  <= '0;
        word_q[16*k +: 16] <= '0;
      end else begin
        raw_q[16*k +: 16]  <= {high_q[8*k +: 8], low_q[8*k +: 8]};
        old_q[16*k +: 16]  <= raw_q[16*k +: 16];
        word_q[16*k +: 16] <= slipped;
      end
    end
  end

  assign word_o       = word_q;
  assign word_valid_o = word_valid_q;

endmodule
