div rx_div clock outputs, skew, duty, power and reset, in the loads of rx_clk and rx_demux
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/rx_clk.sp
.include ../circuits/rx_div.sp
.include tx.sp

* steps=0 runs the interpolator's output as two PULSE sources, steps=1 as a PWL copy of them whose
* phase moves by 13 ps (ui/64) every three cycles, three steps forward, six back and three forward.
* t_hold is when the logic asserts reset a second time, and t_release when it lets go again, on a
* rising edge of ck so that the first retiming flop sees its data move as it closes.
.param steps=0 t_hold=2.01e-08 t_release=2.5186666666666667e-08 t_stop=3.54e-08

* SUPPLY
* The loads have their own supply, so div_mw counts rx_div and the charge that it puts on the load
* gates, but not the loads' own switching.
vdd_div vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
vss vss 0 0

* INTERPOLATOR OUTPUT
Vpulse_ck pulse_ck 0 PULSE(0 {vdd*(1-steps)} 1e-09 4e-11 4e-11 3.7666666666666666e-10 8.333333333333334e-10)
Vpulse_ckb pulse_ckb 0 PULSE({vdd*(1-steps)} 0 1e-09 4e-11 4e-11 3.7666666666666666e-10 8.333333333333334e-10)
Vstep_ck emf_ck pulse_ck PWL(
+ 0 0 1e-09 0 1.0400000000000001e-09 {vdd*steps} 1.4166666666666667e-09 {vdd*steps}
+ 1.4566666666666668e-09 0 1.8333333333333334e-09 0 1.8733333333333335e-09 {vdd*steps} 2.2500000000000003e-09 {vdd*steps}
+ 2.29e-09 0 2.6666666666666666e-09 0 2.7066666666666664e-09 {vdd*steps} 3.0833333333333332e-09 {vdd*steps}
+ 3.123333333333333e-09 0 3.5e-09 0 3.5399999999999998e-09 {vdd*steps} 3.916666666666667e-09 {vdd*steps}
+ 3.956666666666667e-09 0 4.333333333333333e-09 0 4.373333333333333e-09 {vdd*steps} 4.7499999999999995e-09 {vdd*steps}
+ 4.789999999999999e-09 0 5.1796874999999995e-09 0 5.219687499999999e-09 {vdd*steps} 5.596354166666666e-09 {vdd*steps}
+ 5.636354166666666e-09 0 6.013020833333333e-09 0 6.053020833333333e-09 {vdd*steps} 6.4296875e-09 {vdd*steps}
+ 6.4696875e-09 0 6.846354166666666e-09 0 6.886354166666666e-09 {vdd*steps} 7.2630208333333325e-09 {vdd*steps}
+ 7.303020833333332e-09 0 7.692708333333333e-09 0 7.732708333333334e-09 {vdd*steps} 8.109375e-09 {vdd*steps}
+ 8.149375000000001e-09 0 8.526041666666668e-09 0 8.566041666666668e-09 {vdd*steps} 8.942708333333335e-09 {vdd*steps}
+ 8.982708333333335e-09 0 9.359375e-09 0 9.399375e-09 {vdd*steps} 9.776041666666667e-09 {vdd*steps}
+ 9.816041666666668e-09 0 1.0205729166666666e-08 0 1.0245729166666667e-08 {vdd*steps} 1.0622395833333333e-08 {vdd*steps}
+ 1.0662395833333334e-08 0 1.10390625e-08 0 1.1079062500000001e-08 {vdd*steps} 1.1455729166666668e-08 {vdd*steps}
+ 1.1495729166666668e-08 0 1.1872395833333335e-08 0 1.1912395833333335e-08 {vdd*steps} 1.2289062500000002e-08 {vdd*steps}
+ 1.2329062500000002e-08 0 1.2692708333333333e-08 0 1.2732708333333334e-08 {vdd*steps} 1.3109375e-08 {vdd*steps}
+ 1.3149375000000001e-08 0 1.3526041666666666e-08 0 1.3566041666666667e-08 {vdd*steps} 1.3942708333333333e-08 {vdd*steps}
+ 1.3982708333333334e-08 0 1.4359375e-08 0 1.4399375000000001e-08 {vdd*steps} 1.4776041666666667e-08 {vdd*steps}
+ 1.4816041666666668e-08 0 1.51796875e-08 0 1.5219687499999998e-08 {vdd*steps} 1.5596354166666666e-08 {vdd*steps}
+ 1.5636354166666665e-08 0 1.6013020833333333e-08 0 1.6053020833333332e-08 {vdd*steps} 1.64296875e-08 {vdd*steps}
+ 1.64696875e-08 0 1.6846354166666664e-08 0 1.6886354166666663e-08 {vdd*steps} 1.726302083333333e-08 {vdd*steps}
+ 1.730302083333333e-08 0 1.7666666666666666e-08 0 1.7706666666666665e-08 {vdd*steps} 1.8083333333333333e-08 {vdd*steps}
+ 1.8123333333333332e-08 0 1.85e-08 0 1.854e-08 {vdd*steps} 1.8916666666666667e-08 {vdd*steps}
+ 1.8956666666666666e-08 0 1.933333333333333e-08 0 1.937333333333333e-08 {vdd*steps} 1.9749999999999998e-08 {vdd*steps}
+ 1.9789999999999997e-08 0 2.0153645833333333e-08 0 2.0193645833333332e-08 {vdd*steps} 2.05703125e-08 {vdd*steps}
+ 2.06103125e-08 0 2.0986979166666667e-08 0 2.1026979166666666e-08 {vdd*steps} 2.1403645833333334e-08 {vdd*steps}
+ 2.1443645833333333e-08 0 2.18203125e-08 0 2.18603125e-08 {vdd*steps} 2.223697916666667e-08 {vdd*steps}
+ 2.2276979166666668e-08 0 2.2640625e-08 0 2.2680625e-08 {vdd*steps} 2.3057291666666667e-08 {vdd*steps}
+ 2.3097291666666666e-08 0 2.347395833333333e-08 0 2.351395833333333e-08 {vdd*steps} 2.3890624999999998e-08 {vdd*steps}
+ 2.3930624999999997e-08 0 2.4307291666666665e-08 0 2.4347291666666664e-08 {vdd*steps} 2.4723958333333332e-08 {vdd*steps}
+ 2.476395833333333e-08 0 2.5127604166666667e-08 0 2.5167604166666666e-08 {vdd*steps} 2.5544270833333334e-08 {vdd*steps}
+ 2.5584270833333334e-08 0 2.5960937499999998e-08 0 2.6000937499999997e-08 {vdd*steps} 2.6377604166666665e-08 {vdd*steps}
+ 2.6417604166666664e-08 0 2.6794270833333332e-08 0 2.683427083333333e-08 {vdd*steps} 2.72109375e-08 {vdd*steps}
+ 2.72509375e-08 0 2.7640625e-08 0 2.7680624999999998e-08 {vdd*steps} 2.8057291666666666e-08 {vdd*steps}
+ 2.8097291666666665e-08 0 2.8473958333333333e-08 0 2.8513958333333332e-08 {vdd*steps} 2.8890625e-08 {vdd*steps}
+ 2.8930625e-08 0 2.9307291666666667e-08 0 2.9347291666666666e-08 {vdd*steps} 2.9723958333333334e-08 {vdd*steps}
+ 2.9763958333333333e-08 0 3.015364583333333e-08 0 3.019364583333333e-08 {vdd*steps} 3.05703125e-08 {vdd*steps}
+ 3.0610312499999996e-08 0 3.098697916666667e-08 0 3.102697916666667e-08 {vdd*steps} 3.140364583333334e-08 {vdd*steps}
+ 3.144364583333334e-08 0 3.18203125e-08 0 3.18603125e-08 {vdd*steps} 3.2236979166666666e-08 {vdd*steps}
+ 3.2276979166666665e-08 0 3.266666666666667e-08 0 3.270666666666667e-08 {vdd*steps} 3.3083333333333335e-08 {vdd*steps}
+ 3.3123333333333334e-08 0 3.35e-08 0 3.354e-08 {vdd*steps} 3.391666666666667e-08 {vdd*steps}
+ 3.395666666666667e-08 0 3.4333333333333336e-08 0 3.4373333333333335e-08 {vdd*steps} 3.4750000000000003e-08 {vdd*steps}
+ 3.479e-08 0 3.516666666666667e-08 0 3.520666666666667e-08 {vdd*steps} 3.558333333333334e-08 {vdd*steps}
+ 3.5623333333333337e-08 0 3.6000000000000005e-08 0 3.6040000000000004e-08 {vdd*steps} 3.641666666666667e-08 {vdd*steps}
+ 3.645666666666667e-08 0 3.683333333333334e-08 0 3.687333333333334e-08 {vdd*steps} 3.7250000000000006e-08 {vdd*steps}
+ 3.7290000000000005e-08 0 3.7666666666666666e-08 0 3.7706666666666665e-08 {vdd*steps} 3.8083333333333334e-08 {vdd*steps}
+ 3.812333333333333e-08 0 3.85e-08 0 3.854e-08 {vdd*steps} 3.891666666666667e-08 {vdd*steps}
+ 3.895666666666667e-08 0
+ )
Vstep_ckb emf_ckb pulse_ckb PWL(
+ 0 {vdd*steps} 1e-09 {vdd*steps} 1.0400000000000001e-09 0 1.4166666666666667e-09 0
+ 1.4566666666666668e-09 {vdd*steps} 1.8333333333333334e-09 {vdd*steps} 1.8733333333333335e-09 0 2.2500000000000003e-09 0
+ 2.29e-09 {vdd*steps} 2.6666666666666666e-09 {vdd*steps} 2.7066666666666664e-09 0 3.0833333333333332e-09 0
+ 3.123333333333333e-09 {vdd*steps} 3.5e-09 {vdd*steps} 3.5399999999999998e-09 0 3.916666666666667e-09 0
+ 3.956666666666667e-09 {vdd*steps} 4.333333333333333e-09 {vdd*steps} 4.373333333333333e-09 0 4.7499999999999995e-09 0
+ 4.789999999999999e-09 {vdd*steps} 5.1796874999999995e-09 {vdd*steps} 5.219687499999999e-09 0 5.596354166666666e-09 0
+ 5.636354166666666e-09 {vdd*steps} 6.013020833333333e-09 {vdd*steps} 6.053020833333333e-09 0 6.4296875e-09 0
+ 6.4696875e-09 {vdd*steps} 6.846354166666666e-09 {vdd*steps} 6.886354166666666e-09 0 7.2630208333333325e-09 0
+ 7.303020833333332e-09 {vdd*steps} 7.692708333333333e-09 {vdd*steps} 7.732708333333334e-09 0 8.109375e-09 0
+ 8.149375000000001e-09 {vdd*steps} 8.526041666666668e-09 {vdd*steps} 8.566041666666668e-09 0 8.942708333333335e-09 0
+ 8.982708333333335e-09 {vdd*steps} 9.359375e-09 {vdd*steps} 9.399375e-09 0 9.776041666666667e-09 0
+ 9.816041666666668e-09 {vdd*steps} 1.0205729166666666e-08 {vdd*steps} 1.0245729166666667e-08 0 1.0622395833333333e-08 0
+ 1.0662395833333334e-08 {vdd*steps} 1.10390625e-08 {vdd*steps} 1.1079062500000001e-08 0 1.1455729166666668e-08 0
+ 1.1495729166666668e-08 {vdd*steps} 1.1872395833333335e-08 {vdd*steps} 1.1912395833333335e-08 0 1.2289062500000002e-08 0
+ 1.2329062500000002e-08 {vdd*steps} 1.2692708333333333e-08 {vdd*steps} 1.2732708333333334e-08 0 1.3109375e-08 0
+ 1.3149375000000001e-08 {vdd*steps} 1.3526041666666666e-08 {vdd*steps} 1.3566041666666667e-08 0 1.3942708333333333e-08 0
+ 1.3982708333333334e-08 {vdd*steps} 1.4359375e-08 {vdd*steps} 1.4399375000000001e-08 0 1.4776041666666667e-08 0
+ 1.4816041666666668e-08 {vdd*steps} 1.51796875e-08 {vdd*steps} 1.5219687499999998e-08 0 1.5596354166666666e-08 0
+ 1.5636354166666665e-08 {vdd*steps} 1.6013020833333333e-08 {vdd*steps} 1.6053020833333332e-08 0 1.64296875e-08 0
+ 1.64696875e-08 {vdd*steps} 1.6846354166666664e-08 {vdd*steps} 1.6886354166666663e-08 0 1.726302083333333e-08 0
+ 1.730302083333333e-08 {vdd*steps} 1.7666666666666666e-08 {vdd*steps} 1.7706666666666665e-08 0 1.8083333333333333e-08 0
+ 1.8123333333333332e-08 {vdd*steps} 1.85e-08 {vdd*steps} 1.854e-08 0 1.8916666666666667e-08 0
+ 1.8956666666666666e-08 {vdd*steps} 1.933333333333333e-08 {vdd*steps} 1.937333333333333e-08 0 1.9749999999999998e-08 0
+ 1.9789999999999997e-08 {vdd*steps} 2.0153645833333333e-08 {vdd*steps} 2.0193645833333332e-08 0 2.05703125e-08 0
+ 2.06103125e-08 {vdd*steps} 2.0986979166666667e-08 {vdd*steps} 2.1026979166666666e-08 0 2.1403645833333334e-08 0
+ 2.1443645833333333e-08 {vdd*steps} 2.18203125e-08 {vdd*steps} 2.18603125e-08 0 2.223697916666667e-08 0
+ 2.2276979166666668e-08 {vdd*steps} 2.2640625e-08 {vdd*steps} 2.2680625e-08 0 2.3057291666666667e-08 0
+ 2.3097291666666666e-08 {vdd*steps} 2.347395833333333e-08 {vdd*steps} 2.351395833333333e-08 0 2.3890624999999998e-08 0
+ 2.3930624999999997e-08 {vdd*steps} 2.4307291666666665e-08 {vdd*steps} 2.4347291666666664e-08 0 2.4723958333333332e-08 0
+ 2.476395833333333e-08 {vdd*steps} 2.5127604166666667e-08 {vdd*steps} 2.5167604166666666e-08 0 2.5544270833333334e-08 0
+ 2.5584270833333334e-08 {vdd*steps} 2.5960937499999998e-08 {vdd*steps} 2.6000937499999997e-08 0 2.6377604166666665e-08 0
+ 2.6417604166666664e-08 {vdd*steps} 2.6794270833333332e-08 {vdd*steps} 2.683427083333333e-08 0 2.72109375e-08 0
+ 2.72509375e-08 {vdd*steps} 2.7640625e-08 {vdd*steps} 2.7680624999999998e-08 0 2.8057291666666666e-08 0
+ 2.8097291666666665e-08 {vdd*steps} 2.8473958333333333e-08 {vdd*steps} 2.8513958333333332e-08 0 2.8890625e-08 0
+ 2.8930625e-08 {vdd*steps} 2.9307291666666667e-08 {vdd*steps} 2.9347291666666666e-08 0 2.9723958333333334e-08 0
+ 2.9763958333333333e-08 {vdd*steps} 3.015364583333333e-08 {vdd*steps} 3.019364583333333e-08 0 3.05703125e-08 0
+ 3.0610312499999996e-08 {vdd*steps} 3.098697916666667e-08 {vdd*steps} 3.102697916666667e-08 0 3.140364583333334e-08 0
+ 3.144364583333334e-08 {vdd*steps} 3.18203125e-08 {vdd*steps} 3.18603125e-08 0 3.2236979166666666e-08 0
+ 3.2276979166666665e-08 {vdd*steps} 3.266666666666667e-08 {vdd*steps} 3.270666666666667e-08 0 3.3083333333333335e-08 0
+ 3.3123333333333334e-08 {vdd*steps} 3.35e-08 {vdd*steps} 3.354e-08 0 3.391666666666667e-08 0
+ 3.395666666666667e-08 {vdd*steps} 3.4333333333333336e-08 {vdd*steps} 3.4373333333333335e-08 0 3.4750000000000003e-08 0
+ 3.479e-08 {vdd*steps} 3.516666666666667e-08 {vdd*steps} 3.520666666666667e-08 0 3.558333333333334e-08 0
+ 3.5623333333333337e-08 {vdd*steps} 3.6000000000000005e-08 {vdd*steps} 3.6040000000000004e-08 0 3.641666666666667e-08 0
+ 3.645666666666667e-08 {vdd*steps} 3.683333333333334e-08 {vdd*steps} 3.687333333333334e-08 0 3.7250000000000006e-08 0
+ 3.7290000000000005e-08 {vdd*steps} 3.7666666666666666e-08 {vdd*steps} 3.7706666666666665e-08 0 3.8083333333333334e-08 0
+ 3.812333333333333e-08 {vdd*steps} 3.85e-08 {vdd*steps} 3.854e-08 0 3.891666666666667e-08 0
+ 3.895666666666667e-08 {vdd*steps}
+ )
Xsrc_ck emf_ck ck bench_clk
Xsrc_ckb emf_ckb ckb bench_clk

* RESET
* The logic drives rst_n with 50 ps edges at times that no clock edge sets.
vrst rst_n 0 PWL(0 0 2.9e-09 0 2.95e-09 {vdd} {t_hold} {vdd} {t_hold+5e-11} 0 {t_release-2.5e-11} 0
+ {t_release+2.5e-11} {vdd})

xdut ck ckb rst_n ckp ckn ck2 ck4 vdd vss rx_div

* LOADS
* The gates of rx_clk and rx_demux that take each phase, on their own supply. The NAND that starts
* the master sees inv24's gate (about 70 fF), and the parity flop drives the done and set gates
* (about 37 fF each). The route from rx_div to rx_clk is estimated at 50 um and 0.2 fF/um (10 fF),
* and ck4 runs another 50 um on to rx_demux.
xload_sample sampling_n ckp vdd_load vdd_load vdd_load vss rx_clk_nand3_sample
cload_sampling_n sampling_n vss 71f
xload_ck2 ck2_buf ck2 vdd_load vss sg13g2_buf_1
xload_parity ck2_buf ckp ckn parity_odd parity_even vdd_load vss rx_clk_parity wire=1
cload_parity_odd parity_odd vss 37f
cload_parity_even parity_even vss 37f
xload_ck4 ck4_buf ck4 vdd_load vss sg13g2_buf_1
cload_ck4_buf ck4_buf vss 0.4f
xload_demux ck4_demux ck4 vdd_load vss sg13g2_inv_1
cload_ck4_demux ck4_demux vss 3f
cw_ckp ckp vss 15f
cw_ckn ckn vss 13f
cw_ck2 ck2 vss 12f
cw_ck2_buf ck2_buf vss 2f
cw_ck4 ck4 vss 21f

.save v(vdd) v(ck) v(ckb) v(ckp) v(ckn) v(ck2) v(ck4) v(rst_n) v(parity_even) i(vdd_div) i(vpulse_ck)
.tran 2p {t_stop} 0 20p

.control
let failures = 0
foreach case 1 2
  if $case eq 1
    alterparam steps = 0
    alterparam t_stop = 3.54e-08
  else
    alterparam steps = 1
    alterparam t_hold = 1
    alterparam t_release = 2
    alterparam t_stop = 3.8e-08
  end
  reset
  run
  let rail = v(vdd)[0]
  let half = rail / 2
  let ui = 8.333333333333334e-10
  let near = ui / 4

  * first rising edge of ck2 after each release
  meas tran release_first when v(ck2)=$&half rise=1 td=2.9e-09
  if $case eq 1
    meas tran release_second when v(ck2)=$&half rise=1 td=2.5186666666666667e-08
    let release_cycles = (release_second - 2.5186666666666667e-08) / ui
    echo "release_cycles = $&release_cycles"
  end

  * EDGE WINDOWS
  * Each window holds a run of ckp rising edges from the first one that ck2 follows after a
  * release. Around every edge, within half a cycle either side, ck2 must cross exactly once and
  * ck4 exactly once on every other edge, and only where ck2 rises. Each crossing, and ckn's fall,
  * must also lie within a quarter cycle of ckp's edge, because an output that moves with ckp's
  * falling edge would otherwise pass at a duty below 50%.
  if $case eq 1
    set windows = ( 1 2 )
  else
    set windows = ( 3 )
  end
  foreach window $windows
    if $window eq 1
      set label = steady
      let td = release_first - ui / 2
      let edges = 16
    end
    if $window eq 2
      set label = released
      let td = release_second - ui / 2
      let edges = 6
    end
    if $window eq 3
      set label = steps
      let td = release_first - ui / 2
      let edges = 36
    end
    let first = td
    let bad = 0
    let ck4_edges = 0
    let skew2_rise_min = 1
    let skew2_rise_max = -1
    let skew2_fall_min = 1
    let skew2_fall_max = -1
    let skew4_min = 1
    let skew4_max = -1
    let skewn_min = 1
    let skewn_max = -1
    let skew4_rise = -1
    let skew4_fall = -1
    let high_sum = 0
    let step_min = 1
    let step_max = -1
    let tp_last = 0
    let k = 0
    while k < edges
      meas tran tp when v(ckp)=$&half rise=1 td=$&td
      let early = tp - ui / 2
      if k gt 0
        let step = tp - tp_last - ui
        let step_min = step_min + (step - step_min) * (step lt step_min)
        let step_max = step_max + (step - step_max) * (step gt step_max)
      end
      let tp_last = tp
      let late = tp + ui / 2
      let t2 = 1
      let t2b = 1
      let t4 = 1
      let t4b = 1
      let tn = 1
      let tf = 1
      meas tran t2 when v(ck2)=$&half cross=1 td=$&early
      let after = t2 + 1e-12
      meas tran t2b when v(ck2)=$&half cross=1 td=$&after
      meas tran t4 when v(ck4)=$&half cross=1 td=$&early
      let after = t4 + 1e-12
      meas tran t4b when v(ck4)=$&half cross=1 td=$&after
      meas tran tn when v(ckn)=$&half fall=1 td=$&early
      meas tran tf when v(ckp)=$&half fall=1 td=$&tp
      meas tran ck2_after find v(ck2) at=$&late
      let skew2 = t2 - tp
      let skewn = tn - tp
      let high_sum = high_sum + tf - tp
      if (abs(t2 - tp) gt near) | (t2b lt late) | (abs(tn - tp) gt near)
        let bad = bad + 1
      end
      if ck2_after gt half
        let skew2_rise_min = skew2_rise_min + (skew2 - skew2_rise_min) * (skew2 lt skew2_rise_min)
        let skew2_rise_max = skew2_rise_max + (skew2 - skew2_rise_max) * (skew2 gt skew2_rise_max)
      else
        let skew2_fall_min = skew2_fall_min + (skew2 - skew2_fall_min) * (skew2 lt skew2_fall_min)
        let skew2_fall_max = skew2_fall_max + (skew2 - skew2_fall_max) * (skew2 gt skew2_fall_max)
      end
      let skewn_min = skewn_min + (skewn - skewn_min) * (skewn lt skewn_min)
      let skewn_max = skewn_max + (skewn - skewn_max) * (skewn gt skewn_max)
      if t4 lt late
        let ck4_edges = ck4_edges + 1
        let skew4 = t4 - tp
        let skew4_min = skew4_min + (skew4 - skew4_min) * (skew4 lt skew4_min)
        let skew4_max = skew4_max + (skew4 - skew4_max) * (skew4 gt skew4_max)
        meas tran ck4_after find v(ck4) at=$&late
        if ck4_after gt half
          let skew4_rise = skew4_rise + (skew4 - skew4_rise) * (skew4 gt skew4_rise)
        else
          let skew4_fall = skew4_fall + (skew4 - skew4_fall) * (skew4 gt skew4_fall)
        end
        if (abs(skew4) gt near) | (t4b lt late) | (ck2_after lt half)
          let bad = bad + 1
        end
      end
      let td = late
      let k = k + 1
    end
    if ck4_edges ne edges / 2
      let bad = bad + 1
    end
    let skew_ck2_rise_ps = skew2_rise_max * 1e12
    let skew_ck2_fall_ps = skew2_fall_max * 1e12
    let skew_ck2_min_ps = (skew2_rise_min + (skew2_fall_min - skew2_rise_min) * (skew2_fall_min lt skew2_rise_min)) * 1e12
    let skew_ck2_max_ps = (skew2_rise_max + (skew2_fall_max - skew2_rise_max) * (skew2_fall_max gt skew2_rise_max)) * 1e12
    let skew_ck4_min_ps = skew4_min * 1e12
    let skew_ck4_max_ps = skew4_max * 1e12
    let skew_ckn_min_ps = skewn_min * 1e12
    let skew_ckn_max_ps = skewn_max * 1e12
    set name = {$label}_edges
    echo "$name = $&edges"
    set name = {$label}_edge_errors
    echo "$name = $&bad"
    set name = {$label}_skew_ck2_min_ps
    echo "$name = $&skew_ck2_min_ps"
    set name = {$label}_skew_ck2_max_ps
    echo "$name = $&skew_ck2_max_ps"
    set name = {$label}_skew_ck4_min_ps
    echo "$name = $&skew_ck4_min_ps"
    set name = {$label}_skew_ck4_max_ps
    echo "$name = $&skew_ck4_max_ps"
    set name = {$label}_skew_ckn_min_ps
    echo "$name = $&skew_ckn_min_ps"
    set name = {$label}_skew_ckn_max_ps
    echo "$name = $&skew_ckn_max_ps"
    let period_step_min_ps = step_min * 1e12
    let period_step_max_ps = step_max * 1e12
    set name = {$label}_period_step_min_ps
    echo "$name = $&period_step_min_ps"
    set name = {$label}_period_step_max_ps
    echo "$name = $&period_step_max_ps"
    let failures = failures + bad
    if $window eq 1
      * figures of the steady run
      let skew_ck2_ps = skew_ck2_max_ps + (skew_ck2_min_ps - skew_ck2_max_ps) * (abs(skew_ck2_min_ps) gt abs(skew_ck2_max_ps))
      let skew_ck4_ps = skew_ck4_max_ps + (skew_ck4_min_ps - skew_ck4_max_ps) * (abs(skew_ck4_min_ps) gt abs(skew_ck4_max_ps))
      let duty_ckp_pct = 100 * high_sum / edges / ui
      let last = first + edges * ui
      meas tran supply avg i(vdd_div) from=$&first to=$&last
      let div_mw = -1e3 * supply * rail
      meas tran tck when v(ck)=$&half rise=1 td=$&first
      meas tran tckp when v(ckp)=$&half rise=1 td=$&first
      let delay_ckp_ps = (tckp - tck) * 1e12
      echo "skew_ck2_ps = $&skew_ck2_ps"
      echo "skew_ck4_ps = $&skew_ck4_ps"
      echo "skew_ck2_rise_ps = $&skew_ck2_rise_ps"
      echo "skew_ck2_fall_ps = $&skew_ck2_fall_ps"
      let skew_ck4_rise_ps = skew4_rise * 1e12
      let skew_ck4_fall_ps = skew4_fall * 1e12
      echo "skew_ck4_rise_ps = $&skew_ck4_rise_ps"
      echo "skew_ck4_fall_ps = $&skew_ck4_fall_ps"
      echo "duty_ckp_pct = $&duty_ckp_pct"
      echo "delay_ckp_ps = $&delay_ckp_ps"

      * load on ck, as the charge that the interpolator puts into it each cycle over the swing
      let ck_current = -i(vpulse_ck) * (-i(vpulse_ck) gt 0)
      meas tran ck_charge avg ck_current from=$&first to=$&last
      let cin_ck_ff = 1e15 * ck_charge * ui / rail
      echo "cin_ck_ff = $&cin_ck_ff"
      let low = 0.1 * rail
      let high = 0.9 * rail
      meas tran r10 when v(ckp)=$&low rise=1 td=$&tck
      meas tran r90 when v(ckp)=$&high rise=1 td=$&tck
      meas tran f90 when v(ckp)=$&high fall=1 td=$&tck
      meas tran f10 when v(ckp)=$&low fall=1 td=$&tck
      let rise_ckp_ps = (r90 - r10) * 1e12
      let fall_ckp_ps = (f10 - f90) * 1e12
      echo "rise_ckp_ps = $&rise_ckp_ps"
      echo "fall_ckp_ps = $&fall_ckp_ps"
      echo "div_mw = $&div_mw"

      * parity in rx_clk's own flop, which samples ck2 on ckp's falling edge
      let parity_errors = 0
      let j = 0
      let tq = first + ui / 2
      meas tran parity_last find v(parity_even) at=$&tq
      while j < edges
        let tq = tq + ui
        meas tran parity_now find v(parity_even) at=$&tq
        if (parity_now gt half) eq (parity_last gt half)
          let parity_errors = parity_errors + 1
        end
        let parity_last = parity_now
        let j = j + 1
      end
      echo "parity_errors = $&parity_errors"
      let failures = failures + parity_errors
    end
  end

  * RESET
  * ck2 and ck4 stay low through both holds, from the first rising edge of ck after rst_n falls
  * until the edge windows begin, so that a runt after a release is caught here.
  if $case eq 1
    let to = release_first - ui / 2
    meas tran held_ck2_first max v(ck2) from=1.6e-09 to=$&to
    meas tran held_ck4_first max v(ck4) from=1.6e-09 to=$&to
    let from = 2.01e-08 + 1.5 * ui
    let to = release_second - ui / 2
    meas tran held_ck2 max v(ck2) from=$&from to=$&to
    meas tran held_ck4 max v(ck4) from=$&from to=$&to
    let held = held_ck2_first
    let held = held + (held_ck4_first - held) * (held_ck4_first gt held)
    let held = held + (held_ck2 - held) * (held_ck2 gt held)
    let held = held + (held_ck4 - held) * (held_ck4 gt held)
    let held_pct = 100 * held / rail
    let reset_ok = (held_pct lt 10) & (failures eq 0)
    echo "reset_held_pct = $&held_pct"
    echo "reset_ok = $&reset_ok"
  else
    let steps_ok = bad eq 0
    echo "steps_ok = $&steps_ok"
  end
end
echo "failures = $&failures"
.endc
.end
