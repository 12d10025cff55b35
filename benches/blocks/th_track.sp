* rx_th tracking residue and settling of main holds and banks
.include ../../circuits/rx_th.sp

* TIMING
* Phase offsets follow the rx_clk gate delay of the corner: 90 ps at slow, and the supply tells the
* corners apart because the header sets nothing else that a deck can read.
.param code=0
.param scale={vdd < 1.17 ? 1 : (vdd < 1.23 ? 0.75 : 0.6)}
.param ui=833.333p per={2*ui} edge=40p
.param t0=2n
.param pulse=0.1 level=0
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4)}
.param tfreeze={90p*scale} tsmp={135p*scale}
.param tshare={180p*scale} tshared={330p*scale}
.param tbtrack={355p*scale} tsmpn={30p*scale}
.param tmreset={760p*scale} tmfree={135p*scale} tmtrack={180p*scale}

* SUPPLIES
* The node is not called vdd: with a .param in the deck, ngspice turns a subcircuit node named
* like a parameter into a new node of its own.
vdd supply 0 {vdd}
vss vss 0 0
vref vref 0 0.3
rvcm vref vcm 25
cvcm vcm 0 5p ; stand-in for the pad's centre-tap decoupling

* SOURCE
* A 25 ohm source per side with 200 fF stands in for the pad's 50 ohm legs, its ESD and the channel.
* Either a one-UI pulse on sample 5 (odd) or a constant level, as the run asks.
vinp inp 0 pwl(0 {0.3+level/2} {t0+4.5*ui-edge/2} {0.3+level/2} {t0+4.5*ui+edge/2} {0.3+level/2+pulse/2}
+ {t0+5.5*ui-edge/2} {0.3+level/2+pulse/2} {t0+5.5*ui+edge/2} {0.3+level/2})
vinn inn 0 pwl(0 {0.3-level/2} {t0+4.5*ui-edge/2} {0.3-level/2} {t0+4.5*ui+edge/2} {0.3-level/2-pulse/2}
+ {t0+5.5*ui-edge/2} {0.3-level/2-pulse/2} {t0+5.5*ui+edge/2} {0.3-level/2})
rsp inp padp 25
rsn inn padn 25
cpadp padp 0 200f
cpadn padn 0 200f

* PHASES
* Every source starts one period early so that the first even sample at t0 is a steady one.
* Delays are the 50 % points less half an edge.
vsmp smpg 0 pulse({vdd} 0 {t0-per-edge/2} edge edge {tsmp-edge} ui)
vsmpn smpng 0 pulse(0 {vdd} {t0-per-edge/2+tsmpn} edge edge {tsmp-edge} ui)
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
vshe2 she2g 0 pulse(0 {vdd*bit2} {t0-per+tshare-edge/2} edge edge {tshared-tshare-edge} per)
vshe1 she1g 0 pulse(0 {vdd*bit1} {t0-per+tshare-edge/2} edge edge {tshared-tshare-edge} per)
vshe0 she0g 0 pulse(0 {vdd*bit0} {t0-per+tshare-edge/2} edge edge {tshared-tshare-edge} per)
vsho2 sho2g 0 pulse(0 {vdd*bit2} {t0-ui+tshare-edge/2} edge edge {tshared-tshare-edge} per)
vsho1 sho1g 0 pulse(0 {vdd*bit1} {t0-ui+tshare-edge/2} edge edge {tshared-tshare-edge} per)
vsho0 sho0g 0 pulse(0 {vdd*bit0} {t0-ui+tshare-edge/2} edge edge {tshared-tshare-edge} per)
rsmp smpg smp 50
rsmpn smpng smpn 50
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
rshe2 she2g she<2> 50
rshe1 she1g she<1> 50
rshe0 she0g she<0> 50
rsho2 sho2g sho<2> 50
rsho1 sho1g sho<1> 50
rsho0 sho0g sho<0> 50

* TRACK-AND-HOLD
xth padp padn sep sen sop son smp smpn tme tmo tbe<2> tbe<1> tbe<0> tbo<2> tbo<1> tbo<0> rme rmo
+ she<2> she<1> she<0> sho<2> sho<1> sho<0> vcm supply vss rx_th

* COMPARATOR INPUT REPLICA
* Seven PMOS input gates per node, drain and source held where the comparator's off-state pair sits.
vcs cs 0 {vdd-0.4}
xcep1 cs sep cs supply sg13_lv_pmos w=2u l=0.13u
xcep2 cs sep cs supply sg13_lv_pmos w=2u l=0.13u
xcep3 cs sep cs supply sg13_lv_pmos w=2u l=0.13u
xcep4 cs sep cs supply sg13_lv_pmos w=2u l=0.13u
xcep5 cs sep cs supply sg13_lv_pmos w=2u l=0.13u
xcep6 cs sep cs supply sg13_lv_pmos w=2u l=0.13u
xcep7 cs sep cs supply sg13_lv_pmos w=2u l=0.13u
xcen1 cs sen cs supply sg13_lv_pmos w=2u l=0.13u
xcen2 cs sen cs supply sg13_lv_pmos w=2u l=0.13u
xcen3 cs sen cs supply sg13_lv_pmos w=2u l=0.13u
xcen4 cs sen cs supply sg13_lv_pmos w=2u l=0.13u
xcen5 cs sen cs supply sg13_lv_pmos w=2u l=0.13u
xcen6 cs sen cs supply sg13_lv_pmos w=2u l=0.13u
xcen7 cs sen cs supply sg13_lv_pmos w=2u l=0.13u
xcop1 cs sop cs supply sg13_lv_pmos w=2u l=0.13u
xcop2 cs sop cs supply sg13_lv_pmos w=2u l=0.13u
xcop3 cs sop cs supply sg13_lv_pmos w=2u l=0.13u
xcop4 cs sop cs supply sg13_lv_pmos w=2u l=0.13u
xcop5 cs sop cs supply sg13_lv_pmos w=2u l=0.13u
xcop6 cs sop cs supply sg13_lv_pmos w=2u l=0.13u
xcop7 cs sop cs supply sg13_lv_pmos w=2u l=0.13u
xcon1 cs son cs supply sg13_lv_pmos w=2u l=0.13u
xcon2 cs son cs supply sg13_lv_pmos w=2u l=0.13u
xcon3 cs son cs supply sg13_lv_pmos w=2u l=0.13u
xcon4 cs son cs supply sg13_lv_pmos w=2u l=0.13u
xcon5 cs son cs supply sg13_lv_pmos w=2u l=0.13u
xcon6 cs son cs supply sg13_lv_pmos w=2u l=0.13u
xcon7 cs son cs supply sg13_lv_pmos w=2u l=0.13u
cwsep sep 0 6f ; estimated wire to the comparators, as in the lane top
cwsen sen 0 6f ; estimated wire to the comparators
cwsop sop 0 6f ; estimated wire to the comparators
cwson son 0 6f ; estimated wire to the comparators

.control
set noaskquit

* PULSE ON SAMPLE 5, CODES 0 AND 7
foreach code 0 7
  alterparam code = $code
  alterparam pulse = 0.1
  alterparam level = 0
  reset
  tran 2p 13.5n 0 10p
  let supply = v(supply)[0]
  let scale = 1
  if supply > 1.17
    let scale = 0.75
  end
  if supply > 1.23
    let scale = 0.6
  end
  let y = vector(14)
  let n = 5
  while n < 14
    let tl = 2n + n*833.333p + 420p*scale
    if n = 5 | n = 7 | n = 9 | n = 11 | n = 13
      meas tran hp find v(sop) at=$&tl
      meas tran hn find v(son) at=$&tl
    else
      meas tran hp find v(sep) at=$&tl
      meas tran hn find v(sen) at=$&tl
    end
    let y[n] = hp - hn
    let n = n + 1
  end
  if $code = 0
    let next_residue = (y[6] - y[12])/(y[5] - y[13])
    let own_residue = (y[7] - y[13])/(y[5] - y[13])
    echo "main_next_residue = $&next_residue"
    echo "main_own_residue = $&own_residue"
  else
    let bank_residue = (y[8] - y[12])/(y[6] - y[12])
    echo "bank_own_residue = $&bank_residue"
  end
  destroy all
end

* CONSTANT INPUT, CODE 7
* Every hold starts each window from vcm, so the error at the freeze is its settling residue. The
* holds are read 25 ps ahead of the master's 50 % point, before its edge begins to bite.
alterparam code = 7
alterparam pulse = 0
alterparam level = 0.1
reset
tran 2p 13.5n 0 10p
let tk = 2n + 10*833.333p - 25p
let tj = tk - 150p
meas tran ap find v(padp) at=$&tk
meas tran an find v(padn) at=$&tk
meas tran mp find v(sep) at=$&tk
meas tran mn find v(sen) at=$&tk
meas tran bp find v(xth.xbe2a.platep) at=$&tk
meas tran bn find v(xth.xbe2a.platen) at=$&tk
meas tran mpj find v(sep) at=$&tj
meas tran mnj find v(sen) at=$&tj
meas tran bpj find v(xth.xbe2a.platep) at=$&tj
meas tran bnj find v(xth.xbe2a.platen) at=$&tj
let pad = ap - an
let main_error = 1 - (mp - mn)/pad
let bank_error = 1 - (bp - bn)/pad
let main_tau = 150/ln((1 - (mpj - mnj)/pad)/main_error)
let bank_tau = 150/ln((1 - (bpj - bnj)/pad)/bank_error)
echo "main_track_error = $&main_error"
echo "bank_track_error = $&bank_error"
echo "main_tau_ps = $&main_tau"
echo "bank_tau_ps = $&bank_tau"
.endc

.end
