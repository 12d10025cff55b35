// Sign-magnitude trim codes decoded onto the ta and tb lines of each comparator.
module rx_trim (
    input  logic         clk150,
    input  logic         rst_n,
    input  logic [69:0]  codes,   // even 1..7, then odd 1..7
    output logic [111:0] trim
);

  // Sign 0 puts the magnitude on ta, which lowers the threshold, and sign 1 on
  // tb, which raises it. The lines are registered so that they never glitch.
  logic [111:0] lines;

  always_comb
    for (int c = 0; c < 14; c++) begin
      lines[8*c +: 4]     = codes[5*c + 4] ? 4'b0000 : codes[5*c +: 4];
      lines[8*c + 4 +: 4] = codes[5*c + 4] ? codes[5*c +: 4] : 4'b0000;
    end

  always_ff @(posedge clk150 or negedge rst_n)
    if (!rst_n) trim <= '0;
    else        trim <= lines;

endmodule
