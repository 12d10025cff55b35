.subckt rx_demux de<2> de<1> de<0> do<2> do<1> do<0> cke cko ck4 d<11> d<10> d<9> d<8> d<7> d<6> d<5> d<4> d<3> d<2> d<1> d<0> clk300 vdd vss

* CLOCK BUFFERS
* Every flop takes the falling edge of a comparator clock, because a bank's
* code settles after its pulse ends and holds until its next pulse.
xke1 ke1 cke vdd vss sg13g2_inv_1
xke2 ke2 ke1 vdd vss sg13g2_inv_2
xke3 ckef ke2 vdd vss sg13g2_inv_4

* retiming clocks
* The first flop of each bank is clocked four inverters after ckef, late in
* the code's valid window. The encoder settles up to 0.6 ns after the pulse
* ends at slow, while the next code cannot come before the next pulse.
xkr1 kr1 ke1 vdd vss sg13g2_inv_1
xkr2 kr2 kr1 vdd vss sg13g2_inv_1
xkr3 kr3 kr2 vdd vss sg13g2_inv_1
xkr4 kr4 kr3 vdd vss sg13g2_inv_1
xkr5 kr5 kr4 vdd vss sg13g2_inv_1
xkr6 ckor kr5 vdd vss sg13g2_inv_1
xko1 ko1 cko vdd vss sg13g2_inv_1
xko2 ko2 ko1 vdd vss sg13g2_inv_1
xko3 ko3 ko2 vdd vss sg13g2_inv_1
xko4 ko4 ko3 vdd vss sg13g2_inv_1
xko5 ko5 ko4 vdd vss sg13g2_inv_1
xko6 ko6 ko5 vdd vss sg13g2_inv_1
xko7 ckof ko6 vdd vss sg13g2_inv_1

* RESET TIE
xhi  hi vdd vss sg13g2_tiehi

* RETIMING
xre2 ev2 ckof de<2> hi vdd vss sg13g2_dfrbpq_1
xre1 ev1 ckof de<1> hi vdd vss sg13g2_dfrbpq_1
xre0 ev0 ckof de<0> hi vdd vss sg13g2_dfrbpq_1
xro2 od2 ckor do<2> hi vdd vss sg13g2_dfrbpq_1
xro1 od1 ckor do<1> hi vdd vss sg13g2_dfrbpq_1
xro0 od0 ckor do<0> hi vdd vss sg13g2_dfrbpq_1

* EVEN CODE INTO CKE DOMAIN
xee2 ee2 ckef ev2 hi vdd vss sg13g2_dfrbpq_1
xee1 ee1 ckef ev1 hi vdd vss sg13g2_dfrbpq_1
xee0 ee0 ckef ev0 hi vdd vss sg13g2_dfrbpq_1

* OLDER PAIR
xse2 se2 ckef ee2 hi vdd vss sg13g2_dfrbpq_1
xse1 se1 ckef ee1 hi vdd vss sg13g2_dfrbpq_1
xse0 se0 ckef ee0 hi vdd vss sg13g2_dfrbpq_1
xso2 so2 ckef od2 hi vdd vss sg13g2_dfrbpq_1
xso1 so1 ckef od1 hi vdd vss sg13g2_dfrbpq_1
xso0 so0 ckef od0 hi vdd vss sg13g2_dfrbpq_1

* WORD PHASE
* ck4 is high at the falling edge of cke that ends the first even sample of a
* word, so ph marks the pair that opens a word and clk300 follows it. ck4 goes
* through six inverters so that this edge lands near the middle of its high
* phase from the fast to the slow corner.
xk41 k41 ck4 vdd vss sg13g2_inv_1
xk42 k42 k41 vdd vss sg13g2_inv_1
xk43 k43 k42 vdd vss sg13g2_inv_1
xk44 k44 k43 vdd vss sg13g2_inv_1
xk45 k45 k44 vdd vss sg13g2_inv_1
xk46 ck4d k45 vdd vss sg13g2_inv_1
xph  ph ckef ck4d hi vdd vss sg13g2_dfrbpq_1
xen  en ph vdd vss sg13g2_buf_2
xclk clk300 ph vdd vss sg13g2_buf_4

* WORD REGISTER
* Loads every other ckef edge, when the older pair opens a word.
xwm11 wd11 d<11> od2 en vdd vss sg13g2_mux2_1
xwf11 d<11> ckef wd11 hi vdd vss sg13g2_dfrbpq_1
xwm10 wd10 d<10> od1 en vdd vss sg13g2_mux2_1
xwf10 d<10> ckef wd10 hi vdd vss sg13g2_dfrbpq_1
xwm9 wd9 d<9> od0 en vdd vss sg13g2_mux2_1
xwf9 d<9> ckef wd9 hi vdd vss sg13g2_dfrbpq_1
xwm8 wd8 d<8> ee2 en vdd vss sg13g2_mux2_1
xwf8 d<8> ckef wd8 hi vdd vss sg13g2_dfrbpq_1
xwm7 wd7 d<7> ee1 en vdd vss sg13g2_mux2_1
xwf7 d<7> ckef wd7 hi vdd vss sg13g2_dfrbpq_1
xwm6 wd6 d<6> ee0 en vdd vss sg13g2_mux2_1
xwf6 d<6> ckef wd6 hi vdd vss sg13g2_dfrbpq_1
xwm5 wd5 d<5> so2 en vdd vss sg13g2_mux2_1
xwf5 d<5> ckef wd5 hi vdd vss sg13g2_dfrbpq_1
xwm4 wd4 d<4> so1 en vdd vss sg13g2_mux2_1
xwf4 d<4> ckef wd4 hi vdd vss sg13g2_dfrbpq_1
xwm3 wd3 d<3> so0 en vdd vss sg13g2_mux2_1
xwf3 d<3> ckef wd3 hi vdd vss sg13g2_dfrbpq_1
xwm2 wd2 d<2> se2 en vdd vss sg13g2_mux2_1
xwf2 d<2> ckef wd2 hi vdd vss sg13g2_dfrbpq_1
xwm1 wd1 d<1> se1 en vdd vss sg13g2_mux2_1
xwf1 d<1> ckef wd1 hi vdd vss sg13g2_dfrbpq_1
xwm0 wd0 d<0> se0 en vdd vss sg13g2_mux2_1
xwf0 d<0> ckef wd0 hi vdd vss sg13g2_dfrbpq_1

.ends rx_demux
