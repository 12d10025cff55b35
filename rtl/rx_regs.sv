// Register block of the receiver logic on clk150.
//
// | Address   | Name         | Access | Reset  | Bits                                                         |
// |-----------|--------------|--------|--------|--------------------------------------------------------------|
// | 0x00      | CONTROL      | RW     | 0x0000 | 0 start (write 1 to restart training, reads 0), 1 hold alpha and tap, 2 manual trim, 3 invert the received polarity |
// | 0x01      | STATUS       | RO     | 0x0000 | 4:0 flags, 7:5 state, 8 tap settled, 9 alpha settled, 10 tap pushing, 11 alpha pushing, 12 lock_lost, 14:13 relocks, 15 cdr_timeout |
// | 0x02      | ALPHA        | RW     | 0x0000 | 2:0 alpha code in use, a write loads it                      |
// | 0x03      | TAP          | RW     | 0x0000 | 2:0 DFE tap in use (two's complement, -3 to 3), a write loads it |
// | 0x04      | LEVEL        | RW     | 0x0002 | 2:0 data level of the sign-sign error, LSB                   |
// | 0x05      | TAP_STEP     | RW     | 0x0010 | 11:0 tap accumulator threshold                               |
// | 0x06      | ALPHA_STEP   | RW     | 0x0080 | 11:0 alpha accumulator threshold                             |
// | 0x07      | SETTLE_WORDS | RO     | 0x0000 | 15:0 words from reset release or start to the end of the margin scan |
// | 0x08      | PRBS_ERRORS  | RO     | 0x0000 | 15:0 checker mismatches since lock, saturating               |
// | 0x09      | PRBS_WORDS   | RO     | 0x0000 | 15:0 words checked since lock, saturating                    |
// | 0x0A      | SCAN_SCORE   | RO     | 0x0000 | 5:0 margin score of the codes the scan kept, 16 a comparator pitch |
// | 0x0B      | PHASE        | RO     | 0x0000 | 5:0 phase interpolator code, 8 CDR locked, 9 CDR enabled, 10 frequency word at its clamp |
// | 0x0C      | FREQ         | RO     | 0x0000 | 15:0 CDR frequency word (two's complement, 2^-16 step a word) |
// | 0x0D      | OFFSET       | RW     | 0x0000 | 4:0 phase offset of the CDR (two's complement, -16 to 15), a write loads it, the margin scan sets it |
// | 0x10-0x1D | TRIM0-TRIM13 | RW     | 0x0000 | 4:0 sign-magnitude trim code, even comparators 1..7 then odd 1..7 |
//
// Flags are {cdr_timeout, lock_lost, locked, check_timeout, adapt_timeout,
// cal_timeout, cal_fail}, and the states are 0 wait, 1 calibrate, 2 adapt,
// 3 check, 4 locked, 5 scan, 7 stopped. Unused addresses read 0.
module rx_regs (
    input  logic        clk150,
    input  logic        rst_n,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_wr,
    output logic [15:0] reg_rdata,
    input  logic [6:0]  flags,
    input  logic [1:0]  relocks,
    input  logic [5:0]  scan_score,
    input  logic [2:0]  state,
    input  logic [3:0]  loops,         // {alpha pushing, tap pushing, alpha settled, tap settled}
    input  logic [2:0]  alpha,
    input  logic [2:0]  tap,
    input  logic [15:0] settle_words,
    input  logic [15:0] prbs_errors,
    input  logic [15:0] prbs_words,
    input  logic [69:0] codes,
    input  logic [5:0]  pi,
    input  logic        cdr_locked,
    input  logic        cdr_enable,
    input  logic        cdr_clamped,
    input  logic signed [15:0] frequency,
    input  logic        load_offset,   // the margin scan's phase offset as it ends
    input  logic signed [4:0]  offset_value,
    output logic signed [4:0]  phase_offset,
    output logic        restart,
    output logic        hold,
    output logic        manual_trim,
    output logic        invert,
    output logic        load_alpha,
    output logic        load_tap,
    output logic [2:0]  load_value,
    output logic [2:0]  level,
    output logic [11:0] tap_step,
    output logic [11:0] alpha_step,
    output logic        trim_write,
    output logic [3:0]  trim_index,
    output logic [4:0]  trim_code
);

  // ADDRESSES
  localparam logic [5:0] CONTROL = 6'h00, STATUS = 6'h01, ALPHA = 6'h02, TAP = 6'h03, LEVEL = 6'h04,
                         TAP_STEP = 6'h05, ALPHA_STEP = 6'h06, SETTLE_WORDS = 6'h07,
                         PRBS_ERRORS = 6'h08, PRBS_WORDS = 6'h09, SCAN_SCORE = 6'h0A, PHASE = 6'h0B,
                         FREQ = 6'h0C, OFFSET = 6'h0D, TRIM = 6'h10;

  // RESET VALUES
  // The alpha step is eight times the tap step so that the tap follows every
  // alpha code. Near the best alpha code the alpha update at a level of 2 LSB
  // is close to the 1/127 of PRBS7 alone, and a smaller alpha step then lets
  // the loop settle on a channel beyond reach, which must time out instead.
  localparam logic [2:0]  LEVEL_RESET      = 3'd2;
  localparam logic [11:0] TAP_STEP_RESET   = 12'd16;
  localparam logic [11:0] ALPHA_STEP_RESET = 12'd128;

  // WRITES
  logic trim_space;

  assign trim_space  = reg_addr >= TRIM && reg_addr < TRIM + 6'd14;
  assign restart     = reg_wr && reg_addr == CONTROL && reg_wdata[0];
  assign load_alpha  = reg_wr && reg_addr == ALPHA;
  assign load_tap    = reg_wr && reg_addr == TAP;
  assign load_value  = reg_wdata[2:0];
  assign trim_write  = reg_wr && trim_space;
  assign trim_index  = 4'(reg_addr - TRIM);
  assign trim_code   = reg_wdata[4:0];

  // The port is 16 bits wide, and no register takes bits 15:12.
  logic unused_write_bits;

  assign unused_write_bits = ^reg_wdata[15:12];

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      hold         <= 1'b0;
      manual_trim  <= 1'b0;
      invert       <= 1'b0;
      level        <= LEVEL_RESET;
      tap_step     <= TAP_STEP_RESET;
      alpha_step   <= ALPHA_STEP_RESET;
      phase_offset <= '0;
    end else if (reg_wr)
      case (reg_addr)
        CONTROL:    {invert, manual_trim, hold} <= reg_wdata[3:1];
        LEVEL:      level        <= reg_wdata[2:0];
        TAP_STEP:   tap_step     <= reg_wdata[11:0];
        ALPHA_STEP: alpha_step   <= reg_wdata[11:0];
        OFFSET:     phase_offset <= reg_wdata[4:0];
        default: ;
      endcase
    else if (load_offset)
      phase_offset <= offset_value;

  // READS
  logic [15:0] selected;

  always_comb begin
    selected = '0;
    if (trim_space)
      selected = {11'd0, codes[5*trim_index +: 5]};
    else
      case (reg_addr)
        CONTROL:      selected = {12'd0, invert, manual_trim, hold, 1'b0};
        STATUS:       selected = {flags[6], relocks, flags[5], loops, state, flags[4:0]};
        ALPHA:        selected = {13'd0, alpha};
        TAP:          selected = {13'd0, tap};
        LEVEL:        selected = {13'd0, level};
        TAP_STEP:     selected = {4'd0, tap_step};
        ALPHA_STEP:   selected = {4'd0, alpha_step};
        SETTLE_WORDS: selected = settle_words;
        PRBS_ERRORS:  selected = prbs_errors;
        PRBS_WORDS:   selected = prbs_words;
        SCAN_SCORE:   selected = {10'd0, scan_score};
        PHASE:        selected = {5'd0, cdr_clamped, cdr_enable, cdr_locked, 2'd0, pi};
        FREQ:         selected = frequency;
        OFFSET:       selected = {11'd0, phase_offset};
        default: ;
      endcase
  end

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else        reg_rdata <= selected;

endmodule
