* rx_th realised alpha and gain of every code, both parities
.include ../circuits/rx_th.sp

* TIMING
* Phase offsets follow the rx_clk gate delay of the corner: 90 ps at slow, and the supply tells the
* corners apart because the header sets nothing else that a deck can read.
.param code=0
.param scale={vdd < 1.17 ? 1 : (vdd < 1.23 ? 0.75 : 0.6)}
.param ui=833.333p per={2*ui} edge=40p
.param t0=2n
.param amp=0.1
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4)}
.param tfreeze={90p*scale} tsmp={135p*scale}
.param tshare={180p*scale} tshared={330p*scale}
.param tbreset={355p*scale} tbfree={395p*scale} tbtrack={420p*scale}
.param tmreset={760p*scale} tmfree={135p*scale} tmtrack={180p*scale}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.3
rvcm vref vcm 25
cvcm vcm 0 5p ; stand-in for the pad's centre-tap decoupling

* SOURCE
* A 25 ohm source per side with 200 fF stands in for the pad's 50 ohm legs, its ESD and the channel.
* One-UI pulses sit on sample 5 (odd) and sample 10 (even); samples 8 and 9 give the baseline.
vinp inp 0 pwl(0 0.3 {t0+4.5*ui-edge/2} 0.3 {t0+4.5*ui+edge/2} {0.3+amp/2} {t0+5.5*ui-edge/2} {0.3+amp/2} {t0+5.5*ui+edge/2} 0.3
+ {t0+9.5*ui-edge/2} 0.3 {t0+9.5*ui+edge/2} {0.3+amp/2} {t0+10.5*ui-edge/2} {0.3+amp/2} {t0+10.5*ui+edge/2} 0.3)
vinn inn 0 pwl(0 0.3 {t0+4.5*ui-edge/2} 0.3 {t0+4.5*ui+edge/2} {0.3-amp/2} {t0+5.5*ui-edge/2} {0.3-amp/2} {t0+5.5*ui+edge/2} 0.3
+ {t0+9.5*ui-edge/2} 0.3 {t0+9.5*ui+edge/2} {0.3-amp/2} {t0+10.5*ui-edge/2} {0.3-amp/2} {t0+10.5*ui+edge/2} 0.3)
rsp inp padp 25
rsn inn padn 25
cpadp padp 0 200f
cpadn padn 0 200f

* PHASES
* Every source starts one period early so that the first even sample at t0 is a steady one.
* Delays are the 50 % points less half an edge.
vsmp smpg 0 pulse({vdd} 0 {t0-per-edge/2} edge edge {tsmp-edge} ui)
vtme tmeg 0 pulse(0 {vdd} {t0-per+ui+tmtrack-edge/2} edge edge {per-ui-tmtrack+tfreeze-edge} per)
vtmo tmog 0 pulse(0 {vdd} {t0-per+2*ui+tmtrack-edge/2} edge edge {per-ui-tmtrack+tfreeze-edge} per)
vrme rmeg 0 pulse(0 {vdd} {t0-per+tmreset-edge/2} edge edge {ui+tmfree-tmreset-edge} per)
vrmo rmog 0 pulse(0 {vdd} {t0-ui+tmreset-edge/2} edge edge {ui+tmfree-tmreset-edge} per)
vtbe2 tbe2g 0 pulse(0 {vdd*bit2} {t0-ui+tbtrack-edge/2} edge edge {ui-tbtrack+tfreeze-edge} per)
vtbe1 tbe1g 0 pulse(0 {vdd*bit1} {t0-ui+tbtrack-edge/2} edge edge {ui-tbtrack+tfreeze-edge} per)
vtbe0 tbe0g 0 pulse(0 {vdd*bit0} {t0-ui+tbtrack-edge/2} edge edge {ui-tbtrack+tfreeze-edge} per)
vtbo2 tbo2g 0 pulse(0 {vdd*bit2} {t0-per+tbtrack-edge/2} edge edge {ui-tbtrack+tfreeze-edge} per)
vtbo1 tbo1g 0 pulse(0 {vdd*bit1} {t0-per+tbtrack-edge/2} edge edge {ui-tbtrack+tfreeze-edge} per)
vtbo0 tbo0g 0 pulse(0 {vdd*bit0} {t0-per+tbtrack-edge/2} edge edge {ui-tbtrack+tfreeze-edge} per)
vrbe rbeg 0 pulse(0 {vdd} {t0-ui+tbreset-edge/2} edge edge {tbfree-tbreset-edge} per)
vrbo rbog 0 pulse(0 {vdd} {t0-per+tbreset-edge/2} edge edge {tbfree-tbreset-edge} per)
vshe2 she2g 0 pulse(0 {vdd*bit2} {t0-per+tshare-edge/2} edge edge {tshared-tshare-edge} per)
vshe1 she1g 0 pulse(0 {vdd*bit1} {t0-per+tshare-edge/2} edge edge {tshared-tshare-edge} per)
vshe0 she0g 0 pulse(0 {vdd*bit0} {t0-per+tshare-edge/2} edge edge {tshared-tshare-edge} per)
vsho2 sho2g 0 pulse(0 {vdd*bit2} {t0-ui+tshare-edge/2} edge edge {tshared-tshare-edge} per)
vsho1 sho1g 0 pulse(0 {vdd*bit1} {t0-ui+tshare-edge/2} edge edge {tshared-tshare-edge} per)
vsho0 sho0g 0 pulse(0 {vdd*bit0} {t0-ui+tshare-edge/2} edge edge {tshared-tshare-edge} per)
rsmp smpg smp 50
rtme tmeg tme 50
rtmo tmog tmo 50
rrme rmeg rme 50
rrmo rmog rmo 50
rtbe2 tbe2g tbe<2> 50
rtbe1 tbe1g tbe<1> 50
rtbe0 tbe0g tbe<0> 50
rtbo2 tbo2g tbo<2> 50
rtbo1 tbo1g tbo<1> 50
rtbo0 tbo0g tbo<0> 50
rrbe rbeg rbe 50
rrbo rbog rbo 50
rshe2 she2g she<2> 50
rshe1 she1g she<1> 50
rshe0 she0g she<0> 50
rsho2 sho2g sho<2> 50
rsho1 sho1g sho<1> 50
rsho0 sho0g sho<0> 50

* TRACK-AND-HOLD
xth padp padn sep sen sop son smp tme tmo tbe<2> tbe<1> tbe<0> tbo<2> tbo<1> tbo<0> rme rmo rbe rbo
+ she<2> she<1> she<0> sho<2> sho<1> sho<0> vcm vdd vss rx_th

* COMPARATOR INPUT REPLICA
* Seven PMOS input gates per node, drain and source held where the comparator's off-state pair sits.
vcs cs 0 {vdd-0.4}
xcep1 cs sep cs vdd sg13_lv_pmos w=2u l=0.13u
xcep2 cs sep cs vdd sg13_lv_pmos w=2u l=0.13u
xcep3 cs sep cs vdd sg13_lv_pmos w=2u l=0.13u
xcep4 cs sep cs vdd sg13_lv_pmos w=2u l=0.13u
xcep5 cs sep cs vdd sg13_lv_pmos w=2u l=0.13u
xcep6 cs sep cs vdd sg13_lv_pmos w=2u l=0.13u
xcep7 cs sep cs vdd sg13_lv_pmos w=2u l=0.13u
xcen1 cs sen cs vdd sg13_lv_pmos w=2u l=0.13u
xcen2 cs sen cs vdd sg13_lv_pmos w=2u l=0.13u
xcen3 cs sen cs vdd sg13_lv_pmos w=2u l=0.13u
xcen4 cs sen cs vdd sg13_lv_pmos w=2u l=0.13u
xcen5 cs sen cs vdd sg13_lv_pmos w=2u l=0.13u
xcen6 cs sen cs vdd sg13_lv_pmos w=2u l=0.13u
xcen7 cs sen cs vdd sg13_lv_pmos w=2u l=0.13u
xcop1 cs sop cs vdd sg13_lv_pmos w=2u l=0.13u
xcop2 cs sop cs vdd sg13_lv_pmos w=2u l=0.13u
xcop3 cs sop cs vdd sg13_lv_pmos w=2u l=0.13u
xcop4 cs sop cs vdd sg13_lv_pmos w=2u l=0.13u
xcop5 cs sop cs vdd sg13_lv_pmos w=2u l=0.13u
xcop6 cs sop cs vdd sg13_lv_pmos w=2u l=0.13u
xcop7 cs sop cs vdd sg13_lv_pmos w=2u l=0.13u
xcon1 cs son cs vdd sg13_lv_pmos w=2u l=0.13u
xcon2 cs son cs vdd sg13_lv_pmos w=2u l=0.13u
xcon3 cs son cs vdd sg13_lv_pmos w=2u l=0.13u
xcon4 cs son cs vdd sg13_lv_pmos w=2u l=0.13u
xcon5 cs son cs vdd sg13_lv_pmos w=2u l=0.13u
xcon6 cs son cs vdd sg13_lv_pmos w=2u l=0.13u
xcon7 cs son cs vdd sg13_lv_pmos w=2u l=0.13u
cwsep sep 0 6f ; estimated wire to the comparators, as in the lane top
cwsen sen 0 6f ; estimated wire to the comparators
cwsop sop 0 6f ; estimated wire to the comparators
cwson son 0 6f ; estimated wire to the comparators

.control
set noaskquit
let worst = 0
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  tran 2p 12n 0 10p

  * shared nodes when the comparators fire
  let supply = v(vdd)[0]
  let scale = 1
  if supply > 1.17
    let scale = 0.75
  end
  if supply > 1.23
    let scale = 0.6
  end
  * A measure that fails leaves its preset in place, which spoils alpha_error rather than passing.
  let ybop = 1
  let ybon = 0
  let yaep = 1
  let yaen = 0
  let yzep = 1
  let yzen = 0
  let yzop = 1
  let yzon = 0
  let ybep = 1
  let yben = 0
  let yaop = 1
  let yaon = 0
  let ae = 99
  let ao = 99
  let at5 = 2n + 5*833.333p + 420p*scale
  let at6 = at5 + 833.333p
  let at8 = at5 + 3*833.333p
  let at9 = at5 + 4*833.333p
  let at10 = at5 + 5*833.333p
  let at11 = at5 + 6*833.333p
  meas tran ybop find v(sop) at=$&at5
  meas tran ybon find v(son) at=$&at5
  meas tran yaep find v(sep) at=$&at6
  meas tran yaen find v(sen) at=$&at6
  meas tran yzep find v(sep) at=$&at8
  meas tran yzen find v(sen) at=$&at8
  meas tran yzop find v(sop) at=$&at9
  meas tran yzon find v(son) at=$&at9
  meas tran ybep find v(sep) at=$&at10
  meas tran yben find v(sen) at=$&at10
  meas tran yaop find v(sop) at=$&at11
  meas tran yaon find v(son) at=$&at11
  let mid10 = 2n + 10*833.333p
  meas tran inp10 find v(inp) at=$&mid10
  meas tran inn10 find v(inn) at=$&mid10

  * alpha and gain, baseline taken off
  let base_even = yzep - yzen
  let base_odd = yzop - yzon
  let now_even = ybep - yben - base_even
  let now_odd = ybop - ybon - base_odd
  let ae = -(yaep - yaen - base_even)/now_even
  let ao = -(yaop - yaon - base_odd)/now_odd
  let ge = now_even/(inp10 - inn10)
  let go = now_odd/(inp10 - inn10)
  echo "alpha_c$code = $&ae"
  echo "alpha_o$code = $&ao"
  echo "gain_c$code = $&ge"
  echo "gain_o$code = $&go"
  let common_mode = (yzep + yzen)/2
  echo "common_mode_c$code = $&common_mode"
  let ee = abs(ae - $code/8)
  let eo = abs(ao - $code/8)
  if ee > const.worst
    let const.worst = ee
  end
  if eo > const.worst
    let const.worst = eo
  end
  destroy all
end
echo "alpha_error = $&const.worst"
.endc

.end
