rx_enc every thermometer code, single bubbles and calibration select
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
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
rt1 s1 t1 50
rt2 s2 t2 50
rt3 s3 t3 50
rt4 s4 t4 50
rt5 s5 t5 50
rt6 s6 t6 50
rt7 s7 t7 50
rs0 s8 sel0 50
rs1 s9 sel1 50
rs2 s10 sel2 50

* DEVICE
xdut t7 t6 t5 t4 t3 t2 t1 sel2 sel1 sel0 b2 b1 b0 vdd vss rx_enc

* DEMUX FLOP INPUT REPLICA
xn2 vss b2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xp2 vdd b2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xn1 vss b1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xp1 vdd b1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xn0 vss b0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xp0 vdd b0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
* estimated wire load
cw2 b2 0 5f
cw1 b1 0 5f
cw0 b0 0 5f

.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(sel0) v(sel1) v(sel2) v(b2) v(b1) v(b0) v(vdd)
.tran 50p 220.8n

.control
run
linearize v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(sel0) v(sel1) v(sel2) v(b2) v(b1) v(b0) v(vdd)
let half = v(vdd)[0] / 2
let dt = 50p
let period = 1.2n
* The demux takes a code about half a 600 MHz cycle after the comparator
* pulse ends, so the outputs must settle within 0.7 ns of the last tap.
let deadline = 0.7n

let therm = 0
let bubble = 0
let selected = 0
let failed = 0
let late = 0
let worst = 0
let tk = vector(8)
let dist = vector(8)
let i = 0
while i lt 184
  let settle = floor(((i + 1) * period - 0.1n) / dt + 0.5)
  let early = floor((i * period + deadline) / dt + 0.5)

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
  let e2 = v(b2)[early] gt half
  let e1 = v(b1)[early] gt half
  let e0 = v(b0)[early] gt half
  let late = late + ((e2 ne o2) or (e1 ne o1) or (e0 ne o0))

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

echo "enc_therm_checked = $&therm"
echo "enc_bubble_checked = $&bubble"
echo "enc_sel_checked = $&selected"
echo "enc_fail = $&failed"
echo "enc_late = $&late"
echo "enc_bubble_error_lsb = $&worst"
.endc

.end
