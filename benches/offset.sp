offset residual comparator offset after the trim search, one mismatch sample

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/rx_comp.sp

.param tper=1.6667n tpulse=800p vcm={vdd/4}
.param ncycle=48 vstart=-12m vstop=12m
.param trimsign=0 b3=0 b2=0 b1=0 b0=0

vdd vdd 0 {vdd}
vss vss 0 0

* CLOCKS
vclk clksrc 0 pulse(0 {vdd} 420p 40p 40p {tpulse} {tper})
rclk clksrc clk 50
vtrk trksrc 0 pulse({vdd} 0 340p 40p 40p {tpulse+180p} {tper})
rtrk trksrc trk 50

* HELD INPUTS
* During calibration the main holds sit at vcm. The bench moves them apart by a slow ramp only to
* read how far the threshold lies from zero.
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
* Ladder taps replaced by sources behind 1 kohm and a decoupling capacitor, since only vmid
* reaches the reference pair during calibration.
vtap1 tapsrc1 0 {vcm*0.8}
vtap4 tapsrc4 0 {vcm}
vtap7 tapsrc7 0 {vcm*1.2}
rtap1 tapsrc1 t1 1k
rtap4 tapsrc4 t4 1k
rtap7 tapsrc7 t7 1k
XCT1 t1 vss cap_cmim w=40u l=40u
XCT4 t4 vss cap_cmim w=40u l=40u
XCT7 t7 vss cap_cmim w=40u l=40u

* COMPARATOR IN CALIBRATION
* Comparator 1 of a bank, whose reference pair is tied to vmid through its cal switches.
vcal cal 0 {vdd}
vt4 trim4 0 {trimsign*vdd}
vt3 trim3 0 {b3*vdd}
vt2 trim2 0 {b2*vdd}
vt1 trim1 0 {b1*vdd}
vt0 trim0 0 {b0*vdd}
xdut holdp holdn t1 t7 t4 clk cal trim4 trim3 trim2 trim1 trim0 q qb vdd vss rx_comp

* encoder input and wire
xlq lq q vdd vss sg13g2_inv_1
xlqb lqb qb vdd vss sg13g2_inv_1
cwq q vss 4f ; estimated wire load
cwqb qb vss 4f ; estimated wire load

.tran 10p {ncycle*tper}

.control
* A positive code raises the threshold by about 3.5 mV a step. The search ends at the code whose
* threshold lies nearest zero, which is where the majority of decisions at zero input reverses.
let tp = 1.6667e-9
let nominal_step = 3.5
set okflag = 1
set best = 1000
let code = 0
let window = 70
let pass = 0
while pass < 4
  let c = code
  let m = abs(c)
  let sg = 0
  if c > 0
    let sg = 1
  end
  let x3 = floor(m / 8)
  let x2 = floor((m - 8 * x3) / 4)
  let x1 = floor((m - 8 * x3 - 4 * x2) / 2)
  let x0 = m - 8 * x3 - 4 * x2 - 2 * x1
  let lo = -window * 1e-3
  let hi = window * 1e-3
  let cycles = 48
  if pass = 0
    let cycles = 2 * window / 4
  end
  alterparam trimsign = $&sg
  alterparam b3 = $&x3
  alterparam b2 = $&x2
  alterparam b1 = $&x1
  alterparam b0 = $&x0
  alterparam vstart = $&lo
  alterparam vstop = $&hi
  alterparam ncycle = $&cycles
  reset
  run
  let vhalf = v(vdd)[0] / 2
  let tq = -1
  meas tran tq when v(q)=$&vhalf rise=1 from=4n
  let qend = v(q)[length(v(q)) - 1]
  if tq < 0 or qend < vhalf
    echo "offset: the threshold at trim code $&c lies outside +/- $&window mV"
    set okflag = 0
    break
  end
  let n = floor((tq - 420e-12) / tp)
  let thi = 420e-12 + n * tp - 5e-12
  let tlo = thi - tp
  let vheld = v(holdp) - v(holdn)
  meas tran vhi find vheld at=$&thi
  meas tran vlo find vheld at=$&tlo
  let thr = 1e3 * (vhi + vlo) / 2
  echo "trim code $&c threshold $&thr mV"
  let athr = abs(thr)
  if athr < $best
    set best = $&athr
  end

  * next code, towards zero and inside the trim range
  let move = floor(-thr / nominal_step + 0.5)
  if pass > 0
    let move = 1
    if thr > 0
      let move = -1
    end
    if abs(thr) < nominal_step / 2
      let move = 0
    end
  end
  let next = code + move
  if next > 15
    let next = 15
  end
  if next < -15
    let next = -15
  end
  if next = code
    break
  end
  let code = next
  let window = 12
  let pass = pass + 1
end
if $okflag = 0
  quit 1
end
echo "offset_mv = $best"
.endc

.end
