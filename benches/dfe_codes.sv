`timescale 1ps / 1ps

module dfe_codes;

  localparam int HALF_PERIOD = 1667;  // clk300
  localparam int FLUSH = 16;          // zero words after the last code word

  logic        clk300 = 1'b0;
  logic        rst_n = 1'b1;
  logic [11:0] d300 = '0;
  logic [2:0]  tap;
  logic [23:0] word;
  logic [7:0]  bits;

  logic        clk150;
  logic        rst_sync_n;
  logic [23:0] word_in;

  rx_gear gear (.clk300, .rst_n, .d300, .clk150, .rst_sync_n, .word (word_in));
  rx_dfe dfe (.clk150, .rst_n (rst_sync_n), .word_in, .tap, .offset (3'd0), .word, .bits);

  always #HALF_PERIOD clk300 = ~clk300;

  // ARGUMENTS
  string codes_path, out_path;
  int    count, lead, codes_file, out_file, unknown, recorded;
  logic  [11:0] codes[$];
  logic  [11:0] value;
  bit    running = 1'b0;

  initial begin
    if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("count=%d", count)
        || !$value$plusargs("lead=%d", lead) || !$value$plusargs("out=%s", out_path)
        || !$value$plusargs("tap=%b", tap)) begin
      $display("dfe_codes: needs +codes= +count= +lead= +out= +tap=");
      $fatal(1);
    end
    codes_file = $fopen(codes_path, "r");
    if (codes_file == 0) begin
      $display("dfe_codes: cannot read %s", codes_path);
      $fatal(1);
    end
    while ($fscanf(codes_file, "%h", value) == 1) codes.push_back(value);
    $fclose(codes_file);
    if (codes.size() != count) begin
      $display("dfe_codes: %s holds %0d words, not %0d", codes_path, codes.size(), count);
      $fatal(1);
    end
    out_file = $fopen(out_path, "w");
    if (out_file == 0) begin
      $display("dfe_codes: cannot write %s", out_path);
      $fatal(1);
    end

    // RESET
    // rst_n falls after time zero so that the asynchronous clear takes effect.
    #1 rst_n = 1'b0;
    repeat (4) @(negedge clk300);
    running = 1'b1;
    rst_n = 1'b1;

    // CODES
    // d300 changes on the falling edge of clk300, as rx_demux drives it.
    repeat (lead) @(negedge clk300);
    for (int i = 0; i < count; i++) begin
      d300 = codes[i];
      @(negedge clk300);
    end
    d300 = '0;
    repeat (FLUSH) @(negedge clk300);

    $fclose(out_file);
    $display("recorded_words = %0d", recorded);
    $display("unknown_outputs = %0d", unknown);
    if (unknown != 0) $fatal(1);
    $finish;
  end

  // OUTPUT CHECK
  // Every output is checked at every clk300 edge from the start of reset on.
  always @(posedge clk300)
    if ($isunknown({word, bits})) unknown++;

  // RECORD
  // One line per 150 MHz word, sampled half a clk150 cycle after it changed.
  always @(negedge clk150)
    if (running) begin
      $fdisplay(out_file, "%h %h", word, bits);
      recorded++;
    end

endmodule
