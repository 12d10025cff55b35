// One-tap look-ahead DFE, unrolled across the eight codes of a word.
module rx_dfe (
    input  logic        clk150,
    input  logic        rst_n,
    input  logic [23:0] word_in,
    input  logic [2:0]  tap,      // signed LSB, -3 to 3, as beyond 3 no decision depends on its code
    output logic [23:0] word,
    output logic [7:0]  bits
);

  // CANDIDATE DECISIONS
  // After a one the threshold is 3.5 + tap, after a zero 3.5 - tap.
  logic [7:0] after_one;
  logic [7:0] after_zero;

  always_comb
    for (int k = 0; k < 8; k++) begin
      after_one[k]  = $signed({2'b00, word_in[3*k +: 3]}) - $signed({{2{tap[2]}}, tap}) >= 5'sd4;
      after_zero[k] = $signed({2'b00, word_in[3*k +: 3]}) + $signed({{2{tap[2]}}, tap}) >= 5'sd4;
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
