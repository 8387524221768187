// ==============================================================================
// myscoil_tx_regs.sv                      register block of the TX die
// ==============================================================================

// Address  Name    Bits   Access  Reset   Field
// -------  ------  -----  ------  ------  -------------------------------------
// 0x00     CTRL    0      RW      1       enable, low holds the drivers off
//                  1      RW      0       half drive on every driver
//                  2      RW      0       idle request
// 0x01     STATUS  2:0    RO      1       schedule state (see below)
//                  4      RO      0       data drivers enabled
//                  5      RO      0       clock lane driver enabled
//                  6      RO      0       user data taken (ready)
// others           15:0   RO      0
//
// States: 0 off, 1 quiet, 2 alignment word, 3 PRBS7, 4 start word, 5 user
// data, 6 idle. Read data is registered and valid one cycle after the address.

module myscoil_tx_regs (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [5:0]  reg_addr_i,
  input  logic        reg_we_i,
  input  logic [15:0] reg_wdata_i,
  output logic [15:0] reg_rdata_o,
  input  logic [2:0]  state_i,
  input  logic        drv_en_i,
  input  logic        clk_en_i,
  input  logic        ready_i,
  output logic        enable_o,
  output logic        half_o,
  output logic        idle_o
);

  localparam logic [5:0] AddrCtrl   = 6'h00;
  localparam logic [5:0] AddrStatus = 6'h01;

  logic        enable_q;
  logic        half_q;
  logic        idle_q;
  logic [15:0] rdata_q, rdata_d;

  // ---- writes ----------------------------------------------------------------
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q <= 1'b1;
      half_q   <= 1'b0;
      idle_q   <= 1'b0;
    end else if (reg_we_i && reg_addr_i == AddrCtrl) begin
      enable_q <= reg_wdata_i[0];
      half_q   <= reg_wdata_i[1];
      idle_q   <= reg_wdata_i[2];
    end
  end

  // ---- reads -----------------------------------------------------------------
  always_comb begin
    rdata_d = '0;
    case (reg_addr_i)
      AddrCtrl:   rdata_d = {13'b0, idle_q, half_q, enable_q};
      AddrStatus: rdata_d = {9'b0, ready_i, clk_en_i, drv_en_i, 1'b0, state_i};
      default:    rdata_d = '0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else begin
      rdata_q <= rdata_d;
    end
  end

  assign reg_rdata_o = rdata_q;
  assign enable_o    = enable_q;
  assign half_o      = half_q;
  assign idle_o      = idle_q;

endmodule
