// Receiver logic from the demux's 300 MHz codes to DFE decisions at 150 MHz.
module rx_dig (
    input  logic        clk300,
    input  logic        rst_n,
    input  logic [11:0] d300,
    input  logic [2:0]  tap,
    output logic [23:0] word,
    output logic [7:0]  bits
);

  logic        clk150;
  logic        rst_sync_n;
  logic [23:0] word_in;

  rx_gear gear (
      .clk300,
      .rst_n,
      .d300,
      .clk150,
      .rst_sync_n,
      .word (word_in)
  );

  rx_dfe dfe (
      .clk150,
      .rst_n  (rst_sync_n),
      .word_in,
      .tap,
      .word,
      .bits
  );

endmodule
