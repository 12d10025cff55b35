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
    output logic [4:0]   flags      // {locked, check_timeout, adapt_timeout, cal_timeout, cal_fail}
);

  // GEARBOX AND DFE
  logic        clk150;
  logic        rst_sync_n;
  logic [23:0] word_in;
  logic [2:0]  tap;

  rx_gear gear (
      .clk300,
      .rst_n,
      .d300,
      .clk150,
      .rst_sync_n,
      .word (word_in)
  );

  rx_dfe dfe (
      .clk150,
      .rst_n  (rst_sync_n),
      .word_in,
      .tap,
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
  logic [69:0] codes;

  rx_regs regs (
      .clk150,
      .rst_n (rst_sync_n),
      .reg_addr,
      .reg_wdata,
      .reg_wr,
      .reg_rdata,
      .flags,
      .state,
      .loops,
      .alpha,
      .tap,
      .settle_words,
      .prbs_errors,
      .prbs_words,
      .codes,
      .restart,
      .hold,
      .manual_trim,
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
  logic [3:0] faults;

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
      .locked,
      .state,
      .cal_start,
      .cal_abort,
      .adapt,
      .checking,
      .faults,
      .settle_words
  );

  assign flags = {state == 3'd4, faults};

  // OFFSET CALIBRATION
  rx_cal calibration (
      .clk150,
      .rst_n       (rst_sync_n),
      .start       (cal_start),
      .abort       (cal_abort),
      .word,
      .write       (trim_write),
      .write_index (trim_index),
      .write_code  (trim_code),
      .codes,
      .cal,
      .sel,
      .done        (cal_done),
      .failed      (cal_failed)
  );

  rx_trim decode (
      .clk150,
      .rst_n (rst_sync_n),
      .codes,
      .trim
  );

  // ADAPTATION
  rx_lms lms (
      .clk150,
      .rst_n         (rst_sync_n),
      .enable        (adapt),
      .clear         (!adapt),
      .load_alpha,
      .load_tap,
      .value         (load_value),
      .word,
      .bits,
      .level,
      .tap_step,
      .alpha_step,
      .alpha,
      .tap,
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
      .checked (prbs_words)
  );

endmodule
