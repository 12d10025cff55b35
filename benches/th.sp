th realised alpha and gain of every code, rx_th in place behind the pad with rx_clk and its comparators
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/rx_pad.sp
.include ../circuits/rx_ladder.sp
.include ../circuits/rx_clk.sp
.include ../circuits/rx_th.sp
.include ../circuits/rx_comp.sp
.include ../circuits/rx_fe.sp
.include tx.sp

.param code=0

* rx_clk's estimated wiring, raised for the stress runs
.param clk_wire=1
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4)}

* SUPPLY
* Board decoupling as in the lane. An ideal source stalled the fast corner on a clock edge.
* The node is not called vdd: with a .param in the deck, ngspice turns a subcircuit node named
* like a parameter into a new node of its own.
vsupply board 0 {vdd}
rsupply board supply 0.2
csupply supply 0 100p

* PHASES
* ckp rises first at 1e-09 s with ck2, so ckp edge k starts sample k and even k is an even sample.
Vemf_ckp emf_ckp 0 PULSE(0 {vdd} 1e-09 4e-11 4e-11 3.7666666666666666e-10 8.333333333333334e-10)
Vemf_ckn emf_ckn 0 PULSE({vdd} 0 1e-09 4e-11 4e-11 3.7666666666666666e-10 8.333333333333334e-10)
Vemf_ck2 emf_ck2 0 PULSE(0 {vdd} 1e-09 4e-11 4e-11 7.933333333333334e-10 1.6666666666666667e-09)
Vemf_ck4 emf_ck4 0 PULSE(0 {vdd} 1e-09 4e-11 4e-11 1.6266666666666666e-09 3.3333333333333334e-09)
Xsrc_ckp emf_ckp ckp bench_clk
Xsrc_ckn emf_ckn ckn bench_clk
Xsrc_ck2 emf_ck2 ck2 bench_clk
Xsrc_ck4 emf_ck4 ck4 bench_clk

* TRANSMITTER
* EMF at the pad's own common mode. A 0.2 V differential pulse is held for one UI around sample
* 4 (even) and sample 9 (odd), each centred on the instant that the master opens. They are five
* samples apart, so that what a bank keeps from its share reaches no sample that is read. The code
* needs two captures in rx_clk, which samples 0 to 3 give.
vemfp emfp 0 PWL(0.0 {vdd/4+0.0} 4.046666666666667e-09 {vdd/4+0.0} 4.086666666666667e-09 {vdd/4+0.1}
+ 4.8800000000000005e-09 {vdd/4+0.1} 4.92e-09 {vdd/4+0.0} 8.213333333333335e-09 {vdd/4+0.0}
+ 8.253333333333335e-09 {vdd/4+0.1} 9.046666666666669e-09 {vdd/4+0.1}
+ 9.08666666666667e-09 {vdd/4+0.0})
vemfn emfn 0 PWL(0.0 {vdd/4-0.0} 4.046666666666667e-09 {vdd/4-0.0} 4.086666666666667e-09 {vdd/4-0.1}
+ 4.8800000000000005e-09 {vdd/4-0.1} 4.92e-09 {vdd/4-0.0} 8.213333333333335e-09 {vdd/4-0.0}
+ 8.253333333333335e-09 {vdd/4-0.1} 9.046666666666669e-09 {vdd/4-0.1}
+ 9.08666666666667e-09 {vdd/4-0.0})
xtx emfp emfn padp padn bench_tx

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
+ qe3 qe2 qe1 qo7 qo6 qo5 qo4 qo3 qo2 qo1 cke cko supply 0 rx_fe clk_wire={clk_wire}

* CONTROLS
* The logic's lines through 1 kohm each: the code static for the whole run, cal and every trim low
valpha2 alpha_level2 0 {bit2*vdd}
valpha1 alpha_level1 0 {bit1*vdd}
valpha0 alpha_level0 0 {bit0*vdd}
ralpha2 alpha_level2 alpha<2> 1k
ralpha1 alpha_level1 alpha<1> 1k
ralpha0 alpha_level0 alpha<0> 1k
vlow low 0 0
rcal low cal 1k
rtrim111 low trim<111> 1k
rtrim110 low trim<110> 1k
rtrim109 low trim<109> 1k
rtrim108 low trim<108> 1k
rtrim107 low trim<107> 1k
rtrim106 low trim<106> 1k
rtrim105 low trim<105> 1k
rtrim104 low trim<104> 1k
rtrim103 low trim<103> 1k
rtrim102 low trim<102> 1k
rtrim101 low trim<101> 1k
rtrim100 low trim<100> 1k
rtrim99 low trim<99> 1k
rtrim98 low trim<98> 1k
rtrim97 low trim<97> 1k
rtrim96 low trim<96> 1k
rtrim95 low trim<95> 1k
rtrim94 low trim<94> 1k
rtrim93 low trim<93> 1k
rtrim92 low trim<92> 1k
rtrim91 low trim<91> 1k
rtrim90 low trim<90> 1k
rtrim89 low trim<89> 1k
rtrim88 low trim<88> 1k
rtrim87 low trim<87> 1k
rtrim86 low trim<86> 1k
rtrim85 low trim<85> 1k
rtrim84 low trim<84> 1k
rtrim83 low trim<83> 1k
rtrim82 low trim<82> 1k
rtrim81 low trim<81> 1k
rtrim80 low trim<80> 1k
rtrim79 low trim<79> 1k
rtrim78 low trim<78> 1k
rtrim77 low trim<77> 1k
rtrim76 low trim<76> 1k
rtrim75 low trim<75> 1k
rtrim74 low trim<74> 1k
rtrim73 low trim<73> 1k
rtrim72 low trim<72> 1k
rtrim71 low trim<71> 1k
rtrim70 low trim<70> 1k
rtrim69 low trim<69> 1k
rtrim68 low trim<68> 1k
rtrim67 low trim<67> 1k
rtrim66 low trim<66> 1k
rtrim65 low trim<65> 1k
rtrim64 low trim<64> 1k
rtrim63 low trim<63> 1k
rtrim62 low trim<62> 1k
rtrim61 low trim<61> 1k
rtrim60 low trim<60> 1k
rtrim59 low trim<59> 1k
rtrim58 low trim<58> 1k
rtrim57 low trim<57> 1k
rtrim56 low trim<56> 1k
rtrim55 low trim<55> 1k
rtrim54 low trim<54> 1k
rtrim53 low trim<53> 1k
rtrim52 low trim<52> 1k
rtrim51 low trim<51> 1k
rtrim50 low trim<50> 1k
rtrim49 low trim<49> 1k
rtrim48 low trim<48> 1k
rtrim47 low trim<47> 1k
rtrim46 low trim<46> 1k
rtrim45 low trim<45> 1k
rtrim44 low trim<44> 1k
rtrim43 low trim<43> 1k
rtrim42 low trim<42> 1k
rtrim41 low trim<41> 1k
rtrim40 low trim<40> 1k
rtrim39 low trim<39> 1k
rtrim38 low trim<38> 1k
rtrim37 low trim<37> 1k
rtrim36 low trim<36> 1k
rtrim35 low trim<35> 1k
rtrim34 low trim<34> 1k
rtrim33 low trim<33> 1k
rtrim32 low trim<32> 1k
rtrim31 low trim<31> 1k
rtrim30 low trim<30> 1k
rtrim29 low trim<29> 1k
rtrim28 low trim<28> 1k
rtrim27 low trim<27> 1k
rtrim26 low trim<26> 1k
rtrim25 low trim<25> 1k
rtrim24 low trim<24> 1k
rtrim23 low trim<23> 1k
rtrim22 low trim<22> 1k
rtrim21 low trim<21> 1k
rtrim20 low trim<20> 1k
rtrim19 low trim<19> 1k
rtrim18 low trim<18> 1k
rtrim17 low trim<17> 1k
rtrim16 low trim<16> 1k
rtrim15 low trim<15> 1k
rtrim14 low trim<14> 1k
rtrim13 low trim<13> 1k
rtrim12 low trim<12> 1k
rtrim11 low trim<11> 1k
rtrim10 low trim<10> 1k
rtrim9 low trim<9> 1k
rtrim8 low trim<8> 1k
rtrim7 low trim<7> 1k
rtrim6 low trim<6> 1k
rtrim5 low trim<5> 1k
rtrim4 low trim<4> 1k
rtrim3 low trim<3> 1k
rtrim2 low trim<2> 1k
rtrim1 low trim<1> 1k
rtrim0 low trim<0> 1k

* ENCODER INPUTS
cqe7 qe7 0 4f
cqe6 qe6 0 4f
cqe5 qe5 0 4f
cqe4 qe4 0 4f
cqe3 qe3 0 4f
cqe2 qe2 0 4f
cqe1 qe1 0 4f
cqo7 qo7 0 4f
cqo6 qo6 0 4f
cqo5 qo5 0 4f
cqo4 qo4 0 4f
cqo3 qo3 0 4f
cqo2 qo2 0 4f
cqo1 qo1 0 4f

* START-UP
* The latches of rx_clk defeat gmin and source stepping, so the operating point comes from a short
* transient with the pads, the centre tap and the ladder taps set where the dividers hold them.
.ic v(padp)={vdd/4} v(padn)={vdd/4} v(xfe.vcm)={vdd/4} v(xfe.t<0>)={vdd/4+(0-4)*vdd/60}
+ v(xfe.t<1>)={vdd/4+(1-4)*vdd/60} v(xfe.t<2>)={vdd/4+(2-4)*vdd/60} v(xfe.t<3>)={vdd/4+(3-4)*vdd/60}
+ v(xfe.t<4>)={vdd/4+(4-4)*vdd/60} v(xfe.t<5>)={vdd/4+(5-4)*vdd/60} v(xfe.t<6>)={vdd/4+(6-4)*vdd/60}
+ v(xfe.t<7>)={vdd/4+(7-4)*vdd/60} v(xfe.t<8>)={vdd/4+(8-4)*vdd/60}
.options klu
.save v(supply) v(padp) v(padn) v(xfe.vcm) v(xfe.smp) v(cke) v(cko) v(xfe.sep) v(xfe.sen) v(xfe.sop)
+ v(xfe.son)

.control
set noaskquit
let worst = 0
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  optran 0 0 0 10p 3n 0
  tran 5p 1.0083333333333334e-08 0 10p

  * Samples from the master's opening: the pad 50 ps before it, the shared node of the sample's
  * parity and its common mode at the next rising edge of that parity's comparator clock.
  let half = v(supply)[0]/2
  let y = vector(11)
  let pad = vector(11)
  let common = vector(11)
  compose reads values 2 3 4 5 6 7 9 10
  compose odd values 0 1 0 1 0 1 1 0
  let i = 0
  while i < 8
    let s = reads[i]
    let after = 1e-09 + s*8.333333333333334e-10
    meas tran opening when v(xfe.smp)=$&half fall=1 td=$&after
    let before = opening - 50p
    meas tran padp_level find v(padp) at=$&before
    meas tran padn_level find v(padn) at=$&before
    if odd[i] = 0
      meas tran decision when v(cke)=$&half rise=1 td=$&opening
      meas tran plus find v(xfe.sep) at=$&decision
      meas tran minus find v(xfe.sen) at=$&decision
    else
      meas tran decision when v(cko)=$&half rise=1 td=$&opening
      meas tran plus find v(xfe.sop) at=$&decision
      meas tran minus find v(xfe.son) at=$&decision
    end
    meas tran centre find v(xfe.vcm) at=$&decision
    let y[s] = plus - minus
    let pad[s] = padp_level - padn_level
    let common[s] = (plus + minus)/2 - centre
    let i = i + 1
  end

  * alpha and gain per parity, baseline taken off
  let gain_even = (y[4] - y[2])/(pad[4] - pad[2])
  let gain_odd = (y[9] - y[3])/(pad[9] - pad[3])
  let alpha_even = -(y[10] - y[2])/(pad[9] - pad[3])/gain_even
  let alpha_odd = -(y[5] - y[3])/(pad[4] - pad[2])/gain_odd
  let cm_even = 1000*common[6]
  let cm_odd = 1000*common[7]
  if abs(pad[4] - pad[2]) < 0.05 | abs(pad[9] - pad[3]) < 0.05
    echo "Error: a pulse did not reach the pads"
  end
  echo "alpha_even_c$code = $&alpha_even"
  echo "alpha_odd_c$code = $&alpha_odd"
  echo "gain_even_c$code = $&gain_even"
  echo "gain_odd_c$code = $&gain_odd"
  echo "cm_even_mv_c$code = $&cm_even"
  echo "cm_odd_mv_c$code = $&cm_odd"
  let miss_even = abs(alpha_even - $code/8)
  let miss_odd = abs(alpha_odd - $code/8)
  if miss_even > const.worst
    let const.worst = miss_even
  end
  if miss_odd > const.worst
    let const.worst = miss_odd
  end
  destroy all
end
echo "alpha_error = $&const.worst"
.endc

.end
