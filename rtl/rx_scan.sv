// Margin scan around the trained codes, by the PRBS checker's count at offset DFE thresholds.
module rx_scan #(
    parameter int BLANK       = 8,    // words after a change that are not counted
    parameter int BLANK_PHASE = 256,  // words before the first test at a new phase offset or alpha
    parameter int MEASURE     = 32,   // words counted a test, every PRBS7 pattern on both banks
    parameter int GAP         = 24,   // words the CDR tracks between two edge tests
    parameter int ROUNDS      = 18,   // line searches at the most, six along each code
    parameter int PHASE_STEP  = 2     // phase offset between candidates
) (
    input  logic              clk150,
    input  logic              rst_n,
    input  logic              start,
    input  logic              abort,
    input  logic [2:0]        alpha_start,
    input  logic [2:0]        alpha_tracked,  // alpha that the CDR tracks at the start
    input  logic [2:0]        tap_start,      // two's complement, -3 to 3
    input  logic signed [4:0] phase_start,
    input  logic [3:0]        mismatches,     // PRBS checker, present word
    input  logic [3:0]        reach_raise,    // trim steps the offset thresholds can rise, at most 15
    input  logic [3:0]        reach_lower,    // and fall
    output logic              done,
    output logic [2:0]        alpha,
    output logic [2:0]        tap,
    output logic signed [4:0] phase,          // phase offset of the CDR
    output logic [2:0]        offset,         // signed LSB on both DFE thresholds
    output logic signed [4:0] lift,           // trim steps that raise the offset thresholds
    output logic [5:0]        score,          // best margin found, 16 a comparator pitch
    output logic [2:0]        best_alpha,
    output logic [2:0]        best_tap,
    output logic signed [4:0] best_phase
);

  // SCORES
  // An edge scores 16 for every comparator pitch that the threshold can move
  // without an error, and less the trim steps that the next pitch needs to come
  // back inside the eye. Two pitches clean is the most that is scored.
  localparam logic [5:0] WIDEST = 6'd48;

  // CANDIDATES
  // Rounds cycle through the three taps, the three alpha codes and the three
  // phase offsets around the centre, which moves to the best one; three rounds
  // without a move end the scan.
  typedef enum logic [1:0] {VALID, COARSE, FINE} step_t;
  localparam logic [1:0] ALONG_TAP = 2'd0, ALONG_ALPHA = 2'd1, ALONG_PHASE = 2'd2;

  logic [2:0]        centre_alpha;
  logic signed [3:0] centre_tap;
  logic signed [4:0] centre_phase;
  logic signed [3:0] best_code;
  logic [1:0]        line;
  logic [1:0]        place;           // 0 centre, 1 below, 2 above
  logic [1:0]        still;
  logic [4:0]        rounds;
  logic [2:0]        candidate_alpha;
  logic signed [3:0] candidate_tap;
  logic signed [4:0] candidate_phase;
  logic              reachable;

  always_comb begin
    logic signed [6:0] moved, alpha_moved, tap_moved, phase_moved;
    moved           = (place == 2'd1) ? -7'sd1 : (place == 2'd2) ? 7'sd1 : 7'sd0;
    alpha_moved     = $signed({4'b0000, centre_alpha}) + moved;
    tap_moved       = 7'(centre_tap) + moved;
    phase_moved     = 7'(centre_phase) + moved * 7'(PHASE_STEP);
    candidate_alpha = centre_alpha;
    candidate_tap   = centre_tap;
    candidate_phase = centre_phase;
    case (line)
      ALONG_ALPHA: begin
        reachable       = alpha_moved >= 7'sd0 && alpha_moved <= 7'sd7;
        candidate_alpha = alpha_moved[2:0];
      end
      ALONG_PHASE: begin
        reachable       = phase_moved >= -7'sd16 && phase_moved <= 7'sd15;
        candidate_phase = phase_moved[4:0];
      end
      default: begin
        reachable     = tap_moved >= -7'sd3 && tap_moved <= 7'sd3;
        candidate_tap = tap_moved[3:0];
      end
    endcase
  end

  // TESTS
  // A test waits BLANK words, or BLANK_PHASE after a change of phase offset or
  // of alpha so that the CDR settles on its new lock point, and then counts
  // MEASURE words. The CDR is blind while a threshold sits off the data and
  // holds its frequency word, so the thresholds go back on the data for BLANK
  // and GAP words between two edge tests, and the CDR tracks for GAP of them.
  step_t             step;
  logic              active;
  logic              down;            // lower edge
  logic [1:0]        pitches;         // clean pitches found on this edge
  logic [4:0]        low, high;       // fine search bounds, high untested
  logic [4:0]        middle;
  logic [5:0]        upper;           // score of the upper edge
  logic              counting;
  logic [8:0]        words;
  logic [8:0]        blank_end;
  logic signed [4:0] tested_phase;    // phase offset of the last test
  logic [2:0]        tested_alpha;    // and its alpha
  logic              resting;         // thresholds back on the data between edge tests
  logic              dirty;
  logic              tested;
  logic [3:0]        reach;

  assign middle    = 5'((6'(low) + 6'(high)) >> 1);
  assign blank_end = (candidate_phase != tested_phase || candidate_alpha != tested_alpha) ? 9'(BLANK_PHASE - 1)
                                                                                           : 9'(BLANK - 1);
  assign tested    = active && counting && words == 9'(MEASURE - 1);
  assign reach     = down ? reach_raise : reach_lower;

  assign best_tap = best_code[2:0];
  assign alpha    = candidate_alpha;
  assign tap      = candidate_tap[2:0];
  assign phase    = candidate_phase;
  assign offset   = (step == VALID || resting) ? 3'd0 : down ? -3'(pitches + 2'd1) : 3'(pitches + 2'd1);
  assign lift     = (step != FINE || resting) ? 5'sd0 : down ? $signed(middle) : -$signed(middle);

  // EDGE AND CANDIDATE RESULTS
  // The fine search lifts the offset thresholds back toward the eye no further
  // than their trims allow. A lift beyond that headroom is saturated rather
  // than dirty and counts as clean without a test, so an edge still dirty at
  // the largest lift in reach scores one step beyond it. With all 15 steps in
  // reach that is the clean pitch below, as it was before the headroom.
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
    end else if (step == COARSE && !clean && reach == 4'd0) begin
      edge_done  = 1'b1;
      edge_score = 6'(6'd16 * (6'(pitches) + 6'd1)) - 6'd1;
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
      centre_phase <= '0;
      best_alpha   <= '0;
      best_code    <= '0;
      best_phase   <= '0;
      score        <= '0;
      line         <= ALONG_TAP;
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
      tested_phase <= '0;
      tested_alpha <= '0;
      resting      <= 1'b0;
      dirty        <= 1'b0;
    end else if (start) begin
      active       <= 1'b1;
      done         <= 1'b0;
      centre_alpha <= alpha_start;
      centre_tap   <= {tap_start[2], tap_start};
      centre_phase <= phase_start;
      score        <= '0;
      line         <= ALONG_TAP;
      place        <= '0;
      still        <= '0;
      rounds       <= '0;
      step         <= VALID;
      down         <= 1'b0;
      counting     <= 1'b0;
      words        <= '0;
      tested_phase <= phase_start;
      tested_alpha <= alpha_tracked;
      resting      <= 1'b0;
      dirty        <= 1'b0;
    end else if (abort) begin
      active <= 1'b0;
      done   <= 1'b0;
    end else if (active) begin
      done <= 1'b0;

      // A rest, or a test: blank words to settle, then MEASURE words counted.
      words <= words + 1'b1;
      if (resting) begin
        if (words == 9'(BLANK + GAP - 1)) begin
          resting <= 1'b0;
          words   <= '0;
        end
      end else if (!counting && words == blank_end) begin
        counting     <= 1'b1;
        words        <= '0;
        dirty        <= 1'b0;
        tested_phase <= candidate_phase;
        tested_alpha <= candidate_alpha;
      end else if (counting)
        dirty <= !clean;

      if (tested) begin
        counting <= 1'b0;
        words    <= '0;
        resting  <= step != VALID && !candidate_done;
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
              high <= 5'(reach) + 5'd1;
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
          if ((rounds == 5'd0 && place == 2'd0) || candidate_score > score) begin
            score      <= candidate_score;
            best_alpha <= candidate_alpha;
            best_code  <= candidate_tap;
            best_phase <= candidate_phase;
          end
          place <= place + 2'd1;
        end
      end

      // Out-of-range candidates are passed over, and a round ends after the
      // third place.
      if (!counting && !resting && words == '0 && !reachable && place != 2'd3) begin
        place <= place + 2'd1;
        words <= '0;
      end else if (place == 2'd3) begin
        place    <= 2'd1;
        line     <= (line == ALONG_PHASE) ? ALONG_TAP : line + 2'd1;
        rounds   <= rounds + 1'b1;
        words    <= '0;
        counting <= 1'b0;
        if (best_alpha != centre_alpha || best_code != centre_tap || best_phase != centre_phase) begin
          centre_alpha <= best_alpha;
          centre_tap   <= best_code;
          centre_phase <= best_phase;
          still        <= '0;
        end else if (still == 2'd2) begin
          active <= 1'b0;
          done   <= 1'b1;
        end else
          still <= still + 1'b1;
        if (rounds == 5'(ROUNDS - 1)) begin
          active <= 1'b0;
          done   <= 1'b1;
        end
      end
    end else
      done <= 1'b0;

endmodule
