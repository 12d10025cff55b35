# Alpha low once the comparator wire was counted

## Cause
The units were first trimmed against the seven comparator gates alone. The lane top carries an estimated 6 fF of wire on each shared node, which is part of C_P, and adding it to the benches lowered code 7 by 0.015 at slow (0.853 against 0.868).

## Fix
Every block bench now loads each shared node with the seven-gate replica and the 6 fF of wire, and the PMOS replica in each slice grew from 0.45u to 0.72u, which puts code 7 at 7/8 midway between slow and fast. A change in the comparator's input pair or in the wire to it needs the replica to be trimmed again.
