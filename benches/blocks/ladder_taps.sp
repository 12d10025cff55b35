ladder_taps tap levels, LSB and kickback settling of rx_ladder

.include ../../circuits/rx_ladder.sp
.include ../../circuits/rx_pad.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0

* Pads open as behind the channel coupling capacitors. The pad divider shares vcm with the ladder.
xpad padp padn vcm vdd vss rx_pad
xladder vcm t8 t7 t6 t5 t4 t3 t2 t1 t0 vddl vss rx_ladder

* KICKBACK
* Each tap carries four reference gates. The two of the bank that fires have their channel
* stepped by the full supply, a bound on what a StrongARM couples back through Cgs and Cgd.
vkick kicksrc 0 pwl(0 0 1n 0 1.05n {vdd})
rkick kicksrc kick 50
.subckt tap_load tap kick vdd vss
xfire1 kick tap kick vdd sg13_lv_pmos w=2u l=0.13u ng=1
xfire2 kick tap kick vdd sg13_lv_pmos w=2u l=0.13u ng=1
xidle1 vss tap vss vdd sg13_lv_pmos w=2u l=0.13u ng=1
xidle2 vss tap vss vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends tap_load
xload8 t8 kick vdd vss tap_load
xload7 t7 kick vdd vss tap_load
xload6 t6 kick vdd vss tap_load
xload5 t5 kick vdd vss tap_load
xload4 t4 kick vdd vss tap_load
xload3 t3 kick vdd vss tap_load
xload2 t2 kick vdd vss tap_load
xload1 t1 kick vdd vss tap_load
xload0 t0 kick vdd vss tap_load

.control
op
let vsupply = v(vddl)
let lsb_ideal = vsupply / 30
let lsb = (v(t8) - v(t0)) / 4
let taps = vector(9)
let taps[0] = v(t0)
let taps[1] = v(t1)
let taps[2] = v(t2)
let taps[3] = v(t3)
let taps[4] = v(t4)
let taps[5] = v(t5)
let taps[6] = v(t6)
let taps[7] = v(t7)
let taps[8] = v(t8)
let tap_error = 0
let threshold_error = 0
let k = 0
while k < 9
  let ideal = vsupply * (11 + k) / 60
  let tap_error = max(tap_error, abs(taps[k] - ideal))
  let threshold = taps[k] - taps[8 - k]
  let threshold_error = max(threshold_error, abs(threshold - (k - 4) * lsb_ideal))
  let level = taps[k]
  echo "t{$&k}_v = $&level"
  let k = k + 1
end
let lsb_mv = lsb * 1e3
let tap_error_mv = tap_error * 1e3
let threshold_error_mv = threshold_error * 1e3
let ladder_ua = -i(vddl) * 1e6
let ladder_uw = -i(vddl) * vsupply * 1e6
echo "lsb_mv = $&lsb_mv"
echo "tap_error_mv = $&tap_error_mv"
echo "threshold_error_mv = $&threshold_error_mv"
echo "ladder_ua = $&ladder_ua"
echo "ladder_uw = $&ladder_uw"

tran 2p 2.5n 0 5p
let kick_200ps = 0
let kick_peak = 0
let k = 0
while k < 9
  let tap = v(t$&k)
  meas tran before find tap at=0.99n
  meas tran after find tap at=1.225n
  meas tran peak max tap from=1n to=2.5n
  let kick_200ps = max(kick_200ps, abs(after - before))
  let kick_peak = max(kick_peak, abs(peak - before))
  let k = k + 1
end
let kick_200ps_mv = kick_200ps * 1e3
let kick_peak_mv = kick_peak * 1e3
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_200ps_mv = $&kick_200ps_mv"
.endc
.end
