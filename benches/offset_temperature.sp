offset_temperature residual comparator offset with the trim code found at the other end of the temperature range, one mismatch sample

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

* CALIBRATION INPUTS
* In calibration the signal gates sit on the comparator's own taps. The bench moves them apart by a
* slow ramp, through a held copy of each tap, only to read where the threshold lies.
vsp srcp t1 pwl(0 {xstart/2} {ncycle*tper} {xstop/2})
vsn srcn t7 pwl(0 {-xstart/2} {ncycle*tper} {-xstop/2})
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
* Ladder taps replaced by sources behind 1 kohm and a decoupling capacitor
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
* Comparator 1 of a bank, its held inputs idle at vcm as the main holds are in reset
vcal cal 0 {vdd}
xdut t4 t4 t1 t7 holdp holdn clk cal ta3 ta2 ta1 ta0 tb3 tb2 tb1 tb0 q qb vdd vss rx_comp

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

* THERMOMETER AND PROBE
* Both sit after every comparator device so that the mismatch draw of the comparator matches the
* offset bench for the same seed. rtherm reads the circuit temperature (1 V at 27 C, 2 mV per
* degree). The probe NMOS at VGS = 0.3 V is in weak inversion, so its current falls by about a
* hundred times from 125 C to -40 C (85 at tt, more at ss) if the PSP models see the change.
itherm 0 therm 1m
rtherm therm 0 1k tc1=2m
vprobe probe 0 {vdd}
vprobeg probeg 0 0.3
XMPROBE probe probeg vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.tran 10p {ncycle*tper}

.control
* Every vector is made here, before the first run, because one made later would belong to that
* run's plot and vanish with it.
* The temperature is set by "option temp" after every reset, because reset reloads the deck and with
* it the corner's .temp.
let cold = -40
let hot = 125
let degrees = 0
let tnow = 0
let tcal = 0
let tread = 0
let seen = 0
let probecold = 0
let probehot = 0
let tp = 1.6667e-9
let tfirst = 420e-12
let resolution = 0.25e-3
let reach = 20e-3
let tstop = 0
let direction = 1
let reversal = 0
let walked = 0
let side = 0
let code = 0
let sense = 0
let margin = 0
let found = 0
let turned = 0
let cycles = 0
let x0 = 0
let x1 = 0
let flip = 0
let last = 0
let settled = 0
let n = 0
let nend = 0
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
let reading = 0
let measuring = 0
let half = 0
let codecold = 0
let codehot = 0
let stepcold = 0
let stephot = 0
let trimmedcold = 0
let trimmedhot = 0
let readcold = 0
let readhot = 0
let worst = 0

* TEMPERATURE CHECK
* The operating point is taken at both temperatures. The thermometer must read each within 0.5 C,
* and the probe current must fall by at least four times from hot to cold.
let degrees = cold
reset
option temp = $&degrees
op
let probecold = 1e9 * -i(vprobe)
let seen = 27 + (v(therm) - 1) / 2e-3
delete all
if abs(seen - degrees) > 0.5
  echo "offset_temperature: the circuit runs at $&seen C in place of $&degrees C"
  quit 1
end
let degrees = hot
reset
option temp = $&degrees
op
let probehot = 1e9 * -i(vprobe)
let seen = 27 + (v(therm) - 1) / 2e-3
delete all
if abs(seen - degrees) > 0.5
  echo "offset_temperature: the circuit runs at $&seen C in place of $&degrees C"
  quit 1
end
if probecold * 4 > probehot
  echo "offset_temperature: the probe current does not follow the temperature"
  quit 1
end
echo "probe_cold_na = $&probecold"
echo "probe_hot_na = $&probehot"

* HALVES
* Half 0 searches the code at -40 C and reads its threshold at 125 C, half 1 the reverse. The
* mismatch sample is the same in both, since reset keeps it.
let half = 0
while half < 2
  let tcal = cold
  let tread = hot
  if half > 0
    let tcal = hot
    let tread = cold
  end
  let degrees = tcal

  * WALK
  * The magnitude grows by one a cycle from code 0 on the side that moves the threshold towards
  * zero input, until the decision at zero input reverses.
  alterparam trim = 0
  alterparam xstart = 0
  alterparam xstop = 0
  alterparam ncycle = 17
  alterparam walkdown = 0
  alterparam walkup = 1
  reset
  option temp = $&degrees
  stop when v(q) < 0.6 when time > 2e-9
  run
  let tstop = time[length(time) - 1]
  delete all
  let direction = 1
  if tstop < tfirst + tp
    let direction = -1
    alterparam walkup = 0
    alterparam walkdown = 1
    reset
    option temp = $&degrees
    stop when v(q) > 0.6 when time > 2e-9
    run
    let tstop = time[length(time) - 1]
    delete all
  end
  let reversal = floor((tstop - tfirst) / tp)
  if reversal > 15 or reversal < 1
    echo "offset_temperature: no reversal of the decision at zero input within 15 trim codes at $&degrees C"
    quit 1
  end
  let walked = direction * reversal
  echo "offset_temperature: at $&degrees C the decision reverses at trim code $&walked"
  alterparam walkup = 0
  alterparam walkdown = 0

  * THRESHOLDS
  * As in the offset bench, the threshold of a code is the middle of the band in which the
  * decisions alternate on a slow ramp, and neighbouring codes are measured until two of them
  * straddle zero input. The kept code is then read once more at the other temperature. That ramp
  * reaches 40 mV, and a read that starts beyond the threshold turns round once.
  let code = walked
  let sense = direction
  let margin = 2e-3
  let reach = 20e-3
  let side = 1
  let reading = 0
  let measuring = 1
  while measuring > 0
    let found = 0
    let turned = 0
    while found = 0
      let cycles = floor((margin + reach) / resolution)
      let x0 = -sense * margin
      let x1 = x0 + sense * resolution * cycles
      alterparam trim = $&code
      alterparam xstart = $&x0
      alterparam xstop = $&x1
      alterparam ncycle = $&cycles
      reset
      option temp = $&degrees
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
        echo "offset_temperature: no threshold within $&reach V of zero input at trim code $&code and $&degrees C"
        quit 1
      end
      if flip > 0
        let found = 1
      else
        if reading > 0
          if turned = 0
            let sense = -sense
            let turned = 1
          else
            echo "offset_temperature: the read at trim code $&code and $&degrees C starts beyond the threshold from both sides"
            quit 1
          end
        else
          if margin > 5e-3
            echo "offset_temperature: the threshold at trim code $&code and $&degrees C lies on the wrong side of zero input"
            quit 1
          end
          let margin = 8 * margin
        end
      end
    end

    * until five decisions in a row have changed
    let last = flip - 1
    let settled = 0
    while settled = 0
      let tnow = tfirst + (last + 6) * tp
      if tnow > cycles * tp - 1e-12
        echo "offset_temperature: the decisions at trim code $&code never settle"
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

    * band edges and the temperature the run saw
    let vheld = v(holdp) - v(holdn) - v(t1) + v(t7)
    let tnow = tfirst + flip * tp - 5e-12
    let tlast = tnow - tp
    meas tran heldfirst find vheld at=$&tnow
    meas tran heldbefore find vheld at=$&tlast
    meas tran thermometer find v(therm) at=$&tnow
    let tnow = tfirst + (last + 1) * tp - 5e-12
    let tlast = tnow - tp
    meas tran heldsettled find vheld at=$&tnow
    meas tran heldlast find vheld at=$&tlast
    let thr = 1e3 * (heldfirst + heldbefore + heldsettled + heldlast) / 4
    let band = 1e3 * abs(heldsettled + heldlast - heldfirst - heldbefore) / 2
    if band > widest
      let widest = band
    end
    let seen = 27 + (thermometer - 1) / 2e-3
    if abs(seen - degrees) > 0.5
      echo "offset_temperature: the run at trim code $&code saw $&seen C in place of $&degrees C"
      quit 1
    end

    if reading > 0
      let residual = abs(thr)
      let measuring = 0
    else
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
          echo "offset_temperature: the threshold at $&degrees C lies outside the trim range"
          quit 1
        end
        let previous = thr
        let code = next
        let margin = 1e-3
        let side = side + 1
      else
        * kept code, the one whose threshold lies nearer zero input
        let thrbelow = previous
        let thrabove = thr
        if thr < previous
          let thrbelow = thr
          let thrabove = previous
        end
        let kept = below
        if abs(thrabove) < abs(thrbelow)
          let kept = above
        end
        let step = thrabove - thrbelow
        let code = kept
        let reading = 1
        let sense = 1
        let margin = 2e-3
        let reach = 40e-3
        let degrees = tread
      end
    end
  end

  if half > 0
    let codehot = kept
    let stephot = step
    let trimmedhot = residual
    let readcold = thr
  else
    let codecold = kept
    let stepcold = step
    let trimmedcold = residual
    let readhot = thr
  end
  let half = half + 1
end

* RESULTS
* "trimmed_cold" is the code found at -40 C and read at 125 C, "trimmed_hot" the reverse.
let worst = trimmedcold
if trimmedhot > trimmedcold
  let worst = trimmedhot
end
echo "trim_code_cold = $&codecold"
echo "trim_code_hot = $&codehot"
echo "trim_step_cold_mv = $&stepcold"
echo "trim_step_hot_mv = $&stephot"
echo "threshold_trimmed_cold_mv = $&readhot"
echo "threshold_trimmed_hot_mv = $&readcold"
echo "memory_band_mv = $&widest"
echo "offset_trimmed_cold_mv = $&trimmedcold"
echo "offset_trimmed_hot_mv = $&trimmedhot"
echo "offset_over_temperature_mv = $&worst"
.endc

.end
