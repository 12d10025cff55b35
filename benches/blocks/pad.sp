pad centre tap, termination legs and pad capacitance of rx_pad

.include ../../circuits/rx_pad.sp

vdd vdd 0 {vdd}
vss vss 0 0

* LEGS AND PAD CAPACITANCE
* Pads forced 1 mV apart around the centre tap level, small-signal drive in antiphase
vpp padp 0 dc {vdd/4+0.5m} ac 0.5
vpn padn 0 dc {vdd/4-0.5m} ac 0.5 180
xdiff padp padn vcmd vdd vss rx_pad

* CENTRE TAP AS USED
* Pads open as behind the channel coupling capacitors, 1 A into the tap for its impedance
vddq vddq 0 {vdd}
itap 0 vcmq dc 0 ac 1
xopen padq padqn vcmq vddq vss rx_pad

.control
op
let leg = 1m / (-i(vpp) + i(vpn))
let divider_ua = -i(vddq) * 1e6
let vcm_v = v(vcmq)
echo "vcm_v = $&vcm_v"
echo "leg_ohm = $&leg"
echo "divider_ua = $&divider_ua"
ac lin 1 600e6 600e6
let ypad = -i(vpp) / v(padp)
let cpad = imag(ypad) / (2 * pi * 600e6) * 1e15
let zmag = mag(v(vcmq))
echo "pad_cap_ff = $&cpad"
echo "vcm_z600_ohm = $&zmag"
.endc
.end
