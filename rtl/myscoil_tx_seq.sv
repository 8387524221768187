// ==============================================================================
// myscoil_tx_seq.sv                       open-loop link schedule of the TX die
// ==============================================================================

module myscoil_tx_seq #(
  parameter int unsigned QuietCycles = myscoil_pkg::ClockStart,
  parameter int unsigned AlignCycles = myscoil_pkg::PrbsStart - myscoil_pkg::ClockStart,
  parameter int unsigned PrbsCycles  = myscoil_pkg::StartSend - myscoil_pkg::PrbsStart
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       enable_i,
  input  logic       idle_i,
  output logic [2:0] state_o,
  output logic       drv_en_o,
  output logic       clk_en_o,
  output logic       send_align_o,
  output logic       send_prbs_o,
  output logic       send_start_o,
  output logic       ready_o
);

  typedef enum logic [2:0] {
    StOff   = 3'd0,
    StQuiet = 3'd1,
    StAlign = 3'd2,
    StPrbs  = 3'd3,
    StStart = 3'd4,
    StData  = 3'd5,
    StIdle  = 3'd6
  } tx_state_e;

  localparam int unsigned TimerWidth = 13;

  tx_state_e              state_q, state_d;
  logic [TimerWidth-1:0]  timer_q, timer_d;
  logic                   drv_en_q, drv_en_d;

  // ---- next state ------------------------------------------------------------
  logic timer_done;

  always_comb begin
    case (state_q)
      StQuiet: timer_done = (timer_q == TimerWidth'(QuietCycles - 1));
      StAlign: timer_done = (timer_q == TimerWidth'(AlignCycles - 1));
      StPrbs:  timer_done = (timer_q == TimerWidth'(PrbsCycles - 1));
      default: timer_done = 1'b1;
    endcase
  end

  always_comb begin
    state_d = state_q;

    if (!enable_i) begin
      state_d = StOff;
    end else if (idle_i) begin
      state_d = StIdle;
    end else begin
      case (state_q)
        StOff:   state_d = StQuiet;
        StQuiet: if (timer_done) state_d = StAlign;
        StAlign: if (timer_done) state_d = StPrbs;
        StPrbs:  if (timer_done) state_d = StStart;
        StStart: state_d = StData;
        StData:  state_d = StData;
        StIdle:  state_d = StAlign;
        default: state_d = StOff;
      endcase
    end
  end

  assign timer_d = (state_d != state_q) ? '0 : timer_q + 1'b1;

  // ---- driver enables --------------------------------------------------------
  // The enables are registered beside the state because they go straight to
  // the analog drivers and must not glitch on a state decode.
  assign drv_en_d = (state_d == StAlign) || (state_d == StPrbs) ||
                    (state_d == StStart) || (state_d == StData);

  // ---- registers -------------------------------------------------------------
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= StQuiet;
      timer_q  <= '0;
      drv_en_q <= 1'b0;
    end else begin
      state_q  <= state_d;
      timer_q  <= timer_d;
      drv_en_q <= drv_en_d;
    end
  end

  assign state_o      = state_q;
  assign drv_en_o     = drv_en_q;
  assign clk_en_o     = drv_en_q;
  assign send_align_o = (state_q == StAlign);
  assign send_prbs_o  = (state_q == StPrbs);
  assign send_start_o = (state_q == StStart);
  assign ready_o      = (state_q == StData);

endmodule
