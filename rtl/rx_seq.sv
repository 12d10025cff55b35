// Training sequencer: reset wait, offset calibration, adaptation, margin scan and PRBS check.
module rx_seq (
    input  logic        clk150,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        hold,          // alpha and tap stay as written
    input  logic        manual_trim,   // trim codes stay as written
    input  logic        cal_done,
    input  logic        cal_failed,
    input  logic        alpha_settled,
    input  logic        tap_settled,
    input  logic        scan_done,
    input  logic        cdr_locked,
    input  logic        locked,
    input  logic [3:0]  mismatches,    // PRBS checker, present word
    output logic [2:0]  state,
    output logic        cal_start,
    output logic        cal_abort,
    output logic        adapt,
    output logic        scan_start,
    output logic        scanning,
    output logic        checking,
    output logic        cdr_enable,
    output logic [5:0]  faults,        // {cdr_timeout, lock_lost, check_timeout, adapt_timeout, cal_timeout, cal_fail}
    output logic [15:0] settle_words,
    output logic [1:0]  relocks
);

  localparam logic [2:0] WAIT = 3'd0, CALIBRATE = 3'd1, ADAPT = 3'd2, CHECK = 3'd3, LOCKED = 3'd4, SCAN = 3'd5,
                         STOP = 3'd7;

  // TIME-OUTS IN WORDS
  // Flushes the gearbox and the DFE before calibration.
  localparam int RESET_WORDS = 16;
  // The longest walk is 7 comparators of 16 codes at 25 words a code (2,807 words).
  localparam int CAL_WORDS = 4096;
  // Beyond the 50,000 words that the settle row allows.
  localparam int ADAPT_WORDS = 65536;
  // The longest scan is 37 candidates (three, then two in each of 17 more
  // rounds) of 13 tests of 40 words with a rest of 32 words between each two
  // of the 12 edge tests, 872 words a candidate. At most 30 tests wait 248
  // words more for the CDR after a change of alpha or phase offset: two in
  // each of the six alpha and six phase rounds, the return to the centre after
  // each phase round but the last, and the first test when the scan starts
  // from an alpha other than the loop's. With a word a round that is 39,722.
  localparam int SCAN_WORDS = 40960;
  // A lock needs 64 clean words. At about one error in 87 bits the expected wait
  // for such a run is this time-out, so a worse link ends in check_timeout.
  localparam int CHECK_WORDS = 4096;

  // LOSS OF LOCK
  // More than LOSS_ERRORS checker mismatches in a window of LOSS_WINDOW words
  // drops the lock and trains again. Every bit error makes three mismatches, so
  // this is about 6 bit errors in 8,192 bits. After MAX_RELOCKS restarts the
  // sequencer stops with lock_lost.
  localparam int LOSS_WINDOW = 1024;
  localparam int LOSS_ERRORS = 16;
  localparam int MAX_RELOCKS = 3;

  // WORD COUNTS
  logic [16:0] count;      // words in the present state
  logic [15:0] elapsed;    // words since reset release or a start written to CONTROL, saturating
  logic [9:0]  window;
  logic [5:0]  window_errors;
  logic        lost;
  logic [2:0]  next;

  assign lost = state == LOCKED && window_errors + 6'(mismatches) > 6'(LOSS_ERRORS);

  always_comb begin
    next       = state;
    cal_start  = 1'b0;
    scan_start = 1'b0;
    case (state)
      WAIT:
        if (count == 17'(RESET_WORDS - 1)) begin
          next      = manual_trim ? ADAPT : CALIBRATE;
          cal_start = !manual_trim;
        end
      CALIBRATE:
        if (cal_done)                            next = cal_failed ? STOP : ADAPT;
        else if (count == 17'(CAL_WORDS - 1))    next = STOP;
      ADAPT:
        if (hold)                                   next = CHECK;
        else if (alpha_settled && tap_settled && cdr_locked) begin
          next       = SCAN;
          scan_start = 1'b1;
        end else if (count == 17'(ADAPT_WORDS - 1)) next = STOP;
      SCAN:
        if (scan_done)                           next = CHECK;
        else if (count == 17'(SCAN_WORDS - 1))   next = STOP;
      CHECK:
        if (locked)                              next = LOCKED;
        else if (count == 17'(CHECK_WORDS - 1))  next = STOP;
      LOCKED:
        if (lost)                                next = (relocks == 2'(MAX_RELOCKS)) ? STOP : WAIT;
      default: ;
    endcase
  end

  assign cal_abort = restart || (state == CALIBRATE && next == STOP && !cal_done);
  assign adapt     = state == ADAPT && !hold;
  assign scanning  = state == SCAN;
  assign checking  = state == CHECK || state == LOCKED;
  assign cdr_enable = state == ADAPT || state == SCAN || state == CHECK || state == LOCKED;

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      state         <= WAIT;
      count         <= '0;
      elapsed       <= '0;
      faults        <= '0;
      settle_words  <= '0;
      relocks       <= '0;
      window        <= '0;
      window_errors <= '0;
    end else if (restart) begin
      state         <= WAIT;
      count         <= '0;
      elapsed       <= '0;
      faults        <= '0;
      settle_words  <= '0;
      relocks       <= '0;
      window        <= '0;
      window_errors <= '0;
    end else begin
      state   <= next;
      count   <= (next != state) ? '0 : count + 1'b1;
      elapsed <= (elapsed == 16'hFFFF) ? elapsed : elapsed + 1'b1;
      if ((state == ADAPT || state == SCAN) && next == CHECK) settle_words <= elapsed;

      // Error window while locked
      if (state != LOCKED || window == 10'(LOSS_WINDOW - 1)) begin
        window        <= '0;
        window_errors <= '0;
      end else begin
        window        <= window + 1'b1;
        window_errors <= (window_errors > 6'd63 - 6'(mismatches)) ? 6'd63 : window_errors + 6'(mismatches);
      end
      if (lost && relocks != 2'(MAX_RELOCKS)) relocks <= relocks + 1'b1;

      if (next == STOP && state != STOP)
        case (state)
          CALIBRATE: faults <= cal_done ? 6'b000001 : 6'b000010;
          ADAPT:     faults <= cdr_locked ? 6'b000100 : 6'b100000;
          SCAN:      faults <= 6'b000100;
          CHECK:     faults <= 6'b001000;
          LOCKED:    faults <= 6'b010000;
          default: ;
        endcase
    end

endmodule
