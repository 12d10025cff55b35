// Training sequencer: reset wait, offset calibration, adaptation and PRBS check.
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
    input  logic        locked,
    output logic [2:0]  state,
    output logic        cal_start,
    output logic        cal_abort,
    output logic        adapt,
    output logic        checking,
    output logic [3:0]  faults,        // {check_timeout, adapt_timeout, cal_timeout, cal_fail}
    output logic [15:0] settle_words
);

  localparam logic [2:0] WAIT = 3'd0, CALIBRATE = 3'd1, ADAPT = 3'd2, CHECK = 3'd3, LOCKED = 3'd4, STOP = 3'd7;

  // TIME-OUTS IN WORDS
  // Flushes the gearbox and the DFE before calibration.
  localparam int RESET_WORDS = 16;
  // The longest walk is 7 comparators of 16 codes at 25 words a code (2,807 words).
  localparam int CAL_WORDS = 4096;
  // Beyond the 50,000 words that the settle row allows.
  localparam int ADAPT_WORDS = 65536;
  // A lock needs 64 clean words. At about one error in 87 bits the expected wait
  // for such a run is this time-out, so a worse link ends in check_timeout.
  localparam int CHECK_WORDS = 4096;

  // WORD COUNTS
  logic [16:0] count;      // words in the present state
  logic [15:0] elapsed;    // words since reset release or restart, saturating
  logic [2:0]  next;

  always_comb begin
    next      = state;
    cal_start = 1'b0;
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
        if (hold || (alpha_settled && tap_settled)) next = CHECK;
        else if (count == 17'(ADAPT_WORDS - 1))     next = STOP;
      CHECK:
        if (locked)                              next = LOCKED;
        else if (count == 17'(CHECK_WORDS - 1))  next = STOP;
      default: ;
    endcase
  end

  assign cal_abort = restart || (state == CALIBRATE && next == STOP && !cal_done);
  assign adapt     = state == ADAPT && !hold;
  assign checking  = state == CHECK || state == LOCKED;

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      state        <= WAIT;
      count        <= '0;
      elapsed      <= '0;
      faults       <= '0;
      settle_words <= '0;
    end else if (restart) begin
      state        <= WAIT;
      count        <= '0;
      elapsed      <= '0;
      faults       <= '0;
      settle_words <= '0;
    end else begin
      state   <= next;
      count   <= (next != state) ? '0 : count + 1'b1;
      elapsed <= (elapsed == 16'hFFFF) ? elapsed : elapsed + 1'b1;
      if (state == ADAPT && next != ADAPT) settle_words <= elapsed;
      if (next == STOP && state != STOP)
        case (state)
          CALIBRATE: faults <= cal_done ? 4'b0001 : 4'b0010;
          ADAPT:     faults <= 4'b0100;
          CHECK:     faults <= 4'b1000;
          default: ;
        endcase
    end

endmodule
