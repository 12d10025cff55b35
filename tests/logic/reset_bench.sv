`timescale 1ps / 1ps

module reset_bench;

  localparam int HALF_PERIOD = 1667;  // clk300
  localparam int WORDS = 3000;        // 150 MHz words after the first release

  logic         clk300 = 1'b0;
  logic         rst_n = 1'b1;
  logic [11:0]  d300 = '0;
  logic [5:0]   reg_addr = '0;
  logic [15:0]  reg_wdata = '0;
  logic         reg_wr = 1'b0;
  logic [23:0]  word;
  logic [7:0]   bits;
  logic [2:0]   alpha;
  logic [111:0] trim;
  logic         cal;
  logic [2:0]   sel;
  logic [15:0]  reg_rdata;
  logic [6:0]   flags;
  logic         clk150;
  logic [5:0]   pi;

  rx_dig dut (.clk300, .rst_n, .d300, .word, .bits, .alpha, .trim, .cal, .sel, .reg_addr, .reg_wdata, .reg_wr,
              .reg_rdata, .flags, .clk150, .pi);

  always #HALF_PERIOD clk300 = ~clk300;

  // OUTPUT CHECK
  int  unknown = 0;
  int  edges = 0;
  bit  checking = 1'b0;

  task automatic count_unknown();
    unknown += int'($isunknown(word)) + int'($isunknown(bits)) + int'($isunknown(alpha)) + int'($isunknown(trim))
             + int'($isunknown(cal)) + int'($isunknown(sel)) + int'($isunknown(reg_rdata)) + int'($isunknown(flags))
             + int'($isunknown(clk150)) + int'($isunknown(pi));
    edges++;
  endtask

  always @(clk300)
    if (checking) count_unknown();

  // STIMULUS
  // Codes change on the falling clk300 edge. A fixed seed keeps the run the same.
  int seed = 11;

  always @(negedge clk300) begin
    d300 <= 12'($random(seed));
    if (clk150) begin
      reg_addr  <= 6'($random(seed));
      reg_wdata <= 16'($random(seed));
      reg_wr    <= ($random(seed) & 63) == 0 && $time > 10_000_000;
    end
  end

  initial begin
    // rst_n falls after time zero so that the asynchronous clear takes effect.
    #1000 rst_n = 1'b0;
    #1 checking = 1'b1;
    repeat (8) @(negedge clk300);
    rst_n = 1'b1;
    repeat (WORDS) @(posedge clk150);

    // A second reset, asserted between edges while training runs.
    #700 rst_n = 1'b0;
    repeat (6) @(posedge clk300);
    #500 rst_n = 1'b1;
    repeat (WORDS / 4) @(posedge clk300);

    $display("checked_edges = %0d", edges);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
