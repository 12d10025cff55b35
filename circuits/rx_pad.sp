.subckt rx_pad padp padn vcm vdd vss

* ESD, two 4 kV pairs per pad
* 105 fF a pair at 0.3 V (tt), so about 210 fF per pad
xesdpu1 vdd padp vss diodevdd_4kv
xesdpu2 vdd padp vss diodevdd_4kv
xesdpd1 vdd padp vss diodevss_4kv
xesdpd2 vdd padp vss diodevss_4kv
xesdnu1 vdd padn vss diodevdd_4kv
xesdnu2 vdd padn vss diodevdd_4kv
xesdnd1 vdd padn vss diodevss_4kv
xesdnd2 vdd padn vss diodevss_4kv

* PAD METAL
* The kit's bondpad model is empty, so the pad metal is an estimated load.
cpadp padp vss 50f ; estimated pad metal
cpadn padn vss 50f ; estimated pad metal

* TERMINATION
* Each leg is 43 ohm of body and 7 ohm of heads at tt, 45.6 to 54.4 ohm over corners.
xrtp padp vcm vss rppd w=10u l=1.65u
xrtn padn vcm vss rppd w=10u l=1.65u

* CENTRE TAP BIAS
* Four equal units give vdd/4, so the heads cancel in the ratio. 57 uA at tt.
xrdiv1 vdd div1 vss rppd w=0.5u l=10u
xrdiv2 div1 div2 vss rppd w=0.5u l=10u
xrdiv3 div2 vcm vss rppd w=0.5u l=10u
xrdiv4 vcm vss vss rppd w=0.5u l=10u
xcdec1 vcm vss cap_cmim w=40u l=40u ; 9.6 pF in all, 26 ohm at 600 MHz
xcdec2 vcm vss cap_cmim w=40u l=40u
xcdec3 vcm vss cap_cmim w=40u l=40u
xcdec4 vcm vss cap_cmim w=40u l=40u
.ends rx_pad
