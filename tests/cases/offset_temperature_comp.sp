* Ideal stand-in for rx_comp, included by tests/test_offset_temperature.py in place of circuits/rx_comp.sp
* The test sets comp_offset_cold, comp_offset_hot, comp_step_cold and comp_step_hot (V at -40 C and
* 125 C, taken as straight lines in between) and comp_trim_wired (1, or 0 for trim lines that are lost).
.subckt rx_comp inp inn refp refn calp caln clk cal ta3 ta2 ta1 ta0 tb3 tb2 tb1 tb0 q qb vdd vss

* TRIM CODE
* Signed and in units, with a unit on tb raising the threshold as the trim capacitors do.
bcode code vss v = comp_trim_wired * (8*v(tb3, ta3) + 4*v(tb2, ta2) + 2*v(tb1, ta1) + v(tb0, ta0)) / v(vdd, vss)

* DECISION
bdecide decided vss v = v(vdd, vss) * (0.5 + 0.5 * tanh((v(calp, caln) - v(refp, refn)
+ + comp_offset_cold + (comp_offset_hot - comp_offset_cold) * (temper + 40) / 165
+ - (comp_step_cold + (comp_step_hot - comp_step_cold) * (temper + 40) / 165) * v(code, vss)) / 10u))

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
