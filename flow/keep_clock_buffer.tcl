# The word clock's root buffer (rx_clkbuf in rx_gear) carries clk150's
# generated clock, so neither buffer removal nor resizing may touch it.
set clock_buffer [get_cells gear.clk150_drive.driver]
if { [llength $clock_buffer] != 1 } {
  error "the word clock's buffer gear.clk150_drive.driver is not in the netlist"
}
set_dont_touch $clock_buffer

# DIVIDER STATE AS DATA
# The divider's register also enables the gearbox's pair. The resizer splits
# a wide net by moving loads behind new buffers, and it stops the run when a
# group it picks holds the clock buffer's input. The data loads therefore get
# a kept buffer of their own, so that the divider's net has two loads.
set clock_input [get_pins gear.clk150_drive.driver/A]
set divider_net [get_nets -of_objects $clock_input]
set data_loads {}
foreach pin [get_pins -of_objects $divider_net -filter "direction == input"] {
  if { [get_full_name $pin] ne [get_full_name $clock_input] } { lappend data_loads $pin }
}
if { [llength $data_loads] } {
  set data_buffer [insert_buffer -buffer_cell sg13g2_buf_4 -load_pins $data_loads \
                     -buffer_name div_data_buffer -net_name div_data]
  if { $data_buffer eq "" } { error "the divider's data buffer was not inserted" }
  set_dont_touch $data_buffer
}
