rl differential return loss of rx_pad with the track-and-hold tracking

.include ../circuits/rx_pad.sp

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
* Kit-device replica of rx_th in its heaviest tracking state: master on, Me and all seven
* units of Be (code 7) tracking, Mo and Bo holding behind switches that are off.
vsmp smp 0 {vdd}
voff off 0 0
xrepp trkp padp smp off vss th_replica
xrepn trkn padn smp off vss th_replica

.subckt th_replica trk pad on off vss
xmaster trk on pad vss sg13_lv_nmos w=64u l=0.13u ng=16
cwire trk vss 8f ; estimated wire load
xslave hold on trk vss sg13_lv_nmos w=14u l=0.13u ng=4
xhold hold vss cap_cmim w=14u l=14u ; 296 fF
xpara hold vss cap_cmim w=5.4u l=5.4u ; 45 fF for C_P
xbank units on trk vss sg13_lv_nmos w=14u l=0.13u ng=14 ; seven 2u unit switches
xunits units vss cap_cmim w=13.1u l=13.1u ; seven 37.5 fF units
xslaveoff heldhold off trk vss sg13_lv_nmos w=14u l=0.13u ng=4
xheld heldhold vss cap_cmim w=14u l=14u
xbankoff heldunits off trk vss sg13_lv_nmos w=14u l=0.13u ng=14
xheldunits heldunits vss cap_cmim w=13.1u l=13.1u
.ends th_replica

* REFLECTION
* With EMF 2 across 100 ohm, Sdd11 = v(padp) - v(padn) - v(sp)
.control
ac lin 60 10meg 600meg
let sdd11 = v(padp) - v(padn) - v(sp)
let loss = -db(sdd11)
meas ac rl_db min loss from=10e6 to=600e6
.endc
.end
