// ==============================================================================
// myscoil_rx_regs.sv                      register block of the RX die
// ==============================================================================

// Address  Name       Access  Bits
// -------  ---------  ------  --------------------------------------------------
// 0x00     CTRL       rw      [0] enable (reset 1), [1] idle request (reset 0)
// 0x01     STATE      ro      [2:0] sequencer state, [4] forwarded clock present,
//                             [5] FIFO filled, [6] calibration late,
//                             [7] no clock by its deadline,
//                             [8] clock receiver flagged in CAL
// 0x02     TRAINED    ro      [15:0] lane passed CHECK
// 0x03     RUN        ro      [15:0] lane valid
// 0x04     FAIL       ro      [15:0] lane failed or out of range
// 0x05     RANGE      ro      [15:0] lane receiver flagged in CAL: out of range,
//                             or not done by the CAL deadline
// 0x06     TIMER      ro      [12:0] schedule timer, 8 ns cycles
// 0x08-0B  SLIP       ro      bit slip of lanes 4n to 4n+3, 4 bits each
// 0x10-20  CODE       ro      [6:0] {sgn, c5..c0} of receiver 0 to 16
// 0x30-3F  ERRORS     ro      [3:0] PRBS7 words in error of lane 0 to 15,
//                             saturating at 15
//
// Sequencer states: 0 OFF, 1 CAL, 2 WAIT_CLOCK, 3 ALIGN, 4 CHECK, 5 RUN,
// 6 IDLE, 7 FAIL. Clearing enable holds the sequencer in OFF, and setting it
// again restarts training from CAL. A rising edge of the idle request enters
// IDLE. The RX leaves IDLE when the forwarded clock returns after a stop, or
// when the request is cleared while the clock still runs. Error counts
// restart with each training and saturate. Read data is registered and valid
// one cycle after the address. Unlisted addresses read as zero.

module myscoil_rx_regs (
  input  logic                clk_i,
  input  logic                rst_ni,
  input  logic [5:0]          reg_addr_i,
  input  logic                reg_we_i,
  input  logic [15:0]         reg_wdata_i,
  output logic [15:0]         reg_rdata_o,

  output logic                enable_o,
  output logic                idle_o,

  input  logic [2:0]          state_i,
  input  logic                present_i,
  input  logic                filled_i,
  input  logic                cal_late_i,
  input  logic                no_clock_i,
  input  logic [12:0]         timer_i,
  input  logic [15:0]         trained_i,
  input  logic [15:0]         run_i,
  input  logic [15:0]         fail_i,
  input  logic [16:0]         overrange_i,
  input  logic [63:0]         slip_i,
  input  logic [118:0]        code_i,
  input  logic [63:0]         errors_i
);

  // ---- control ---------------------------------------------------------------
  logic enable_q;
  logic idle_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q <= 1'b1;
      idle_q   <= 1'b0;
    end else if (reg_we_i && reg_addr_i == 6'h00) begin
      enable_q <= reg_wdata_i[0];
      idle_q   <= reg_wdata_i[1];
    end
  end

  assign enable_o = enable_q;
  assign idle_o   = idle_q;

  // ---- read ------------------------------------------------------------------
  logic [15:0] rdata;
  logic [15:0] rdata_q;
  logic [3:0]  error_lane;
  logic [1:0]  slip_group;
  logic [4:0]  code_receiver;
  logic        clock_range;
  logic [15:0] lane_range;

  assign error_lane    = reg_addr_i[3:0];
  assign slip_group    = reg_addr_i[1:0];
  assign code_receiver = 5'(reg_addr_i - 6'h10);
  assign clock_range   = overrange_i[16];
  assign lane_range    = overrange_i[15:0];

  always_comb begin
    rdata = '0;
    if (reg_addr_i >= 6'h30) begin
      rdata = {12'd0, errors_i[4*error_lane +: 4]};
    end else if (reg_addr_i >= 6'h10 && reg_addr_i <= 6'h20) begin
      rdata = {9'd0, code_i[7*code_receiver +: 7]};
    end else if (reg_addr_i >= 6'h08 && reg_addr_i <= 6'h0b) begin
      rdata = slip_i[16*slip_group +: 16];
    end else begin
      case (reg_addr_i)
        6'h00: rdata = {14'd0, idle_q, enable_q};
        6'h01: rdata = {7'd0, clock_range, no_clock_i, cal_late_i,
                        filled_i, present_i, 1'b0, state_i};
        6'h02: rdata = trained_i;
        6'h03: rdata = run_i;
        6'h04: rdata = fail_i;
        6'h05: rdata = lane_range;
        6'h06: rdata = {3'd0, timer_i};
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) rdata_q <= '0;
    else         rdata_q <= rdata;
  end

  assign reg_rdata_o = rdata_q;

endmodule
