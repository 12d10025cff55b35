# Timing constraints of rx_dig. clk300 comes from rx_demux with the codes;
# clk150 is clk300 divided by two in rx_gear and leaves as the word clock, on
# which the host reads word, bits and flags and drives the register port.

# CLOCKS
create_clock -name clk300 -period 3.3333 [get_ports clk300]

# Generated on the output of the divider's kit buffer, a gate after the
# register (rx_clkbuf in rx_gear), never on the register's own output.
create_generated_clock -name clk150 -source [get_ports clk300] -divide_by 2 \
  [get_pins gear.clk150_drive.driver/X]

# Jitter of clk300 from the analog retiming and margin for the timer.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on every cell and net, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICALS
# The demux and the host drive through kit buffers of drive 4 and load each
# output with 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# CODES FROM RX_DEMUX
# rx_demux launches the codes on the falling edge of clk300, half a period
# before rx_dig takes them: 0.05 to 0.40 ns of its clock-to-output and wire.
set codes [get_ports {d300[*]}]
set_input_delay -clock clk300 -clock_fall -max 0.40 $codes
set_input_delay -clock clk300 -clock_fall -min 0.05 $codes

# HOST ON THE WORD CLOCK
# The host times against clk150 as it leaves the port: its outputs change
# 0.2 to 1.5 ns after that edge, and its inputs need 1.0 ns of setup and
# 0.2 ns of hold.
set host_in [get_ports {reg_addr[*] reg_wdata[*] reg_wr}]
set_input_delay -clock clk150 -reference_pin [get_ports clk150] -max 1.5 $host_in
set_input_delay -clock clk150 -reference_pin [get_ports clk150] -min 0.2 $host_in

set host_out [get_ports {word[*] bits[*] reg_rdata[*] flags[*]}]
set_output_delay -clock clk150 -reference_pin [get_ports clk150] -max 1.0 $host_out
set_output_delay -clock clk150 -reference_pin [get_ports clk150] -min -0.2 $host_out

# CONTROLS TO THE ANALOG
# alpha is retimed in rx_clk at the end of a share, pi is retimed into the
# phase interpolator's own clock before it is applied, and trim, cal and sel
# change only in calibration and between trainings. Each is held to the same
# budget as the host's outputs, so that its bits leave within one window.
set analog_out [get_ports {alpha[*] pi[*] trim[*] cal sel[*]}]
set_output_delay -clock clk150 -reference_pin [get_ports clk150] -max 1.0 $analog_out
set_output_delay -clock clk150 -reference_pin [get_ports clk150] -min -0.2 $analog_out

# ALPHA SKEW
# rx_clk captures alpha at every sample, on one side and then on the other, so
# its captures come one UI (0.833 ns) apart. The three lines must change within
# 0.5 ns of one another, so that at most one capture can take a code with some
# bits new and some old. The rest of the UI covers the capture's aperture, the
# route to rx_clk and its input gates. The window may sit anywhere against
# clk150, and the library corners move it by more than a UI, so the bound is a
# zero-cycle data check of each line's latest arrival against every line's
# earliest, its own included, rather than an output delay. The check takes
# clk150's setup uncertainty (0.10 ns) off its window, although both ends leave
# on one edge, so the window is written as 0.6 ns to hold the skew to 0.5 ns.
foreach from {0 1 2} {
  foreach to {0 1 2} {
    set_data_check -from [get_ports alpha[$from]] -to [get_ports alpha[$to]] -setup -0.6
  }
}

# PAIR TO WORD
# rx_gear's pair loads only on the clk300 edges at which clk150 falls, so it
# holds for a whole clk300 period after each rising edge of clk150 that takes
# it into the word. Its hold check is therefore against the launch one clk300
# period after that edge, not the launch on it, which never changes the pair.
set_multicycle_path -hold 1 -start -from [get_cells gear.pair*] -to [get_cells gear.word*]

# RESET
# rst_n asserts asynchronously and is released through the two-stage
# synchroniser in rx_gear, so its path keeps a bound of one clk300 period for
# setup and recovery, and no hold or removal check.
set_input_delay -clock clk300 0 [get_ports rst_n]
set_max_delay 3.3333 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The divider is held in reset with rx_dig's other registers, so clk150 is
# stopped when the reset is released and its first edge comes one clk300
# period later. The release has no clk150 edge before it to be removed from:
# its recovery check against that first edge stays, and its removal check is
# false.
set_false_path -hold -from [get_cells gear.rst_pipe*] -to [get_clocks clk150]
