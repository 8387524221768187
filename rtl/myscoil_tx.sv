// ==============================================================================
// myscoil_tx.sv                           TX die logic, 16 lanes and clock
// ==============================================================================

module myscoil_tx (
  input  logic         clk_i,
  input  logic         clk_byte_i,
  input  logic         rst_ni,
  input  logic [255:0] data_i,
  output logic         ready_o,
  output logic [127:0] ser_o,
  output logic         drv_en_o,
  output logic         clk_en_o,
  output logic         half_o,
  input  logic [5:0]   reg_addr_i,
  input  logic         reg_we_i,
  input  logic [15:0]  reg_wdata_i,
  output logic [15:0]  reg_rdata_o
);

  localparam int unsigned Lanes = 16;

  // ---- registers and schedule ------------------------------------------------
  logic       enable;
  logic       half;
  logic       idle;
  logic [2:0] state;
  logic       drv_en;
  logic       clk_en;
  logic       send_align;
  logic       send_prbs;
  logic       send_start;
  logic       ready;

  myscoil_tx_regs u_regs (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .reg_addr_i  (reg_addr_i),
    .reg_we_i    (reg_we_i),
    .reg_wdata_i (reg_wdata_i),
    .reg_rdata_o (reg_rdata_o),
    .state_i     (state),
    .drv_en_i    (drv_en),
    .clk_en_i    (clk_en),
    .ready_i     (ready),
    .enable_o    (enable),
    .half_o      (half),
    .idle_o      (idle)
  );

  myscoil_tx_seq u_seq (
    .clk_i        (clk_i),
    .rst_ni       (rst_ni),
    .enable_i     (enable),
    .idle_i       (idle),
    .state_o      (state),
    .drv_en_o     (drv_en),
    .clk_en_o     (clk_en),
    .send_align_o (send_align),
    .send_prbs_o  (send_prbs),
    .send_start_o (send_start),
    .ready_o      (ready)
  );

  // ---- lanes -----------------------------------------------------------------
  for (genvar k = 0; k < Lanes; k++) begin : g_lane
    logic [15:0] prbs_word;
    logic [15:0] user_word;
    logic [15:0] word;

    // Every lane starts from its own seed, so neighbouring lanes, which are
    // each other's aggressors, never send the same word at once.
    prbs7 u_prbs (
      .clk_i  (clk_i),
      .rst_ni (rst_ni),
      .seed_i (7'(8 * k + 3)),
      .word_o (prbs_word)
    );

    assign user_word = data_i[16*k +: 16];

    always_comb begin
      word = '0;
      if (send_align) word = myscoil_pkg::AlignWord;
      if (send_prbs)  word = prbs_word;
      if (send_start) word = myscoil_pkg::StartWord;
      if (ready)      word = user_word;
    end

    myscoil_tx_gearbox u_gearbox (
      .clk_i      (clk_byte_i),
      .clk_word_i (clk_i),
      .rst_ni     (rst_ni),
      .word_i     (word),
      .byte_o     (ser_o[8*k +: 8]),
      .valid_o    ()
    );
  end

  // ---- outputs ---------------------------------------------------------------
  assign ready_o  = ready;
  assign drv_en_o = drv_en;
  assign clk_en_o = clk_en;
  assign half_o   = half;

endmodule
