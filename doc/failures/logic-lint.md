# Lint findings in rx_dig

## What failed

`check` in Yosys after `proc` and `flatten` reported 12 logic loops through the margin scan's trim
overlay in rx_dig, and `verilator --lint-only -Wall` gave 14 warnings. The check after a full
synthesis saw no loop, so the logic bench, which only looked at the synthesised netlist, passed.

## Cause

- The overlay's local `lifted` was written only inside the lifted comparators' branch, so the
  front end kept its old value on the other paths and read it back as a loop.
- Instance pins left empty, unused upper bits of the loops' codes and of the register port's write
  data, an unused part of the vote bounds in rx_loop, and a one-bit XOR widened inside a cast in the
  PRBS checker.
- The gearbox used the word clock clk150 as the enable of its pair register.

## Fix

The local is written on every path, the unused bits go to signals named as unused, the PRBS
mismatches are formed as a vector before they are counted, and the gearbox takes the divider's state
as its enable. The logic bench now runs both lints, with the Yosys check before optimisation and after
synthesis, and prints `lint_yosys_problems` and `lint_verilator_warnings`, both 0. No lint pragma is
used.
