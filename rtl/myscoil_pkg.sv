// ==============================================================================
// myscoil_pkg.sv                          link words and training schedule
// ==============================================================================

package myscoil_pkg;

  // ---- link words ------------------------------------------------------------
  // Bit 0 is sent first. Every rotation of AlignWord differs from it in at
  // least 8 bits, and neither word, nor any 16-bit window of the repeated
  // alignment stream, occurs anywhere in PRBS7 (StartWord holds a run of eight
  // ones, one longer than PRBS7 allows).
  localparam logic [15:0] AlignWord = 16'hf948;
  localparam logic [15:0] StartWord = 16'h00ff;

  // ---- schedule, in 8 ns cycles of the 125 MHz word clock ----------------------
  // Both halves count from the common reset. Leaving IDLE, the TX restarts its
  // schedule at ClockStart, and the RX sets its timer to ClockStart when the
  // forwarded clock returns, so every deadline below holds in both cases.
  localparam int unsigned ClockStart    = 750;   // 6 us, clock and alignment word on
  localparam int unsigned PrbsStart     = 1875;  // 15 us
  localparam int unsigned StartSend     = 4125;  // 33 us, start word on every lane

  localparam int unsigned CalDeadline   = 500;   // 4 us
  localparam int unsigned ClockDeadline = 875;   // 7 us
  localparam int unsigned AlignDeadline = 1875;  // 15 us
  localparam int unsigned LockDeadline  = 2000;  // 16 us
  localparam int unsigned DoneDeadline  = 4000;  // 32 us

  localparam int unsigned CheckWords    = 1024;

  // ---- RX sequencer states ---------------------------------------------------
  typedef enum logic [2:0] {
    RxOff       = 3'd0,
    RxCal       = 3'd1,
    RxWaitClock = 3'd2,
    RxAlign     = 3'd3,
    RxCheck     = 3'd4,
    RxRun       = 3'd5,
    RxIdle      = 3'd6,
    RxFail      = 3'd7
  } rx_state_e;

endpackage
