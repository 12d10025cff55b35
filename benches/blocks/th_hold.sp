* rx_th hold gain and tracking distortion at 591 MHz, alpha 0
.include ../../circuits/rx_th.sp

* TIMING
* Phase offsets follow the rx_clk gate delay of the corner: 90 ps at slow, and the supply tells the
* corners apart because the header sets nothing else that a deck can read.
.param code=0
.param scale={vdd < 1.17 ? 1 : (vdd < 1.23 ? 0.75 : 0.6)}
.param ui=833.333p per={2*ui} edge=40p
.param t0=2n
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4)}
.param tfreeze={90p*scale} tsmp={135p*scale}
.param tshare={180p*scale} tshared={330p*scale}
.param tbtrack={355p*scale} tsmpn={30p*scale}
.param tmreset={760p*scale} tmfree={135p*scale} tmtrack={180p*scale}

.param ftone={63/128*1.2g} amp=0.144 phase=0.3
.param late=0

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
* The tone is 0.9 of full scale at 63/128 of the sample rate, so 128 samples hold whole cycles.
vinp inp 0 sin(0.3 {amp/2} {ftone} 0 0 {phase*180/3.14159265})
vinn inn 0 sin(0.3 {-amp/2} {ftone} 0 0 {phase*180/3.14159265})
rsp inp padp 25
rsn inn padn 25
cpadp padp 0 200f
cpadn padn 0 200f

* PHASES
* Every source starts one period early so that the first even sample at t0 is a steady one.
* Delays are the 50 % points less half an edge.
vsmp smpg 0 pulse({vdd} 0 {t0-per-edge/2} edge edge {tsmp-edge} ui)
vsmpn smpng 0 pulse(0 {vdd} {t0-per-edge/2+tsmpn} edge edge {tsmp-edge} ui)
vtme tmeg 0 pulse(0 {vdd} {t0-per+ui+tmtrack-edge/2+late} edge edge {per-ui-tmtrack+tfreeze-edge} per)
vtmo tmog 0 pulse(0 {vdd} {t0-per+2*ui+tmtrack-edge/2} edge edge {per-ui-tmtrack+tfreeze-edge} per)
vrme rmeg 0 pulse(0 {vdd} {t0-per+tmreset-edge/2} edge edge {ui+tmfree-tmreset-edge} per)
vrmo rmog 0 pulse(0 {vdd} {t0-ui+tmreset-edge/2} edge edge {ui+tmfree-tmreset-edge} per)
vtbe2 tbe2g 0 pulse(0 {vdd*bit2} {t0-ui+tbtrack-edge/2+late} edge edge {ui-tbtrack+tfreeze-edge} per)
vtbe1 tbe1g 0 pulse(0 {vdd*bit1} {t0-ui+tbtrack-edge/2+late} edge edge {ui-tbtrack+tfreeze-edge} per)
vtbe0 tbe0g 0 pulse(0 {vdd*bit0} {t0-ui+tbtrack-edge/2+late} edge edge {ui-tbtrack+tfreeze-edge} per)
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
foreach late 0 30p
  alterparam late = $late
  reset
  tran 2p 109n 0 10p

  let supply = v(supply)[0]
  let scale = 1
  if supply > 1.17
    let scale = 0.75
  end
  if supply > 1.23
    let scale = 0.6
  end

  * held samples, even ones on sep/sen and odd ones on sop/son
  * The pad is read 150 ps ahead of each instant, clear of the master's kick. Whole cycles make the
  * amplitude independent of that phase, and the phase is corrected for it.
  let held = vector(128)
  let pad = vector(128)
  let parity = vector(128)
  let k = 0
  while k < 128
    let tk = 2n + k*833.333p
    let tp = tk - 150p
    let tl = tk + 420p*scale
    meas tran ap find v(padp) at=$&tp
    meas tran an find v(padn) at=$&tp
    let pad[k] = ap - an
    if parity[k] = 0
      meas tran hp find v(sep) at=$&tl
      meas tran hn find v(sen) at=$&tl
    else
      meas tran hp find v(sop) at=$&tl
      meas tran hn find v(son) at=$&tl
    end
    let held[k] = hp - hn
    let k = k + 1
    if k < 128
      let parity[k] = 1 - parity[k-1]
    end
  end

  * fit of whole cycles, one offset and one phase per parity
  let omega = 2*pi*590.625e6
  let arg = 2*pi*63/128*vector(128)
  let even = 1 - parity
  let hs = 2*mean(held*sin(arg))
  let hc = 2*mean(held*cos(arg))
  let ps = 2*mean(pad*sin(arg))
  let pc = 2*mean(pad*cos(arg))
  let even_mean = 2*mean(held*even)
  let odd_mean = 2*mean(held*parity)
  let residue = held - hs*sin(arg) - hc*cos(arg) - even_mean*even - odd_mean*parity
  let pad_phase = ph(ps + j(pc))
  let even_phase = ph(4*mean(held*even*sin(arg)) + j(4*mean(held*even*cos(arg))))
  let odd_phase = ph(4*mean(held*parity*sin(arg)) + j(4*mean(held*parity*cos(arg))))
  let aperture_even = 1e12*(even_phase - pad_phase)/omega - 150
  let aperture_odd = 1e12*(odd_phase - pad_phase)/omega - 150
  let skew = aperture_even - aperture_odd
  if $late = 0
    let hold_gain = sqrt(hs^2 + hc^2)/sqrt(ps^2 + pc^2)
    let pad_amplitude = sqrt(ps^2 + pc^2)
    let tracking_sndr_db = 10*log10((hs^2 + hc^2)/2/mean(residue^2))
    echo "hold_gain = $&hold_gain"
    echo "pad_amplitude = $&pad_amplitude"
    echo "tracking_sndr_db = $&tracking_sndr_db"
    echo "aperture_even_ps = $&aperture_even"
    echo "aperture_odd_ps = $&aperture_odd"
    echo "skew_ps = $&skew"
  else
    echo "skew_even_slave_late_ps = $&skew"
  end
  destroy all
end
.endc

.end
