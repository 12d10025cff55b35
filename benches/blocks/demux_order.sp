rx_demux word order, latency and the logic's sampling window
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/rx_demux.sp

* TIMING
* An even ckp edge starts every 600 MHz cycle at t_first + k*per, and ck4 rises
* on every other one. cke rises tcke after its even edge and stays high for
* tpw, cko half a cycle later. A new code reaches de tcode after cke rises,
* and do likewise after cko. The control section sets these per case.
.param per=1666.667p edge=40p t_first=2n
.param tcke=0.53n tpw=0.37n tcode=0.1n
.csparam period={per} first_edge={t_first} cke_delay={tcke}

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCKS
vck4 ck4_src 0 pulse(0 {vdd} {t_first-edge/2} {edge} {edge} {per-edge} {2*per})
vcke cke_src 0 pulse(0 {vdd} {t_first+tcke-edge/2} {edge} {edge} {tpw-edge} {per})
vcko cko_src 0 pulse(0 {vdd} {t_first+tcke+per/2-edge/2} {edge} {edge} {tpw-edge} {per})
rck4 ck4_src ck4 50
rcke cke_src cke 50
rcko cko_src cko 50

* CODES
* Each bit is a square wave of its own period and phase. The even bank runs
* 6 1 0 3 2 5 4 7 and the odd bank a sequence of sixteen, so every bit of
* every code in a word differs from every other over the run and a word
* names its place in the sequence. A swapped bit, code, bank or pair fails.
vde0 de0_src 0 pulse({vdd} 0 {t_first+tcke+tcode-edge/2} {edge} {edge} {per-edge} {2*per})
vde1 de1_src 0 pulse({vdd} 0 {t_first+per+tcke+tcode-edge/2} {edge} {edge} {2*per-edge} {4*per})
vde2 de2_src 0 pulse({vdd} 0 {t_first+per+tcke+tcode-edge/2} {edge} {edge} {4*per-edge} {8*per})
vdo0 do0_src 0 pulse(0 {vdd} {t_first+1.5*per+tcke+tcode-edge/2} {edge} {edge} {4*per-edge} {8*per})
vdo1 do1_src 0 pulse({vdd} 0 {t_first+1.5*per+tcke+tcode-edge/2} {edge} {edge} {8*per-edge} {16*per})
vdo2 do2_src 0 pulse({vdd} 0 {t_first+7.5*per+tcke+tcode-edge/2} {edge} {edge} {8*per-edge} {16*per})
rde0 de0_src de0 50
rde1 de1_src de1 50
rde2 de2_src de2 50
rdo0 do0_src do0 50
rdo1 do1_src do1 50
rdo2 do2_src do2 50

* DEVICE
xdut de2 de1 de0 do2 do1 do0 cke cko ck4 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk300 vdd vss rx_demux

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

.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(clk300) v(vdd)
.tran 50p 50n

.control
* Early codes come 0.1 ns after the comparator clock rises, with the clock
* block's fast timing. Late ones come 0.7 ns after the pulse ends, the
* encoder's settling at slow, with the clock block's slow timing.
compose even_codes values 6 1 0 3 2 5 4 7 6 1 0 3 2 5 4 7
compose odd_codes values 6 5 5 5 5 4 4 0 0 3 3 3 3 2 2 6

foreach case 1 2
  if $case eq 1
    set name = early
    alterparam tcke = 0.39n
    alterparam tpw = 0.27n
    alterparam tcode = 0.1n
  else
    set name = late
    alterparam tcke = 0.74n
    alterparam tpw = 0.52n
    alterparam tcode = 1.22n
  end
  reset
  run
  linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(clk300) v(vdd)
  let half = v(vdd)[0] / 2
  let dt = 50p
  * d must hold this many points on both sides of the rising edge of clk300
  let window = 6
  let npoints = length(v(clk300))
  let checked_from = first_edge + 10 * period
  let words = 0
  let failed = 0
  let latency_min = 100
  let latency_max = 0
  let previous = -1
  let last_change = 0
  let i = 1
  while i lt npoints - window
    let now = i * dt
    let toggled = (v(d1)[i] gt half) ne (v(d1)[i - 1] gt half)
    if toggled
      let last_change = now
    end
    let edge = (v(clk300)[i] gt half) and (v(clk300)[i - 1] le half) and (now gt checked_from)
    if edge
      let before = i - window
      let after = i + window
      let c0b = 4 * (v(d2)[before] gt half) + 2 * (v(d1)[before] gt half) + (v(d0)[before] gt half)
      let c1b = 4 * (v(d5)[before] gt half) + 2 * (v(d4)[before] gt half) + (v(d3)[before] gt half)
      let c2b = 4 * (v(d8)[before] gt half) + 2 * (v(d7)[before] gt half) + (v(d6)[before] gt half)
      let c3b = 4 * (v(d11)[before] gt half) + 2 * (v(d10)[before] gt half) + (v(d9)[before] gt half)
      let c0a = 4 * (v(d2)[after] gt half) + 2 * (v(d1)[after] gt half) + (v(d0)[after] gt half)
      let c1a = 4 * (v(d5)[after] gt half) + 2 * (v(d4)[after] gt half) + (v(d3)[after] gt half)
      let c2a = 4 * (v(d8)[after] gt half) + 2 * (v(d7)[after] gt half) + (v(d6)[after] gt half)
      let c3a = 4 * (v(d11)[after] gt half) + 2 * (v(d10)[after] gt half) + (v(d9)[after] gt half)
      let bad = (c0a ne c0b) or (c1a ne c1b) or (c2a ne c2b) or (c3a ne c3b)

      * place of the oldest sample in the sequence of sixteen
      let place = -1
      let k = 0
      while k lt 16
        let match = (even_codes[k] eq c0b) and (odd_codes[k] eq c1b) and (even_codes[k + 1] eq c2b) and (odd_codes[k + 1] eq c3b)
        if match
          let place = k
        end
        let k = k + 2
      end
      let bad = bad or (place lt 0)
      if previous ge 0
        let bad = bad or (place ne previous + 2 - 16 * floor((previous + 2) / 16))
      end
      let previous = place

      * oldest sample: the latest one at that place whose cke rose before d changed
      let k = floor((last_change - first_edge - cke_delay) / period)
      let k = k - (k - place - 16 * floor((k - place) / 16))
      let latency = (last_change - first_edge - k * period - cke_delay) / (period / 2)
      if latency lt latency_min
        let latency_min = latency
      end
      if latency gt latency_max
        let latency_max = latency
      end
      let words = words + 1
      let failed = failed + bad
    end
    let i = i + 1
  end
  echo "demux_words_$name = $&words"
  echo "demux_fail_$name = $&failed"
  echo "demux_latency_min_ui_$name = $&latency_min"
  echo "demux_latency_max_ui_$name = $&latency_max"
end
.endc

.end
