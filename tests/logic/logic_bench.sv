`timescale 1ps / 1ps

module logic_bench;

  localparam int HALF_PERIOD = 1667;  // clk300

  logic         clk300 = 1'b0;
  logic         rst_n = 1'b0;
  logic [11:0]  d300 = '0;
  logic [23:0]  next_word = '0;       // eight codes for the next word, code 0 in bits 2:0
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

  // TRACE PROBES
  // The training trace reads the tap and the error signs inside the logic, and
  // the restart case the sequencer's state and the scan's activity; the other
  // cases read and write registers through the ports alone.
  logic [2:0] tap;
  logic [7:0] above;                  // sign of e(n) of each sample, 1 for positive
  logic [2:0] state;
  logic       scan_active;
  logic       scan_done;

  assign tap         = dut.tap;
  assign above       = dut.lms.above;
  assign state       = dut.state;
  assign scan_active = dut.scan.active;
  assign scan_done   = dut.scan.done;

  // D300
  // The older half of a word goes out on the falling clk300 edge before the
  // edge that raises clk150, and the gearbox pairs it with the newer half.
  logic [23:0] pending = '0;

  always @(negedge clk300)
    if (!clk150) begin
      pending <= next_word;
      d300    <= next_word[11:0];
    end else
      d300 <= pending[23:12];

endmodule
