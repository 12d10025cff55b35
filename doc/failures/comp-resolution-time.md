# Comparator: 1 mV does not resolve within a 300 ps pulse at slow

The plan asked rx_comp to resolve a 1 mV input within a comparator pulse of about 300 ps at the slow corner. The design as built needs about 550 ps from the clock edge to q at slow for 1 mV, and about 470 ps for 10 mV. This is not met.

## Cause

At 1.14 V, ss and 125 C a cross-coupled latch of sg13_lv devices regenerates with a time constant of 37 ps or more, because its trip point leaves little overdrive on either device. The clock inverter, the integration to half supply, the output inverters and the NAND latch add about 300 ps of fixed delay at slow. None of the StrongARM and double-tail variants we tried came within 100 ps of the target.

## What was done

The input only needs to hold for the integration. Once da and db are high, the decision no longer depends on it. The comparator pulse can therefore be longer than the hold time of the main hold, and the block benches use an 800 ps pulse. rx_clk must keep cke and cko high for at least 600 ps at slow, and the retiming in rx_demux must sample q no earlier than 600 ps after the rising edge of the comparator clock at slow. A shorter pulse leaves inputs within a few millivolts of a threshold unresolved, and the SR latch then keeps the previous decision.

With the trim lines driven straight from the logic and sa and sb shorted in reset, the comparator dynamics bench gives 703 ps for 1 mV and 609 ps for 10 mV at slow, and 811 ps and 653 ps at the crossed corner slow_cold (ss, 1.14 V, -40 C), schematic. The 600 ps above is therefore not enough at either, and an input of 1 mV at slow_cold resolves only just before the 800 ps pulse ends.
