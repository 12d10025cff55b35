// Drives the divided word clock out of its register. The flow replaces this
// module with a kit buffer (flow/sg13g2_cells.sv), so that clk150's generated
// clock is defined on a gate's output and never on the divider register's own
// output, which the clock tree builder does not take.
module rx_clkbuf (
    input  logic a,
    output logic y
);

  assign y = a;

endmodule
