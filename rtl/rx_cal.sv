// Offset calibration of the fourteen comparators, one of each bank at a time.
module rx_cal (
    input  logic        clk150,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [23:0] word,
    input  logic        write,        // trim code from the register port
    input  logic [3:0]  write_index,
    input  logic [4:0]  write_code,
    output logic [69:0] codes,        // 5-bit sign-magnitude, even 1..7 then odd 1..7
    output logic        cal,
    output logic [2:0]  sel,
    output logic        done,
    output logic        failed
);

  // Words skipped after sel or a trim changes, to cover the path from the trim
  // lines through the comparators, encoders, demux and gearbox.
  localparam int BLANK = 8;

  // Words counted at each code, four decisions of each bank a word.
  localparam int MEASURE = 16;

  // PHASES
  typedef enum logic [2:0] {IDLE, BEGIN, SKIP, COUNT, CHECK} phase_t;
  phase_t     phase;
  logic [4:0] words;
  logic       measured;

  assign measured = phase == COUNT && words == 5'(MEASURE - 1);

  // DECISION COUNTS
  // Comparator sel of a bank drives all three bits of that bank's codes, and
  // the top bit is taken.
  logic [2:0] even_count, odd_count;
  logic [6:0] even_sum, odd_sum;
  logic [6:0] even_ones, odd_ones;

  always_comb begin
    even_count = '0;
    odd_count  = '0;
    for (int k = 0; k < 4; k++) begin
      even_count = even_count + 3'(word[6*k + 2]);
      odd_count  = odd_count + 3'(word[6*k + 5]);
    end
  end

  assign even_ones = even_sum + 7'(even_count);
  assign odd_ones  = odd_sum + 7'(odd_count);

  // WALKS
  logic              even_finished, odd_finished;
  logic              even_failed, odd_failed;
  logic signed [4:0] even_code, odd_code;

  rx_walk #(.HALF(2 * MEASURE)) even_walk (
      .clk150,
      .rst_n,
      .begin_walk (phase == BEGIN),
      .measured,
      .ones       (even_ones),
      .code       (even_code),
      .finished   (even_finished),
      .failed     (even_failed)
  );

  rx_walk #(.HALF(2 * MEASURE)) odd_walk (
      .clk150,
      .rst_n,
      .begin_walk (phase == BEGIN),
      .measured,
      .ones       (odd_ones),
      .code       (odd_code),
      .finished   (odd_finished),
      .failed     (odd_failed)
  );

  // SEQUENCE
  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      phase    <= IDLE;
      words    <= '0;
      sel      <= '0;
      cal      <= 1'b0;
      done     <= 1'b0;
      failed   <= 1'b0;
      even_sum <= '0;
      odd_sum  <= '0;
    end else if (abort) begin
      phase <= IDLE;
      sel   <= '0;
      cal   <= 1'b0;
    end else if (start) begin
      phase  <= BEGIN;
      sel    <= 3'd1;
      cal    <= 1'b1;
      done   <= 1'b0;
      failed <= 1'b0;
    end else
      case (phase)
        BEGIN: begin
          phase <= SKIP;
          words <= '0;
        end
        SKIP: begin
          words <= words + 1'b1;
          if (words == 5'(BLANK - 1)) begin
            phase    <= COUNT;
            words    <= '0;
            even_sum <= '0;
            odd_sum  <= '0;
          end
        end
        COUNT: begin
          words    <= words + 1'b1;
          even_sum <= even_ones;
          odd_sum  <= odd_ones;
          if (measured) phase <= CHECK;
        end
        CHECK: begin
          words <= '0;
          if (even_finished && odd_finished) begin
            failed <= failed | even_failed | odd_failed;
            if (sel == 3'd7) begin
              phase <= IDLE;
              cal   <= 1'b0;
              sel   <= '0;
              done  <= 1'b1;
            end else begin
              phase <= BEGIN;
              sel   <= sel + 1'b1;
            end
          end else
            phase <= SKIP;
        end
        default: ;
      endcase

  // TRIM CODES
  // The walking comparator of each bank takes its walk's code as it goes.
  function automatic logic [4:0] sign_magnitude(logic signed [4:0] step);
    return step < 0 ? {1'b1, 4'(-step)} : {1'b0, step[3:0]};
  endfunction

  logic walking;

  assign walking = phase == SKIP || phase == COUNT || phase == CHECK;

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n)
      codes <= '0;
    else if (write) begin
      if (write_index < 4'd14) codes[5*write_index +: 5] <= write_code;
    end else if (walking) begin
      codes[5*(int'(sel) - 1) +: 5] <= sign_magnitude(even_code);
      codes[5*(int'(sel) + 6) +: 5] <= sign_magnitude(odd_code);
    end

endmodule
