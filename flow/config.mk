# rx_dig through the stock OpenROAD flow on ihp-sg13g2. flow/run.py passes
# PROJECT (the project's root) and WORK_HOME (the run folder under build/).

export DESIGN_NAME     = rx_dig
export DESIGN_NICKNAME = rx_dig
export PLATFORM        = ihp-sg13g2

# The RTL as the logic bench reads it, with the word clock's buffer taken from
# the kit (flow/sg13g2_cells.sv) in place of its behavioural module.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out %/rx_clkbuf.sv,$(sort $(wildcard $(PROJECT)/rtl/*.sv))) \
                       $(PROJECT)/flow/sg13g2_cells.sv
export SDC_FILE      = $(PROJECT)/flow/rx_dig.sdc

# Both library corners in one run, so that setup is repaired at slow and hold
# at fast. The flow's last hold repair works on global routes, so its margin
# must cover the detailed routes' extracted load. At 0.05 ns a host input to
# the calibration codes missed hold at slow by 5 ps.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.10

# Timing repair keeps the buffers it finds. Removing and putting back buffers
# around a path it could not close stopped global routing on DRT-9419.
export SKIP_BUFFER_REMOVAL = 1

# About 10,000 cells: a square core of about 525 um at half utilisation, with
# the power ring inside the 17.5 um margin.
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 at most,
# and the root's buffers 100 um apart.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' grid (0.48 um across, 0.42 um up) and a lighter
# layer adjustment; the platform's own tracks miss the grid.
export MAKE_TRACKS   = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# Fill cells only: the decap cells break rule M1.b in the kit's DRC.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The word clock's kit buffer stays as drawn in the netlist, and the divider's
# data loads sit behind a kept buffer of their own.
export PRE_FLOORPLAN_TCL = $(PROJECT)/flow/keep_clock_buffer.tcl

# One seed, so that two runs of one commit place and route alike.
export OR_SEED = 1
