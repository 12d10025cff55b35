* FLOP
* Dynamic C2MOS master-slave flop on the complementary clock pins, with no keepers. It is clocked
* on every cycle of the interpolator, which never stops while the lane is powered, so no node
* holds for longer than half a cycle (417 ps). The master is closed while ck is high, so q moves
* on a rising edge of ck and at no other time.
.subckt rx_div_flop d ck ckb q vdd vss params: wn=0.84u wp=1.2u sn=1.5u sp=3.2u
xmp1 mp d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmp2 m ck mp vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xmn2 m ckb mn vss sg13_lv_nmos w={wn} l=0.13u ng=1
xmn1 mn d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xsp1 sp m vdd vdd sg13_lv_pmos w={sp} l=0.13u ng=1
xsp2 q ckb sp vdd sg13_lv_pmos w={sp} l=0.13u ng=1
xsn2 q ck sn vss sg13_lv_nmos w={sn} l=0.13u ng=1
xsn1 sn m vss vss sg13_lv_nmos w={sn} l=0.13u ng=1
.ends rx_div_flop

* Copy of the flop's slave stage with its data devices held on, so that a clock edge through it
* takes the slave's own delay into its own load.
.subckt rx_div_replica y a vdd vss params: sn=1.5u sp=3.2u
xp1 mp vss vdd vdd sg13_lv_pmos w={sp} l=0.13u ng=1
xp2 y a mp vdd sg13_lv_pmos w={sp} l=0.13u ng=1
xn2 y a mn vss sg13_lv_nmos w={sn} l=0.13u ng=1
xn1 mn vdd vss vss sg13_lv_nmos w={sn} l=0.13u ng=1
.ends rx_div_replica

.subckt rx_div_inv y a vdd vss params: wn=0.74u wp=1.12u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends rx_div_inv

* DIVIDERS
.subckt rx_div ck ckb rst_n ckp ckn ck2 ck4 vdd vss

* reset release
* The logic may raise rst_n at any time, so it is retimed by two flops on ck and moves rst just
* after a rising edge, as the dividers' own feedback moves. rst_n low raises rst at once, and ck2 and
* ck4 are low from the next rising edge or the one after.
xsy1 rst_n ck ckb rst_meta vdd vss rx_div_flop wn=0.42u wp=0.64u sn=0.42u sp=0.64u ; rst_n moves only at reset, so near minimum
xsy2 rst_meta ck ckb rst_held_n vdd vss rx_div_flop wn=0.42u wp=0.64u sn=0.64u sp=0.84u ; one NAND input, with most of a cycle to settle
xrst rst rst_n rst_held_n vdd vss sg13g2_nand2_1

* divide by two
* Both dividers are clocked by the input pins, so ck2 and ck4 leave on the same edge of ck through
* equal paths, and ck4 does not ripple through ck2.
xd2 next2 q2 rst vdd vss sg13g2_nor2_1
xf2 next2 ck ckb q2 vdd vss rx_div_flop ; slave stacks of an inv_1's strength, the PMOS widened until q rose as fast as it fell (27 ps apart at 2.2u, tt)
xb2 q2_n q2 vdd vss rx_div_inv ; inv_1 size, fan-out 4 from the table
xo2 ck2 q2_n vdd vss rx_div_inv wn=1.5u wp=2.2u ; ck2 sees about 16 fF, fan-out 2.7

* divide by four
* ck4 toggles on the edges where ck2 rises, that is while q2 is still low.
xd4x toggle4_n q4 q2_n vdd vss sg13g2_xnor2_1
xd4 next4 toggle4_n rst vdd vss sg13g2_nor2_1
xf4 next4 ck ckb q4 vdd vss rx_div_flop ; same flop as ck2; the XNOR input loads q4 like the NOR loads q2
xb4 q4_n q4 vdd vss rx_div_inv
xo4 ck4 q4_n vdd vss rx_div_inv wn=2.8u wp=4.1u ; ck4 runs to rx_clk and rx_demux, about 30 fF, fan-out 2.7

* clock outputs
* ckp and ckn pass a copy of the slave stage and two inverters, as ck2 and ck4 pass the slave and
* two inverters, so that all four leave on one edge of ck at every corner. Each stage has about
* the effort of the matching stage in ck2, and ckn's chain is ckp's scaled to its lighter load.
xrp ckp_slave ckb vdd vss rx_div_replica
xbp ckp_n ckp_slave vdd vss rx_div_inv wn=1.5u wp=2.2u ; loads the copy like q2, about 8 fF
xop ckp ckp_n vdd vss rx_div_inv wn=8u wp=11.7u ; ckp carries about 60 fF; set by the bench so that ckp rises with ck2 and ck4 at tt
xrn ckn_slave ck vdd vss rx_div_replica sn=0.6u sp=0.9u ; only the falling ckn edge is matched, and 1.3u of PMOS made it 4 ps later
xbn ckn_n ckn_slave vdd vss rx_div_inv wn=0.6u wp=0.9u
xon ckn ckn_n vdd vss rx_div_inv wn=2.6u wp=3.8u ; ckn carries about 24 fF, 0.4 of ckp

* WIRING
* Estimated at 0.2 fF/um for a block of about 20 by 15 um.
cw_q2 q2 vss 0.6f
cw_q4 q4 vss 0.6f
cw_q2_n q2_n vss 1f
cw_q4_n q4_n vss 0.6f
cw_ckp_slave ckp_slave vss 0.6f
cw_ckn_slave ckn_slave vss 0.3f
cw_ckp_n ckp_n vss 1f
cw_ckn_n ckn_n vss 0.4f
cw_rst rst vss 1.5f
.ends rx_div
