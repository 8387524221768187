// ==============================================================================
// myscoil_rx.sv                           RX die logic, 16 lanes and clock
// ==============================================================================

module myscoil_rx #(
  parameter int unsigned SettleCycles = 16
) (
  input  logic         clk_i,
  input  logic         clk_byte_i,
  input  logic         rst_ni,
  input  logic [16:0]  q_i,
  output logic         rel_o,
  output logic [118:0] code_o,
  output logic         clken_o,
  output logic         div_rst_o,
  input  logic         ck250_rx_i,
  input  logic [127:0] rx_byte_i,
  output logic [255:0] data_o,
  output logic [15:0]  valid_o,
  input  logic [5:0]   reg_addr_i,
  input  logic         reg_we_i,
  input  logic [15:0]  reg_wdata_i,
  output logic [15:0]  reg_rdata_o
);

  localparam int unsigned Lanes        = 16;
  localparam int unsigned Receivers    = Lanes + 1;
  localparam int unsigned FifoDepth    = 8;
  localparam int unsigned PointerWidth = $clog2(FifoDepth) + 1;

  // ---- registers and sequencer -----------------------------------------------
  logic                    enable;
  logic                    idle;
  myscoil_pkg::rx_state_e  state;
  logic [12:0]             timer;
  logic                    present;
  logic [Receivers-1:0]    flag;
  logic [Lanes-1:0]        fail;
  logic                    cal_late;
  logic                    no_clock;

  logic                    sar_start;
  logic                    sar_stop;
  logic                    sar_done;
  logic [Receivers-1:0]    sar_overrange;

  logic [PointerWidth-1:0] wptr_gray;
  logic [PointerWidth-1:0] wptr_gray_sync;
  logic                    reading;
  logic                    filled;

  logic [Lanes-1:0]        aligned;
  logic [Lanes-1:0]        locked;
  logic [Lanes-1:0]        good;
  logic [Lanes-1:0]        missed;
  logic [Lanes-1:0]        stop;
  logic                    lane_clear;
  logic                    window_start;
  logic                    window_end;
  logic [Lanes-1:0]        align_enable;
  logic [Lanes-1:0]        check_enable;
  logic [Lanes-1:0]        run_lanes;
  logic                    run;

  logic [4*Lanes-1:0]      slip;
  logic [4*Lanes-1:0]      errors;
  logic [16*Lanes-1:0]     word;
  logic                    word_valid;

  myscoil_rx_regs u_regs (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .reg_addr_i  (reg_addr_i),
    .reg_we_i    (reg_we_i),
    .reg_wdata_i (reg_wdata_i),
    .reg_rdata_o (reg_rdata_o),
    .enable_o    (enable),
    .idle_o      (idle),
    .state_i     (state),
    .present_i   (present),
    .filled_i    (filled),
    .cal_late_i  (cal_late),
    .no_clock_i  (no_clock),
    .timer_i     (timer),
    .trained_i   (good & ~fail),
    .run_i       (valid_o),
    .fail_i      (fail),
    .overrange_i (flag),
    .slip_i      (slip),
    .code_i      (code_o),
    .errors_i    (errors)
  );

  myscoil_rx_seq #(
    .Lanes        (Lanes),
    .PointerWidth (PointerWidth)
  ) u_seq (
    .clk_i           (clk_i),
    .rst_ni          (rst_ni),
    .enable_i        (enable),
    .idle_i          (idle),
    .sar_done_i      (sar_done),
    .sar_overrange_i (sar_overrange),
    .sar_start_o     (sar_start),
    .sar_stop_o      (sar_stop),
    .wptr_gray_i     (wptr_gray_sync),
    .filled_i        (filled),
    .aligned_i       (aligned),
    .locked_i        (locked),
    .good_i          (good),
    .missed_i        (missed),
    .stop_i          (stop),
    .lane_clear_o    (lane_clear),
    .align_enable_o  (align_enable),
    .check_enable_o  (check_enable),
    .window_start_o  (window_start),
    .window_end_o    (window_end),
    .run_lanes_o     (run_lanes),
    .run_o           (run),
    .rel_o           (rel_o),
    .clken_o         (clken_o),
    .div_rst_o       (div_rst_o),
    .state_o         (state),
    .timer_o         (timer),
    .present_o       (present),
    .flag_o          (flag),
    .fail_o          (fail),
    .cal_late_o      (cal_late),
    .no_clock_o      (no_clock)
  );

  // ---- calibration -----------------------------------------------------------
  logic [Receivers-1:0] q_sync;

  myscoil_sync2 #(
    .Width (Receivers)
  ) u_q_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (q_i),
    .q_o    (q_sync)
  );

  myscoil_sar #(
    .Receivers    (Receivers),
    .SettleCycles (SettleCycles)
  ) u_sar (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .start_i     (sar_start),
    .stop_i      (sar_stop),
    .q_i         (q_sync),
    .code_o      (code_o),
    .done_o      (sar_done),
    .overrange_o (sar_overrange)
  );

  // ---- word crossing ---------------------------------------------------------
  // The FIFO restarts with the shared divider.
  logic [8*Lanes-1:0] fifo_byte;
  logic               fifo_valid;

  myscoil_rx_fifo #(
    .Width (8 * Lanes),
    .Depth (FifoDepth)
  ) u_fifo (
    .wclk_i      (ck250_rx_i),
    .rclk_i      (clk_byte_i),
    .rst_ni      (rst_ni),
    .clear_i     (div_rst_o),
    .wdata_i     (rx_byte_i),
    .rdata_o     (fifo_byte),
    .rvalid_o    (fifo_valid),
    .reading_o   (reading),
    .wptr_gray_o (wptr_gray)
  );

  myscoil_sync2 #(
    .Width (PointerWidth + 1)
  ) u_fifo_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    ({reading, wptr_gray}),
    .q_o    ({filled, wptr_gray_sync})
  );

  myscoil_rx_gearbox #(
    .Lanes (Lanes)
  ) u_gearbox (
    .clk_i        (clk_i),
    .clk_byte_i   (clk_byte_i),
    .rst_ni       (rst_ni),
    .byte_i       (fifo_byte),
    .byte_valid_i (fifo_valid),
    .slip_i       (slip),
    .word_o       (word),
    .word_valid_o (word_valid)
  );

  // ---- lanes -----------------------------------------------------------------
  // Every lane's slip search compares on alternate cycles, paced together.
  logic align_compare_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) align_compare_q <= 1'b0;
    else         align_compare_q <= ~align_compare_q;
  end

  for (genvar k = 0; k < Lanes; k++) begin : g_lane
    myscoil_rx_align u_align (
      .clk_i     (clk_i),
      .rst_ni    (rst_ni),
      .clear_i   (lane_clear),
      .enable_i  (align_enable[k]),
      .compare_i (align_compare_q),
      .word_i    (word[16*k +: 16]),
      .slip_o    (slip[4*k +: 4]),
      .aligned_o (aligned[k])
    );

    prbs7_check u_check (
      .clk_i          (clk_i),
      .rst_ni         (rst_ni),
      .clear_i        (lane_clear),
      .enable_i       (check_enable[k]),
      .window_start_i (window_start),
      .window_end_i   (window_end),
      .word_i         (word[16*k +: 16]),
      .locked_o       (locked[k]),
      .good_o         (good[k]),
      .errors_o       (errors[4*k +: 4])
    );
  end

  myscoil_rx_start #(
    .Lanes (Lanes)
  ) u_start (
    .clk_i        (clk_i),
    .rst_ni       (rst_ni),
    .enable_i     (run),
    .lanes_i      (run_lanes),
    .word_i       (word),
    .word_valid_i (word_valid),
    .data_o       (data_o),
    .valid_o      (valid_o),
    .stop_o       (stop),
    .missed_o     (missed)
  );

endmodule
