// Sign-sign LMS of the DFE tap on d(n-1) and of the alpha code on d(n-2).
module rx_lms #(
    parameter int ALPHA_START = 0,
    parameter int TAP_START   = 0
) (
    input  logic        clk150,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic        load_alpha,
    input  logic        load_tap,
    input  logic [2:0]  alpha_value,
    input  logic [2:0]  tap_value,   // two's complement, 3'b100 is taken as -3
    input  logic [23:0] word,        // codes behind the decisions, as the DFE registered them
    input  logic [7:0]  bits,
    input  logic [2:0]  level,       // data level at the start of adaptation, LSB
    input  logic [11:0] tap_step,
    input  logic [11:0] alpha_step,
    output logic [2:0]  alpha,
    output logic [2:0]  tap,
    output logic [2:0]  alpha_dwelt,
    output logic [2:0]  tap_dwelt,
    output logic        alpha_settled,
    output logic        tap_settled,
    output logic        alpha_pushing,
    output logic        tap_pushing
);

  // DECISION HISTORY
  // decided_tap is the tap that the DFE used for bits, one word behind a step.
  logic [1:0] earlier;
  logic [2:0] decided_tap;

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      earlier     <= '0;
      decided_tap <= '0;
    end else begin
      earlier     <= bits[7:6];
      decided_tap <= tap;
    end

  // ERROR SIGNS
  // e(n) = code - 3.5 - tap s(n-1) - level s(n) is never zero on integer codes,
  // so e(n) >= 0 is code - tap s(n-1) - level s(n) >= 4.
  logic [9:0]        history;
  logic [7:0]        above;
  logic [3:0]        tap_votes;
  logic [3:0]        alpha_votes;
  logic [3:0]        level_votes;
  logic signed [3:0] level_code;

  logic [7:0]        tap_agree, alpha_agree, level_agree;

  assign history = {bits, earlier};

  // The code and its tap term are added before the level arrives, and each sign
  // of the level term gives one bound, so that one compare follows the level.
  logic signed [6:0] tap_term;
  logic signed [6:0] level_term;
  logic signed [6:0] bound [2];   // 4 - level where s(n) < 0, 4 + level where s(n) > 0

  assign tap_term   = {{4{decided_tap[2]}}, decided_tap};
  assign level_term = {3'b000, level_code};
  assign bound[0]   = 7'sd4 - level_term;
  assign bound[1]   = 7'sd4 + level_term;

  always_comb
    for (int k = 0; k < 8; k++) begin
      logic signed [6:0] code_k;
      code_k         = $signed({4'b0000, word[3*k +: 3]});
      above[k]       = (history[k+1] ? code_k - tap_term : code_k + tap_term) >= bound[history[k+2]];
      tap_agree[k]   = above[k] == history[k+1];
      alpha_agree[k] = above[k] == history[k];
      level_agree[k] = above[k] == history[k+2];
    end

  // The votes of each loop are counted by a tree, since a chain of eight adds
  // sets the word clock's longest path.
  function automatic logic [3:0] count(input logic [7:0] agree);
    logic [1:0] pair [4];
    logic [2:0] quad [2];
    for (int i = 0; i < 4; i++) pair[i] = 2'(agree[2*i]) + 2'(agree[2*i+1]);
    for (int i = 0; i < 2; i++) quad[i] = 3'(pair[2*i]) + 3'(pair[2*i+1]);
    return 4'(quad[0]) + 4'(quad[1]);
  endfunction

  // The alpha and tap votes are registered, a word of those loops' latency, so
  // that the error slicers with their vote count and each loop's crossing have
  // a word clock period each: in one period they missed setup at slow in the
  // flow. While the loops are disabled the votes are held at four of eight,
  // which moves no accumulator. A loop with late votes does not count the word
  // after a crossing, whose votes were taken before the step: the tap loop,
  // whose step of 16 can cross in two words, otherwise overshot into a cycle of
  // -1, 0 and 1 that never settled on the short cables (logic bench outside
  // CI). The level loop, which can step on every word and moves the slicers'
  // bounds, keeps the votes of the present word.
  assign level_votes = count(level_agree);

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      tap_votes   <= 4'd4;
      alpha_votes <= 4'd4;
    end else if (!enable) begin
      tap_votes   <= 4'd4;
      alpha_votes <= 4'd4;
    end else begin
      tap_votes   <= count(tap_agree);
      alpha_votes <= count(alpha_agree);
    end

  // DATA LEVEL
  // The level follows the median of the data within 1 to 3 LSB, so that the
  // error slicers stay inside the eye on a long cable. It starts from the
  // LEVEL register at every adaptation and moves faster than the tap.
  logic signed [3:0] unused_level_dwelt;
  logic              unused_level_settled, unused_level_pushing;

  rx_loop #(.LOW(1), .HIGH(3), .START(2)) level_loop (
      .clk150,
      .rst_n,
      .enable,
      .clear   (1'b0),
      .load    (clear),
      .value   ({1'b0, level}),
      .votes   (level_votes),
      .step    (12'd8),
      .code    (level_code),
      .dwelt   (unused_level_dwelt),
      .settled (unused_level_settled),
      .pushing (unused_level_pushing)
  );

  // LOOPS
  logic signed [3:0] alpha_code, alpha_long;
  logic signed [3:0] tap_code, tap_long;

  // Alpha held at 0 is settled, since a short cable needs no equalisation.
  rx_loop #(.LOW(0), .HIGH(7), .START(ALPHA_START), .LOW_SETTLES(1), .LATE_VOTES(1)) alpha_loop (
      .clk150,
      .rst_n,
      .enable,
      .clear,
      .load    (load_alpha),
      .value   ({1'b0, alpha_value}),
      .votes   (alpha_votes),
      .step    (alpha_step),
      .code    (alpha_code),
      .dwelt   (alpha_long),
      .settled (alpha_settled),
      .pushing (alpha_pushing)
  );

  // A written tap beyond -3 to 3 is clamped, because the DFE has no code for it.
  logic signed [3:0] tap_start;

  assign tap_start = (tap_value == 3'b100) ? -4'sd3 : {tap_value[2], tap_value};

  rx_loop #(.LOW(-3), .HIGH(3), .START(TAP_START), .LATE_VOTES(1)) tap_loop (
      .clk150,
      .rst_n,
      .enable,
      .clear,
      .load    (load_tap),
      .value   (tap_start),
      .votes   (tap_votes),
      .step    (tap_step),
      .code    (tap_code),
      .dwelt   (tap_long),
      .settled (tap_settled),
      .pushing (tap_pushing)
  );

  // The loops' codes are 4-bit signed, and their top bits carry nothing that
  // alpha (0 to 7) or the tap (-3 to 3) needs in three bits.
  logic unused_code_bits;

  assign alpha            = alpha_code[2:0];
  assign tap              = tap_code[2:0];
  assign alpha_dwelt      = alpha_long[2:0];
  assign tap_dwelt        = tap_long[2:0];
  assign unused_code_bits = alpha_code[3] ^ alpha_long[3] ^ tap_code[3] ^ tap_long[3];

endmodule
