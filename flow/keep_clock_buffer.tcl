# The word clock's root buffer (rx_clkbuf in rx_gear) carries clk150's
# generated clock, so neither buffer removal nor resizing may touch it.
set clock_buffer [get_cells gear.clk150_drive.driver]
if { [llength $clock_buffer] != 1 } {
  error "the word clock's buffer gear.clk150_drive.driver is not in the netlist"
}
set_dont_touch $clock_buffer
