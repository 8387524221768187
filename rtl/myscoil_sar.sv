// ==============================================================================
// myscoil_sar.sv                          offset trim SARs of all receivers
// ==============================================================================

module myscoil_sar #(
  parameter int unsigned Receivers    = 1,
  parameter int unsigned SettleCycles = 16,
  parameter int unsigned SyncDelay    = 2,
  parameter int unsigned Reads        = 7
) (
  input  logic                   clk_i,
  input  logic                   rst_ni,
  input  logic                   start_i,
  input  logic                   stop_i,
  input  logic [Receivers-1:0]   q_i,
  output logic [7*Receivers-1:0] code_o,
  output logic                   done_o,
  output logic [Receivers-1:0]   overrange_o
);

  // The first read of a step comes SettleCycles after the code change at the
  // synchroniser's input, so the synchroniser's own delay is added here.
  localparam int unsigned WaitCycles = SettleCycles + SyncDelay;
  localparam int unsigned Majority   = Reads / 2 + 1;
  localparam int unsigned WaitWidth  = $clog2(WaitCycles + 1);
  localparam int unsigned ReadWidth  = $clog2(Reads + 1);

  typedef enum logic [1:0] {
    SarIdle   = 2'd0,
    SarSettle = 2'd1,
    SarRead   = 2'd2
  } sar_phase_e;

  // ---- shared step timer -----------------------------------------------------
  // Every receiver starts together and takes the same steps, so one timer
  // paces all of them.
  sar_phase_e           phase_q, phase_d;
  logic [2:0]           step_q, step_d;
  logic [WaitWidth-1:0] wait_q, wait_d;
  logic [ReadWidth-1:0] read_q, read_d;
  logic                 done_q, done_d;
  logic                 step_end;
  logic [5:0]           bit_mask;

  assign step_end = (phase_q == SarRead) && (read_q == ReadWidth'(Reads - 1));
  assign bit_mask = 6'b100000 >> (step_q - 3'd1);

  always_comb begin
    phase_d = phase_q;
    step_d  = step_q;
    wait_d  = wait_q;
    read_d  = read_q;
    done_d  = done_q;

    if (start_i) begin
      phase_d = SarSettle;
      step_d  = 3'd0;
      wait_d  = WaitWidth'(WaitCycles - 1);
      done_d  = 1'b0;
    end else if (stop_i) begin
      phase_d = SarIdle;
    end else begin
      case (phase_q)
        SarSettle: begin
          if (wait_q == '0) begin
            phase_d = SarRead;
            read_d  = '0;
          end else begin
            wait_d = wait_q - 1'b1;
          end
        end

        SarRead: begin
          read_d = read_q + 1'b1;
          if (step_end) begin
            phase_d = SarSettle;
            wait_d  = WaitWidth'(WaitCycles - 1);
            step_d  = step_q + 3'd1;
            if (step_q == 3'd7) begin
              phase_d = SarIdle;
              done_d  = 1'b1;
            end
          end
        end

        default: ;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q <= SarIdle;
      step_q  <= 3'd0;
      wait_q  <= '0;
      read_q  <= '0;
      done_q  <= 1'b0;
    end else begin
      phase_q <= phase_d;
      step_q  <= step_d;
      wait_q  <= wait_d;
      read_q  <= read_d;
      done_q  <= done_d;
    end
  end

  assign done_o = done_q;

  // ---- search of each receiver -----------------------------------------------
  // A positive code raises q, so q high at code 0 asks for a negative code
  // (sgn = 1). A magnitude bit is kept while q still shows that first sign.
  // The final read is taken one step beyond the search result and the code
  // moves there if q still shows the first sign. At 63 the final read is
  // taken at 63 itself, and the first sign there flags the receiver.
  for (genvar k = 0; k < Receivers; k++) begin : g_receiver
    logic [ReadWidth-1:0] votes_q, votes;
    logic                 sgn_q, sgn_d;
    logic [5:0]           mag_q, mag_d;
    logic                 trial_q, trial_d;
    logic                 overrange_q, overrange_d;
    logic                 decision;
    logic                 same_sign;
    logic [5:0]           kept;

    assign votes     = votes_q + ReadWidth'(q_i[k]);
    assign decision  = (votes >= ReadWidth'(Majority));
    assign same_sign = (decision == sgn_q);
    assign kept      = same_sign ? mag_q : (mag_q & ~bit_mask);

    always_comb begin
      sgn_d       = sgn_q;
      mag_d       = mag_q;
      trial_d     = trial_q;
      overrange_d = overrange_q;

      if (start_i) begin
        sgn_d       = 1'b0;
        mag_d       = 6'd0;
        trial_d     = 1'b0;
        overrange_d = 1'b0;
      end else if (!stop_i && step_end) begin
        case (step_q)
          3'd0: begin
            sgn_d = decision;
            mag_d = 6'b100000;
          end
          3'd1, 3'd2, 3'd3, 3'd4, 3'd5: begin
            mag_d = kept | (bit_mask >> 1);
          end
          3'd6: begin
            trial_d = (kept != 6'd63);
            mag_d   = (kept != 6'd63) ? kept + 6'd1 : kept;
          end
          default: begin
            overrange_d = same_sign && (mag_q == 6'd63);
            if (trial_q && !same_sign) mag_d = mag_q - 6'd1;
          end
        endcase
      end
    end

    // Votes count the reads of one step and restart with the next.
    always_ff @(posedge clk_i or negedge rst_ni) begin
      if (!rst_ni) begin
        votes_q     <= '0;
        sgn_q       <= 1'b0;
        mag_q       <= 6'd0;
        trial_q     <= 1'b0;
        overrange_q <= 1'b0;
      end else begin
        votes_q     <= (phase_q == SarRead && !step_end) ? votes : '0;
        sgn_q       <= sgn_d;
        mag_q       <= mag_d;
        trial_q     <= trial_d;
        overrange_q <= overrange_d;
      end
    end

    assign code_o[7*k +: 7] = {sgn_q, mag_q};
    assign overrange_o[k]   = overrange_q;
  end

endmodule
