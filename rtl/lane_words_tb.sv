// ==============================================================================
// lane_words_tb.sv              PRBS7 data and PRBS9 aggressor bytes
// ==============================================================================

`timescale 1ns/1ps

module lane_words_tb;

  // ---- settings --------------------------------------------------------------
  localparam time         ClockHalf     = 2ns;
  localparam logic [6:0]  DataSeed      = 7'h7f;
  localparam logic [8:0]  AggressorSeed = 9'h1ff;

  string       words_path;
  int          count;
  int          written;
  int          words_file;
  logic [6:0]  data_seed;
  logic [8:0]  aggressor_seed;

  // ---- clocks and reset ------------------------------------------------------
  // Both clocks change in one blocking sequence, so every flop on either clock
  // samples its inputs before any of them updates.
  logic clk;
  logic clk_word;
  logic rst_n;

  initial begin
    clk      = 1'b0;
    clk_word = 1'b0;
    forever begin
      #(ClockHalf);
      clk = ~clk;
      if (clk) clk_word = ~clk_word;
    end
  end

  // ---- design ----------------------------------------------------------------
  logic [15:0] data_word;
  logic [15:0] aggressor_word;
  logic [7:0]  data_byte;
  logic [7:0]  aggressor_byte;
  logic        data_valid;
  logic        aggressor_valid;

  prbs7 u_data_prbs (
    .clk_i  (clk_word),
    .rst_ni (rst_n),
    .seed_i (data_seed),
    .word_o (data_word)
  );

  // The aggressor runs another polynomial, so no offset of the data stream
  // can match it.
  prbs9 u_aggressor_prbs (
    .clk_i  (clk_word),
    .rst_ni (rst_n),
    .seed_i (aggressor_seed),
    .word_o (aggressor_word)
  );

  myscoil_tx_gearbox u_data_gearbox (
    .clk_i      (clk),
    .clk_word_i (clk_word),
    .rst_ni     (rst_n),
    .word_i     (data_word),
    .byte_o     (data_byte),
    .valid_o    (data_valid)
  );

  myscoil_tx_gearbox u_aggressor_gearbox (
    .clk_i      (clk),
    .clk_word_i (clk_word),
    .rst_ni     (rst_n),
    .word_i     (aggressor_word),
    .byte_o     (aggressor_byte),
    .valid_o    (aggressor_valid)
  );

  // ---- arguments -------------------------------------------------------------
  initial begin
    if (!$value$plusargs("words=%s", words_path)) begin
      $fatal(1, "lane_words_tb: +words=PATH is required");
    end
    if (!$value$plusargs("count=%d", count)) begin
      $fatal(1, "lane_words_tb: +count=N is required");
    end
    if (count <= 0) begin
      $fatal(1, "lane_words_tb: +count must be positive, got %0d", count);
    end
    if (!$value$plusargs("data_seed=%h", data_seed)) data_seed = DataSeed;
    if (!$value$plusargs("aggressor_seed=%h", aggressor_seed)) aggressor_seed = AggressorSeed;

    words_file = $fopen(words_path, "w");
    if (words_file == 0) begin
      $fatal(1, "lane_words_tb: cannot open %s", words_path);
    end
    written = 0;

    // reset, released on a falling edge
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    // time-out
    #((count + 64) * 2 * ClockHalf);
    $fatal(1, "lane_words_tb: %0d of %0d words after the time-out", written, count);
  end

  // ---- writer ----------------------------------------------------------------
  // Bytes are read mid-cycle, on the falling edge, one line a 250 MHz cycle.
  always @(negedge clk) begin
    if (rst_n === 1'b1 && data_valid === 1'b1) begin
      if (aggressor_valid !== 1'b1) begin
        $fatal(1, "lane_words_tb: aggressor stream not valid with the data stream");
      end
      // Icarus 13 mis-evaluates $isunknown on a concatenation inside an if.
      if ((^{data_byte, aggressor_byte}) === 1'bx) begin
        $fatal(1, "lane_words_tb: unknown byte at %0t", $time);
      end
      $fwrite(words_file, "%02x %02x\n", data_byte, aggressor_byte);
      written = written + 1;
      if (written == count) begin
        $fclose(words_file);
        $finish;
      end
    end
  end

endmodule
