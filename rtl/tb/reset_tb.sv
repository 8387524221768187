// ==============================================================================
// reset_tb.sv                             unknown outputs of both dies after reset
// ==============================================================================

`timescale 1ns/1ps

module reset_tb;

  import reset_count_pkg::*;

  localparam int unsigned ResetCycles = 8;
  localparam int unsigned RunCycles   = 64;
  localparam int unsigned Outputs     = 11;

  // ---- clocks and reset ------------------------------------------------------
  // rst_n starts unknown, as at power-up, and every input is held at zero.
  logic clk      = 1'b0;
  logic clk_byte = 1'b0;
  logic rst_n;

  initial begin
    forever begin
      #2ns;
      clk_byte = ~clk_byte;
      if (clk_byte) clk = ~clk;
    end
  end

  // ---- TX die ----------------------------------------------------------------
  logic         tx_ready;
  logic [127:0] tx_ser;
  logic         tx_drv_en;
  logic         tx_clk_en;
  logic         tx_half;
  logic [15:0]  tx_rdata;

  myscoil_tx u_tx (
    .clk_i       (clk),
    .clk_byte_i  (clk_byte),
    .rst_ni      (rst_n),
    .data_i      ('0),
    .ready_o     (tx_ready),
    .ser_o       (tx_ser),
    .drv_en_o    (tx_drv_en),
    .clk_en_o    (tx_clk_en),
    .half_o      (tx_half),
    .reg_addr_i  ('0),
    .reg_we_i    (1'b0),
    .reg_wdata_i ('0),
    .reg_rdata_o (tx_rdata)
  );

  // ---- RX die ----------------------------------------------------------------
  logic         rx_rel;
  logic [118:0] rx_code;
  logic         rx_clken;
  logic         rx_div_rst;
  logic [255:0] rx_data;
  logic [15:0]  rx_valid;
  logic [15:0]  rx_rdata;

  myscoil_rx u_rx (
    .clk_i       (clk),
    .clk_byte_i  (clk_byte),
    .rst_ni      (rst_n),
    .q_i         ('0),
    .rel_o       (rx_rel),
    .code_o      (rx_code),
    .clken_o     (rx_clken),
    .div_rst_o   (rx_div_rst),
    .ck250_rx_i  (1'b0),
    .rx_byte_i   ('0),
    .data_o      (rx_data),
    .valid_o     (rx_valid),
    .reg_addr_i  ('0),
    .reg_we_i    (1'b0),
    .reg_wdata_i ('0),
    .reg_rdata_o (rx_rdata)
  );

  // ---- sampling --------------------------------------------------------------
  // A bit counts once if it is X or Z at the end of reset or on any falling
  // clk edge of the RunCycles that follow.
  string                name  [Outputs];
  logic [MaskWidth-1:0] mask  [Outputs];

  task automatic sample();
    mask[0]  |= unknown_mask(MaskWidth'(tx_ready));
    mask[1]  |= unknown_mask(MaskWidth'(tx_ser));
    mask[2]  |= unknown_mask(MaskWidth'(tx_drv_en));
    mask[3]  |= unknown_mask(MaskWidth'(tx_clk_en));
    mask[4]  |= unknown_mask(MaskWidth'(tx_half));
    mask[5]  |= unknown_mask(MaskWidth'(tx_rdata));
    mask[6]  |= unknown_mask(MaskWidth'({rx_rel, rx_clken, rx_div_rst}));
    mask[7]  |= unknown_mask(MaskWidth'(rx_code));
    mask[8]  |= unknown_mask(MaskWidth'(rx_data));
    mask[9]  |= unknown_mask(MaskWidth'(rx_valid));
    mask[10] |= unknown_mask(MaskWidth'(rx_rdata));
  endtask

  initial begin
    name = '{"tx.ready_o", "tx.ser_o", "tx.drv_en_o", "tx.clk_en_o", "tx.half_o",
             "tx.reg_rdata_o", "rx.rel_o clken_o div_rst_o", "rx.code_o", "rx.data_o",
             "rx.valid_o", "rx.reg_rdata_o"};
    for (int i = 0; i < Outputs; i++) mask[i] = '0;

    #1ns rst_n = 1'b0;
    repeat (ResetCycles) @(negedge clk);
    sample();

    rst_n = 1'b1;
    repeat (RunCycles) begin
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
