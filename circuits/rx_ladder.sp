.subckt rx_ladder vcm t<8> t<7> t<6> t<5> t<4> t<3> t<2> t<1> t<0> vdd vss

* UPPER LEG
* 60 equal units from vdd to vss (41 above t<8>, one a segment, 11 below t<0>), so every tap
* is a fixed fraction of vdd whatever the head resistance. 112 ohm a unit at tt, 178 uA.
xrtop1 vdd top1 vss rppd w=2u l=0.6u
xrtop2 top1 top2 vss rppd w=2u l=0.6u
xrtop3 top2 top3 vss rppd w=2u l=0.6u
xrtop4 top3 top4 vss rppd w=2u l=0.6u
xrtop5 top4 top5 vss rppd w=2u l=0.6u
xrtop6 top5 top6 vss rppd w=2u l=0.6u
xrtop7 top6 top7 vss rppd w=2u l=0.6u
xrtop8 top7 top8 vss rppd w=2u l=0.6u
xrtop9 top8 top9 vss rppd w=2u l=0.6u
xrtop10 top9 top10 vss rppd w=2u l=0.6u
xrtop11 top10 top11 vss rppd w=2u l=0.6u
xrtop12 top11 top12 vss rppd w=2u l=0.6u
xrtop13 top12 top13 vss rppd w=2u l=0.6u
xrtop14 top13 top14 vss rppd w=2u l=0.6u
xrtop15 top14 top15 vss rppd w=2u l=0.6u
xrtop16 top15 top16 vss rppd w=2u l=0.6u
xrtop17 top16 top17 vss rppd w=2u l=0.6u
xrtop18 top17 top18 vss rppd w=2u l=0.6u
xrtop19 top18 top19 vss rppd w=2u l=0.6u
xrtop20 top19 top20 vss rppd w=2u l=0.6u
xrtop21 top20 top21 vss rppd w=2u l=0.6u
xrtop22 top21 top22 vss rppd w=2u l=0.6u
xrtop23 top22 top23 vss rppd w=2u l=0.6u
xrtop24 top23 top24 vss rppd w=2u l=0.6u
xrtop25 top24 top25 vss rppd w=2u l=0.6u
xrtop26 top25 top26 vss rppd w=2u l=0.6u
xrtop27 top26 top27 vss rppd w=2u l=0.6u
xrtop28 top27 top28 vss rppd w=2u l=0.6u
xrtop29 top28 top29 vss rppd w=2u l=0.6u
xrtop30 top29 top30 vss rppd w=2u l=0.6u
xrtop31 top30 top31 vss rppd w=2u l=0.6u
xrtop32 top31 top32 vss rppd w=2u l=0.6u
xrtop33 top32 top33 vss rppd w=2u l=0.6u
xrtop34 top33 top34 vss rppd w=2u l=0.6u
xrtop35 top34 top35 vss rppd w=2u l=0.6u
xrtop36 top35 top36 vss rppd w=2u l=0.6u
xrtop37 top36 top37 vss rppd w=2u l=0.6u
xrtop38 top37 top38 vss rppd w=2u l=0.6u
xrtop39 top38 top39 vss rppd w=2u l=0.6u
xrtop40 top39 top40 vss rppd w=2u l=0.6u
xrtop41 top40 t<8> vss rppd w=2u l=0.6u

* SEGMENTS
xrseg8 t<8> t<7> vss rppd w=2u l=0.6u
xrseg7 t<7> t<6> vss rppd w=2u l=0.6u
xrseg6 t<6> t<5> vss rppd w=2u l=0.6u
xrseg5 t<5> t<4> vss rppd w=2u l=0.6u
xrseg4 t<4> t<3> vss rppd w=2u l=0.6u
xrseg3 t<3> t<2> vss rppd w=2u l=0.6u
xrseg2 t<2> t<1> vss rppd w=2u l=0.6u
xrseg1 t<1> t<0> vss rppd w=2u l=0.6u

* LOWER LEG
xrbottom1 t<0> bottom1 vss rppd w=2u l=0.6u
xrbottom2 bottom1 bottom2 vss rppd w=2u l=0.6u
xrbottom3 bottom2 bottom3 vss rppd w=2u l=0.6u
xrbottom4 bottom3 bottom4 vss rppd w=2u l=0.6u
xrbottom5 bottom4 bottom5 vss rppd w=2u l=0.6u
xrbottom6 bottom5 bottom6 vss rppd w=2u l=0.6u
xrbottom7 bottom6 bottom7 vss rppd w=2u l=0.6u
xrbottom8 bottom7 bottom8 vss rppd w=2u l=0.6u
xrbottom9 bottom8 bottom9 vss rppd w=2u l=0.6u
xrbottom10 bottom9 bottom10 vss rppd w=2u l=0.6u
xrbottom11 bottom10 vss vss rppd w=2u l=0.6u

* CENTRE
* t<4> sits at vdd/4 like the pad's centre tap, so one unit ties the two and little current flows.
xrtie t<4> vcm vss rppd w=2u l=0.6u

* DECOUPLING
* 9.6 pF a tap keeps a bank's kickback (about 6 fC) under 1 mV, because the tap's own
* time constant of 12 to 15 ns cannot settle it within a cycle.
xcdec8_1 t<8> vss cap_cmim w=40u l=40u
xcdec8_2 t<8> vss cap_cmim w=40u l=40u
xcdec8_3 t<8> vss cap_cmim w=40u l=40u
xcdec8_4 t<8> vss cap_cmim w=40u l=40u
xcdec7_1 t<7> vss cap_cmim w=40u l=40u
xcdec7_2 t<7> vss cap_cmim w=40u l=40u
xcdec7_3 t<7> vss cap_cmim w=40u l=40u
xcdec7_4 t<7> vss cap_cmim w=40u l=40u
xcdec6_1 t<6> vss cap_cmim w=40u l=40u
xcdec6_2 t<6> vss cap_cmim w=40u l=40u
xcdec6_3 t<6> vss cap_cmim w=40u l=40u
xcdec6_4 t<6> vss cap_cmim w=40u l=40u
xcdec5_1 t<5> vss cap_cmim w=40u l=40u
xcdec5_2 t<5> vss cap_cmim w=40u l=40u
xcdec5_3 t<5> vss cap_cmim w=40u l=40u
xcdec5_4 t<5> vss cap_cmim w=40u l=40u
xcdec4_1 t<4> vss cap_cmim w=40u l=40u
xcdec4_2 t<4> vss cap_cmim w=40u l=40u
xcdec4_3 t<4> vss cap_cmim w=40u l=40u
xcdec4_4 t<4> vss cap_cmim w=40u l=40u
xcdec3_1 t<3> vss cap_cmim w=40u l=40u
xcdec3_2 t<3> vss cap_cmim w=40u l=40u
xcdec3_3 t<3> vss cap_cmim w=40u l=40u
xcdec3_4 t<3> vss cap_cmim w=40u l=40u
xcdec2_1 t<2> vss cap_cmim w=40u l=40u
xcdec2_2 t<2> vss cap_cmim w=40u l=40u
xcdec2_3 t<2> vss cap_cmim w=40u l=40u
xcdec2_4 t<2> vss cap_cmim w=40u l=40u
xcdec1_1 t<1> vss cap_cmim w=40u l=40u
xcdec1_2 t<1> vss cap_cmim w=40u l=40u
xcdec1_3 t<1> vss cap_cmim w=40u l=40u
xcdec1_4 t<1> vss cap_cmim w=40u l=40u
xcdec0_1 t<0> vss cap_cmim w=40u l=40u
xcdec0_2 t<0> vss cap_cmim w=40u l=40u
xcdec0_3 t<0> vss cap_cmim w=40u l=40u
xcdec0_4 t<0> vss cap_cmim w=40u l=40u
.ends rx_ladder
