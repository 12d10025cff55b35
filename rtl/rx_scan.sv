// Margin scan around the trained codes, by the PRBS checker's count at offset DFE thresholds.
module rx_scan #(
    parameter int BLANK   = 8,   // words after a change that are not counted
    parameter int MEASURE = 32,  // words counted a test, every PRBS7 pattern on both banks
    parameter int ROUNDS  = 12   // line searches at the most
) (
    input  logic              clk150,
    input  logic              rst_n,
    input  logic              start,
    input  logic [2:0]        alpha_start,
    input  logic [2:0]        tap_start,      // two's complement, -3 to 3
    input  logic [3:0]        mismatches,     // PRBS checker, present word
    output logic              active,
    output logic              done,
    output logic [2:0]        alpha,
    output logic [2:0]        tap,
    output logic [2:0]        offset,         // signed LSB on both DFE thresholds
    output logic signed [4:0] lift,           // trim steps that raise the offset thresholds
    output logic [5:0]        score,          // best margin found, 16 a comparator pitch
    output logic [2:0]        best_alpha,
    output logic [2:0]        best_tap
);

  // SCORES
  // An edge scores 16 for every comparator pitch that the threshold can move
  // without an error, and less the trim steps that the next pitch needs to come
  // back inside the eye. Two pitches clean is the most that is scored.
  localparam logic [5:0] WIDEST = 6'd48;

  // CANDIDATES
  // Rounds alternate between the three taps and the three alpha codes around the
  // centre, which moves to the best one; two rounds without a move end the scan.
  typedef enum logic [1:0] {VALID, COARSE, FINE} step_t;

  logic [2:0]        centre_alpha;
  logic signed [3:0] centre_tap;
  logic signed [3:0] best_code;
  logic              along_alpha;
  logic [1:0]        place;           // 0 centre, 1 below, 2 above
  logic [1:0]        still;
  logic [3:0]        rounds;
  logic [2:0]        candidate_alpha;
  logic signed [3:0] candidate_tap;
  logic              reachable;

  always_comb begin
    logic signed [4:0] moved;
    moved = (place == 2'd1) ? -5'sd1 : (place == 2'd2) ? 5'sd1 : 5'sd0;
    candidate_alpha = centre_alpha;
    candidate_tap   = centre_tap;
    reachable       = 1'b1;
    if (along_alpha) begin
      reachable       = $signed({2'b00, centre_alpha}) + moved >= 0 && $signed({2'b00, centre_alpha}) + moved <= 7;
      candidate_alpha = 3'(centre_alpha + 3'(moved));
    end else begin
      reachable     = $signed({centre_tap[3], centre_tap}) + moved >= -5'sd3
                      && $signed({centre_tap[3], centre_tap}) + moved <= 5'sd3;
      candidate_tap = 4'(centre_tap + 4'(moved));
    end
  end

  // TESTS
  step_t             step;
  logic              down;            // lower edge
  logic [1:0]        pitches;         // clean pitches found on this edge
  logic [4:0]        low, high;       // fine search bounds, 16 for none clean
  logic [4:0]        middle;
  logic [5:0]        upper;           // score of the upper edge
  logic              counting;
  logic [5:0]        words;
  logic              dirty;
  logic              tested;

  assign middle = 5'((6'(low) + 6'(high)) >> 1);
  assign tested = active && counting && words == 6'(MEASURE - 1);

  assign best_tap = best_code[2:0];
  assign alpha    = candidate_alpha;
  assign tap      = candidate_tap[2:0];
  assign offset   = (step == VALID) ? 3'd0 : down ? -3'(pitches + 2'd1) : 3'(pitches + 2'd1);
  assign lift     = (step != FINE) ? 5'sd0 : down ? $signed(middle) : -$signed(middle);

  // EDGE AND CANDIDATE RESULTS
  logic       clean;
  logic       edge_done;
  logic [5:0] edge_score;
  logic       candidate_done;
  logic [5:0] candidate_score;

  assign clean = !dirty && mismatches == 4'd0;

  always_comb begin
    logic [4:0] next_low, next_high;
    next_low   = clean ? low : middle + 5'd1;
    next_high  = clean ? middle : high;
    edge_done  = 1'b0;
    edge_score = '0;
    if (step == COARSE && clean && pitches == 2'd1) begin
      edge_done  = 1'b1;
      edge_score = WIDEST;
    end else if (step == FINE && next_low == next_high) begin
      edge_done  = 1'b1;
      edge_score = 6'(6'd16 * (6'(pitches) + 6'd1)) - 6'(next_low);
    end
    candidate_done  = (step == VALID && !clean) || (edge_done && down);
    candidate_score = (step == VALID) ? 6'd0 : (edge_score < upper) ? edge_score : upper;
  end

  // SEQUENCE
  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      active       <= 1'b0;
      done         <= 1'b0;
      centre_alpha <= '0;
      centre_tap   <= '0;
      best_alpha   <= '0;
      best_code    <= '0;
      score        <= '0;
      along_alpha  <= 1'b0;
      place        <= '0;
      still        <= '0;
      rounds       <= '0;
      step         <= VALID;
      down         <= 1'b0;
      pitches      <= '0;
      low          <= 5'd1;
      high         <= 5'd16;
      upper        <= '0;
      counting     <= 1'b0;
      words        <= '0;
      dirty        <= 1'b0;
    end else if (start) begin
      active       <= 1'b1;
      done         <= 1'b0;
      centre_alpha <= alpha_start;
      centre_tap   <= {tap_start[2], tap_start};
      score        <= '0;
      along_alpha  <= 1'b0;
      place        <= '0;
      still        <= '0;
      rounds       <= '0;
      step         <= VALID;
      down         <= 1'b0;
      counting     <= 1'b0;
      words        <= '0;
      dirty        <= 1'b0;
    end else if (active) begin
      done <= 1'b0;

      // A test: BLANK words to settle, then MEASURE words counted.
      words <= words + 1'b1;
      if (!counting && words == 6'(BLANK - 1)) begin
        counting <= 1'b1;
        words    <= '0;
        dirty    <= 1'b0;
      end else if (counting)
        dirty <= !clean;

      if (tested) begin
        counting <= 1'b0;
        words    <= '0;
        case (step)
          VALID: begin
            step    <= COARSE;
            down    <= 1'b0;
            pitches <= '0;
          end
          COARSE:
            if (!clean) begin
              step <= FINE;
              low  <= 5'd1;
              high <= 5'd16;
            end else if (pitches == 2'd0)
              pitches <= 2'd1;
          FINE: begin
            low  <= clean ? low : middle + 5'd1;
            high <= clean ? middle : high;
          end
          default: ;
        endcase
        if (edge_done && !down) begin
          upper   <= edge_score;
          down    <= 1'b1;
          step    <= COARSE;
          pitches <= '0;
        end
        if (candidate_done) begin
          step <= VALID;
          down <= 1'b0;

          // The centre of the first round sets the score to beat; a tie keeps it.
          if ((rounds == 4'd0 && place == 2'd0) || candidate_score > score) begin
            score      <= candidate_score;
            best_alpha <= candidate_alpha;
            best_code  <= candidate_tap;
          end
          place <= place + 2'd1;
        end
      end

      // Out-of-range candidates are passed over, and a round ends after the
      // third place.
      if (!counting && words == '0 && !reachable && place != 2'd3) begin
        place <= place + 2'd1;
        words <= '0;
      end else if (place == 2'd3) begin
        place       <= 2'd1;
        along_alpha <= !along_alpha;
        rounds      <= rounds + 1'b1;
        words       <= '0;
        counting    <= 1'b0;
        if (best_alpha != centre_alpha || best_code != centre_tap) begin
          centre_alpha <= best_alpha;
          centre_tap   <= best_code;
          still        <= '0;
        end else if (still == 2'd1) begin
          active <= 1'b0;
          done   <= 1'b1;
        end else
          still <= still + 1'b1;
        if (rounds == 4'(ROUNDS - 1)) begin
          active <= 1'b0;
          done   <= 1'b1;
        end
      end
    end else
      done <= 1'b0;

endmodule
