* GATES
* Decode and retiming gates at the minimum NMOS with the PMOS doubled, because each drives one or
* two gates and has a whole half period to settle.
.subckt rx_pi_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends rx_pi_inv

.subckt rx_pi_nand2 y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xna y a mid vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ; stacked pair at twice the unit
xnb mid b vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
.ends rx_pi_nand2

.subckt rx_pi_nor2 y a b vdd vss
xpa y a mid vdd sg13_lv_pmos w=1.68u l=0.13u ng=2 ; stacked pair at twice the unit
xpb mid b vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=2
xna y a vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends rx_pi_nor2

* y = not(a1 a2 + b)
.subckt rx_pi_aoi21 y a1 a2 b vdd vss
xpa1 y a1 mid vdd sg13_lv_pmos w=1.68u l=0.13u ng=2
xpa2 y a2 mid vdd sg13_lv_pmos w=1.68u l=0.13u ng=2
xpb mid b vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=2
xna1 y a1 low vss sg13_lv_nmos w=0.84u l=0.13u ng=1
xna2 low a2 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends rx_pi_aoi21

* y = a xor b, from a, b and their complements
.subckt rx_pi_xor2 y a a_n b b_n vdd vss
xp1 y a p1 vdd sg13_lv_pmos w=1.68u l=0.13u ng=2
xp2 p1 b_n vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=2
xp3 y a_n p2 vdd sg13_lv_pmos w=1.68u l=0.13u ng=2
xp4 p2 b vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=2
xn1 y a n1 vss sg13_lv_nmos w=0.84u l=0.13u ng=1
xn2 n1 b vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
xn3 y a_n n2 vss sg13_lv_nmos w=0.84u l=0.13u ng=1
xn4 n2 b_n vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
.ends rx_pi_xor2

* Dynamic master-slave flop on the rising edge of clk, with both outputs. The stored nodes are
* rewritten every period of ck (833 ps).
.subckt rx_pi_flop q q_n d clk clk_n vdd vss
xmn master clk_n d vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xmp master clk d vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xmi master_n master vdd vss rx_pi_inv
xsn slave clk master_n vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xsp slave clk_n master_n vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xsi q slave vdd vss rx_pi_inv
xqi q_n q vdd vss rx_pi_inv
.ends rx_pi_flop

* MIXING CELLS
* Tri-state inverter with the enable devices next to the output, so that a disabled cell shows the
* mixing node only two small drains. The unit is the minimum NMOS with the PMOS doubled, and each
* cell is scaled from it by size (see MIXING NODE).
.subckt rx_pi_unit y a en en_n vdd vss params: size=1
xpi pa a vdd vdd sg13_lv_pmos w={0.84u*size} l=0.13u ng=1
xpe y en_n pa vdd sg13_lv_pmos w={0.84u*size} l=0.13u ng=1
xne y en na vss sg13_lv_nmos w={0.42u*size} l=0.13u ng=1
xni na a vss vss sg13_lv_nmos w={0.42u*size} l=0.13u ng=1
.ends rx_pi_unit

* Phase select and slew shaping in one. The selected quadrature input drives its shaped node
* through a stacked pair, and the node's MIM capacitor outweighs the cell inputs, whose load moves
* with the number of cells enabled on that node. With 1.75u and 4.2u the shaped edge at code 0 is
* 224 to 264 ps (10 to 90 %) at fast, above the 208 ps quadrature spacing, and the node still
* swings from 0.19 to 0.97 V at slow. At 1.35u it swung too little at slow and the steps at each
* quadrant's end fell below zero.
.subckt rx_pi_shape y a en en_n vdd vss
xpi pa a vdd vdd sg13_lv_pmos w=4.2u l=0.13u ng=2
xpe y en_n pa vdd sg13_lv_pmos w=4.2u l=0.13u ng=2
xne y en na vss sg13_lv_nmos w=1.75u l=0.13u ng=1
xni na a vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1
.ends rx_pi_shape

.subckt rx_pi ck0 ck90 ck180 ck270 pi<5> pi<4> pi<3> pi<2> pi<1> pi<0> ck ckb vdd vss

* CODE INTO THE OUTPUT CLOCK
* The quadrant's low bit is folded into the weight bits before the register, so that the weight
* count w runs 0..15 and back from one quadrant to the next and does not move at a quadrant change.
* The even select (180 degrees in quadrants 1 and 2) is formed there for the same reason.
xi4 pi4_n pi<4> vdd vss rx_pi_inv
xi5 pi5_n pi<5> vdd vss rx_pi_inv
xi3 pi3_n pi<3> vdd vss rx_pi_inv
xi2 pi2_n pi<2> vdd vss rx_pi_inv
xi1 pi1_n pi<1> vdd vss rx_pi_inv
xi0 pi0_n pi<0> vdd vss rx_pi_inv
xf3 w3_d pi<3> pi3_n pi<4> pi4_n vdd vss rx_pi_xor2
xf2 w2_d pi<2> pi2_n pi<4> pi4_n vdd vss rx_pi_xor2
xf1 w1_d pi<1> pi1_n pi<4> pi4_n vdd vss rx_pi_xor2
xf0 w0_d pi<0> pi0_n pi<4> pi4_n vdd vss rx_pi_xor2
xfe even_d pi<5> pi5_n pi<4> pi4_n vdd vss rx_pi_xor2

* The register takes the code on the rising edge of ck. clk150 is divided from ck, so the logic's
* code arrives a fixed time before that edge. The weights then move just after an output edge,
* while the mixing node runs on to its rail, so that edge is never cut, and the next rising edge
* is the first one formed at the new code. The decode after the register can glitch at a carry of
* w. That moves a few cells briefly just after an output edge, and the pi bench runs through every
* carry.
xck1 fclk_n ck vdd vss rx_pi_inv
xck2 fclk fclk_n vdd vss rx_pi_inv
xr3 w3 w3_n w3_d fclk fclk_n vdd vss rx_pi_flop
xr2 w2 w2_n w2_d fclk fclk_n vdd vss rx_pi_flop
xr1 w1 w1_n w1_d fclk fclk_n vdd vss rx_pi_flop
xr0 w0 w0_n w0_d fclk fclk_n vdd vss rx_pi_flop
xre even even_n even_d fclk fclk_n vdd vss rx_pi_flop
xrq1 q1 q1_n pi<5> fclk fclk_n vdd vss rx_pi_flop
xrq0 q0 q0_n pi<4> fclk fclk_n vdd vss rx_pi_flop

* THERMOMETER
* Cell j takes the odd phase when w > j. w = 4h + l, and cell 4a+b is on when h > a, or when
* h = a and l > b.
xhz h_zero w3 w2 vdd vss rx_pi_nor2
xh0 h_above0 h_zero vdd vss rx_pi_inv
xh2n h_three_n w3 w2 vdd vss rx_pi_nand2
xh2 h_three h_three_n vdd vss rx_pi_inv
xh1e h_one w3 w2_n vdd vss rx_pi_nor2
xh2e h_two w3_n w2 vdd vss rx_pi_nor2
xl0n l_above0_n w1 w0 vdd vss rx_pi_nor2
xl0 l_above0 l_above0_n vdd vss rx_pi_inv
xl2n l_three_n w1 w0 vdd vss rx_pi_nand2
xl2 l_three l_three_n vdd vss rx_pi_inv

xt0n t0_n h_zero l_above0 h_above0 vdd vss rx_pi_aoi21
xt1n t1_n h_zero w1 h_above0 vdd vss rx_pi_aoi21
xt2n t2_n h_zero l_three h_above0 vdd vss rx_pi_aoi21
xt4n t4_n h_one l_above0 w3 vdd vss rx_pi_aoi21
xt5n t5_n h_one w1 w3 vdd vss rx_pi_aoi21
xt6n t6_n h_one l_three w3 vdd vss rx_pi_aoi21
xt8n t8_n h_two l_above0 h_three vdd vss rx_pi_aoi21
xt9n t9_n h_two w1 h_three vdd vss rx_pi_aoi21
xt10n t10_n h_two l_three h_three vdd vss rx_pi_aoi21
xt12n t12_n h_three l_above0 vdd vss rx_pi_nand2
xt13n t13_n h_three w1 vdd vss rx_pi_nand2
xt14n t14_n h_three l_three vdd vss rx_pi_nand2
xt0 t0 t0_n vdd vss rx_pi_inv
xt1 t1 t1_n vdd vss rx_pi_inv
xt2 t2 t2_n vdd vss rx_pi_inv
xt4 t4 t4_n vdd vss rx_pi_inv
xt5 t5 t5_n vdd vss rx_pi_inv
xt6 t6 t6_n vdd vss rx_pi_inv
xt8 t8 t8_n vdd vss rx_pi_inv
xt9 t9 t9_n vdd vss rx_pi_inv
xt10 t10 t10_n vdd vss rx_pi_inv
xt12 t12 t12_n vdd vss rx_pi_inv
xt13 t13 t13_n vdd vss rx_pi_inv
xt14 t14 t14_n vdd vss rx_pi_inv

* Last cell, one-hot quadrant
xs0 last0 q1 q0 vdd vss rx_pi_nor2
xs1 last1 q1 q0_n vdd vss rx_pi_nor2
xs2 last2 q1_n q0 vdd vss rx_pi_nor2
xs3 last3 q1_n q0_n vdd vss rx_pi_nor2
xs0n last0_n last0 vdd vss rx_pi_inv
xs1n last1_n last1 vdd vss rx_pi_inv
xs2n last2_n last2 vdd vss rx_pi_inv
xs3n last3_n last3 vdd vss rx_pi_inv

* SHAPED PHASES
* The even node carries 0 or 180 degrees and the odd node 90 or 270. Each select changes only
* where w is 0 or 15, at which no cell but the last uses that node. The last cell has its own node
* with the phase of the quadrant's start, so that it alone moves at a quadrant change.
xse0 even_s ck0 even_n even vdd vss rx_pi_shape
xse1 even_s ck180 even even_n vdd vss rx_pi_shape
xso0 odd_s ck90 q1_n q1 vdd vss rx_pi_shape
xso1 odd_s ck270 q1 q1_n vdd vss rx_pi_shape
xsl0 last_s ck0 last0 last0_n vdd vss rx_pi_shape
xsl1 last_s ck90 last1 last1_n vdd vss rx_pi_shape
xsl2 last_s ck180 last2 last2_n vdd vss rx_pi_shape
xsl3 last_s ck270 last3 last3_n vdd vss rx_pi_shape

* The last node drives one cell where the others drive fifteen. Gates worth eleven unit inputs
* make up most of the difference, and the last node crosses half supply within 3 ps of the even
* node at tt and fast and 6 ps later at slow (code 0).
xdn vss last_s vss vss sg13_lv_nmos w=4.62u l=0.13u ng=6 ; 11 x 0.42u
xdp vdd last_s vdd vdd sg13_lv_pmos w=9.24u l=0.13u ng=11 ; 11 x 0.84u
cle even_s vss 2f ; estimated, matches the last node's two extra shape drains
clo odd_s vss 2f ; estimated
xce even_s vss cap_cmim w=6.3u l=6.3u ; about 60 fF, sets the edge with the shape driver
xco odd_s vss cap_cmim w=6.3u l=6.3u
xcl last_s vss cap_cmim w=6.3u l=6.3u

* MIXING NODE
* 16 cells. Cell j of the first fifteen drives the even or the odd phase by t(j), and the last
* drives its own node. With equal cells the steps ran from 11 ps at a quadrant's start to 15.8 in
* its middle and 6.9 at its end (mean of tt and fast). Cell j makes step j in quadrants 0 and 2 and
* step 14-j in 1 and 3, so each pair j, 14-j is scaled by 13.02 ps over the mean of its two steps,
* and the last cell, which makes every quadrant's last step, by 13.02 over 6.9.
xu0e mix even_s t0_n t0 vdd vss rx_pi_unit size=1.276
xu0o mix odd_s t0 t0_n vdd vss rx_pi_unit size=1.276
xu1e mix even_s t1_n t1 vdd vss rx_pi_unit size=1.145
xu1o mix odd_s t1 t1_n vdd vss rx_pi_unit size=1.145
xu2e mix even_s t2_n t2 vdd vss rx_pi_unit size=1.056
xu2o mix odd_s t2 t2_n vdd vss rx_pi_unit size=1.056
xu3e mix even_s h_zero h_above0 vdd vss rx_pi_unit size=0.950
xu3o mix odd_s h_above0 h_zero vdd vss rx_pi_unit size=0.950
xu4e mix even_s t4_n t4 vdd vss rx_pi_unit size=0.887
xu4o mix odd_s t4 t4_n vdd vss rx_pi_unit size=0.887
xu5e mix even_s t5_n t5 vdd vss rx_pi_unit size=0.865
xu5o mix odd_s t5 t5_n vdd vss rx_pi_unit size=0.865
xu6e mix even_s t6_n t6 vdd vss rx_pi_unit size=0.835
xu6o mix odd_s t6 t6_n vdd vss rx_pi_unit size=0.835
xu7e mix even_s w3_n w3 vdd vss rx_pi_unit size=0.836
xu7o mix odd_s w3 w3_n vdd vss rx_pi_unit size=0.836
xu8e mix even_s t8_n t8 vdd vss rx_pi_unit size=0.835
xu8o mix odd_s t8 t8_n vdd vss rx_pi_unit size=0.835
xu9e mix even_s t9_n t9 vdd vss rx_pi_unit size=0.865
xu9o mix odd_s t9 t9_n vdd vss rx_pi_unit size=0.865
xu10e mix even_s t10_n t10 vdd vss rx_pi_unit size=0.887
xu10o mix odd_s t10 t10_n vdd vss rx_pi_unit size=0.887
xu11e mix even_s h_three_n h_three vdd vss rx_pi_unit size=0.950
xu11o mix odd_s h_three h_three_n vdd vss rx_pi_unit size=0.950
xu12e mix even_s t12_n t12 vdd vss rx_pi_unit size=1.056
xu12o mix odd_s t12 t12_n vdd vss rx_pi_unit size=1.056
xu13e mix even_s t13_n t13 vdd vss rx_pi_unit size=1.145
xu13o mix odd_s t13 t13_n vdd vss rx_pi_unit size=1.145
xu14e mix even_s t14_n t14 vdd vss rx_pi_unit size=1.276
xu14o mix odd_s t14 t14_n vdd vss rx_pi_unit size=1.276
xu15 mix last_s vdd vss vdd vss rx_pi_unit size=1.9
xu15d mix vss vss vdd vdd vss rx_pi_unit ; matches the others' off drains

* OUTPUT
* One inverter restores the mixing node, then the two legs are split with a pass gate against an
* inverter and pulled into step by a weak cross-coupled pair. The drivers see about 20 fF each.
xb1p mix_n mix vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=2 ; small, the mixing node carries the cells' drains only
xb1n mix_n mix vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
xb2p late mix_n vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=2
xb2n late mix_n vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
xpgn early vdd mix_n vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ; pass gate, as slow as the inverter
xpgp early vss mix_n vdd sg13_lv_pmos w=1.68u l=0.13u ng=2
xxap early late vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ; weak, aligns the legs
xxan early late vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xxbp late early vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xxbn late early vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xdap ck early vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 ; near inv_4, about 33 ps into 20 fF at tt (inv tables)
xdan ck early vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
xdbp ckb late vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4
xdbn ckb late vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
.ends rx_pi
