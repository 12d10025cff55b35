* GATES
* Mirror majority gate with an inverted output, the carry half of a mirror adder. The PMOS are
* 2.5 times the NMOS so that both two-high stacks switch alike, and the NMOS are 1.5 times the
* minimum, which took the worst settling from 490 to 460 ps at tt (enc bench, schematic).
.subckt rx_enc_vote y_n a b c vdd vss
xp1 pc a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xp2 pc b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xp3 y_n c pc vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xp4 pab a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xp5 y_n b pab vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xn1 nc a vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1
xn2 nc b vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1
xn3 y_n c nc vss sg13_lv_nmos w=0.64u l=0.13u ng=1
xn4 nab a vss vss sg13_lv_nmos w=0.64u l=0.13u ng=1
xn5 y_n b nab vss sg13_lv_nmos w=0.64u l=0.13u ng=1
.ends rx_enc_vote

* Transmission-gate 2:1 multiplexer, y = a when s is high. The PMOS is twice the NMOS, because
* with a minimum PMOS the high level crept through two in series.
.subckt rx_enc_mux y a b s s_n vdd vss
xna y s a vss sg13_lv_nmos w=0.64u l=0.13u ng=1
xpa y s_n a vdd sg13_lv_pmos w=1.28u l=0.13u ng=1
xnb y s_n b vss sg13_lv_nmos w=0.64u l=0.13u ng=1
xpb y s b vdd sg13_lv_pmos w=1.28u l=0.13u ng=1
.ends rx_enc_mux

* Output gate, y = not (a1 a2 + b1 b2), twice the kit's a22oi_1, whose output took 150 ps at tt
* to turn into the demux load.
.subckt rx_enc_pick y a1 a2 b1 b2 vdd vss
xpa1 mid a1 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xpa2 mid a2 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xpb1 y b1 mid vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xpb2 y b2 mid vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
xna1 y a1 na vss sg13_lv_nmos w=1.48u l=0.13u ng=2
xna2 na a2 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
xnb1 y b1 nb vss sg13_lv_nmos w=1.48u l=0.13u ng=2
xnb2 nb b2 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2
.ends rx_enc_pick

.subckt rx_enc t<7> t<6> t<5> t<4> t<3> t<2> t<1> sel<2> sel<1> sel<0> b<2> b<1> b<0> vdd vss

* BUBBLE CORRECTION
* Each tap is replaced by the majority of itself and its two neighbours, with a one below t<1>
* and a zero above t<7>. A single bubble then leaves a code within one step of every
* thermometer code that it is one tap away from. The votes come out inverted.
xv1  vote1_n t<1> t<2> vdd vss sg13g2_nor2_1
xv2  vote2_n t<1> t<3> t<2> vdd vss rx_enc_vote
xv3  vote3_n t<2> t<4> t<3> vdd vss rx_enc_vote
xv4  vote4_n t<3> t<5> t<4> vdd vss rx_enc_vote
xv5  vote5_n t<4> t<6> t<5> vdd vss rx_enc_vote
xv6  vote6_n t<5> t<7> t<6> vdd vss rx_enc_vote
xv7  vote7_n t<6> t<7> vdd vss sg13g2_nand2_1
xi2  vote2 vote2_n vdd vss sg13g2_inv_1
xi4  vote4 vote4_n vdd vss sg13g2_inv_1
xi6  vote6 vote6_n vdd vss sg13g2_inv_1

* BINARY SEARCH
* b2 is the middle vote, b1 the quarter vote on its side, b0 the odd vote between them.
xm1  code1_n vote6_n vote2_n vote4 vote4_n vdd vss rx_enc_mux
xbl  low_n vote3_n vote1_n vote2 vote2_n vdd vss rx_enc_mux
xbh  high_n vote7_n vote5_n vote6 vote6_n vdd vss rx_enc_mux
xm0  code0_n high_n low_n vote4 vote4_n vdd vss rx_enc_mux

* CALIBRATION SELECT
xis0 sel0_n sel<0> vdd vss sg13g2_inv_1
xis1 sel1_n sel<1> vdd vss sg13g2_inv_1
xis2 sel2_n sel<2> vdd vss sg13g2_inv_1
xs23 tap23 t<3> t<2> sel<0> sel0_n vdd vss rx_enc_mux
xs45 tap45 t<5> t<4> sel<0> sel0_n vdd vss rx_enc_mux
xs67 tap67 t<7> t<6> sel<0> sel0_n vdd vss rx_enc_mux
xsl  taplo tap23 t<1> sel<1> sel1_n vdd vss rx_enc_mux
xsh  taphi tap67 tap45 sel<1> sel1_n vdd vss rx_enc_mux
xs   tap taphi taplo sel<2> sel2_n vdd vss rx_enc_mux
xti  tap_n tap vdd vss sg13g2_inv_1
xcal cal_n sel<2> sel<1> sel<0> vdd vss sg13g2_nor3_1
xcali cal cal_n vdd vss sg13g2_inv_1

* OUTPUTS
xb2  b<2> vote4_n cal_n tap_n cal vdd vss rx_enc_pick
xb1  b<1> code1_n cal_n tap_n cal vdd vss rx_enc_pick
xb0  b<0> code0_n cal_n tap_n cal vdd vss rx_enc_pick

.ends rx_enc
