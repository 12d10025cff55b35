.subckt rx_comp inp inn refp refn calp caln clk cal ta<3> ta<2> ta<1> ta<0> tb<3> tb<2> tb<1> tb<0> q qb vdd vss

* CLOCK AND CAL INVERTERS
XMCKP clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMCKN clkb clk vss vss sg13_lv_nmos w=1.33u l=0.13u ng=1
XMCLP calb cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMCLN calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* INPUT SWITCHES
* In calibration the signal gates move from the held inputs to calp and caln, which rx_fe ties to the
* comparator's own taps, so the trim also nulls the gain mismatch between the two pairs that scales
* each threshold with its reference. The tail step lifts the gate nodes behind these switches, and
* their resistance mismatch leaves an offset that differs between the two paths. At 1u (1.6 kohm at
* slow, sizing/tables/switch_slow.csv) it stays near 1 mV sigma.
XMIP inp calb gp vss sg13_lv_nmos w=1u l=0.13u ng=1
XMIN inn calb gn vss sg13_lv_nmos w=1u l=0.13u ng=1
XMKP calp cal gp vss sg13_lv_nmos w=1u l=0.13u ng=1
XMKN caln cal gn vss sg13_lv_nmos w=1u l=0.13u ng=1

* REFERENCE SERIES SWITCHES
* Always on, so the reference gates keep the series resistance they were sized with
XMSP refp vdd rp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSN refn vdd rn vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Each reference gate carries about 90 fF, like the signal gates on their hold, because the tail
* step would otherwise lift the small gate nodes behind the switches and shrink the reference by 17%.
XMHP vdd rp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMHN vdd rn vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* INPUT STAGE
* The signal and reference pairs integrate onto da and db, which are held at vss in reset, so q is
* high when inp - inn exceeds refp - refn. Each pair has its own tail, because the held common mode
* sits below the ladder's, 12 to 32 mV in place and up to 150 mV before the master's dummy. With
* 100 mV between them a shared tail gave most of its current to the signal pair and set the
* thresholds at 0.65 of the reference, against 0.90 now.
XMTS tails clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMTR tailr clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM1 da gp tails vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; gm/ID 7.5 at |VGS| 0.69 V while integrating, sizing/tables/pmos_pair_tt.csv L=0.13u
XM2 db gn tails vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM3 db rp tailr vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM4 da rn tailr vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMRA da clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRB db clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* LATCH
* da and db switch the latch from its precharge to its pull-down, so it cannot start regenerating
* before the input stage has integrated. A clocked NMOS tail here let the latch mismatch decide
* and gave 25 mV of input offset sigma.
XMPA oa da vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPB ob db vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM5 oa ob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM6 ob oa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM7 oa ob sa vss sg13_lv_nmos w=2u l=0.13u ng=1
XM8 ob oa sb vss sg13_lv_nmos w=2u l=0.13u ng=1
XMIA sa da vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMIB sb db vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* sa and sb float in reset and recharge only in subthreshold, so they kept 7 mV of the last
* decision and moved the next threshold by 0.75 mV at tt and up to 1.9 mV at slow. XMEQ shorts
* them in reset. At ss and -40 C it is barely on with sa near 0.6 V, and up to 0.75 mV remains.
XMEQ sa clk sb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* TRIM CAPACITORS
* Driven directly by the logic's decoded trim lines, ta on da and tb on db, never both. A unit on db
* raises the threshold. A selected unit has its channel at vdd and stays inverted while its
* integrating node is low, about 0.2 fF more than an idle unit (sizing/tables/caps_tt.csv).
XCA0 ta<0> da ta<0> vdd sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
XCA1 ta<1> da ta<1> vdd sg13_lv_pmos w=0.34u l=0.13u ng=1 m=2
XCA2 ta<2> da ta<2> vdd sg13_lv_pmos w=0.34u l=0.13u ng=1 m=4
XCA3 ta<3> da ta<3> vdd sg13_lv_pmos w=0.34u l=0.13u ng=1 m=8
XCB0 tb<0> db tb<0> vdd sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
XCB1 tb<1> db tb<1> vdd sg13_lv_pmos w=0.34u l=0.13u ng=1 m=2
XCB2 tb<2> db tb<2> vdd sg13_lv_pmos w=0.34u l=0.13u ng=1 m=4
XCB3 tb<3> db tb<3> vdd sg13_lv_pmos w=0.34u l=0.13u ng=1 m=8

* OUTPUT SR LATCH
* The first inverters keep the latch state off oa and ob, whose loads would otherwise favour the
* last decision.
XMBAP ia oa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMBAN ia oa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBBP ib ob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMBBN ib ob vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xia iab ia vdd vss sg13g2_inv_1
xib ibb ib vdd vss sg13g2_inv_1
xq q ibb qb vdd vss sg13g2_nand2_1
xqb qb iab q vdd vss sg13g2_nand2_1

.ends rx_comp
