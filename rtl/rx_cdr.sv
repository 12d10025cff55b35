// Baud-rate Mueller-Muller phase recovery on the DFE's codes and decisions.
module rx_cdr #(
    parameter int KP_SHIFT   = 11,   // proportional gain, 2^-16 step a unit of error
    parameter int KI_SHIFT   = 3,    // frequency gain
    parameter int WINDOW     = 256,  // words a lock window
    parameter int QUIET_SUM  = 512   // largest error sum of a quiet window
) (
    input  logic               clk150,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               blind,      // codes and decisions unfit for the detector
    input  logic               clear,      // lock detector only
    input  logic [23:0]        word,       // DFE's registered codes and decisions
    input  logic [7:0]         bits,
    input  logic signed [4:0]  offset,     // phase offset, positive moves the lock point later
    output logic [5:0]         pi,
    output logic signed [15:0] frequency,  // 2^-16 step a word
    output logic               at_clamp,
    output logic               locked
);

  // PHASE DETECTOR
  // z = sum of y(n) d(n-1) - y(n-1) d(n) over the word, y = 2 code - 7 and
  // d = +-1, with sample 0 paired with the last sample of the word before.
  logic [2:0]        last_code;
  logic              last_bit;
  logic signed [4:0] term [8];
  logic signed [7:0] z;

  always_comb
    for (int k = 0; k < 8; k++) begin
      logic signed [4:0] current, previous;
      logic              decided_current, decided_previous;
      current          = $signed({1'b0, word[3*k +: 3], 1'b1}) - 5'sd8;
      previous         = (k == 0) ? $signed({1'b0, last_code, 1'b1}) - 5'sd8
                                  : $signed({1'b0, word[3*(k-1) +: 3], 1'b1}) - 5'sd8;
      decided_current  = bits[k];
      decided_previous = (k == 0) ? last_bit : bits[k-1];
      term[k]          = (decided_previous ? current : -current) - (decided_current ? previous : -previous);
    end

  // Summed by a tree, because a chain of eight adds would set the word
  // clock's longest path.
  always_comb begin
    logic signed [5:0] pair [4];
    logic signed [6:0] quad [2];
    for (int i = 0; i < 4; i++) pair[i] = 6'(term[2*i]) + 6'(term[2*i+1]);
    for (int i = 0; i < 2; i++) quad[i] = 7'(pair[2*i]) + 7'(pair[2*i+1]);
    z = 8'(quad[0]) + 8'(quad[1]);
  end

  // The detector's sum is registered with the state it was taken in, which
  // adds a word to the loop's latency and keeps the adds apart on the clock.
  logic signed [7:0] detected;
  logic              tracking;   // enabled and not blind
  logic              running;    // enabled

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      last_code <= '0;
      last_bit  <= 1'b0;
      detected  <= '0;
      tracking  <= 1'b0;
      running   <= 1'b0;
    end else begin
      last_code <= word[23:21];
      last_bit  <= bits[7];
      detected  <= z;
      tracking  <= enable && !blind;
      running   <= enable;
    end

  // LOOP
  // P holds 6 code bits over 16 fractional bits and wraps through the UI.
  localparam int FRACTION = 16;
  localparam logic signed [15:0] W_LIMIT = 16'sd16384;
  localparam logic signed [15:0] W_QUIET = 16'sd12288;   // three quarters of the clamp, about 370 ppm
  localparam logic signed [19:0] STEP_LIMIT = 20'sd65535;

  logic signed [7:0]  error;      // detector sum and offset, registered
  logic               steering;   // error comes from a tracked word
  logic signed [15:0] integrated;
  logic signed [19:0] proportional;
  logic signed [19:0] wanted;
  logic signed [19:0] delta;      // phase step, clamped and registered
  logic [21:0]        phase;

  // The error and the phase step are registered, a word of the loop's latency
  // each, so that the offset's add, the proportional add with its clamp and
  // the phase's add each have a clock period to themselves: in one period they
  // missed setup at slow by 0.8 ns in the flow. Three words of latency against
  // a loop that settles over thousands of words move its lock by nothing the
  // logic bench can see.
  assign integrated   = frequency + (16'(error) <<< KI_SHIFT);
  assign proportional = (20'(error) <<< KP_SHIFT) + 20'(frequency);
  assign wanted       = steering ? proportional : 20'(frequency);

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      error    <= '0;
      steering <= 1'b0;
      delta    <= '0;
    end else begin
      error    <= detected + 8'(offset);
      steering <= tracking;
      delta    <= (wanted > STEP_LIMIT) ? STEP_LIMIT : (wanted < -STEP_LIMIT) ? -STEP_LIMIT : wanted;
    end

  // The loop stops on the word that enable falls, so that the phase and the
  // frequency word read as disabled are the ones kept.
  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      frequency <= '0;
      phase     <= '0;
    end else if (running && enable) begin
      if (steering)
        frequency <= (integrated > W_LIMIT) ? W_LIMIT : (integrated < -W_LIMIT) ? -W_LIMIT : integrated;
      phase <= phase + 22'(delta);
    end

  assign pi       = phase[21:FRACTION];
  assign at_clamp = frequency == W_LIMIT || frequency == -W_LIMIT;

  // LOCK DETECTOR
  // A window of tracked words is quiet when its error sum stays within
  // QUIET_SUM and the frequency word stays within W_QUIET on every word of it.
  // The frequency bound catches a phase that turns through the UI with W just
  // inside its clamp, where the error sum can still look small. Two windows
  // alike in a row set or clear the lock.
  logic [$clog2(WINDOW)-1:0] counted;
  logic signed [16:0]        sum;
  logic signed [16:0]        total;
  logic                      closing;
  logic                      beyond;     // |W| beyond W_QUIET on this word
  logic                      strayed;    // on an earlier word of the window
  logic                      quiet;
  logic                      last_quiet;

  assign total   = sum + 17'(error);
  assign closing = steering && counted == '1;
  assign beyond  = frequency > W_QUIET || frequency < -W_QUIET;
  assign quiet   = total <= 17'(QUIET_SUM) && total >= -17'(QUIET_SUM) && !beyond && !strayed;

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) begin
      counted    <= '0;
      sum        <= '0;
      strayed    <= 1'b0;
      last_quiet <= 1'b0;
      locked     <= 1'b0;
    end else if (clear) begin
      counted    <= '0;
      sum        <= '0;
      strayed    <= 1'b0;
      last_quiet <= 1'b0;
      locked     <= 1'b0;
    end else if (closing) begin
      counted    <= '0;
      sum        <= '0;
      strayed    <= 1'b0;
      last_quiet <= quiet;
      if (quiet && last_quiet)        locked <= 1'b1;
      else if (!quiet && !last_quiet) locked <= 1'b0;
    end else if (steering) begin
      counted <= counted + 1'b1;
      sum     <= total;
      strayed <= strayed || beyond;
    end

endmodule
