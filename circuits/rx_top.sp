.subckt rx_top padp padn ckp ckn ck2 ck4 alpha<2> alpha<1> alpha<0> cal sel<2> sel<1> sel<0>
+ trim<111> trim<110> trim<109> trim<108> trim<107> trim<106> trim<105> trim<104> trim<103>
+ trim<102> trim<101> trim<100> trim<99> trim<98> trim<97> trim<96> trim<95> trim<94> trim<93>
+ trim<92> trim<91> trim<90> trim<89> trim<88> trim<87> trim<86> trim<85> trim<84> trim<83> trim<82>
+ trim<81> trim<80> trim<79> trim<78> trim<77> trim<76> trim<75> trim<74> trim<73> trim<72> trim<71>
+ trim<70> trim<69> trim<68> trim<67> trim<66> trim<65> trim<64> trim<63> trim<62> trim<61> trim<60>
+ trim<59> trim<58> trim<57> trim<56> trim<55> trim<54> trim<53> trim<52> trim<51> trim<50> trim<49>
+ trim<48> trim<47> trim<46> trim<45> trim<44> trim<43> trim<42> trim<41> trim<40> trim<39> trim<38>
+ trim<37> trim<36> trim<35> trim<34> trim<33> trim<32> trim<31> trim<30> trim<29> trim<28> trim<27>
+ trim<26> trim<25> trim<24> trim<23> trim<22> trim<21> trim<20> trim<19> trim<18> trim<17> trim<16>
+ trim<15> trim<14> trim<13> trim<12> trim<11> trim<10> trim<9> trim<8> trim<7> trim<6> trim<5>
+ trim<4> trim<3> trim<2> trim<1> trim<0> d<11> d<10> d<9> d<8> d<7> d<6> d<5> d<4> d<3> d<2> d<1>
+ d<0> clk300 vdd vss

* FRONT END
xfe padp padn ckp ckn ck2 ck4 alpha<2> alpha<1> alpha<0> cal trim<111> trim<110> trim<109> trim<108>
+ trim<107> trim<106> trim<105> trim<104> trim<103> trim<102> trim<101> trim<100> trim<99> trim<98>
+ trim<97> trim<96> trim<95> trim<94> trim<93> trim<92> trim<91> trim<90> trim<89> trim<88> trim<87>
+ trim<86> trim<85> trim<84> trim<83> trim<82> trim<81> trim<80> trim<79> trim<78> trim<77> trim<76>
+ trim<75> trim<74> trim<73> trim<72> trim<71> trim<70> trim<69> trim<68> trim<67> trim<66> trim<65>
+ trim<64> trim<63> trim<62> trim<61> trim<60> trim<59> trim<58> trim<57> trim<56> trim<55> trim<54>
+ trim<53> trim<52> trim<51> trim<50> trim<49> trim<48> trim<47> trim<46> trim<45> trim<44> trim<43>
+ trim<42> trim<41> trim<40> trim<39> trim<38> trim<37> trim<36> trim<35> trim<34> trim<33> trim<32>
+ trim<31> trim<30> trim<29> trim<28> trim<27> trim<26> trim<25> trim<24> trim<23> trim<22> trim<21>
+ trim<20> trim<19> trim<18> trim<17> trim<16> trim<15> trim<14> trim<13> trim<12> trim<11> trim<10>
+ trim<9> trim<8> trim<7> trim<6> trim<5> trim<4> trim<3> trim<2> trim<1> trim<0> qe7 qe6 qe5 qe4
+ qe3 qe2 qe1 qo7 qo6 qo5 qo4 qo3 qo2 qo1 cke cko vdd vss rx_fe

* ENCODERS AND DEMUX
xence qe7 qe6 qe5 qe4 qe3 qe2 qe1 sel<2> sel<1> sel<0> de<2> de<1> de<0> vdd vss rx_enc
xenco qo7 qo6 qo5 qo4 qo3 qo2 qo1 sel<2> sel<1> sel<0> do<2> do<1> do<0> vdd vss rx_enc
xdemux de<2> de<1> de<0> do<2> do<1> do<0> cke cko ck4 d<11> d<10> d<9> d<8> d<7> d<6> d<5> d<4> d<3> d<2> d<1> d<0> clk300 vdd vss rx_demux

.ends
