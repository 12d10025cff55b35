comp_bank in-place thresholds of the seven comparators of one bank

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/rx_comp.sp
.include ../../circuits/rx_ladder.sp

.param tper=1.6667n tpulse=800p vcm={vdd/4}
.param ncycle=24 vstart=-12m vstop=12m

vdd vdd 0 {vdd}
vss vss 0 0

* CLOCKS
vclk clksrc 0 pulse(0 {vdd} 420p 40p 40p {tpulse} {tper})
rclk clksrc clk 50
vtrk trksrc 0 pulse({vdd} 0 340p 40p 40p {tpulse+180p} {tper})
rtrk trksrc trk 50

* HELD INPUTS
* Main-hold replica, precharged to the slowly ramped sample in every track window and floating
* while the bank evaluates, so kickback from all seven comparators stays on it.
vsp srcp 0 pwl(0 {vcm+vstart/2} {ncycle*tper} {vcm+vstop/2})
vsn srcn 0 pwl(0 {vcm-vstart/2} {ncycle*tper} {vcm-vstop/2})
rsp srcp trkp 50
rsn srcn trkn 50
XMTP sep trk trkp vss sg13_lv_nmos w=4u l=0.13u ng=1
XMTN sen trk trkn vss sg13_lv_nmos w=4u l=0.13u ng=1
XCP1 sep vss cap_cmim w=5u l=5u
XCP2 sep vss cap_cmim w=5u l=5u
XCP3 sep vss cap_cmim w=5u l=5u
XCP4 sep vss cap_cmim w=5u l=5u
XCP5 sep vss cap_cmim w=5u l=5u
XCP6 sep vss cap_cmim w=5u l=5u
XCP7 sep vss cap_cmim w=5u l=5u
XCP8 sep vss cap_cmim w=5u l=5u
XCN1 sen vss cap_cmim w=5u l=5u
XCN2 sen vss cap_cmim w=5u l=5u
XCN3 sen vss cap_cmim w=5u l=5u
XCN4 sen vss cap_cmim w=5u l=5u
XCN5 sen vss cap_cmim w=5u l=5u
XCN6 sen vss cap_cmim w=5u l=5u
XCN7 sen vss cap_cmim w=5u l=5u
XCN8 sen vss cap_cmim w=5u l=5u
cwp sep vss 6f ; estimated wire load
cwn sen vss 6f ; estimated wire load

* LADDER
rvcm vcmsrc vcm 1k
vvcm vcmsrc 0 {vcm}
xladder vcm t8 t7 t6 t5 t4 t3 t2 t1 t0 vdd vss rx_ladder

* BANK
* Every trim at code 0, its eight lines driven low through 1 kohm as the logic drives them.
.subckt comp_untrimmed inp inn refp refn clk cal q qb vdd vss
xcomp inp inn refp refn refp refn clk cal ta3 ta2 ta1 ta0 tb3 tb2 tb1 tb0 q qb vdd vss rx_comp
rta3 ta3 vss 1k
rta2 ta2 vss 1k
rta1 ta1 vss 1k
rta0 ta0 vss 1k
rtb3 tb3 vss 1k
rtb2 tb2 vss 1k
rtb1 tb1 vss 1k
rtb0 tb0 vss 1k
.ends comp_untrimmed
vcal cal 0 0
xc1 sep sen t1 t7 clk cal q1 qb1 vdd vss comp_untrimmed
xc2 sep sen t2 t6 clk cal q2 qb2 vdd vss comp_untrimmed
xc3 sep sen t3 t5 clk cal q3 qb3 vdd vss comp_untrimmed
xc4 sep sen t4 t4 clk cal q4 qb4 vdd vss comp_untrimmed
xc5 sep sen t5 t3 clk cal q5 qb5 vdd vss comp_untrimmed
xc6 sep sen t6 t2 clk cal q6 qb6 vdd vss comp_untrimmed
xc7 sep sen t7 t1 clk cal q7 qb7 vdd vss comp_untrimmed

* encoder inputs and wire
xl1 l1 q1 vdd vss sg13g2_inv_1
xl2 l2 q2 vdd vss sg13g2_inv_1
xl3 l3 q3 vdd vss sg13g2_inv_1
xl4 l4 q4 vdd vss sg13g2_inv_1
xl5 l5 q5 vdd vss sg13g2_inv_1
xl6 l6 q6 vdd vss sg13g2_inv_1
xl7 l7 q7 vdd vss sg13g2_inv_1
cw1 q1 vss 4f ; estimated wire load
cw2 q2 vss 4f ; estimated wire load
cw3 q3 vss 4f ; estimated wire load
cw4 q4 vss 4f ; estimated wire load
cw5 q5 vss 4f ; estimated wire load
cw6 q6 vss 4f ; estimated wire load
cw7 q7 vss 4f ; estimated wire load

.tran 10p {ncycle*tper}

.control
let tp = 1.6667e-9
set okflag = 1
let k = 1
while k < 8
  * window of 24 mV around the nominal threshold, one LSB being vdd / 30
  op
  let lsb = v(vdd) / 30
  let lo = (k - 4) * lsb - 12e-3
  let hi = (k - 4) * lsb + 12e-3
  alterparam vstart = $&lo
  alterparam vstop = $&hi
  reset
  run
  let vhalf = v(vdd)[0] / 2
  let tq = -1
  meas tran tq when v(q$&k)=$&vhalf rise=1 from=4n
  let qend = v(q$&k)[length(v(q$&k)) - 1]
  if tq < 0 or qend < vhalf
    echo "comp_bank: q of comparator $&k never rose inside its window"
    set okflag = 0
  else
    let n = floor((tq - 420e-12) / tp)
    let thi = 420e-12 + n * tp - 5e-12
    let tlo = thi - tp
    let vheld = v(sep) - v(sen)
    meas tran vhi find vheld at=$&thi
    meas tran vlo find vheld at=$&tlo
    let thr = (vhi + vlo) / 2
    set thr$&k = $&thr
  end
  let k = k + 1
end
if $okflag = 0
  quit 1
end
echo "thr1 = $thr1"
echo "thr2 = $thr2"
echo "thr3 = $thr3"
echo "thr4 = $thr4"
echo "thr5 = $thr5"
echo "thr6 = $thr6"
echo "thr7 = $thr7"
.endc

.end
