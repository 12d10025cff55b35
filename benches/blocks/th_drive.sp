* rx_th gate capacitance of every control net
.include ../../circuits/rx_th.sp

.param edge=40p step=1n

* SUPPLIES AND INPUT
* The node is not called vdd: with a .param in the deck, ngspice turns a subcircuit node named
* like a parameter into a new node of its own.
vdd supply 0 {vdd}
vss vss 0 0
vref vref 0 0.3
rvcm vref vcm 25
cvcm vcm 0 5p ; stand-in for the pad's centre-tap decoupling
vin in 0 0.3
rsp in padp 25 ; 25 ohm per side stands in for the pad's 50 ohm legs and the channel
rsn in padn 25

* PHASES
* Resets and the master start on, so every node sits at vcm. Each net in turn makes one edge across
* the full supply, and the charge that its source delivers over that edge, divided by vdd, is the
* capacitance its driver sees.

vsmp smpg 0 pwl(0 {vdd} {1*step} {vdd} {1*step+edge} 0)
rsmp smpg smp 50
vtme tmeg 0 pwl(0 0 {2*step} 0 {2*step+edge} {vdd})
rtme tmeg tme 50
vtmo tmog 0 pwl(0 0 {3*step} 0 {3*step+edge} {vdd})
rtmo tmog tmo 50
vtbe2 tbe2g 0 pwl(0 0 {4*step} 0 {4*step+edge} {vdd})
rtbe2 tbe2g tbe<2> 50
vtbe1 tbe1g 0 pwl(0 0 {5*step} 0 {5*step+edge} {vdd})
rtbe1 tbe1g tbe<1> 50
vtbe0 tbe0g 0 pwl(0 0 {6*step} 0 {6*step+edge} {vdd})
rtbe0 tbe0g tbe<0> 50
vtbo2 tbo2g 0 pwl(0 0 {7*step} 0 {7*step+edge} {vdd})
rtbo2 tbo2g tbo<2> 50
vtbo1 tbo1g 0 pwl(0 0 {8*step} 0 {8*step+edge} {vdd})
rtbo1 tbo1g tbo<1> 50
vtbo0 tbo0g 0 pwl(0 0 {9*step} 0 {9*step+edge} {vdd})
rtbo0 tbo0g tbo<0> 50
vrme rmeg 0 pwl(0 {vdd} {10*step} {vdd} {10*step+edge} 0)
rrme rmeg rme 50
vrmo rmog 0 pwl(0 {vdd} {11*step} {vdd} {11*step+edge} 0)
rrmo rmog rmo 50
vsmpn smpng 0 pwl(0 0 {12*step} 0 {12*step+edge} {vdd})
rsmpn smpng smpn 50
vshe2 she2g 0 pwl(0 0 {14*step} 0 {14*step+edge} {vdd})
rshe2 she2g she<2> 50
vshe1 she1g 0 pwl(0 0 {15*step} 0 {15*step+edge} {vdd})
rshe1 she1g she<1> 50
vshe0 she0g 0 pwl(0 0 {16*step} 0 {16*step+edge} {vdd})
rshe0 she0g she<0> 50
vsho2 sho2g 0 pwl(0 0 {17*step} 0 {17*step+edge} {vdd})
rsho2 sho2g sho<2> 50
vsho1 sho1g 0 pwl(0 0 {18*step} 0 {18*step+edge} {vdd})
rsho1 sho1g sho<1> 50
vsho0 sho0g 0 pwl(0 0 {19*step} 0 {19*step+edge} {vdd})
rsho0 sho0g sho<0> 50

* TRACK-AND-HOLD
xth padp padn sep sen sop son smp smpn tme tmo tbe<2> tbe<1> tbe<0> tbo<2> tbo<1> tbo<0> rme rmo
+ she<2> she<1> she<0> sho<2> sho<1> sho<0> vcm supply vss rx_th

* COMPARATOR INPUT REPLICA
* Seven PMOS input gates per node, drain and source held where the comparator's off-state pair sits.
vcs cs 0 {vdd-0.4}
xcsep cs sep cs supply sg13_lv_pmos w=2u l=0.13u m=7
xcsen cs sen cs supply sg13_lv_pmos w=2u l=0.13u m=7
xcsop cs sop cs supply sg13_lv_pmos w=2u l=0.13u m=7
xcson cs son cs supply sg13_lv_pmos w=2u l=0.13u m=7
cwsep sep 0 6f ; estimated wire to the comparators, as in the lane top
cwsen sen 0 6f ; estimated wire to the comparators
cwsop sop 0 6f ; estimated wire to the comparators
cwson son 0 6f ; estimated wire to the comparators

.tran 1p {20*step}

* CHARGE PER EDGE
.meas tran q_smp integ i(vsmp) from={1*step-1p} to={1*step+600p}
.meas tran c_smp param='abs(q_smp)/vdd'
.meas tran q_tme integ i(vtme) from={2*step-1p} to={2*step+600p}
.meas tran c_tme param='abs(q_tme)/vdd'
.meas tran q_tmo integ i(vtmo) from={3*step-1p} to={3*step+600p}
.meas tran c_tmo param='abs(q_tmo)/vdd'
.meas tran q_tbe2 integ i(vtbe2) from={4*step-1p} to={4*step+600p}
.meas tran c_tbe2 param='abs(q_tbe2)/vdd'
.meas tran q_tbe1 integ i(vtbe1) from={5*step-1p} to={5*step+600p}
.meas tran c_tbe1 param='abs(q_tbe1)/vdd'
.meas tran q_tbe0 integ i(vtbe0) from={6*step-1p} to={6*step+600p}
.meas tran c_tbe0 param='abs(q_tbe0)/vdd'
.meas tran q_tbo2 integ i(vtbo2) from={7*step-1p} to={7*step+600p}
.meas tran c_tbo2 param='abs(q_tbo2)/vdd'
.meas tran q_tbo1 integ i(vtbo1) from={8*step-1p} to={8*step+600p}
.meas tran c_tbo1 param='abs(q_tbo1)/vdd'
.meas tran q_tbo0 integ i(vtbo0) from={9*step-1p} to={9*step+600p}
.meas tran c_tbo0 param='abs(q_tbo0)/vdd'
.meas tran q_rme integ i(vrme) from={10*step-1p} to={10*step+600p}
.meas tran c_rme param='abs(q_rme)/vdd'
.meas tran q_rmo integ i(vrmo) from={11*step-1p} to={11*step+600p}
.meas tran c_rmo param='abs(q_rmo)/vdd'
.meas tran q_smpn integ i(vsmpn) from={12*step-1p} to={12*step+600p}
.meas tran c_smpn param='abs(q_smpn)/vdd'
.meas tran q_she2 integ i(vshe2) from={14*step-1p} to={14*step+600p}
.meas tran c_she2 param='abs(q_she2)/vdd'
.meas tran q_she1 integ i(vshe1) from={15*step-1p} to={15*step+600p}
.meas tran c_she1 param='abs(q_she1)/vdd'
.meas tran q_she0 integ i(vshe0) from={16*step-1p} to={16*step+600p}
.meas tran c_she0 param='abs(q_she0)/vdd'
.meas tran q_sho2 integ i(vsho2) from={17*step-1p} to={17*step+600p}
.meas tran c_sho2 param='abs(q_sho2)/vdd'
.meas tran q_sho1 integ i(vsho1) from={18*step-1p} to={18*step+600p}
.meas tran c_sho1 param='abs(q_sho1)/vdd'
.meas tran q_sho0 integ i(vsho0) from={19*step-1p} to={19*step+600p}
.meas tran c_sho0 param='abs(q_sho0)/vdd'

.end
