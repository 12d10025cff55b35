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
    output logic [5:0]   flags,     // {lock_lost, locked, check_timeout, adapt_timeout, cal_timeout, cal_fail}
    output logic         clk150     // word clock of word, bits, flags and the register port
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
  logic [4:0] faults;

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
      .locked,
      .mismatches,
      .state,
      .cal_start,
      .cal_abort,
      .adapt,
      .scan_start,
      .scanning,
      .checking,
      .faults,
      .settle_words,
      .relocks
  );

  assign flags = {faults[4], state == 3'd4, faults[3:0]};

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
  // every trim outside the scan, stays at its calibration code.
  logic [2:0]        scan_alpha, scan_tap, scan_offset;
  logic [2:0]        best_alpha, best_tap;
  logic signed [4:0] lift;

  rx_scan scan (
      .clk150,
      .rst_n       (rst_sync_n),
      .start       (scan_start),
      .alpha_start (trained_alpha),
      .tap_start   (trained_tap),
      .mismatches,
      .active      (),
      .done        (scan_done),
      .alpha       (scan_alpha),
      .tap         (scan_tap),
      .offset      (scan_offset),
      .lift,
      .score       (scan_score),
      .best_alpha,
      .best_tap
  );

  assign offset = scanning ? scan_offset : 3'd0;

  // With the polarity inverted the DFE's comparator k is comparator 8 - k, and
  // a threshold lifted for the DFE is lowered at the comparator.
  always_comb begin
    logic signed [5:0] one, zero, lifted, raise;
    one   = 6'sd4 + $signed({{3{scan_tap[2]}}, scan_tap}) + $signed({{3{scan_offset[2]}}, scan_offset});
    zero  = 6'sd4 - $signed({{3{scan_tap[2]}}, scan_tap}) + $signed({{3{scan_offset[2]}}, scan_offset});
    raise = $signed({lift[4], lift});
    if (invert) begin
      one   = 6'sd8 - one;
      zero  = 6'sd8 - zero;
      raise = -raise;
    end
    codes = cal_codes;
    if (scanning && lift != 0)
      for (int k = 1; k <= 7; k++)
        if (one == 6'(k) || zero == 6'(k))
          for (int bank = 0; bank < 2; bank++) begin
            // A step on ta lowers the threshold, so a lift takes steps off.
            lifted = (cal_codes[5*(k-1+7*bank) + 4] ? -$signed({2'b00, cal_codes[5*(k-1+7*bank) +: 4]})
                                                    : $signed({2'b00, cal_codes[5*(k-1+7*bank) +: 4]})) - raise;
            if (lifted > 6'sd15)       lifted = 6'sd15;
            else if (lifted < -6'sd15) lifted = -6'sd15;
            codes[5*(k-1+7*bank) +: 5] = lifted < 0 ? {1'b1, 4'(-lifted)} : {1'b0, lifted[3:0]};
          end
  end

  rx_trim decode (
      .clk150,
      .rst_n (rst_sync_n),
      .codes,
      .trim
  );

  // ADAPTATION
  // The scan's best codes are loaded into the loops as it ends.
  logic [2:0] loop_alpha, loop_tap;

  rx_lms lms (
      .clk150,
      .rst_n         (rst_sync_n),
      .enable        (adapt),
      .clear         (!adapt),
      .load_alpha    (load_alpha || scan_done),
      .load_tap      (load_tap || scan_done),
      .alpha_value   (scan_done ? best_alpha : load_value),
      .tap_value     (scan_done ? best_tap : load_value),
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

  assign alpha = scanning ? scan_alpha : loop_alpha;
  assign tap   = scanning ? scan_tap : loop_tap;

endmodule
