rl differential return loss of rx_pad with rx_th tracking behind it

.include ../circuits/rx_pad.sp
.include ../circuits/rx_th.sp

vdd vdd 0 {vdd}
vss vss 0 0

* PORTS
* 50 ohm per side with EMF +1 and -1. The DC level matches the centre tap to keep the operating point.
vsp sp 0 dc {vdd/4} ac 1
vsn sn 0 dc {vdd/4} ac 1 180
rsp sp padp 50
rsn sn padn 50

xdut padp padn vcm vdd vss rx_pad

* TRACKING LOAD
* rx_th in its heaviest tracking state, gates static: the master on and its dummies off, Me and all
* seven units of Be (code 7) tracking, Mo and Bo holding, no reset and no share.
von on 0 {vdd}
voff off 0 0
xth padp padn sep sen sop son on off on off on on on off off off off off off off off off off off
+ vcm vdd vss rx_th

* COMPARATOR INPUTS
* Seven PMOS input gates per shared node, drain and source where the off-state pair sits, and the wire
vcs cs 0 {vdd-0.4}
xcep sep cs vdd comp_gates
xcen sen cs vdd comp_gates
xcop sop cs vdd comp_gates
xcon son cs vdd comp_gates
.subckt comp_gates in cs vdd
xgate cs in cs vdd sg13_lv_pmos w=2u l=0.13u m=7
cwire in 0 18f ; estimated route past the comparators, as in rx_fe
.ends comp_gates

* HOLDING NODES
* Mo, Bo and their plates hold charge with no DC path in this state, so each node gets 1 Tohm to
* ground for the operating point. Against the 0.3 to 1 pF on those nodes it is far outside the band.
.option rshunt=1e12

* REFLECTION
* With EMF 2 across 100 ohm, Sdd11 = v(padp) - v(padn) - v(sp)
.control
ac lin 60 10meg 600meg
let sdd11 = v(padp) - v(padn) - v(sp)
let loss = -db(sdd11)
meas ac rl_db min loss from=10e6 to=600e6
.endc
.end
