# Block benches fed rx_th a supply node of its own

## Cause
ngspice gives a subcircuit node that is named like a parameter a new node of its own when the deck
holds any `.param` line of its own. The signoff header defines `.param vdd`, so a deck with a
`.param` that passed the node `vdd` to a subcircuit fed that subcircuit a floating node called
`{vdd}`. The expanded netlist (`listing e`) shows it. A deck with no `.param` of its own, such as the
lane's, is not affected.

The old th bench and the block benches of rx_th all had `.param` lines, so the device replica in
every bank slice of rx_th, whose source, drain and bulk go to `vdd`, sat on that floating node, and
the replica was trimmed in that state. In the first in-place run of rx_fe the pad divider, the
ladder and rx_clk all ran from it at about 50 mV.

## Fix
These benches feed the blocks from a node called `supply`, and the th bench checks that its pulses
reach the pads. The replica was trimmed again in place (see the note on alpha in place).
