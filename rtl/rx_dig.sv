// Receiver logic from the demux's 300 MHz codes to trained DFE decisions at 150 MHz.
module rx_dig (
    input  logic         clk300,
    input  logic         rst_n,
    input  logic [11:0]  d300,
    output logic [23:0]  word,
    output logic [7:0]   bits,
    output logic [2:0]   alpha,
    output logic [111:0] trim,
    output logic         cal,
    output logic [2:0]   sel,
    input  logic [5:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_wr,
    output logic [15:0]  reg_rdata,
    output logic [6:0]   flags,     // {cdr_timeout, lock_lost, locked, check_timeout, adapt_timeout, cal_timeout, cal_fail}
    output logic         clk150,    // word clock of word, bits, flags and the register port
    output logic [5:0]   pi         // phase interpolator code on clk150, increasing delays the sampling
);

  // GEARBOX AND DFE
  logic        rst_sync_n;
  logic [23:0] word_in;
  logic [2:0]  tap, trained_tap, trained_alpha;
  logic [2:0]  offset;
  logic        invert;

  rx_gear gear (
      .clk300,
      .rst_n,
      .d300,
      .clk150,
      .rst_sync_n,
      .word (word_in)
  );

  // A swapped pair mirrors every code, so the DFE, the loops and the checker
  // take the codes mirrored back. Calibration reads the codes as they come.
  rx_dfe dfe (
      .clk150,
      .rst_n   (rst_sync_n),
      .word_in (invert ? ~word_in : word_in),
      .tap,
      .offset,
      .word,
      .bits
  );

  // REGISTERS
  logic        restart, hold, manual_trim;
  logic        load_alpha, load_tap;
  logic [2:0]  load_value;
  logic [2:0]  level;
  logic [11:0] tap_step, alpha_step;
  logic        trim_write;
  logic [3:0]  trim_index;
  logic [4:0]  trim_code;
  logic [2:0]  state;
  logic [3:0]  loops;
  logic [15:0] settle_words, prbs_errors, prbs_words;
  logic [69:0] codes, cal_codes;
  logic [1:0]  relocks;
  logic [5:0]  scan_score;
  logic        cdr_enable, cdr_locked, cdr_clamped;
  logic signed [15:0] frequency;
  logic signed [4:0]  phase_offset;
  logic        scan_load;
  logic signed [4:0]  best_phase;

  rx_regs regs (
      .clk150,
      .rst_n (rst_sync_n),
      .reg_addr,
      .reg_wdata,
      .reg_wr,
      .reg_rdata,
      .flags,
      .relocks,
      .scan_score,
      .state,
      .loops,
      .alpha,
      .tap,
      .settle_words,
      .prbs_errors,
      .prbs_words,
      .codes         (cal_codes),
      .pi,
      .cdr_locked,
      .cdr_enable,
      .cdr_clamped,
      .frequency,
      .load_offset   (scan_load),
      .offset_value  (best_phase),
      .phase_offset,
      .restart,
      .hold,
      .manual_trim,
      .invert,
      .load_alpha,
      .load_tap,
      .load_value,
      .level,
      .tap_step,
      .alpha_step,
      .trim_write,
      .trim_index,
      .trim_code
  );

  // SEQUENCER
  logic       cal_start, cal_abort, cal_done, cal_failed;
  logic       adapt, checking, locked;
  logic       scan_start, scanning, scan_done;
  logic [3:0] mismatches;
  logic [5:0] faults;

  rx_seq seq (
      .clk150,
      .rst_n         (rst_sync_n),
      .restart,
      .hold,
      .manual_trim,
      .cal_done,
      .cal_failed,
      .alpha_settled (loops[1]),
      .tap_settled   (loops[0]),
      .scan_done,
      .cdr_locked,
      .locked,
      .mismatches,
      .state,
      .cal_start,
      .cal_abort,
      .adapt,
      .scan_start,
      .scanning,
      .checking,
      .cdr_enable,
      .faults,
      .settle_words,
      .relocks
  );

  assign flags = {faults[5:4], state == 3'd4, faults[3:0]};

  // OFFSET CALIBRATION
  rx_cal calibration (
      .clk150,
      .rst_n       (rst_sync_n),
      .start       (cal_start),
      .abort       (cal_abort),
      .word        (word_in),
      .write       (trim_write),
      .write_index (trim_index),
      .write_code  (trim_code),
      .codes       (cal_codes),
      .cal,
      .sel,
      .done        (cal_done),
      .failed      (cal_failed)
  );

  // MARGIN SCAN
  // The scan lifts the two comparators that decide at its offset thresholds,
  // in both banks, on top of their calibration codes. Every other trim, and
  // every trim outside the scan, stays at its calibration code. The scan stops
  // whenever the sequencer leaves SCAN, and its codes load only on its done
  // pulse in SCAN. A trim or threshold change reaches the detector and the
  // checker BLANK words later, through the comparators, demux, gearbox and DFE.
  localparam int BLANK = 8;

  logic [2:0]        scan_alpha, scan_tap, scan_offset;
  logic signed [4:0] scan_phase;
  logic [2:0]        best_alpha, best_tap;
  logic signed [4:0] lift;
  logic [3:0]        reach_raise, reach_lower;

  // The scan takes the checker's count a word late, registered, so that the
  // checker's compare and count and the scan's scoring each have a word clock
  // period: in one they missed setup at slow by 0.29 ns in the flow's global
  // routes. Its blank is a word longer to match, so it counts the same words.
  logic [3:0] counted;

  always_ff @(posedge clk150 or negedge rst_sync_n)
    if (!rst_sync_n) counted <= '0;
    else             counted <= mismatches;

  rx_scan #(.BLANK(BLANK + 1)) scan (
      .clk150,
      .rst_n         (rst_sync_n),
      .start         (scan_start),
      .abort         (!scanning),
      .alpha_start   (trained_alpha),
      .alpha_tracked (alpha),
      .tap_start     (trained_tap),
      .phase_start   (phase_offset),
      .mismatches    (counted),
      .reach_raise,
      .reach_lower,
      .done          (scan_done),
      .alpha         (scan_alpha),
      .tap           (scan_tap),
      .phase         (scan_phase),
      .offset        (scan_offset),
      .lift,
      .score         (scan_score),
      .best_alpha,
      .best_tap,
      .best_phase
  );

  assign offset    = scanning ? scan_offset : 3'd0;
  assign scan_load = scanning && scan_done && !hold;

  // With the polarity inverted the DFE's comparator k is comparator 8 - k, and
  // a threshold lifted for the DFE is lowered at the comparator.
  logic signed [5:0] one, zero;

  always_comb begin
    logic signed [5:0] lifted, raise, steps;
    one   = 6'sd4 + $signed({{3{scan_tap[2]}}, scan_tap}) + $signed({{3{scan_offset[2]}}, scan_offset});
    zero  = 6'sd4 - $signed({{3{scan_tap[2]}}, scan_tap}) + $signed({{3{scan_offset[2]}}, scan_offset});
    raise = $signed({lift[4], lift});
    if (invert) begin
      one   = 6'sd8 - one;
      zero  = 6'sd8 - zero;
      raise = -raise;
    end
    codes = cal_codes;
    for (int k = 1; k <= 7; k++)
      for (int bank = 0; bank < 2; bank++) begin
        steps  = cal_codes[5*(k-1+7*bank) + 4] ? -$signed({2'b00, cal_codes[5*(k-1+7*bank) +: 4]})
                                               : $signed({2'b00, cal_codes[5*(k-1+7*bank) +: 4]});
        // A step on ta lowers the threshold, so a lift takes steps off.
        lifted = steps - raise;
        if (lifted > 6'sd15)       lifted = 6'sd15;
        else if (lifted < -6'sd15) lifted = -6'sd15;
        if (scanning && lift != 0 && (one == 6'(k) || zero == 6'(k)))
          codes[5*(k-1+7*bank) +: 5] = lifted < 0 ? {1'b1, 4'(-lifted)} : {1'b0, lifted[3:0]};
      end
  end

  // HEADROOM
  // The headroom is the least that any lifted comparator has left before its
  // trim clamps at 15 steps. Each comparator's room on either side depends only
  // on its calibration code (sign and magnitude): a code of -m steps has 15 - m
  // left upward and all 15 downward. The scan reads the headroom only after a
  // test, eight or more words after its thresholds last moved, so the two DFE
  // comparators' indices are registered first and the headroom is a select at
  // those indices and a minimum of four, registered again: no chain over the
  // fourteen comparators, which missed setup at slow.
  logic [3:0] up_room   [2][8];
  logic [3:0] down_room [2][8];
  logic [2:0] one_q, zero_q;    // 0 where the index lies outside 1 to 7
  logic [3:0] reach_up, reach_down;

  always_comb
    for (int bank = 0; bank < 2; bank++) begin
      up_room[bank][0]   = 4'd15;
      down_room[bank][0] = 4'd15;
      for (int k = 1; k <= 7; k++) begin
        up_room[bank][k]   = cal_codes[5*(k-1+7*bank) + 4] ? ~cal_codes[5*(k-1+7*bank) +: 4] : 4'd15;
        down_room[bank][k] = cal_codes[5*(k-1+7*bank) + 4] ? 4'd15 : ~cal_codes[5*(k-1+7*bank) +: 4];
      end
    end

  function automatic logic [3:0] least(input logic [3:0] a, input logic [3:0] b);
    return a < b ? a : b;
  endfunction

  assign reach_up   = least(least(up_room[0][one_q], up_room[0][zero_q]),
                            least(up_room[1][one_q], up_room[1][zero_q]));
  assign reach_down = least(least(down_room[0][one_q], down_room[0][zero_q]),
                            least(down_room[1][one_q], down_room[1][zero_q]));

  always_ff @(posedge clk150 or negedge rst_sync_n)
    if (!rst_sync_n) begin
      one_q       <= '0;
      zero_q      <= '0;
      reach_raise <= 4'd15;
      reach_lower <= 4'd15;
    end else begin
      one_q       <= (one >= 6'sd1 && one <= 6'sd7) ? one[2:0] : 3'd0;
      zero_q      <= (zero >= 6'sd1 && zero <= 6'sd7) ? zero[2:0] : 3'd0;
      reach_raise <= invert ? reach_down : reach_up;
      reach_lower <= invert ? reach_up : reach_down;
    end

  rx_trim decode (
      .clk150,
      .rst_n (rst_sync_n),
      .codes,
      .trim
  );

  // ADAPTATION
  logic [2:0] loop_alpha, loop_tap;

  rx_lms lms (
      .clk150,
      .rst_n         (rst_sync_n),
      .enable        (adapt),
      .clear         (!adapt),
      .load_alpha    (load_alpha || scan_load),
      .load_tap      (load_tap || scan_load),
      .alpha_value   (scan_load ? best_alpha : load_value),
      .tap_value     (scan_load ? best_tap : load_value),
      .word,
      .bits,
      .level,
      .tap_step,
      .alpha_step,
      .alpha         (loop_alpha),
      .tap           (loop_tap),
      .alpha_dwelt   (trained_alpha),
      .tap_dwelt     (trained_tap),
      .alpha_settled (loops[1]),
      .tap_settled   (loops[0]),
      .alpha_pushing (loops[3]),
      .tap_pushing   (loops[2])
  );

  // PRBS CHECK
  rx_prbs prbs (
      .clk150,
      .rst_n   (rst_sync_n),
      .enable  (checking),
      .clear   (!checking),
      .bits,
      .locked,
      .errors  (prbs_errors),
      .checked (prbs_words),
      .counted (mismatches)
  );

  // alpha leaves from three flops of one clock, so that its lines change
  // together: behind the scan's select they arrived up to 0.65 ns apart at the
  // port, against the 0.5 ns that rx_clk's captures allow. The word it adds is
  // inside the BLANK words that every test waits after a change.
  always_ff @(posedge clk150 or negedge rst_sync_n)
    if (!rst_sync_n) alpha <= '0;
    else             alpha <= scanning ? scan_alpha : loop_alpha;

  assign tap   = scanning ? scan_tap : loop_tap;

  // PHASE RECOVERY
  // In the scan's edge tests the thresholds or trims sit off the data, and the
  // detector stays blind until BLANK words after they return.
  logic       moved_off;
  logic [3:0] since_moved;
  logic       blind;

  assign moved_off = scanning && (scan_offset != 3'd0 || lift != 5'sd0);
  assign blind     = moved_off || since_moved != 4'(BLANK);

  always_ff @(posedge clk150 or negedge rst_sync_n)
    if (!rst_sync_n)                      since_moved <= 4'(BLANK);
    else if (moved_off)                   since_moved <= '0;
    else if (since_moved != 4'(BLANK))    since_moved <= since_moved + 1'b1;

  // A restart keeps the phase and the frequency word, and the wait state
  // clears the lock detector so that adaptation waits for a fresh lock.
  rx_cdr cdr (
      .clk150,
      .rst_n     (rst_sync_n),
      .enable    (cdr_enable),
      .blind,
      .clear     (state == 3'd0),
      .word,
      .bits,
      .offset    (scanning ? scan_phase : phase_offset),
      .pi,
      .frequency,
      .at_clamp  (cdr_clamped),
      .locked    (cdr_locked)
  );

endmodule
