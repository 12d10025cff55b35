* Ideal stand-in for rx_comp, included by tests/test_offset.py in place of circuits/rx_comp.sp
* The test renames the parameters set_cal, set_gain, set_operation, set_step and set_drift for each copy:
* the threshold in calibration, and in operation the reference's gain and an offset, the trim step, and a
* drift in V a degree from 27 C that both offsets take.
.subckt rx_comp inp inn refp refn calp caln clk cal ta3 ta2 ta1 ta0 tb3 tb2 tb1 tb0 q qb vdd vss

* TRIM CODE
* Signed and in units, with a unit on tb raising the threshold as the trim capacitors do.
bcode code vss v = (8*v(ta3, tb3) + 4*v(ta2, tb2) + 2*v(ta1, tb1) + v(ta0, tb0)) / v(vdd, vss)

* DECISION
* In calibration the input is the calibration pair against the reference pair, as rx_comp's signal gates see it.
bthreshold threshold vss v = (v(cal) > v(vdd)/2 ? set_cal : set_gain * v(refp, refn) + set_operation)
+ + set_drift * (temper - 27) - set_step * v(code)
binput input vss v = v(cal) > v(vdd)/2 ? v(calp, caln) - v(refp, refn) : v(inp, inn)
bdecide decided vss v = v(vdd, vss) * (0.5 + 0.5 * tanh((v(input) - v(threshold)) / 10u))

* SAMPLE ON THE RISING CLOCK EDGE
* The second stage copies the first through a buffer, because two equal capacitors joined by the
* switch would share their charge and return half of the previous decision.
sfollow decided held vdd clk gate
cfollow held vss 10f
ebuffer copy vss held vss 1
skeep copy kept clk vss gate
ckeep kept vss 10f
.model gate sw(vt=0.6 vh=0.05 ron=1k roff=1e12)

* OUTPUTS
eq q vss kept vss 1
bqb qb vss v = v(vdd, kept)
.ends rx_comp
