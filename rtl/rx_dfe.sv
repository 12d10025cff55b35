// One-tap look-ahead DFE, unrolled across the eight codes of a word.
module rx_dfe (
    input  logic        clk150,
    input  logic        rst_n,
    input  logic [23:0] word_in,
    input  logic [2:0]  tap,      // signed LSB, -3 to 3, as beyond 3 no decision depends on its code
    input  logic [2:0]  offset,   // signed LSB added to both thresholds, nonzero only in the margin scan
    output logic [23:0] word,
    output logic [7:0]  bits
);

  // CANDIDATE DECISIONS
  // After a one the threshold is 3.5 + tap + offset, after a zero 3.5 - tap + offset.
  logic [7:0]        after_one;
  logic [7:0]        after_zero;
  logic signed [5:0] shifted;

  assign shifted = $signed({3'b000, 3'd4}) + $signed({{3{offset[2]}}, offset});

  always_comb
    for (int k = 0; k < 8; k++) begin
      after_one[k]  = $signed({3'b000, word_in[3*k +: 3]}) - $signed({{3{tap[2]}}, tap}) >= shifted;
      after_zero[k] = $signed({3'b000, word_in[3*k +: 3]}) + $signed({{3{tap[2]}}, tap}) >= shifted;
    end

  // SELECTION CHAIN
  logic [7:0] decision;
  logic       last;

  assign last = bits[7];

  always_comb begin
    logic previous;
    previous = last;
    for (int k = 0; k < 8; k++) begin
      decision[k] = previous ? after_one[k] : after_zero[k];
      previous    = decision[k];
    end
  end

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      bits <= '0;
      word <= '0;
    end else begin
      bits <= decision;
      word <= word_in;
    end

endmodule
