rx_enc every thermometer code, single bubbles, calibration select and settling time
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/rx_enc.sp

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* NORMAL MODE
* The taps count in binary through all 128 patterns, t<1> fastest, one
* vector every 1.2 ns.
vta1 sa1 0 pulse(0 {vdd} 1.2n 40p 40p 1.16n 2.4n 64)
vta2 sa2 0 pulse(0 {vdd} 2.4n 40p 40p 2.36n 4.8n 32)
vta3 sa3 0 pulse(0 {vdd} 4.8n 40p 40p 4.76n 9.6n 16)
vta4 sa4 0 pulse(0 {vdd} 9.6n 40p 40p 9.56n 19.2n 8)
vta5 sa5 0 pulse(0 {vdd} 19.2n 40p 40p 19.16n 38.4n 4)
vta6 sa6 0 pulse(0 {vdd} 38.4n 40p 40p 38.36n 76.8n 2)
vta7 sa7 0 pulse(0 {vdd} 76.8n 40p 40p 76.76n 153.6n 1)

* CALIBRATION SELECT
* From 153.6 ns sel steps from 1 to 7 every eight vectors while tap k runs
* a square wave of eight vectors delayed by k-1 vectors, so every tap differs
* from every other within each step.
vtb1 s1 sa1 pulse(0 {vdd} 153.6n 40p 40p 4.76n 9.6n 7)
vtb2 s2 sa2 pulse(0 {vdd} 154.8n 40p 40p 4.76n 9.6n 7)
vtb3 s3 sa3 pulse(0 {vdd} 156n 40p 40p 4.76n 9.6n 7)
vtb4 s4 sa4 pulse(0 {vdd} 157.2n 40p 40p 4.76n 9.6n 7)
vtb5 s5 sa5 pulse(0 {vdd} 158.4n 40p 40p 4.76n 9.6n 7)
vtb6 s6 sa6 pulse(0 {vdd} 159.6n 40p 40p 4.76n 9.6n 7)
vtb7 s7 sa7 pulse(0 {vdd} 160.8n 40p 40p 4.76n 9.6n 7)
vs0 s8 0 pulse(0 {vdd} 153.6n 40p 40p 9.56n 19.2n 4)
vs1 s9 0 pulse(0 {vdd} 163.2n 40p 40p 19.16n 38.4n 2)
vs2 s10 0 pulse(0 {vdd} 182.4n 40p 40p 38.36n 76.8n 1)
rt1 s1 x1 50
rt2 s2 x2 50
rt3 s3 x3 50
rt4 s4 x4 50
rt5 s5 x5 50
rt6 s6 x6 50
rt7 s7 x7 50
rs0 s8 sel0 50
rs1 s9 sel1 50
rs2 s10 sel2 50

* COMPARATOR OUTPUT LATCHES
* The output stage of rx_comp, with its decision inputs driven to the tap's
* level, so that each tap has the edges and drive of the kit nand2_1.
.subckt comp_out x q vdd vss
xa ia x vdd vss sg13g2_inv_1
xia iab ia vdd vss sg13g2_inv_1
xib ibb x vdd vss sg13g2_inv_1
xq q ibb qb vdd vss sg13g2_nand2_1
xqb qb iab q vdd vss sg13g2_nand2_1
.ends comp_out
xl1 x1 t1 vdd vss comp_out
xl2 x2 t2 vdd vss comp_out
xl3 x3 t3 vdd vss comp_out
xl4 x4 t4 vdd vss comp_out
xl5 x5 t5 vdd vss comp_out
xl6 x6 t6 vdd vss comp_out
xl7 x7 t7 vdd vss comp_out
* estimated wire loads
cwt1 t1 0 4f
cwt2 t2 0 4f
cwt3 t3 0 4f
cwt4 t4 0 4f
cwt5 t5 0 4f
cwt6 t6 0 4f
cwt7 t7 0 4f

* DEVICE
xdut t7 t6 t5 t4 t3 t2 t1 sel2 sel1 sel0 b2 b1 b0 vdd vss rx_enc

* DEMUX INPUT REPLICA
* Each output drives two pass gates of rx_demux, one of them open onto the
* gates of a word latch.
.subckt demux_in b vdd vss
xon held vdd b vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xonp held vss b vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xoff idle vss b vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xoffp idle vdd b vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xgn vss held vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xgp vdd held vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
.ends demux_in
xr2 b2 vdd vss demux_in
xr1 b1 vdd vss demux_in
xr0 b0 vdd vss demux_in
* estimated wire load
cw2 b2 0 5f
cw1 b1 0 5f
cw0 b0 0 5f

.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(sel0) v(sel1) v(sel2) v(b2) v(b1) v(b0) v(vdd)
.tran 5p 220.8n 0 50p

.control
run
linearize v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(sel0) v(sel1) v(sel2) v(b2) v(b1) v(b0) v(vdd)
let half = v(vdd)[0] / 2
let dt = 5p
let period = 1.2n
let points = floor(period / dt + 0.5)
let npoints = length(v(b0))

* LAST EDGE IN EACH VECTOR
* index + 1 of every point at which a signal has just crossed half supply, else 0
let index = vector(npoints - 1) + 1
let last_in = vector(npoints - 1) * 0
let last_out = vector(npoints - 1) * 0
foreach tap v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
  let high = $tap gt half
  let moved = abs(high[1, npoints - 1] - high[0, npoints - 2]) * index
  let last_in = last_in + (moved - last_in) * (moved gt last_in)
end
foreach out v(b2) v(b1) v(b0)
  let high = $out gt half
  let moved = abs(high[1, npoints - 1] - high[0, npoints - 2]) * index
  let last_out = last_out + (moved - last_out) * (moved gt last_out)
end

let therm = 0
let bubble = 0
let selected = 0
let failed = 0
let slowest = 0
let worst = 0
let tk = vector(8)
let dist = vector(8)
let i = 0
while i lt 184
  let settle = floor(((i + 1) * period - 0.1n) / dt + 0.5)

  * settling: last output edge after the last tap edge of the vector
  let first = i * points
  let final = first + points - 1
  let tin = vecmax(last_in[first, final])
  let tout = vecmax(last_out[first, final])
  if (tin gt 0) and (tout gt tin)
    let delay = (tout - tin) * dt
    if delay gt slowest
      let slowest = delay
    end
  end

  * inputs as applied
  let tk[1] = v(t1)[settle] gt half
  let tk[2] = v(t2)[settle] gt half
  let tk[3] = v(t3)[settle] gt half
  let tk[4] = v(t4)[settle] gt half
  let tk[5] = v(t5)[settle] gt half
  let tk[6] = v(t6)[settle] gt half
  let tk[7] = v(t7)[settle] gt half
  let sel = 4 * (v(sel2)[settle] gt half) + 2 * (v(sel1)[settle] gt half) + (v(sel0)[settle] gt half)

  * outputs
  let o2 = v(b2)[settle] gt half
  let o1 = v(b1)[settle] gt half
  let o0 = v(b0)[settle] gt half
  let code = 4 * o2 + 2 * o1 + o0

  if sel gt 0
    let want = tk[sel]
    let selected = selected + 1
    let failed = failed + ((o2 ne want) or (o1 ne want) or (o0 ne want))
  else
    * distance to each thermometer code
    let nearest = 8
    let c = 0
    while c lt 8
      let d = 0
      let k = 1
      while k lt 8
        let d = d + abs(tk[k] - (k le c))
        let k = k + 1
      end
      let dist[c] = d
      if d lt nearest
        let nearest = d
      end
      let c = c + 1
    end

    * a clean code must be exact, a single bubble within one step of every origin
    if nearest lt 2
      if nearest eq 0
        let therm = therm + 1
      else
        let bubble = bubble + 1
      end
      let bad = 0
      let c = 0
      while c lt 8
        if dist[c] eq nearest
          let error = abs(code - c)
          if error gt worst
            let worst = error
          end
          if error gt nearest
            let bad = 1
          end
        end
        let c = c + 1
      end
      let failed = failed + bad
    end
  end
  let i = i + 1
end

let delay_ps = slowest * 1e12
echo "enc_therm_checked = $&therm"
echo "enc_bubble_checked = $&bubble"
echo "enc_sel_checked = $&selected"
echo "enc_fail = $&failed"
echo "enc_bubble_error_lsb = $&worst"
echo "enc_settle_ps = $&delay_ps"
.endc

.end
