// One sign-sign loop: an accumulator that steps a clamped code, and its settling count.
module rx_loop #(
    parameter int LOW   = 0,
    parameter int HIGH  = 7,
    parameter int START = 0,
    parameter int TURNS = 3   // turn-backs in a row that count as settled
) (
    input  logic              clk150,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              clear,    // accumulator and settling count only
    input  logic              load,
    input  logic signed [3:0] value,
    input  logic signed [4:0] update,   // -8 to 8, one word of sign-sign products
    input  logic [11:0]       step,
    output logic signed [3:0] code,
    output logic              settled,
    output logic              pushing   // the last crossing pushed against an end stop
);

  // ACCUMULATOR
  logic signed [14:0] sum;
  logic signed [14:0] total;
  logic               up;
  logic               down;
  logic               crossed;

  assign total   = sum + 15'(update);
  assign up      = total >= $signed({3'b000, step});
  assign down    = total <= -$signed({3'b000, step});
  assign crossed = enable && (up || down);

  // STEP AND SETTLING
  localparam int WIDTH = $clog2(TURNS + 1);

  logic             moved;
  logic             last_up;
  logic [WIDTH-1:0] turns;
  logic             at_stop;

  assign at_stop = up ? code == 4'(HIGH) : code == 4'(LOW);
  assign settled = turns == WIDTH'(TURNS);

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      sum     <= '0;
      code    <= 4'(START);
      moved   <= 1'b0;
      last_up <= 1'b0;
      turns   <= '0;
      pushing <= 1'b0;
    end else if (load || clear) begin
      sum     <= '0;
      moved   <= 1'b0;
      turns   <= '0;
      pushing <= 1'b0;
      if (load) code <= value;
    end else if (crossed) begin
      sum     <= '0;
      moved   <= 1'b1;
      last_up <= up;
      pushing <= at_stop;
      if (at_stop || !moved || up == last_up) turns <= '0;
      else if (!settled)                      turns <= turns + 1'b1;
      if (!at_stop) code <= up ? code + 4'sd1 : code - 4'sd1;
    end else if (enable) begin
      sum <= total;
    end

endmodule
