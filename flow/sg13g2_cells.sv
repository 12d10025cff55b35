// The flow's version of rtl/rx_clkbuf.sv: one kit buffer that the flow keeps
// (dont_touch before the floorplan), so that clk150's generated clock has a
// gate's output pin to sit on. Read by flow/config.mk in place of the RTL one.
module rx_clkbuf (
    input  logic a,
    output logic y
);

  sg13g2_buf_4 driver (   // drive 4: the divided clock's root, before the clock tree's own buffers
      .A (a),
      .X (y)
  );

endmodule
