offset residual comparator offset after the trim search, one mismatch sample

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/rx_comp.sp

.param tper=1.6667n tpulse=800p vcm={vdd/4}
.param ncycle=17 xstart=0 xstop=0
.param trim=0 walkup=0 walkdown=0

vdd vdd 0 {vdd}
vss vss 0 0

* CLOCKS
vclk clksrc 0 pulse(0 {vdd} 420p 40p 40p {tpulse} {tper})
rclk clksrc clk 50
vtrk trksrc 0 pulse({vdd} 0 340p 40p 40p {tpulse+180p} {tper})
rtrk trksrc trk 50

* HELD INPUTS
* During calibration the main holds sit at vcm. The bench moves them apart by a slow ramp only to
* read where the threshold lies.
vsp srcp 0 pwl(0 {vcm+xstart/2} {ncycle*tper} {vcm+xstop/2})
vsn srcn 0 pwl(0 {vcm-xstart/2} {ncycle*tper} {vcm-xstop/2})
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
xdut holdp holdn t1 t7 t4 clk cal ta3 ta2 ta1 ta0 tb3 tb2 tb1 tb0 q qb vdd vss rx_comp

* TRIM LINES
* The signed code is decoded as the logic does it: the magnitude goes on ta for a negative code and
* on tb for a positive one, which raises the threshold. Each line is driven through 1 kohm.
* For the walk the magnitude on one side counts up by one every cycle from code 0 in cycle 0. It
* changes 1080 ps after the clock edge, in reset and clear of the other edges, and each bit is
* 10 ps later than the one below so that no two edges fall a rounding error apart.
.param mag={abs(trim)}
.param m3={floor(mag/8)} m2={floor(mag/4)-2*floor(mag/8)}
.param m1={floor(mag/2)-2*floor(mag/4)} m0={mag-2*floor(mag/2)}
.param lowered={trim<0 ? 1 : 0} raised={trim>0 ? 1 : 0}
vta3 tasrc3 0 pulse({lowered*m3*vdd} {(lowered*m3+walkdown)*vdd} {7*tper+1530p} 40p 40p {8*tper-40p} {16*tper})
vta2 tasrc2 0 pulse({lowered*m2*vdd} {(lowered*m2+walkdown)*vdd} {3*tper+1520p} 40p 40p {4*tper-40p} {8*tper})
vta1 tasrc1 0 pulse({lowered*m1*vdd} {(lowered*m1+walkdown)*vdd} {tper+1510p} 40p 40p {2*tper-40p} {4*tper})
vta0 tasrc0 0 pulse({lowered*m0*vdd} {(lowered*m0+walkdown)*vdd} 1500p 40p 40p {tper-40p} {2*tper})
vtb3 tbsrc3 0 pulse({raised*m3*vdd} {(raised*m3+walkup)*vdd} {7*tper+1530p} 40p 40p {8*tper-40p} {16*tper})
vtb2 tbsrc2 0 pulse({raised*m2*vdd} {(raised*m2+walkup)*vdd} {3*tper+1520p} 40p 40p {4*tper-40p} {8*tper})
vtb1 tbsrc1 0 pulse({raised*m1*vdd} {(raised*m1+walkup)*vdd} {tper+1510p} 40p 40p {2*tper-40p} {4*tper})
vtb0 tbsrc0 0 pulse({raised*m0*vdd} {(raised*m0+walkup)*vdd} 1500p 40p 40p {tper-40p} {2*tper})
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
* Every run stops at the first decision that differs from the one of cycle 0, so its length follows
* the distance to the threshold. q swings rail to rail, so a fixed 0.6 V finds its edge at every
* corner, and cycle 0 has decided by 2 ns. Vectors made after the first run would belong to that
* run's plot and vanish with it, so every one is made here.
let tp = 1.6667e-9
let tfirst = 420e-12
let resolution = 0.25e-3
let tstop = 0
let direction = 1
let reversal = 0
let walked = 0
let side = 0
let code = 0
let sense = 0
let margin = 0
let found = 0
let cycles = 0
let x0 = 0
let x1 = 0
let flip = 0
let last = 0
let settled = 0
let n = 0
let nend = 0
let tnow = 0
let tlast = 0
let thr = 0
let band = 0
let widest = 0
let below = 0
let above = 0
let thrbelow = 0
let thrabove = 0
let kept = 0
let residual = 0
let step = 0
let previous = 0
let next = 0

* WALK
* From code 0 the magnitude grows by one a cycle on the side that moves the threshold towards zero
* input, until the decision at zero input reverses. Without a reversal by code 15 the offset is out
* of range.
alterparam walkup = 1
reset
stop when v(q) < 0.6 when time > 2e-9
run
let tstop = time[length(time) - 1]
delete all
if tstop < tfirst + tp
  let direction = -1
  alterparam walkup = 0
  alterparam walkdown = 1
  reset
  stop when v(q) > 0.6 when time > 2e-9
  run
  let tstop = time[length(time) - 1]
  delete all
end
let reversal = floor((tstop - tfirst) / tp)
if reversal > 15 or reversal < 1
  echo "offset: no reversal of the decision at zero input between trim codes 0 and $&direction x 15"
  quit 1
end
let walked = direction * reversal
echo "offset: the decision reverses at trim code $&walked"
alterparam walkup = 0
alterparam walkdown = 0

* THRESHOLDS OF TWO ADJACENT CODES
* A comparator that remembers its last decision alternates across a band of input on a slow ramp
* before its decisions settle (1.5 mV wide at tt and up to 3.8 mV at slow while sa and sb floated in
* reset). The threshold is the middle of that band, where the decisions split evenly. The walk
* reverses where zero input enters a band, which can be a code before or after the middle is
* crossed. So the code where it reversed is measured first, and then its neighbours towards zero
* input until two adjacent codes straddle it.
* Each ramp of 0.25 mV a cycle starts 1 or 2 mV from zero input on the side away from the expected
* threshold, stops at the first changed decision, and goes on until five decisions in a row have
* changed. A ramp that starts beyond the threshold is taken again from further out.
let code = walked
let sense = direction
let margin = 2e-3
let side = 1
while side > 0
  let found = 0
  while found = 0
    let cycles = floor((margin + 20e-3) / resolution)
    let x0 = -sense * margin
    let x1 = x0 + sense * resolution * cycles
    alterparam trim = $&code
    alterparam xstart = $&x0
    alterparam xstop = $&x1
    alterparam ncycle = $&cycles
    reset
    if sense > 0
      stop when v(q) > 0.6 when time > 2e-9
    else
      stop when v(q) < 0.6 when time > 2e-9
    end
    run
    let tstop = time[length(time) - 1]
    delete all
    let flip = floor((tstop - tfirst) / tp)
    if flip > cycles - 8
      echo "offset: no threshold within 20 mV of zero input at trim code $&code"
      quit 1
    end
    if flip > 0
      let found = 1
    else
      if margin > 5e-3
        echo "offset: the threshold at trim code $&code lies on the wrong side of zero input"
        quit 1
      end
      let margin = 8 * margin
    end
  end

  let last = flip - 1
  let settled = 0
  while settled = 0
    let tnow = tfirst + (last + 6) * tp
    if tnow > cycles * tp - 1e-12
      echo "offset: the decisions at trim code $&code never settle"
      quit 1
    end
    stop when time > $&tnow
    resume
    delete all
    let settled = 1
    let n = last + 1
    let nend = last + 6
    while n < nend
      let tnow = tfirst + (n + 1) * tp - 30e-12
      meas tran decision find v(q) at=$&tnow
      if (decision - 0.6) * sense < 0
        let last = n
        let settled = 0
      end
      let n = n + 1
    end
  end

  * band edges from the held inputs on either side of the first and the last reversal
  let vheld = v(holdp) - v(holdn)
  let tnow = tfirst + flip * tp - 5e-12
  let tlast = tnow - tp
  meas tran heldfirst find vheld at=$&tnow
  meas tran heldbefore find vheld at=$&tlast
  let tnow = tfirst + (last + 1) * tp - 5e-12
  let tlast = tnow - tp
  meas tran heldsettled find vheld at=$&tnow
  meas tran heldlast find vheld at=$&tlast
  let thr = 1e3 * (heldfirst + heldbefore + heldsettled + heldlast) / 4
  let band = 1e3 * abs(heldsettled + heldlast - heldfirst - heldbefore) / 2
  if band > widest
    let widest = band
  end

  * the next code towards zero input, until two adjacent codes straddle it
  if side > 1
    if thr * previous < 0
      let side = 0
    end
  end
  if side > 0
    let below = code
    let above = code + 1
    let next = code + 1
    let sense = 1
    if thr > 0
      let below = code - 1
      let above = code
      let next = code - 1
      let sense = -1
    end
    if next > 15 or next < -15
      echo "offset: the threshold lies outside the trim range"
      quit 1
    end
    let previous = thr
    let code = next
    let margin = 1e-3
    let side = side + 1
  end
end
let thrbelow = previous
let thrabove = thr
if thr < previous
  let thrbelow = thr
  let thrabove = previous
end

* KEPT CODE
* The code nearer an even split of decisions is the one whose threshold lies nearer zero input.
let kept = below
let residual = abs(thrbelow)
if abs(thrabove) < abs(thrbelow)
  let kept = above
  let residual = abs(thrabove)
end
let step = thrabove - thrbelow
echo "trim_code = $&kept"
echo "trim_step_mv = $&step"
echo "threshold_below_mv = $&thrbelow"
echo "threshold_above_mv = $&thrabove"
echo "memory_band_mv = $&widest"
echo "offset_mv = $&residual"
.endc

.end
