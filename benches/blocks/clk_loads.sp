* ESTIMATED SWITCH-GATE LOADS OF RX_TH AND THE COMPARATORS
* Each switch is a replica NMOS with drain and source at vcm. Widths are estimates until rx_th's
* gate capacitances are final: the larger of the planned switch and rx_th's present one (80u
* masters, 40u master dummies, 20u slaves, 3u track and share switches per slice). Every C is an estimated load.
.subckt clk_loads smp smpn tme tmo tbe<2> tbe<1> tbe<0> tbo<2> tbo<1> tbo<0> rme rmo
+ she<2> she<1> she<0> sho<2> sho<1> sho<0> cke cko vcm vss

* master
xsmp vcm smp vcm vss sg13_lv_nmos w=160u l=0.13u ng=40
csmp smp vss 20f ; estimated wire load

* master dummies, both sides
xsmpn vcm smpn vcm vss sg13_lv_nmos w=80u l=0.13u ng=20
csmpn smpn vss 10f ; estimated wire load

* main hold tracks
xtme vcm tme vcm vss sg13_lv_nmos w=40u l=0.13u ng=8
xtmo vcm tmo vcm vss sg13_lv_nmos w=40u l=0.13u ng=8
ctme tme vss 10f ; estimated wire load
ctmo tmo vss 10f ; estimated wire load

* bank tracks, units of 1, 2 and 4
xtbe2 vcm tbe<2> vcm vss sg13_lv_nmos w=24u l=0.13u ng=8
xtbe1 vcm tbe<1> vcm vss sg13_lv_nmos w=12u l=0.13u ng=4
xtbe0 vcm tbe<0> vcm vss sg13_lv_nmos w=6u l=0.13u ng=2
xtbo2 vcm tbo<2> vcm vss sg13_lv_nmos w=24u l=0.13u ng=8
xtbo1 vcm tbo<1> vcm vss sg13_lv_nmos w=12u l=0.13u ng=4
xtbo0 vcm tbo<0> vcm vss sg13_lv_nmos w=6u l=0.13u ng=2
ctbe2 tbe<2> vss 10f ; estimated wire load
ctbe1 tbe<1> vss 10f ; estimated wire load
ctbe0 tbe<0> vss 10f ; estimated wire load
ctbo2 tbo<2> vss 10f ; estimated wire load
ctbo1 tbo<1> vss 10f ; estimated wire load
ctbo0 tbo<0> vss 10f ; estimated wire load

* resets
xrme vcm rme vcm vss sg13_lv_nmos w=13u l=0.13u ng=4
xrmo vcm rmo vcm vss sg13_lv_nmos w=13u l=0.13u ng=4
crme rme vss 10f ; estimated wire load
crmo rmo vss 10f ; estimated wire load

* shares, four switches a unit
xshe2 vcm she<2> vcm vss sg13_lv_nmos w=24u l=0.13u ng=8
xshe1 vcm she<1> vcm vss sg13_lv_nmos w=12u l=0.13u ng=4
xshe0 vcm she<0> vcm vss sg13_lv_nmos w=6u l=0.13u ng=2
xsho2 vcm sho<2> vcm vss sg13_lv_nmos w=24u l=0.13u ng=8
xsho1 vcm sho<1> vcm vss sg13_lv_nmos w=12u l=0.13u ng=4
xsho0 vcm sho<0> vcm vss sg13_lv_nmos w=6u l=0.13u ng=2
cshe2 she<2> vss 10f ; estimated wire load
cshe1 she<1> vss 10f ; estimated wire load
cshe0 she<0> vss 10f ; estimated wire load
csho2 sho<2> vss 10f ; estimated wire load
csho1 sho<1> vss 10f ; estimated wire load
csho0 sho<0> vss 10f ; estimated wire load

* comparator clocks, seven inputs of about 10 fF and the wire
ccke cke vss 90f ; estimated gate and wire load
ccko cko vss 90f ; estimated gate and wire load
.ends clk_loads
