rx_demux word order, word phase, start-up and timing margins behind both encoders
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/rx_enc.sp
.include ../../circuits/rx_demux.sp

* TIMING
* An even ckp edge starts every 600 MHz cycle at t_first + k*per, and ck4 rises on every other one.
* cke rises tcke after its even edge and stays high for tpw, cko one UI later. The comparators
* decide tq after their clock rises. The control section sets these per case.
.param per=1.6666666666666667n ui=0.8333333333333334n edge=40p t_first=2n
.param tcke=0.41n tpw=0.886n tq=0.3n
.csparam period={per} first_edge={t_first} cke_delay={tcke}

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCKS
vck4 ck4_src 0 pulse(0 {vdd} {t_first-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
vcke cke_src 0 pulse(0 {vdd} {t_first+tcke-edge/2} {edge} {edge} {tpw-edge} {per})
vcko cko_src 0 pulse(0 {vdd} {t_first+tcke+ui-edge/2} {edge} {edge} {tpw-edge} {per})
rck4 ck4_src ck4 50
rcke cke_src cke 50
rcko cko_src cko 50

* DECISIONS
* The even bank counts up, 0 to 7, and the odd bank down, 7 to 0, so that each tap is one pulse
* every eight cycles. A word then reads m, 7-m, m+1, 6-m with m even, and a swapped bit, code,
* bank or word phase gives a word of another form.
ve1 xe1 0 pulse(0 {vdd} {t_first+1*per+tcke+tq-edge/2} {edge} {edge} {7*per-edge} {8*per})
ve2 xe2 0 pulse(0 {vdd} {t_first+2*per+tcke+tq-edge/2} {edge} {edge} {6*per-edge} {8*per})
ve3 xe3 0 pulse(0 {vdd} {t_first+3*per+tcke+tq-edge/2} {edge} {edge} {5*per-edge} {8*per})
ve4 xe4 0 pulse(0 {vdd} {t_first+4*per+tcke+tq-edge/2} {edge} {edge} {4*per-edge} {8*per})
ve5 xe5 0 pulse(0 {vdd} {t_first+5*per+tcke+tq-edge/2} {edge} {edge} {3*per-edge} {8*per})
ve6 xe6 0 pulse(0 {vdd} {t_first+6*per+tcke+tq-edge/2} {edge} {edge} {2*per-edge} {8*per})
ve7 xe7 0 pulse(0 {vdd} {t_first+7*per+tcke+tq-edge/2} {edge} {edge} {1*per-edge} {8*per})
vo1 xo1 0 pulse(0 {vdd} {t_first+ui+tcke+tq-edge/2} {edge} {edge} {7*per-edge} {8*per})
vo2 xo2 0 pulse(0 {vdd} {t_first+ui+tcke+tq-edge/2} {edge} {edge} {6*per-edge} {8*per})
vo3 xo3 0 pulse(0 {vdd} {t_first+ui+tcke+tq-edge/2} {edge} {edge} {5*per-edge} {8*per})
vo4 xo4 0 pulse(0 {vdd} {t_first+ui+tcke+tq-edge/2} {edge} {edge} {4*per-edge} {8*per})
vo5 xo5 0 pulse(0 {vdd} {t_first+ui+tcke+tq-edge/2} {edge} {edge} {3*per-edge} {8*per})
vo6 xo6 0 pulse(0 {vdd} {t_first+ui+tcke+tq-edge/2} {edge} {edge} {2*per-edge} {8*per})
vo7 xo7 0 pulse(0 {vdd} {t_first+ui+tcke+tq-edge/2} {edge} {edge} {1*per-edge} {8*per})

* COMPARATOR OUTPUT LATCHES
* The output stage of rx_comp, its decision inputs driven to the tap's level.
.subckt comp_out x q vdd vss
xa ia x vdd vss sg13g2_inv_1
xia iab ia vdd vss sg13g2_inv_1
xib ibb x vdd vss sg13g2_inv_1
xq q ibb qb vdd vss sg13g2_nand2_1
xqb qb iab q vdd vss sg13g2_nand2_1
cwq q vss 4f ; estimated wire load
.ends comp_out
xle1 xe1 qe1 vdd vss comp_out
xle2 xe2 qe2 vdd vss comp_out
xle3 xe3 qe3 vdd vss comp_out
xle4 xe4 qe4 vdd vss comp_out
xle5 xe5 qe5 vdd vss comp_out
xle6 xe6 qe6 vdd vss comp_out
xle7 xe7 qe7 vdd vss comp_out
xlo1 xo1 qo1 vdd vss comp_out
xlo2 xo2 qo2 vdd vss comp_out
xlo3 xo3 qo3 vdd vss comp_out
xlo4 xo4 qo4 vdd vss comp_out
xlo5 xo5 qo5 vdd vss comp_out
xlo6 xo6 qo6 vdd vss comp_out
xlo7 xo7 qo7 vdd vss comp_out

* DEVICES
* sel is held at zero through 1 kohm, as the logic drives it in the lane.
rsel2 sel2 0 1k
rsel1 sel1 0 1k
rsel0 sel0 0 1k
xence qe7 qe6 qe5 qe4 qe3 qe2 qe1 sel2 sel1 sel0 de2 de1 de0 vdd vss rx_enc
xenco qo7 qo6 qo5 qo4 qo3 qo2 qo1 sel2 sel1 sel0 do2 do1 do0 vdd vss rx_enc
xdut de2 de1 de0 do2 do1 do0 cke cko ck4 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk300 vdd vss rx_demux
* estimated wire loads
cwde2 de2 0 5f
cwde1 de1 0 5f
cwde0 de0 0 5f
cwdo2 do2 0 5f
cwdo1 do1 0 5f
cwdo0 do0 0 5f

* LOGIC INPUT REPLICA
* Each d bit sees one flop D input and clk300 the clock pins of twelve flops.
xnd0 vss d0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xpd0 vdd d0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xnd1 vss d1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xpd1 vdd d1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xnd2 vss d2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xpd2 vdd d2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xnd3 vss d3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xpd3 vdd d3 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xnd4 vss d4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xpd4 vdd d4 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xnd5 vss d5 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xpd5 vdd d5 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xnd6 vss d6 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xpd6 vdd d6 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xnd7 vss d7 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xpd7 vdd d7 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xnd8 vss d8 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xpd8 vdd d8 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xnd9 vss d9 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xpd9 vdd d9 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xnd10 vss d10 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xpd10 vdd d10 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xnd11 vss d11 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xpd11 vdd d11 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xnck vss clk300 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=12
xpck vdd clk300 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=12
* estimated wire loads
cwd0 d0 0 5f
cwd1 d1 0 5f
cwd2 d2 0 5f
cwd3 d3 0 5f
cwd4 d4 0 5f
cwd5 d5 0 5f
cwd6 d6 0 5f
cwd7 d7 0 5f
cwd8 d8 0 5f
cwd9 d9 0 5f
cwd10 d10 0 5f
cwd11 d11 0 5f
cwck clk300 0 20f

* START STATE
* The word-phase latches start in the state that the first cycle must overwrite.
.ic v(xdut.first_n)=0 v(xdut.second_n)=0

.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(clk300) v(vdd)
.save v(de2) v(de1) v(de0) v(do2) v(do1) v(do0) v(xdut.ck4_late)
.save v(xdut.first_even_open) v(xdut.second_even_open) v(xdut.first_odd_open) v(xdut.load) v(xdut.odd) v(xdut.even)
.save v(xdut.first_even_open_n) v(xdut.second_even_open_n) v(xdut.first_odd_open_n) v(xdut.load_n) v(xdut.odd_n) v(xdut.even_n)
.save v(xdut.first_even2) v(xdut.first_even1) v(xdut.first_even0) v(xdut.second_even2) v(xdut.second_even1) v(xdut.second_even0)
.save v(xdut.first_odd2) v(xdut.first_odd1) v(xdut.first_odd0) v(xdut.first_n) v(xdut.second_n)
.save v(xdut.word_n11) v(xdut.word_n10) v(xdut.word_n9) v(xdut.word_n8) v(xdut.word_n7) v(xdut.word_n6)
.save v(xdut.word_n5) v(xdut.word_n4) v(xdut.word_n3) v(xdut.word_n2) v(xdut.word_n1) v(xdut.word_n0)
.tran 2p 32n 0 50p

.control
* Early: the clock block's earliest pulse with the shortest overlap of cke and cko, and decisions
* at the latch replica's input 50 ps after the clock rises.
* Late: its latest and longest pulse, with every decision at the very end of the pulse.
foreach case 1 2
  if $case eq 1
    set name = early
    alterparam tcke = 0.30n
    alterparam tpw = 0.86n
    alterparam tq = 0.05n
  else
    set name = late
    alterparam tcke = 0.60n
    alterparam tpw = 0.95n
    alterparam tq = 0.95n
  end
  reset
  run
  linearize
  let half = v(vdd)[0] / 2
  let rail = v(vdd)[0]
  let dt = 2p
  let npoints = length(v(clk300))
  let cycle = floor(period / dt)
  let cycles = floor((npoints * dt - first_edge) / period) - 1
  let index = vector(npoints - 1) + 1
  let none = 1e9
  let last = npoints - 2

  * EDGES
  * Each vector holds, at every point where its signal has just crossed half supply, that
  * point's index plus one, and zero elsewhere.
  let de_edge = vector(npoints - 1) * 0
  foreach bit v(de2) v(de1) v(de0)
    let high = $bit gt half
    let moved = abs(high[1, npoints - 1] - high[0, npoints - 2]) * index
    let de_edge = de_edge + (moved - de_edge) * (moved gt de_edge)
  end
  let do_edge = vector(npoints - 1) * 0
  foreach bit v(do2) v(do1) v(do0)
    let high = $bit gt half
    let moved = abs(high[1, npoints - 1] - high[0, npoints - 2]) * index
    let do_edge = do_edge + (moved - do_edge) * (moved gt do_edge)
  end
  let d_edge = vector(npoints - 1) * 0
  foreach bit v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11)
    let high = $bit gt half
    let moved = abs(high[1, npoints - 1] - high[0, npoints - 2]) * index
    let d_edge = d_edge + (moved - d_edge) * (moved gt d_edge)
  end
  let input_first_even_open = de_edge + none * (de_edge eq 0)
  let input_second_even_open = input_first_even_open
  let input_first_odd_open = do_edge + none * (do_edge eq 0)
  let input_load = input_first_odd_open
  let last_first_even_open = de_edge
  let last_second_even_open = de_edge
  let last_first_odd_open = do_edge
  let last_load = do_edge
  let d_after = d_edge + none * (d_edge eq 0)

  * CAPTURE MARGINS
  * Setup from the last edge of a latch's input before it closes, hold to the first edge after.
  let setup = 1
  let hold = 1
  foreach gate first_even_open second_even_open first_odd_open load
    let open = v(xdut.$gate) gt half
    let closed = (open[0, npoints - 2] gt open[1, npoints - 1]) * index
    let n = 3
    while n lt cycles
      let lo = floor((first_edge + n * period) / dt)
      let hi = lo + cycle
      let close = vecmax(closed[lo, hi])
      if close gt cycle
        let back = close - cycle
        let ahead = close + cycle
        let ahead = ahead - (ahead - last) * (ahead gt last)
        let last_edges = last_$gate
        let next_edges = input_$gate
        let before = vecmax(last_edges[back, close])
        let after = vecmin(next_edges[close, ahead])
        if before gt 0
          let margin = (close - before) * dt
          if margin lt setup
            let setup = margin
          end
        end
        if after lt none
          let margin = (after - close) * dt
          if margin lt hold
            let hold = margin
          end
        end
      end
      let n = n + 1
    end
  end

  * PHASES
  * The gap between the odd and the even phase at each hand-over, and the distance of each edge
  * of the delayed ck4 from the odd phase, whose latch takes it.
  let odd = v(xdut.odd) gt half
  let even = v(xdut.even) gt half
  let odd_fell = (odd[0, npoints - 2] gt odd[1, npoints - 1]) * index
  let odd_rose = (odd[1, npoints - 1] gt odd[0, npoints - 2]) * index
  let even_fell = (even[0, npoints - 2] gt even[1, npoints - 1]) * index
  let even_rose = (even[1, npoints - 1] gt even[0, npoints - 2]) * index
  let odd_rose_next = odd_rose + none * (odd_rose eq 0)
  let even_rose_next = even_rose + none * (even_rose eq 0)
  let high4 = v(xdut.ck4_late) gt half
  let ck4_edge = abs(high4[1, npoints - 1] - high4[0, npoints - 2]) * index
  let gap = 1
  let ck4_margin = 1
  let n = 3
  while n lt cycles
    let lo = floor((first_edge + n * period) / dt)
    let hi = lo + cycle
    let ahead = hi + cycle
    let ahead = ahead - (ahead - last) * (ahead gt last)
    let fall = vecmax(odd_fell[lo, hi])
    let rise = vecmin(even_rose_next[fall, ahead])
    if (fall gt 0) and (rise lt none)
      let margin = (rise - fall) * dt
      if margin lt gap
        let gap = margin
      end
    end
    let fall = vecmax(even_fell[lo, hi])
    let rise = vecmin(odd_rose_next[fall, ahead])
    if (fall gt 0) and (rise lt none)
      let margin = (rise - fall) * dt
      if margin lt gap
        let gap = margin
      end
    end
    let moved = vecmax(ck4_edge[lo, hi])
    if moved gt cycle
      let back = moved - cycle
      let ahead = moved + cycle
      let ahead = ahead - (ahead - last) * (ahead gt last)
      let before = vecmax(odd_fell[back, moved])
      let after = vecmin(odd_rose_next[moved, ahead])
      let early = (moved - before) * dt
      let late = (after - moved) * dt
      let margin = (early + late - abs(early - late)) / 2
      if odd[moved] gt 0
        let margin = -1
      end
      if margin lt ck4_margin
        let ck4_margin = margin
      end
    end
    let n = n + 1
  end

  * WORDS
  * Every rising edge of clk300 after the first even edge: the word must be one of the sequence,
  * each one two places on from the last, and d must not move within the setup and hold shown.
  let clk = v(clk300) gt half
  let clk_rose = (clk[1, npoints - 1] gt clk[0, npoints - 2]) * index
  let words = 0
  let failed = 0
  let start = -1
  let previous = -1
  let latency_min = 100
  let latency_max = 0
  let word_setup = 1
  let word_hold = 1
  let n = 0
  while n lt cycles
    let lo = floor((first_edge + n * period) / dt)
    let hi = lo + cycle
    let edge_at = vecmax(clk_rose[lo, hi])
    if edge_at gt 2 * cycle
      let c0 = 4 * (v(d2)[edge_at] gt half) + 2 * (v(d1)[edge_at] gt half) + (v(d0)[edge_at] gt half)
      let c1 = 4 * (v(d5)[edge_at] gt half) + 2 * (v(d4)[edge_at] gt half) + (v(d3)[edge_at] gt half)
      let c2 = 4 * (v(d8)[edge_at] gt half) + 2 * (v(d7)[edge_at] gt half) + (v(d6)[edge_at] gt half)
      let c3 = 4 * (v(d11)[edge_at] gt half) + 2 * (v(d10)[edge_at] gt half) + (v(d9)[edge_at] gt half)
      let place = c0
      let good = (c0 - 2 * floor(c0 / 2) eq 0) and (c1 eq 7 - c0) and (c2 eq c0 + 1) and (c3 eq 6 - c0)
      if start lt 0
        if good
          let start = words
        end
      else
        let good = good and (place eq previous + 2 - 8 * floor((previous + 2) / 8))
        let failed = failed + (good eq 0)
        let back = edge_at - 2 * cycle
        let ahead = edge_at + 2 * cycle
        let ahead = ahead - (ahead - last) * (ahead gt last)
        let changed = vecmax(d_edge[back, edge_at])
        let moved = vecmin(d_after[edge_at, ahead])
        let margin = (edge_at - changed) * dt
        if margin lt word_setup
          let word_setup = margin
        end
        let margin = (moved - edge_at) * dt
        if margin lt word_hold
          let word_hold = margin
        end

        * latency from the rise of cke that starts the word's first sample to the load
        let changed_at = changed * dt
        let k = floor((changed_at - first_edge - cke_delay) / period)
        let k = k - (k - place - 8 * floor((k - place) / 8))
        let latency = (changed_at - first_edge - k * period - cke_delay) / (period / 2)
        if latency lt latency_min
          let latency_min = latency
        end
        if latency gt latency_max
          let latency_max = latency
        end
      end
      let previous = place
      let words = words + 1
    end
    let n = n + 1
  end
  if start lt 0
    let failed = words
  end

  * HELD LEVELS
  * Distance from the nearest rail of every dynamic node at the end of its hold, when the inverted
  * clock of its latch, which leads, has fallen by a tenth of the supply.
  let droop = 0
  foreach group 1 2 3 4 5 6
    if $group eq 1
      set gate = first_even_open_n
      set nodes = ( first_even2 first_even1 first_even0 )
    end
    if $group eq 2
      set gate = second_even_open_n
      set nodes = ( second_even2 second_even1 second_even0 )
    end
    if $group eq 3
      set gate = first_odd_open_n
      set nodes = ( first_odd2 first_odd1 first_odd0 )
    end
    if $group eq 4
      set gate = load_n
      set nodes = ( word_n11 word_n10 word_n9 word_n8 word_n7 word_n6 word_n5 word_n4 word_n3 word_n2 word_n1 word_n0 )
    end
    if $group eq 5
      set gate = odd_n
      set nodes = ( first_n )
    end
    if $group eq 6
      set gate = even_n
      set nodes = ( second_n )
    end
    let open = v(xdut.$gate) lt 0.9 * rail
    let opened = (open[1, npoints - 1] gt open[0, npoints - 2]) * index
    let n = 3
    while n lt cycles
      let lo = floor((first_edge + n * period) / dt)
      let hi = lo + cycle
      let at = vecmax(opened[lo, hi]) - 1
      if at gt 0
        foreach node $nodes
          let level = v(xdut.$node)[at]
          let loss = (rail - abs(2 * level - rail)) / 2
          if loss gt droop
            let droop = loss
          end
        end
      end
      let n = n + 1
    end
  end

  let setup_ps = setup * 1e12
  let hold_ps = hold * 1e12
  let gap_ps = gap * 1e12
  let ck4_ps = ck4_margin * 1e12
  let word_setup_ps = word_setup * 1e12
  let word_hold_ps = word_hold * 1e12
  let droop_mv = droop * 1e3
  echo "demux_words_$name = $&words"
  echo "demux_fail_$name = $&failed"
  echo "demux_startup_words_$name = $&start"
  echo "demux_latency_min_ui_$name = $&latency_min"
  echo "demux_latency_max_ui_$name = $&latency_max"
  echo "demux_capture_setup_ps_$name = $&setup_ps"
  echo "demux_capture_hold_ps_$name = $&hold_ps"
  echo "demux_phase_gap_ps_$name = $&gap_ps"
  echo "demux_ck4_margin_ps_$name = $&ck4_ps"
  echo "demux_word_setup_ps_$name = $&word_setup_ps"
  echo "demux_word_hold_ps_$name = $&word_hold_ps"
  echo "demux_held_loss_mv_$name = $&droop_mv"
end
.endc

.end
