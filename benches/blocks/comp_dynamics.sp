comp_dynamics resolution time, energy and kickback of one rx_comp on held inputs

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/rx_comp.sp
.include ../../circuits/rx_ladder.sp

.param tper=1.6667n tpulse=800p vcm={vdd/4} vin=10m

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0

* CLOCKS
vclk clksrc 0 pulse(0 {vdd} 420p 40p 40p {tpulse} {tper})
rclk clksrc clk 50
vtrk trksrc 0 pulse({vdd} 0 340p 40p 40p {tpulse+180p} {tper})
rtrk trksrc trk 50

* HELD INPUTS
* The sample changes sign every cycle, so q must toggle on every decision.
vsp srcp 0 pulse({vcm-vin/2} {vcm+vin/2} 1.3n 20p 20p {tper-20p} {2*tper})
vsn srcn 0 pulse({vcm+vin/2} {vcm-vin/2} 1.3n 20p 20p {tper-20p} {2*tper})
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
* Comparator 4 of a bank on its own supply vddc, which gives the energy. Its trim is at code 0, the
* eight lines driven low through 1 kohm.
vcal cal 0 0
xdut holdp holdn t4 t4 t4 t4 clk cal ta3 ta2 ta1 ta0 tb3 tb2 tb1 tb0 q qb vddc vss rx_comp
rta3 ta3 vss 1k
rta2 ta2 vss 1k
rta1 ta1 vss 1k
rta0 ta0 vss 1k
rtb3 tb3 vss 1k
rtb2 tb2 vss 1k
rtb1 tb1 vss 1k
rtb0 tb0 vss 1k

* encoder input and wire
xlq lq q vdd vss sg13g2_inv_1
xlqb lqb qb vdd vss sg13g2_inv_1
cwq q vss 4f ; estimated wire load
cwqb qb vss 4f ; estimated wire load

.tran 10p {10*tper}

.control
let tp = 1.6667e-9
let tpulse_s = 800e-12
set okflag = 1
let amps = vector(4)
let amps[0] = 1e-3
let amps[1] = 3e-3
let amps[2] = 10e-3
let amps[3] = 30e-3
let k = 0
while k < 4
  let va = amps[k]
  alterparam vin = $&va
  reset
  run
  let vhalf = v(vdd)[0] / 2
  let worst = 0
  * the last four decisions, from the clock edge at half supply to q at half supply
  let n = 6
  while n < 10
    let tclk = 420e-12 + n * tp
    let t0 = -1
    let t1 = -1
    meas tran t0 when v(clk)=$&vhalf rise=1 from=$&tclk
    meas tran t1 when v(q)=$&vhalf cross=1 from=$&tclk
    if t0 < 0 or t1 < 0 or t1 - t0 > tp
      echo "comp_dynamics: no decision in cycle $&n of amplitude step $&k"
      set okflag = 0
    else
      if t1 - t0 > worst
        let worst = t1 - t0
      end
    end
    let n = n + 1
  end
  let tres = worst * 1e12
  set tres$&k = $&tres
  if k = 2
    * energy and kickback at 10 mV
    let tstart = 420e-12 + 6 * tp
    let tstop = tstart + 4 * tp
    meas tran charge integ i(vddc) from=$&tstart to=$&tstop
    let energy = -charge * v(vdd)[0] / 4 * 1e15
    let tbefore = tstart - 10e-12
    let tend = tstart + tpulse_s
    let vcmheld = (v(holdp) + v(holdn)) / 2
    let vdheld = v(holdp) - v(holdn)
    meas tran cm0 find vcmheld at=$&tbefore
    meas tran cmmax max vcmheld from=$&tstart to=$&tend
    meas tran cmmin min vcmheld from=$&tstart to=$&tend
    meas tran dm0 find vdheld at=$&tbefore
    meas tran dmmax max vdheld from=$&tstart to=$&tend
    meas tran dmmin min vdheld from=$&tstart to=$&tend
    meas tran r0 find v(t4) at=$&tbefore
    meas tran rmax max v(t4) from=$&tstart to=$&tend
    meas tran rmin min v(t4) from=$&tstart to=$&tend
    let kick_cm = 1e3 * max(abs(cmmax - cm0), abs(cmmin - cm0))
    let kick_dm = 1e3 * max(abs(dmmax - dm0), abs(dmmin - dm0))
    let kick_ref = 1e3 * max(abs(rmax - r0), abs(rmin - r0))
    set energy_out = $&energy
    set kick_cm_out = $&kick_cm
    set kick_dm_out = $&kick_dm
    set kick_ref_out = $&kick_ref
  end
  let k = k + 1
end
if $okflag = 0
  quit 1
end
echo "tres_1mv_ps = $tres0"
echo "tres_3mv_ps = $tres1"
echo "tres_10mv_ps = $tres2"
echo "tres_30mv_ps = $tres3"
echo "energy_fj = $energy_out"
echo "kick_input_cm_mv = $kick_cm_out"
echo "kick_input_dm_mv = $kick_dm_out"
echo "kick_tap_mv = $kick_ref_out"
.endc

.end
