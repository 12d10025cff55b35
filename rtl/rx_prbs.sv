// Self-synchronising PRBS7 checker (x^7 + x^6 + 1) on the DFE decisions.
module rx_prbs #(
    parameter int RUN = 64   // error-free words that make a lock
) (
    input  logic        clk150,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic [7:0]  bits,
    output logic        locked,
    output logic [15:0] errors,   // bit errors since lock, saturating
    output logic [15:0] checked,  // words checked since lock, saturating
    output logic [3:0]  counted   // mismatches in the present word, locked or not
);

  // PREDICTION
  // Bit 0 of the state is the latest decision. Every decision is shifted in,
  // right or wrong, so the checker finds the sequence again after an error.
  logic [6:0]  state;
  logic [6:0]  next_state;
  logic [14:0] stream;        // oldest first
  logic [7:0]  wrong;
  logic [3:0]  word_errors;

  always_comb begin
    for (int j = 0; j < 7; j++) stream[j] = state[6 - j];
    for (int k = 0; k < 8; k++) stream[7 + k] = bits[k];
    for (int j = 0; j < 7; j++) next_state[j] = stream[14 - j];
  end

  always_comb begin
    word_errors = '0;
    for (int k = 0; k < 8; k++) begin
      wrong[k]    = stream[7 + k] ^ stream[k] ^ stream[k + 1];
      word_errors = word_errors + 4'(wrong[k]);
    end
  end

  // A word of eight zeros never occurs in PRBS7, yet it follows from a zero
  // state without a mismatch, so it counts as eight errors.
  assign counted = (bits == 8'h00) ? 4'd8 : word_errors;

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) state <= '0;
    else        state <= next_state;

  // LOCK AND COUNTS
  logic [$clog2(RUN+1)-1:0] run;

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      run     <= '0;
      locked  <= 1'b0;
      errors  <= '0;
      checked <= '0;
    end else if (clear) begin
      run     <= '0;
      locked  <= 1'b0;
      errors  <= '0;
      checked <= '0;
    end else if (enable) begin
      if (locked) begin
        errors  <= (errors > 16'hFFFF - 16'(counted)) ? 16'hFFFF : errors + 16'(counted);
        checked <= (checked == 16'hFFFF) ? checked : checked + 1'b1;
      end else if (counted != 0)
        run <= '0;
      else if (run == RUN[$clog2(RUN+1)-1:0] - 1'b1) begin
        run    <= '0;
        locked <= 1'b1;
      end else
        run <= run + 1'b1;
    end

endmodule
