.subckt rx_fe padp padn ckp ckn ck2 ck4 alpha<2> alpha<1> alpha<0> cal trim<111> trim<110> trim<109>
+ trim<108> trim<107> trim<106> trim<105> trim<104> trim<103> trim<102> trim<101> trim<100> trim<99>
+ trim<98> trim<97> trim<96> trim<95> trim<94> trim<93> trim<92> trim<91> trim<90> trim<89> trim<88>
+ trim<87> trim<86> trim<85> trim<84> trim<83> trim<82> trim<81> trim<80> trim<79> trim<78> trim<77>
+ trim<76> trim<75> trim<74> trim<73> trim<72> trim<71> trim<70> trim<69> trim<68> trim<67> trim<66>
+ trim<65> trim<64> trim<63> trim<62> trim<61> trim<60> trim<59> trim<58> trim<57> trim<56> trim<55>
+ trim<54> trim<53> trim<52> trim<51> trim<50> trim<49> trim<48> trim<47> trim<46> trim<45> trim<44>
+ trim<43> trim<42> trim<41> trim<40> trim<39> trim<38> trim<37> trim<36> trim<35> trim<34> trim<33>
+ trim<32> trim<31> trim<30> trim<29> trim<28> trim<27> trim<26> trim<25> trim<24> trim<23> trim<22>
+ trim<21> trim<20> trim<19> trim<18> trim<17> trim<16> trim<15> trim<14> trim<13> trim<12> trim<11>
+ trim<10> trim<9> trim<8> trim<7> trim<6> trim<5> trim<4> trim<3> trim<2> trim<1> trim<0> qe7 qe6
+ qe5 qe4 qe3 qe2 qe1 qo7 qo6 qo5 qo4 qo3 qo2 qo1 cke cko vdd vss params: clk_wire=1

* PAD AND REFERENCES
xpad padp padn vcm vdd vss rx_pad
xladder vcm t<8> t<7> t<6> t<5> t<4> t<3> t<2> t<1> t<0> vdd vss rx_ladder

* CLOCK PHASES
xclk ckp ckn ck2 ck4 alpha<2> alpha<1> alpha<0> cal smp smpn tme tmo tbe<2> tbe<1> tbe<0> tbo<2> tbo<1> tbo<0> rme rmo she<2> she<1> she<0> sho<2> sho<1> sho<0> cke cko vdd vss rx_clk wire={clk_wire}

* TRACK-AND-HOLD
xth padp padn sep sen sop son smp smpn tme tmo tbe<2> tbe<1> tbe<0> tbo<2> tbo<1> tbo<0> rme rmo she<2> she<1> she<0> sho<2> sho<1> sho<0> vcm vdd vss rx_th

* EVEN COMPARATORS
* Comparator c (even k = c + 1, odd k = c - 6) takes ta<3:0> from trim<8c+3:8c> and tb<3:0> from
* trim<8c+7:8c+4>, the order of the logic's trim port. Each is calibrated on its own reference taps.
xcqe1 sep sen t<1> t<7> t<1> t<7> cke cal trim<3> trim<2> trim<1> trim<0> trim<7> trim<6> trim<5> trim<4> qe1 qbe1 vdd vss rx_comp
xcqe2 sep sen t<2> t<6> t<2> t<6> cke cal trim<11> trim<10> trim<9> trim<8> trim<15> trim<14> trim<13> trim<12> qe2 qbe2 vdd vss rx_comp
xcqe3 sep sen t<3> t<5> t<3> t<5> cke cal trim<19> trim<18> trim<17> trim<16> trim<23> trim<22> trim<21> trim<20> qe3 qbe3 vdd vss rx_comp
xcqe4 sep sen t<4> t<4> t<4> t<4> cke cal trim<27> trim<26> trim<25> trim<24> trim<31> trim<30> trim<29> trim<28> qe4 qbe4 vdd vss rx_comp
xcqe5 sep sen t<5> t<3> t<5> t<3> cke cal trim<35> trim<34> trim<33> trim<32> trim<39> trim<38> trim<37> trim<36> qe5 qbe5 vdd vss rx_comp
xcqe6 sep sen t<6> t<2> t<6> t<2> cke cal trim<43> trim<42> trim<41> trim<40> trim<47> trim<46> trim<45> trim<44> qe6 qbe6 vdd vss rx_comp
xcqe7 sep sen t<7> t<1> t<7> t<1> cke cal trim<51> trim<50> trim<49> trim<48> trim<55> trim<54> trim<53> trim<52> qe7 qbe7 vdd vss rx_comp

* ODD COMPARATORS
xcqo1 sop son t<1> t<7> t<1> t<7> cko cal trim<59> trim<58> trim<57> trim<56> trim<63> trim<62> trim<61> trim<60> qo1 qbo1 vdd vss rx_comp
xcqo2 sop son t<2> t<6> t<2> t<6> cko cal trim<67> trim<66> trim<65> trim<64> trim<71> trim<70> trim<69> trim<68> qo2 qbo2 vdd vss rx_comp
xcqo3 sop son t<3> t<5> t<3> t<5> cko cal trim<75> trim<74> trim<73> trim<72> trim<79> trim<78> trim<77> trim<76> qo3 qbo3 vdd vss rx_comp
xcqo4 sop son t<4> t<4> t<4> t<4> cko cal trim<83> trim<82> trim<81> trim<80> trim<87> trim<86> trim<85> trim<84> qo4 qbo4 vdd vss rx_comp
xcqo5 sop son t<5> t<3> t<5> t<3> cko cal trim<91> trim<90> trim<89> trim<88> trim<95> trim<94> trim<93> trim<92> qo5 qbo5 vdd vss rx_comp
xcqo6 sop son t<6> t<2> t<6> t<2> cko cal trim<99> trim<98> trim<97> trim<96> trim<103> trim<102> trim<101> trim<100> qo6 qbo6 vdd vss rx_comp
xcqo7 sop son t<7> t<1> t<7> t<1> cko cal trim<107> trim<106> trim<105> trim<104> trim<111> trim<110>
+ trim<109> trim<108> qo7 qbo7 vdd vss rx_comp

* ESTIMATED WIRE LOADS
* Shared nodes leave rx_th's right edge and run 30 um past the seven comparators of their bank,
* between vss shields like the drawn hold bus, so at its 0.6 fF/um
cw_sep sep vss 18f
cw_sen sen vss 18f
cw_sop sop vss 18f
cw_son son vss 18f
* Ladder taps reach four comparator gates across both banks
cw_t0 t<0> vss 8f
cw_t1 t<1> vss 8f
cw_t2 t<2> vss 8f
cw_t3 t<3> vss 8f
cw_t4 t<4> vss 8f
cw_t5 t<5> vss 8f
cw_t6 t<6> vss 8f
cw_t7 t<7> vss 8f
cw_t8 t<8> vss 8f
* Phase nets from rx_clk, which sits beside rx_th's left edge, to rx_th's pins and to the start of
* each bank gate line, at 0.2 fF/um (a wider line for the master). The comparator clocks cross
* rx_th to the comparators at its right edge.
cw_smp smp vss {clk_wire*5f}
cw_smpn smpn vss {clk_wire*4f}
cw_tme tme vss {clk_wire*6f}
cw_tmo tmo vss {clk_wire*6f}
cw_rme rme vss {clk_wire*6f}
cw_rmo rmo vss {clk_wire*6f}
cw_tbe2 tbe<2> vss {clk_wire*8f}
cw_tbe1 tbe<1> vss {clk_wire*11f}
cw_tbe0 tbe<0> vss {clk_wire*16f}
cw_tbo2 tbo<2> vss {clk_wire*8f}
cw_tbo1 tbo<1> vss {clk_wire*11f}
cw_tbo0 tbo<0> vss {clk_wire*16f}
cw_she2 she<2> vss {clk_wire*8f}
cw_she1 she<1> vss {clk_wire*11f}
cw_she0 she<0> vss {clk_wire*16f}
cw_sho2 sho<2> vss {clk_wire*8f}
cw_sho1 sho<1> vss {clk_wire*11f}
cw_sho0 sho<0> vss {clk_wire*16f}
cw_cke cke vss {clk_wire*33f}
cw_cko cko vss {clk_wire*33f}

.ends
