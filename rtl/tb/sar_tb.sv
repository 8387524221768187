// ==============================================================================
// sar_tb.sv                               trim SAR against an ideal comparator
// ==============================================================================

`timescale 1ns/1ps

module sar_tb;

  localparam int StepUv     = 1500;
  localparam int FirstUv    = -190000;
  localparam int LastUv     = 190000;
  localparam int SpacingUv  = 370;
  localparam int SettleLeast = 16;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       q_analog = 1'b0;
  logic       q_sync;
  logic       q_read;
  logic [6:0] code;
  logic       done;
  logic       overrange;
  int         offset_uv = 0;
  logic       corrupt_mode = 1'b0;

  always #4ns clk = ~clk;

  myscoil_sync2 u_sync (
    .clk_i  (clk),
    .rst_ni (rst_n),
    .d_i    (q_analog),
    .q_o    (q_sync)
  );

  myscoil_sar u_sar (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .start_i     (start),
    .stop_i      (1'b0),
    .q_i         (q_read),
    .code_o      (code),
    .done_o      (done),
    .overrange_o (overrange)
  );

  // ---- released latch --------------------------------------------------------
  // q is high when the offset plus the code's correction is positive, and
  // follows a new code after 20 ns.
  always @(code or offset_uv) begin
    int trim_uv;
    trim_uv = code[5:0] * StepUv;
    if (code[6]) trim_uv = -trim_uv;
    q_analog <= #20ns (offset_uv + trim_uv) > 0;
  end

  // In the corrupt mode the first three reads of every step are inverted,
  // which a majority of 7 must outvote.
  assign q_read = q_sync ^ (corrupt_mode && u_sar.phase_q == 2'd2 && u_sar.read_q < 3);

  // ---- settling --------------------------------------------------------------
  logic [6:0] code_last;
  int         since_change = 0;
  int         least_settle = 1000;

  always @(posedge clk) begin
    code_last    <= code;
    since_change <= (code != code_last) ? 1 : since_change + 1;
    if (u_sar.phase_q == 2'd2 && u_sar.read_q == 0 && since_change - 2 < least_settle) begin
      least_settle = since_change - 2;
    end
  end

  // ---- sweep -----------------------------------------------------------------
  int failures = 0;
  int checked  = 0;

  task automatic calibrate_and_check();
    logic       sign;
    int         magnitude;
    logic       flagged;

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (!done) @(negedge clk);

    // Largest magnitude whose read still shows the sign found at code 0
    if (offset_uv > 0) begin
      sign      = 1'b1;
      magnitude = (offset_uv + StepUv - 1) / StepUv - 1;
      flagged   = offset_uv - 63 * StepUv > 0;
    end else begin
      sign      = 1'b0;
      magnitude = (-offset_uv) / StepUv;
      flagged   = offset_uv + 63 * StepUv <= 0;
    end
    if (magnitude > 63) magnitude = 63;

    checked++;
    if (code !== {sign, 6'(magnitude)} || overrange !== flagged) begin
      failures++;
      $display("offset %0d uV corrupt %b: code %b flag %b, expected %b flag %b",
               offset_uv, corrupt_mode, code, overrange, {sign, 6'(magnitude)}, flagged);
    end
  endtask

  initial begin
    #1ns rst_n = 1'b0;
    #10ns rst_n = 1'b1;

    for (int mode = 0; mode < 2; mode++) begin
      corrupt_mode = mode[0];
      for (offset_uv = FirstUv; offset_uv <= LastUv; offset_uv += SpacingUv) begin
        calibrate_and_check();
      end
    end

    if (least_settle < SettleLeast) begin
      failures++;
      $display("first read %0d cycles after a code change", least_settle);
    end
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    $display("sar_test done");
    $finish;
  end

endmodule
