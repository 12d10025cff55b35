// Trim walk of one comparator toward the first reversal of its majority decision.
module rx_walk #(
    parameter int HALF = 32   // half the decisions counted at a code
) (
    input  logic              clk150,
    input  logic              rst_n,
    input  logic              begin_walk,
    input  logic              measured,   // ones holds the count at the present code
    input  logic [6:0]        ones,
    output logic signed [4:0] code,       // signed steps, positive on ta
    output logic              finished,
    output logic              failed
);

  // A majority of ones means the zero input lies above the threshold, which
  // must rise, and tb raises it.
  logic       majority;
  logic [6:0] distance;

  assign majority = ones > 7'(HALF);
  assign distance = majority ? ones - 7'(HALF) : 7'(HALF) - ones;

  // WALK STATE
  logic       started;
  logic       last_majority;
  logic [6:0] last_distance;
  logic       rising;        // stepping toward tb

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      code          <= '0;
      finished      <= 1'b0;
      failed        <= 1'b0;
      started       <= 1'b0;
      last_majority <= 1'b0;
      last_distance <= '0;
      rising        <= 1'b0;
    end else if (begin_walk) begin
      code     <= '0;
      finished <= 1'b0;
      failed   <= 1'b0;
      started  <= 1'b0;
    end else if (measured && !finished) begin
      last_majority <= majority;
      last_distance <= distance;
      started       <= 1'b1;
      if (!started) begin
        rising <= majority;
        code   <= majority ? -5'sd1 : 5'sd1;
      end else if (majority != last_majority) begin
        // Reversal: the earlier code wins a tie.
        finished <= 1'b1;
        if (distance >= last_distance) code <= rising ? code + 5'sd1 : code - 5'sd1;
      end else if (code == 5'sd15 || code == -5'sd15) begin
        finished <= 1'b1;
        failed   <= 1'b1;
      end else begin
        code <= rising ? code - 5'sd1 : code + 5'sd1;
      end
    end

endmodule
