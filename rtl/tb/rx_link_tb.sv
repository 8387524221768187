// ==============================================================================
// rx_link_tb.sv                           both dies through an ideal channel
// ==============================================================================

`timescale 1ns/1ps

module rx_link_tb;

  localparam int StepUv    = 1500;
  localparam int NoisyLane = 5;

  // ---- clocks and reset ------------------------------------------------------
  // Both clocks change in one blocking sequence, so every flop on either clock
  // samples its inputs before any of them updates.
  logic clk      = 1'b0;
  logic clk_byte = 1'b0;
  logic rst_n    = 1'b1;
  int   cycle    = 0;

  initial begin
    forever begin
      #2ns;
      clk_byte = ~clk_byte;
      if (clk_byte) clk = ~clk;
    end
  end

  always @(posedge clk) cycle <= cycle + 1;

  // ---- TX die ----------------------------------------------------------------
  // Lane k carries {k, cycle count}, so a swapped lane or a skewed word shows.
  logic [255:0] data;
  logic         ready;
  logic         drv_en;
  logic         clk_en;
  logic         half;
  logic [127:0] ser;
  logic [5:0]   tx_addr  = '0;
  logic         tx_we    = 1'b0;
  logic [15:0]  tx_wdata = '0;
  logic [15:0]  tx_rdata;

  for (genvar k = 0; k < 16; k++) begin : g_data
    assign data[16*k +: 16] = {4'(k), cycle[11:0]};
  end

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
    .reg_addr_i  (tx_addr),
    .reg_we_i    (tx_we),
    .reg_wdata_i (tx_wdata),
    .reg_rdata_o (tx_rdata)
  );

  // ---- channel ---------------------------------------------------------------
  // Each lane has its own latency in bits, flip adds one bit on every lane as
  // a flipped clock latch would, and the noisy lane gets a bit error in about
  // one byte in 50.
  int          latency_bits [16];
  logic        flip = 1'b0;
  logic [39:0] stream [16];
  logic [127:0] rx_byte_next = '0;
  logic [127:0] rx_byte      = '0;

  always @(posedge clk_byte) begin
    for (int k = 0; k < 16; k++) begin
      logic [39:0] bits;
      logic [7:0]  error;
      bits      = {(drv_en ? ser[8*k +: 8] : 8'h00), stream[k][39:8]};
      stream[k] <= bits;
      error     = (k == NoisyLane && $urandom_range(49) == 0) ? 8'h10 : 8'h00;
      rx_byte_next[8*k +: 8] <= bits[32 - latency_bits[k] - int'(flip) +: 8] ^ error;
    end
  end

  // ---- shared divider --------------------------------------------------------
  logic rel;
  logic clken;
  logic div_rst;
  logic clk_byte_late;
  logic divider_run = 1'b0;
  logic ck250_rx;
  int   ck250_offset_ps = 700;
  logic forward_dead = 1'b0;

  always @(clk_byte) clk_byte_late <= #(ck250_offset_ps * 1ps) clk_byte;

  always @(negedge clk_byte_late or posedge div_rst) begin
    if (div_rst) divider_run <= 1'b0;
    else         divider_run <= clk_en && clken && !forward_dead;
  end

  assign ck250_rx = clk_byte_late && divider_run;

  always @(posedge ck250_rx) rx_byte <= #50ps rx_byte_next;

  // ---- receivers -------------------------------------------------------------
  // Lanes 3 and 7 sit at 1.08x and 1.05x of the trim range and lane 9 at 0.9x.
  int offset_uv [17] = '{5200, -12300, 800, 102060, 17000, -3300, 9100, -99225, 2400,
                         85050, -15500, 11000, -6400, 1700, 20300, -8800, 4100};
  logic [118:0] code;
  logic [16:0]  q = '0;

  always @(code or rel) begin
    logic [16:0] level;
    for (int k = 0; k < 17; k++) begin
      int trim_uv;
      trim_uv = code[7*k +: 6] * StepUv;
      if (code[7*k + 6]) trim_uv = -trim_uv;
      level[k] = (offset_uv[k] + trim_uv) > 0;
    end
    if (rel) q <= #20ns level;
  end

  // ---- RX die ----------------------------------------------------------------
  logic [255:0] rx_data;
  logic [15:0]  valid;
  logic [5:0]   rx_addr  = '0;
  logic         rx_we    = 1'b0;
  logic [15:0]  rx_wdata = '0;
  logic [15:0]  rx_rdata;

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
    .reg_addr_i  (rx_addr),
    .reg_we_i    (rx_we),
    .reg_wdata_i (rx_wdata),
    .reg_rdata_o (rx_rdata)
  );

  // ---- register access -------------------------------------------------------
  int failures = 0;

  task automatic fail(string message);
    failures++;
    $display("FAIL at %0.2f us: %s", cycle / 125.0, message);
  endtask

  task automatic write(input logic rx, input logic [5:0] address, input logic [15:0] value);
    @(negedge clk);
    if (rx) begin rx_addr = address; rx_wdata = value; rx_we = 1'b1; end
    else    begin tx_addr = address; tx_wdata = value; tx_we = 1'b1; end
    @(negedge clk);
    rx_we = 1'b0;
    tx_we = 1'b0;
  endtask

  task automatic read(input logic [5:0] address, output logic [15:0] value);
    @(negedge clk) rx_addr = address;
    @(negedge clk) value = rx_rdata;
  endtask

  // ---- data check ------------------------------------------------------------
  // Every valid word must carry its own lane number and the same count on all
  // valid lanes, one more than the word before, starting at the first word
  // that the TX took.
  logic [15:0] expect_valid = 16'hffff & ~(16'h1 << 3) & ~(16'h1 << 7) & ~(16'h1 << NoisyLane);
  int          first_taken  = -1;
  int          last_count   = -1;
  int          checked      = 0;
  logic [15:0] valid_last   = '0;

  always @(posedge clk) begin
    if (ready && first_taken < 0) first_taken = cycle;
  end

  always @(posedge clk) begin
    if (valid != '0) begin
      int count;
      count = -1;
      if (valid !== expect_valid) fail($sformatf("valid %h", valid));
      for (int k = 0; k < 16; k++) begin
        if (valid[k]) begin
          if (rx_data[16*k + 12 +: 4] != 4'(k)) fail($sformatf("lane %0d carries lane %0d", k, rx_data[16*k + 12 +: 4]));
          if (count < 0) count = rx_data[16*k +: 12];
          else if (rx_data[16*k +: 12] != count) fail($sformatf("lane %0d count %0d, others %0d", k, rx_data[16*k +: 12], count));
        end
      end
      if (valid_last == '0) begin
        if (count != (first_taken & 'hfff)) fail($sformatf("first word %0d, first taken %0d", count, first_taken & 'hfff));
      end else if (count != ((last_count + 1) & 'hfff)) begin
        fail($sformatf("word %0d after %0d", count, last_count));
      end
      last_count = count;
      checked++;
    end
    valid_last <= valid;
  end

  // ---- steps -----------------------------------------------------------------
  logic [118:0] code_trained;

  task automatic expect_register(input logic [5:0] address, input logic [15:0] expected);
    logic [15:0] value;
    read(address, value);
    if (value !== expected) fail($sformatf("register %h reads %h, expected %h", address, value, expected));
  endtask

  // Each code must also read back from its CODE register.
  task automatic check_codes();
    for (int k = 0; k < 17; k++) begin
      int   magnitude;
      logic sign;
      sign      = offset_uv[k] > 0;
      magnitude = (sign ? offset_uv[k] : -offset_uv[k]) / StepUv;
      if (magnitude > 63) magnitude = 63;
      if (code[7*k +: 7] !== {sign, 6'(magnitude)}) begin
        fail($sformatf("receiver %0d code %b, expected %b", k, code[7*k +: 7], {sign, 6'(magnitude)}));
      end
      expect_register(6'h10 + 6'(k), {9'd0, sign, 6'(magnitude)});
    end
  endtask

  task automatic wait_run(input string step, input int limit_us);
    int begin_cycle;
    begin_cycle = cycle;
    while (valid == '0 && cycle - begin_cycle < limit_us * 125) @(posedge clk);
    if (valid == '0) fail($sformatf("%s: no valid within %0d us", step, limit_us));
    else $display("%s: valid %h at %0.2f us", step, valid, cycle / 125.0);
    expect_register(6'h01, 16'h0035);
    expect_register(6'h02, expect_valid);
    expect_register(6'h04, ~expect_valid);
    expect_register(6'h05, 16'h0088);
    repeat (300) @(posedge clk);
    if (code !== code_trained) fail("codes changed");
  endtask

  task automatic stop_both(input logic rx_first_wake, input int wait_us);
    write(1'b1, 6'h00, 16'h0003);
    write(1'b0, 6'h00, 16'h0005);
    repeat (3 * 125) @(posedge clk);
    if (valid != '0) fail("valid in IDLE");
    expect_register(6'h01, 16'h0006);
    first_taken = -1;
    write(rx_first_wake, 6'h00, 16'h0001);
    repeat (wait_us * 125) @(posedge clk);
    write(!rx_first_wake, 6'h00, 16'h0001);
  endtask

  initial begin
    for (int k = 0; k < 16; k++) begin
      latency_bits[k] = (5 * k) % 16;
      stream[k]       = '0;
    end
    forward_dead = $test$plusargs("dead");
    void'($value$plusargs("offset=%d", ck250_offset_ps));

    #1ns rst_n = 1'b0;
    repeat (5) @(posedge clk);
    rst_n = 1'b1;

    if (forward_dead) begin
      repeat (10 * 125) @(posedge clk);
      expect_register(6'h01, 16'h0087);
      expect_register(6'h04, 16'hffff);
      if (valid != '0) fail("valid without a forwarded clock");
    end else begin
      @(negedge rel);
      $display("CAL done at %0.2f us", cycle / 125.0);
      check_codes();
      code_trained = code;
      wait_run("from reset", 40);

      // TX woken first, the RX request cleared long after
      flip = 1'b1;
      stop_both(1'b0, 20);
      wait_run("TX woken first", 40);

      // RX woken first, TX long after, with another divider phase
      flip            = 1'b0;
      ck250_offset_ps = 2900;
      stop_both(1'b1, 40);
      wait_run("RX woken first", 40);

      // TX stopped without a request to the RX
      write(1'b0, 6'h00, 16'h0005);
      repeat (3 * 125) @(posedge clk);
      if (valid != '0) fail("valid after the TX stopped");
      expect_register(6'h01, 16'h0006);
      first_taken = -1;
      write(1'b0, 6'h00, 16'h0001);
      wait_run("TX stopped alone", 40);
    end

    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $display("rx_link_test done");
    $finish;
  end

endmodule
