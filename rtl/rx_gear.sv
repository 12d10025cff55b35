// Last 2:1 step, from four codes at 300 MHz to a word of eight codes at 150 MHz.
module rx_gear (
    input  logic        clk300,
    input  logic        rst_n,
    input  logic [11:0] d300,
    output logic        clk150,
    output logic        rst_sync_n,
    output logic [23:0] word
);

  // RESET SYNCHRONISER
  logic [1:0] rst_pipe;

  always_ff @(posedge clk300 or negedge rst_n)
    if (!rst_n) rst_pipe <= '0;
    else        rst_pipe <= {rst_pipe[0], 1'b1};

  assign rst_sync_n = rst_pipe[1];

  // DIVIDER
  logic div;

  always_ff @(posedge clk300 or negedge rst_sync_n)
    if (!rst_sync_n) div <= 1'b0;
    else             div <= ~div;

  rx_clkbuf clk150_drive (
      .a (div),
      .y (clk150)
  );

  // PAIRING
  // The pair loads on the clk300 edges at which clk150 falls, so it holds for a
  // whole clk300 cycle on either side of the rising edge of clk150. The
  // divider's state enables it, since the word clock is no data signal.
  logic [11:0] held;
  logic [23:0] pair;

  always_ff @(posedge clk300 or negedge rst_sync_n)
    if (!rst_sync_n) begin
      held <= '0;
      pair <= '0;
    end else begin
      held <= d300;
      if (div) pair <= {d300, held};
    end

  // 150 MHZ WORD
  always_ff @(posedge clk150 or negedge rst_sync_n)
    if (!rst_sync_n) word <= '0;
    else             word <= pair;

endmodule
