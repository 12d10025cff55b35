comp_threshold threshold and trim step of one rx_comp on held inputs

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/rx_comp.sp
.include ../../circuits/rx_ladder.sp

.param tper=1.6667n tpulse=800p vcm={vdd/4}
.param ncycle=80 vstart=-20m vstop=20m
.param trim=0

vdd vdd 0 {vdd}
vss vss 0 0

* CLOCKS
vclk clksrc 0 pulse(0 {vdd} 420p 40p 40p {tpulse} {tper})
rclk clksrc clk 50
vtrk trksrc 0 pulse({vdd} 0 340p 40p 40p {tpulse+180p} {tper})
rtrk trksrc trk 50

* HELD INPUTS
* The sample ramps slowly and is taken onto a main-hold replica in every track window, so the
* comparator sees a floating 300 fF a side while it evaluates, as on the shared nodes.
vsp srcp 0 pwl(0 {vcm+vstart/2} {ncycle*tper} {vcm+vstop/2})
vsn srcn 0 pwl(0 {vcm-vstart/2} {ncycle*tper} {vcm-vstop/2})
rsp srcp trkp 50
rsn srcn trkn 50
XMTP holdp trk trkp vss sg13_lv_nmos w=4u l=0.13u ng=1
XMTN holdn trk trkn vss sg13_lv_nmos w=4u l=0.13u ng=1
XCP1 holdp vss cap_cmim w=5u l=5u
XCP2 holdp vss cap_cmim w=5u l=5u
XCP3 holdp vss cap_cmim w=5u l=5u
XCP4 holdp vss cap_cmim w=5u l=5u
XCP5 holdp vss cap_cmim w=5u l=5u
XCP6 holdp vss cap_cmim w=5u l=5u
XCP7 holdp vss cap_cmim w=5u l=5u
XCP8 holdp vss cap_cmim w=5u l=5u
XCN1 holdn vss cap_cmim w=5u l=5u
XCN2 holdn vss cap_cmim w=5u l=5u
XCN3 holdn vss cap_cmim w=5u l=5u
XCN4 holdn vss cap_cmim w=5u l=5u
XCN5 holdn vss cap_cmim w=5u l=5u
XCN6 holdn vss cap_cmim w=5u l=5u
XCN7 holdn vss cap_cmim w=5u l=5u
XCN8 holdn vss cap_cmim w=5u l=5u
cwp holdp vss 6f ; estimated wire load
cwn holdn vss 6f ; estimated wire load

* REFERENCES
rvcm vcmsrc vcm 1k
vvcm vcmsrc 0 {vcm}
xladder vcm t8 t7 t6 t5 t4 t3 t2 t1 t0 vdd vss rx_ladder

* DEVICE UNDER TEST
vcal cal 0 0
xdut holdp holdn t4 t4 t4 t4 clk cal ta3 ta2 ta1 ta0 tb3 tb2 tb1 tb0 q qb vdd vss rx_comp

* TRIM LINES
* Decoded from the signed code as the logic does it: the magnitude goes on ta for a negative code and
* on tb for a positive one, which raises the threshold. Each line is driven through 1 kohm.
.param mag={abs(trim)}
.param m3={floor(mag/8)} m2={floor(mag/4)-2*floor(mag/8)}
.param m1={floor(mag/2)-2*floor(mag/4)} m0={mag-2*floor(mag/2)}
.param lowered={trim<0 ? 1 : 0} raised={trim>0 ? 1 : 0}
vta3 tasrc3 0 {lowered*m3*vdd}
vta2 tasrc2 0 {lowered*m2*vdd}
vta1 tasrc1 0 {lowered*m1*vdd}
vta0 tasrc0 0 {lowered*m0*vdd}
vtb3 tbsrc3 0 {raised*m3*vdd}
vtb2 tbsrc2 0 {raised*m2*vdd}
vtb1 tbsrc1 0 {raised*m1*vdd}
vtb0 tbsrc0 0 {raised*m0*vdd}
rta3 tasrc3 ta3 1k
rta2 tasrc2 ta2 1k
rta1 tasrc1 ta1 1k
rta0 tasrc0 ta0 1k
rtb3 tbsrc3 tb3 1k
rtb2 tbsrc2 tb2 1k
rtb1 tbsrc1 tb1 1k
rtb0 tbsrc0 tb0 1k

* encoder input and wire
xlq lq q vdd vss sg13g2_inv_1
xlqb lqb qb vdd vss sg13g2_inv_1
cwq q vss 4f ; estimated wire load
cwqb qb vss 4f ; estimated wire load

.tran 10p {ncycle*tper}

.control
let tp = 1.6667e-9
set okflag = 1
let codes = vector(5)
let codes[0] = 0
let codes[1] = 8
let codes[2] = -8
let codes[3] = 15
let codes[4] = -15
let thresholds = vector(5)
let centre = 0
let k = 0
while k < 5
  let c = codes[k]
  * window of 40 mV around 4 mV a code, or for codes 15 and -15 around the line through code 8 or -8
  * A rising ramp reads the lower edge of any band in which the decisions alternate. The offset
  * bench prints that band's width as memory_band_mv.
  let centre = c * 4e-3
  if k > 2
    let centre = thresholds[k - 2] * 1e-3 * 15 / 8
  end
  let lo = centre - 20e-3
  let hi = centre + 20e-3
  alterparam trim = $&c
  alterparam vstart = $&lo
  alterparam vstop = $&hi
  reset
  run
  let vhalf = v(vdd)[0] / 2
  let tq = -1
  meas tran tq when v(q)=$&vhalf rise=1 from=4n
  let qend = v(q)[length(v(q)) - 1]
  if tq < 0 or qend < vhalf
    echo "comp_threshold: q never rose inside the window for trim code $&c"
    set okflag = 0
  else
    let n = floor((tq - 420e-12) / tp)
    let thi = 420e-12 + n * tp - 5e-12
    let tlo = thi - tp
    let vheld = v(holdp) - v(holdn)
    meas tran vhi find vheld at=$&thi
    meas tran vlo find vheld at=$&tlo
    let thr = 1e3 * (vhi + vlo) / 2
    set thr$&k = $&thr
    let thresholds[k] = thr
  end
  let k = k + 1
end
if $okflag = 0
  quit 1
end
let step_up = ($thr3 - $thr0) / 15
let step_down = ($thr0 - $thr4) / 15
echo "thr_trim0_mv = $thr0"
echo "thr_trim_p8_mv = $thr1"
echo "thr_trim_m8_mv = $thr2"
echo "thr_trim_p15_mv = $thr3"
echo "thr_trim_m15_mv = $thr4"
echo "trim_step_up_mv = $&step_up"
echo "trim_step_down_mv = $&step_down"
.endc

.end
