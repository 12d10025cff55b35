* GATES
* Dynamic latches. Every stored node is rewritten once a word (3.3 ns) and holds at most 2.6 ns.
* The clocked inverter has its input devices at the rails, so that its input only couples into
* the inner nodes and not into the stored output. Minimum NMOS with the PMOS doubled, because
* each one drives a single inverter.
.subckt rx_demux_latch y a en en_n vdd vss
xpi pa a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xpc y en_n pa vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xnc y en na vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xni na a vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends rx_demux_latch

* The pass gate stores on the input gates of the word latch and is driven by the encoder. It is
* 1.5 times the minimum, with the PMOS doubled, because a minimum gate left a code at half supply
* when it closed 100 ps after the code moved (demux bench, slow, schematic).
.subckt rx_demux_pass y a en en_n vdd vss
xn y en a vss sg13_lv_nmos w=0.64u l=0.13u ng=1
xp y en_n a vdd sg13_lv_pmos w=1.28u l=0.13u ng=1
.ends rx_demux_pass

.subckt rx_demux de<2> de<1> de<0> do<2> do<1> do<0> cke cko ck4 d<11> d<10> d<9> d<8> d<7> d<6> d<5> d<4> d<3> d<2> d<1> d<0> clk300 vdd vss

* CAPTURE PHASES
* A bank's code settles after its comparator pulse and holds until its next pulse, which is
* while the other bank's pulse is high. The even phase is cko high with cke low, the odd phase
* cke high with cko low, so the two cannot overlap whatever the pulses do. Each phase ends a
* little after its own bank's next pulse starts, six inverters and the gates below. That is
* less than the comparator and encoder need to move a code (rx_comp alone takes 185 ps from
* its clock to q with a 400 mV input at fast, schematic) and gives the encoder that much more
* time to settle.
xke1 cke1 cke vdd vss sg13g2_inv_1
xke2 cke2 cke1 vdd vss sg13g2_inv_1
xke3 cke3 cke2 vdd vss sg13g2_inv_1
xke4 cke4 cke3 vdd vss sg13g2_inv_1
xke5 cke_late_n cke4 vdd vss sg13g2_inv_1
xke6 cke_late cke_late_n vdd vss sg13g2_inv_1
xko1 cko1 cko vdd vss sg13g2_inv_1
xko2 cko2 cko1 vdd vss sg13g2_inv_1
xko3 cko3 cko2 vdd vss sg13g2_inv_1
xko4 cko4 cko3 vdd vss sg13g2_inv_1
xko5 cko_late_n cko4 vdd vss sg13g2_inv_1
xko6 cko_late cko_late_n vdd vss sg13g2_inv_1
xodn odd_n cke_late cko_late_n vdd vss sg13g2_nand2_1
xodd odd odd_n vdd vss sg13g2_inv_1
xevn even_n cke_late_n cko_late vdd vss sg13g2_nand2_1
xevn2 even even_n vdd vss sg13g2_inv_1

* WORD PHASE
* ck4 is high through the odd phase after the first even sample of a word and low through the
* next one, and it is delayed like the pulses to stay in the middle of those phases. first
* marks the first even capture and changes only in odd phases, second marks the first odd
* capture and changes only in even phases, so neither gate below can glitch. Both are
* rewritten every cycle from ck4, so the word phase is right one cycle after start-up.
xk41 ck41 ck4 vdd vss sg13g2_inv_1
xk42 ck42 ck41 vdd vss sg13g2_inv_1
xk43 ck43 ck42 vdd vss sg13g2_inv_1
xk44 ck44 ck43 vdd vss sg13g2_inv_1
xk45 ck45 ck44 vdd vss sg13g2_inv_1
xk46 ck4_late ck45 vdd vss sg13g2_inv_1
xfl  first_n ck4_late odd odd_n vdd vss rx_demux_latch
xfi  first first_n vdd vss sg13g2_inv_1
xsl  second_n first even even_n vdd vss rx_demux_latch
xsi  second second_n vdd vss sg13g2_inv_1

* clk300 falls when the word loads
xclk clk300 first vdd vss sg13g2_inv_4

* window enables
xean first_even_open_n even first vdd vss sg13g2_nand2_1
xea  first_even_open first_even_open_n vdd vss sg13g2_inv_1
xebn second_even_open_n even first_n vdd vss sg13g2_nand2_1
xeb  second_even_open second_even_open_n vdd vss sg13g2_inv_1
xoan first_odd_open_n odd second vdd vss sg13g2_nand2_1
xoa  first_odd_open first_odd_open_n vdd vss sg13g2_inv_1
xldn load_n odd second_n vdd vss sg13g2_nand2_2 ; twelve latch clocks
xld  load load_n vdd vss sg13g2_inv_1

* CAPTURE
* The first even, first odd and second even codes wait here for the word. The second odd code
* goes straight to the word latch, which is open while that code holds.
xfe2 first_even2 de<2> first_even_open first_even_open_n vdd vss rx_demux_pass
xfe1 first_even1 de<1> first_even_open first_even_open_n vdd vss rx_demux_pass
xfe0 first_even0 de<0> first_even_open first_even_open_n vdd vss rx_demux_pass
xfo2 first_odd2 do<2> first_odd_open first_odd_open_n vdd vss rx_demux_pass
xfo1 first_odd1 do<1> first_odd_open first_odd_open_n vdd vss rx_demux_pass
xfo0 first_odd0 do<0> first_odd_open first_odd_open_n vdd vss rx_demux_pass
xse2 second_even2 de<2> second_even_open second_even_open_n vdd vss rx_demux_pass
xse1 second_even1 de<1> second_even_open second_even_open_n vdd vss rx_demux_pass
xse0 second_even0 de<0> second_even_open second_even_open_n vdd vss rx_demux_pass

* WORD
xw11 word_n11 do<2> load load_n vdd vss rx_demux_latch
xw10 word_n10 do<1> load load_n vdd vss rx_demux_latch
xw9  word_n9 do<0> load load_n vdd vss rx_demux_latch
xw8  word_n8 second_even2 load load_n vdd vss rx_demux_latch
xw7  word_n7 second_even1 load load_n vdd vss rx_demux_latch
xw6  word_n6 second_even0 load load_n vdd vss rx_demux_latch
xw5  word_n5 first_odd2 load load_n vdd vss rx_demux_latch
xw4  word_n4 first_odd1 load load_n vdd vss rx_demux_latch
xw3  word_n3 first_odd0 load load_n vdd vss rx_demux_latch
xw2  word_n2 first_even2 load load_n vdd vss rx_demux_latch
xw1  word_n1 first_even1 load load_n vdd vss rx_demux_latch
xw0  word_n0 first_even0 load load_n vdd vss rx_demux_latch
xd11 d<11> word_n11 vdd vss sg13g2_inv_1
xd10 d<10> word_n10 vdd vss sg13g2_inv_1
xd9  d<9> word_n9 vdd vss sg13g2_inv_1
xd8  d<8> word_n8 vdd vss sg13g2_inv_1
xd7  d<7> word_n7 vdd vss sg13g2_inv_1
xd6  d<6> word_n6 vdd vss sg13g2_inv_1
xd5  d<5> word_n5 vdd vss sg13g2_inv_1
xd4  d<4> word_n4 vdd vss sg13g2_inv_1
xd3  d<3> word_n3 vdd vss sg13g2_inv_1
xd2  d<2> word_n2 vdd vss sg13g2_inv_1
xd1  d<1> word_n1 vdd vss sg13g2_inv_1
xd0  d<0> word_n0 vdd vss sg13g2_inv_1

.ends rx_demux
