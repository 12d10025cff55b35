# Comparator: latch decided before the input stage

The second rx_comp used a clocked NMOS tail under the latch, as in the usual double-tail comparator, with the latch outputs held at vdd by PMOS devices gated by da and db. Over eight mismatch samples at tt the input-referred offset had a sigma of 25 mV, against the 12 mV that the offset budget allows before trim. The trim capacitors also moved the threshold the opposite way from the one the circuit predicts.

## Cause

The clocked tail switched on one inverter delay before the input stage, while the PMOS holding the outputs were still fully on. The outputs sagged to about 0.7 V and the latch started to regenerate on its own mismatch and on the clock feedthrough into da and db. The input stage had built up only a few millivolts by then. Delaying the tail by two inverters made the latch fire after da and db had already turned both holding PMOS off, which left it slower and no better matched.

## Fix

The clocked tail is gone. Each latch NMOS has its own pull-down NMOS gated by da or db (MIA, MIB), so the latch cannot pull its outputs down before the integrating nodes rise. The offset sigma fell to 10.8 mV over the same eight samples, and a positive trim code now raises the threshold as intended.
