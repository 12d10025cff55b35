// One sign-sign loop: an accumulator that steps a clamped code, its settling count and its dwell.
module rx_loop #(
    parameter int LOW         = 0,
    parameter int HIGH        = 7,
    parameter int START       = 0,
    parameter int TURNS       = 3,  // turn-backs in a row that count as settled
    parameter int QUIET       = 4096,  // words without a step that count as settled
    parameter bit LOW_SETTLES = 0,  // pushing down at LOW counts as a turn-back, not as out of reach
    parameter bit LATE_VOTES  = 0   // votes arrive a word late: the word after a crossing is not counted
) (
    input  logic              clk150,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              clear,    // accumulator, settling count and dwell only
    input  logic              load,
    input  logic signed [3:0] value,
    input  logic [3:0]        votes,    // agreements among one word's eight sign products, 0 to 8
    input  logic [11:0]       step,
    output logic signed [3:0] code,
    output logic signed [3:0] dwelt,    // the code held longest since the first turn-back
    output logic              settled,
    output logic              pushing   // the last crossing pushed against an end stop
);

  localparam int CODES = HIGH - LOW + 1;

  // ACCUMULATOR
  // A word moves the sum by twice its votes less eight. The sum is compared with
  // each step before the votes arrive, so that only a 4-bit compare of the votes
  // follows them on the word clock's longest path.
  logic signed [14:0] sum;
  logic signed [14:0] total;
  logic signed [15:0] below_up;     // sum less the step
  logic signed [15:0] above_down;   // sum plus the step
  logic               up_sure, up_near, down_sure, down_near;
  logic [3:0]         up_votes;     // fewest votes that cross up
  logic [3:0]         down_votes;   // most votes that cross down
  logic               up;
  logic               down;
  logic               crossed;

  assign total      = sum + $signed({10'b0, votes, 1'b0}) - 15'sd8;
  assign below_up   = 16'(sum) - $signed({4'b0000, step});
  assign above_down = 16'(sum) + $signed({4'b0000, step});
  assign up_sure    = below_up >= 16'sd8;
  assign up_near    = below_up >= -16'sd8 && !up_sure;
  assign up_votes   = 4'((6'sd9 - $signed(below_up[5:0])) >> 1);
  assign down_sure  = above_down <= -16'sd8;
  assign down_near  = above_down <= 16'sd8 && !down_sure;
  assign down_votes = 4'((6'sd8 - $signed(above_down[5:0])) >> 1);
  assign up         = up_sure || (up_near && votes >= up_votes);
  assign down       = down_sure || (down_near && votes <= down_votes);
  assign crossed    = enable && (up || down);

  // STEP AND SETTLING
  localparam int WIDTH = $clog2(TURNS + 1);

  logic             moved;
  logic             last_up;
  logic             turned;
  logic [WIDTH-1:0] turns;
  logic             at_stop;
  logic             floor;
  logic [12:0]      quiet;

  // A loop whose accumulator has not reached a step for QUIET words sits where
  // its mean update is near zero, which at the best code can take longer than
  // three turn-backs; one still pushing at an end stop never counts as settled.
  assign at_stop = up ? code == 4'(HIGH) : code == 4'(LOW);
  assign floor   = LOW_SETTLES && at_stop && !up;
  assign settled = turns == WIDTH'(TURNS) || (quiet == 13'(QUIET) && !pushing);

  // The code and the accumulator answer a crossing on its word. The settling
  // count, the quiet count and the push follow it a word later, from the
  // crossing as registered, so that the votes' slicers and count reach only
  // one-bit registers on the word clock's longest path: updated on the word of
  // the crossing they missed setup at slow by 0.24 ns in the flow.
  logic crossing, rising, stopped, floored;

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      crossing <= 1'b0;
      rising   <= 1'b0;
      stopped  <= 1'b0;
      floored  <= 1'b0;
    end else begin
      crossing <= crossed && !(load || clear);
      rising   <= up;
      stopped  <= at_stop;
      floored  <= floor;
    end

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      sum  <= '0;
      code <= 4'(START);
    end else if (load || clear) begin
      sum <= '0;
      if (load) code <= value;
    end else if (crossed) begin
      sum <= '0;
      if (!at_stop) code <= up ? code + 4'sd1 : code - 4'sd1;
    end else if (enable && !(LATE_VOTES && crossing))
      sum <= total;

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      moved   <= 1'b0;
      last_up <= 1'b0;
      turned  <= 1'b0;
      turns   <= '0;
      pushing <= 1'b0;
      quiet   <= '0;
    end else if (load || clear) begin
      moved   <= 1'b0;
      turned  <= 1'b0;
      turns   <= '0;
      pushing <= 1'b0;
      quiet   <= '0;
    end else if (crossing) begin
      quiet   <= '0;
      moved   <= 1'b1;
      last_up <= rising;
      pushing <= stopped && !floored;
      if (moved && rising != last_up) turned <= 1'b1;
      if (floored) begin
        if (!settled) turns <= turns + 1'b1;
      end else if (stopped || !moved || rising == last_up) turns <= '0;
      else if (!settled)                                    turns <= turns + 1'b1;
    end else if (enable) begin
      if (quiet != 13'(QUIET)) quiet <= quiet + 1'b1;
    end

  // DWELL
  // Words at each code after the first turn-back, so that the climb from the
  // start code does not count. Halved together when one saturates.
  logic [11:0] dwell [CODES];
  logic        full;

  always_comb begin
    full = 1'b0;
    for (int c = 0; c < CODES; c++) full |= &dwell[c];
  end

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      for (int c = 0; c < CODES; c++) dwell[c] <= '0;
    end else if (load || clear) begin
      for (int c = 0; c < CODES; c++) dwell[c] <= '0;
    end else if (enable && turned) begin
      for (int c = 0; c < CODES; c++)
        if (full) dwell[c] <= dwell[c] >> 1;
        else if (code == 4'(LOW + c)) dwell[c] <= dwell[c] + 1'b1;
    end

  // The present code until a turn-back has been seen; the lower code wins a tie.
  // A tree of three compare levels, since a chain of eight sets the word clock's
  // longest path.
  localparam int SLOTS = 8;

  logic [11:0] most [SLOTS];
  logic [2:0]  index [SLOTS];

  always_comb begin
    for (int s = 0; s < SLOTS; s++) begin
      most[s]  = '0;
      index[s] = 3'(s);
    end
    for (int c = 0; c < CODES; c++) most[c] = dwell[c];
    for (int s = 0; s < SLOTS; s = s + 2)
      if (most[s + 1] > most[s]) begin
        most[s]  = most[s + 1];
        index[s] = index[s + 1];
      end
    for (int s = 0; s < SLOTS; s = s + 4)
      if (most[s + 2] > most[s]) begin
        most[s]  = most[s + 2];
        index[s] = index[s + 2];
      end
    if (most[4] > most[0]) begin
      most[0]  = most[4];
      index[0] = index[4];
    end
    dwelt = (most[0] == '0) ? code : 4'(LOW + int'(index[0]));
  end

endmodule
