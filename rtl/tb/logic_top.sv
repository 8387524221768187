// ==============================================================================
// logic_top.sv                            both dies' logic for the cocotb bench
// ==============================================================================

`timescale 1ns/1ps

module logic_top;

  // ---- clocks ----------------------------------------------------------------
  // Both clocks change in one blocking sequence, so every flop on either clock
  // samples its inputs before any of them updates.
  localparam realtime ByteHalf = 2ns;
  localparam int      BytePs   = int'(2 * ByteHalf / 1ps);

  logic clk;
  logic clk_byte;

  initial begin
    clk      = 1'b0;
    clk_byte = 1'b0;
    forever begin
      #(ByteHalf);
      clk_byte = ~clk_byte;
      if (clk_byte) clk = ~clk;
    end
  end

  // ---- bench inputs, driven from Python --------------------------------------
  logic         rst_n;
  logic [255:0] data;
  logic [16:0]  q;
  logic [127:0] rx_byte_next;
  logic         forward_dead;
  logic         clock_stopped;
  int           ck250_offset_ps;

  logic [5:0]   tx_reg_addr;
  logic         tx_reg_we;
  logic [15:0]  tx_reg_wdata;
  logic [5:0]   rx_reg_addr;
  logic         rx_reg_we;
  logic [15:0]  rx_reg_wdata;

  // ---- TX die ----------------------------------------------------------------
  logic         ready;
  logic [127:0] ser;
  logic         drv_en;
  logic         clk_en;
  logic         half;
  logic [15:0]  tx_reg_rdata;

  myscoil_tx u_tx (
    .clk_i       (clk),
    .clk_byte_i  (clk_byte),
    .rst_ni      (rst_n),
    .data_i      (data),
    .ready_o     (ready),
    .ser_o       (ser),
    .drv_en_o    (drv_en),
    .clk_en_o    (clk_en),
    .half_o      (half),
    .reg_addr_i  (tx_reg_addr),
    .reg_we_i    (tx_reg_we),
    .reg_wdata_i (tx_reg_wdata),
    .reg_rdata_o (tx_reg_rdata)
  );

  // ---- forwarded word clock --------------------------------------------------
  // The shared divider runs only while the TX sends the clock, the clock
  // receiver's latch follows it, the RX tree is enabled and the divider is out
  // of reset. Its enable is taken while the delayed clock is low, so a start
  // or stop never makes a runt pulse.
  logic rel;
  logic clken;
  logic div_rst;
  logic clk_byte_late;
  logic divider_run;
  logic ck250_rx;

  // The bench may change ck250_offset_ps on every falling edge of clk_byte.
  // Each rise takes the delay at that moment and the fall after it repeats
  // it, so a changing delay never shortens a high phase.
  int edge_delay_ps;

  always @(posedge clk_byte) begin
    edge_delay_ps = ck250_offset_ps;
    clk_byte_late <= #(edge_delay_ps * 1ps) 1'b1;
  end

  always @(negedge clk_byte) clk_byte_late <= #(edge_delay_ps * 1ps) 1'b0;

  always @(negedge clk_byte_late or posedge div_rst) begin
    if (div_rst) divider_run <= 1'b0;
    else         divider_run <= clk_en && clken && !forward_dead && !clock_stopped;
  end

  assign ck250_rx = clk_byte_late && divider_run;

  // ---- ck250_rx against clk_byte ---------------------------------------------
  // Each rise of ck250_rx is timed from the nearest rise of clk_byte, and
  // the lag is negative when ck250_rx comes first. A rise of edges_watch
  // clears the tally. Rises of both clocks in one time step count as
  // together, because clk_byte_late is set by a nonblocking update after
  // clk_byte.
  logic    edges_watch;
  int      edges_before;
  int      edges_together;
  int      edges_after;
  int      edge_lag_min_ps;
  int      edge_lag_max_ps;
  realtime byte_rise;
  int      edge_lag_ps;

  always @(posedge clk_byte) byte_rise = $realtime;

  always @(posedge edges_watch) begin
    edges_before    = 0;
    edges_together  = 0;
    edges_after     = 0;
    edge_lag_min_ps = 1 << 30;
    edge_lag_max_ps = -(1 << 30);
  end

  always @(posedge ck250_rx) begin
    if (edges_watch) begin
      edge_lag_ps = $rtoi(($realtime - byte_rise) / 1ps + 0.5);
      if (2 * edge_lag_ps > BytePs) edge_lag_ps -= BytePs;
      if (edge_lag_ps < 0)       edges_before++;
      else if (edge_lag_ps == 0) edges_together++;
      else                       edges_after++;
      if (edge_lag_ps < edge_lag_min_ps) edge_lag_min_ps = edge_lag_ps;
      if (edge_lag_ps > edge_lag_max_ps) edge_lag_max_ps = edge_lag_ps;
    end
  end

  // des8 outputs change just after the word clock rises
  logic [127:0] rx_byte = '0;

  always @(posedge ck250_rx) rx_byte <= #50ps rx_byte_next;

  // ---- RX die ----------------------------------------------------------------
  logic [118:0] code;
  logic [255:0] rx_data;
  logic [15:0]  valid;
  logic [15:0]  rx_reg_rdata;

  myscoil_rx u_rx (
    .clk_i       (clk),
    .clk_byte_i  (clk_byte),
    .rst_ni      (rst_n),
    .q_i         (q),
    .rel_o       (rel),
    .code_o      (code),
    .clken_o     (clken),
    .div_rst_o   (div_rst),
    .ck250_rx_i  (ck250_rx),
    .rx_byte_i   (rx_byte),
    .data_o      (rx_data),
    .valid_o     (valid),
    .reg_addr_i  (rx_reg_addr),
    .reg_we_i    (rx_reg_we),
    .reg_wdata_i (rx_reg_wdata),
    .reg_rdata_o (rx_reg_rdata)
  );

endmodule
