.subckt rx_enc t<7> t<6> t<5> t<4> t<3> t<2> t<1> sel<2> sel<1> sel<0> b<2> b<1> b<0> vdd vss

* BUBBLE CORRECTION
* Each tap is replaced by the majority of itself and its two neighbours, with
* a virtual one below t<1> and a virtual zero above t<7>. A single bubble then
* leaves a clean thermometer code at most one step off.
x1   m1 t<1> t<2> vdd vss sg13g2_or2_1
x2a  m2a t<1> t<3> vdd vss sg13g2_nand2_1
x2b  m2b t<1> t<3> t<2> vdd vss sg13g2_o21ai_1
x2   m2 m2a m2b vdd vss sg13g2_nand2_1
x3a  m3a t<2> t<4> vdd vss sg13g2_nand2_1
x3b  m3b t<2> t<4> t<3> vdd vss sg13g2_o21ai_1
x3   m3 m3a m3b vdd vss sg13g2_nand2_1
x4a  m4a t<3> t<5> vdd vss sg13g2_nand2_1
x4b  m4b t<3> t<5> t<4> vdd vss sg13g2_o21ai_1
x4   m4 m4a m4b vdd vss sg13g2_nand2_1
x5a  m5a t<4> t<6> vdd vss sg13g2_nand2_1
x5b  m5b t<4> t<6> t<5> vdd vss sg13g2_o21ai_1
x5   m5 m5a m5b vdd vss sg13g2_nand2_1
x6a  m6a t<5> t<7> vdd vss sg13g2_nand2_1
x6b  m6b t<5> t<7> t<6> vdd vss sg13g2_o21ai_1
x6   m6 m6a m6b vdd vss sg13g2_nand2_1
x7   n7 t<6> t<7> vdd vss sg13g2_nand2_1
x2n  n2 m2 vdd vss sg13g2_inv_1
x4n  n4 m4 vdd vss sg13g2_inv_1
x6n  n6 m6 vdd vss sg13g2_inv_1

* BINARY CODE
* b1 = m6 | m2 & !m4 and b0 = m1 & !m2 | m3 & !m4 | m5 & !m6 | m7, each in two
* inverting levels at most.
xc1  c1 n2 m4 n6 vdd vss sg13g2_o21ai_1
xe1  e1 m1 n2 vdd vss sg13g2_nand2_1
xe3  e3 m3 n4 vdd vss sg13g2_nand2_1
xe5  e5 m5 n6 vdd vss sg13g2_nand2_1
xc0  c0 e1 e3 e5 n7 vdd vss sg13g2_nand4_1

* CALIBRATION SELECT
xlo  zero vdd vss sg13g2_tielo
xsl  slo zero t<1> t<2> t<3> sel<0> sel<1> vdd vss sg13g2_mux4_1
xsh  shi t<4> t<5> t<6> t<7> sel<0> sel<1> vdd vss sg13g2_mux4_1
xsm  tsel slo shi sel<2> vdd vss sg13g2_mux2_1
xcal cal sel<2> sel<1> sel<0> vdd vss sg13g2_or3_1

* OUTPUTS
xo2  b<2> m4 tsel cal vdd vss sg13g2_mux2_1
xo1  b<1> c1 tsel cal vdd vss sg13g2_mux2_1
xo0  b<0> c0 tsel cal vdd vss sg13g2_mux2_1

.ends rx_enc
