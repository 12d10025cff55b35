* GATES
* Transistor-level gates where the kit cells are too weak or too heavy. In every NAND the first
* input sits next to the output, so it is the fastest one. Devices on an edge that no timing
* depends on are kept small to spare the nets that drive them.

.subckt rx_clk_nand3_sample y a b c vdd vss
xpa y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xpc y c vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xna y a mid1 vss sg13_lv_nmos w=18u l=0.13u ng=6
xnb mid1 b mid2 vss sg13_lv_nmos w=18u l=0.13u ng=6
xnc mid2 c vss vss sg13_lv_nmos w=18u l=0.13u ng=6
.ends rx_clk_nand3_sample

.subckt rx_clk_nand2_done y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xpb y b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xna y a mid vss sg13_lv_nmos w=6u l=0.13u ng=2
xnb mid b vss vss sg13_lv_nmos w=6u l=0.13u ng=2
.ends rx_clk_nand2_done

.subckt rx_clk_nand2_set y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna y a mid vss sg13_lv_nmos w=10u l=0.13u ng=4
xnb mid b vss vss sg13_lv_nmos w=10u l=0.13u ng=4
.ends rx_clk_nand2_set

.subckt rx_clk_nand2_latch y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xpb y b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xna y a mid vss sg13_lv_nmos w=4u l=0.13u ng=2
xnb mid b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends rx_clk_nand2_latch

.subckt rx_clk_nand2_pulse y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpb y b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xna y a mid vss sg13_lv_nmos w=8u l=0.13u ng=2
xnb mid b vss vss sg13_lv_nmos w=8u l=0.13u ng=2
.ends rx_clk_nand2_pulse

.subckt rx_clk_nand4_share_strong y a b c d vdd vss
xpa y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpd y d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna y a mid1 vss sg13_lv_nmos w=9u l=0.13u ng=3
xnb mid1 b mid2 vss sg13_lv_nmos w=9u l=0.13u ng=3
xnc mid2 c mid3 vss sg13_lv_nmos w=9u l=0.13u ng=3
xnd mid3 d vss vss sg13_lv_nmos w=9u l=0.13u ng=3
.ends rx_clk_nand4_share_strong

.subckt rx_clk_nand4_share_wide y a b c d vdd vss
xpa y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2
xpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpd y d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna y a mid1 vss sg13_lv_nmos w=14u l=0.13u ng=4
xnb mid1 b mid2 vss sg13_lv_nmos w=14u l=0.13u ng=4
xnc mid2 c mid3 vss sg13_lv_nmos w=14u l=0.13u ng=4
xnd mid3 d vss vss sg13_lv_nmos w=14u l=0.13u ng=4
.ends rx_clk_nand4_share_wide

.subckt rx_clk_nand4_track y a b c d vdd vss
xpa y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ; freezes the hold and its bank units
xpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpd y d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna y a mid1 vss sg13_lv_nmos w=24u l=0.13u ng=6
xnb mid1 b mid2 vss sg13_lv_nmos w=24u l=0.13u ng=6
xnc mid2 c mid3 vss sg13_lv_nmos w=24u l=0.13u ng=6
xnd mid3 d vss vss sg13_lv_nmos w=24u l=0.13u ng=6
.ends rx_clk_nand4_track

* Enables a bank's track once its share is over. Only its falling edge sets a time.
.subckt rx_clk_nand2_enable y a b vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xna y a mid vss sg13_lv_nmos w=8u l=0.13u ng=2
xnb mid b vss vss sg13_lv_nmos w=8u l=0.13u ng=2
.ends rx_clk_nand2_enable

* Senses that a hold and its bank units are all open. The PMOS stack is wide because its rising
* edge releases the other parity's track.
.subckt rx_clk_nor4 y a b c d vdd vss
xpa mid1 a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xpb mid2 b mid1 vdd sg13_lv_pmos w=12u l=0.13u ng=4
xpc mid3 c mid2 vdd sg13_lv_pmos w=12u l=0.13u ng=4
xpd y d mid3 vdd sg13_lv_pmos w=12u l=0.13u ng=4
xna y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnb y b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnc y c vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnd y d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends rx_clk_nor4

.subckt rx_clk_inv24 y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xn y a vss vss sg13_lv_nmos w=16u l=0.13u ng=6
.ends rx_clk_inv24

.subckt rx_clk_inv32 y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=33u l=0.13u ng=11
xn y a vss vss sg13_lv_nmos w=22u l=0.13u ng=8
.ends rx_clk_inv32

.subckt rx_clk_inv40 y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=42u l=0.13u ng=14
xn y a vss vss sg13_lv_nmos w=28u l=0.13u ng=10
.ends rx_clk_inv40

* PARITY FLOP
* Master-slave C2MOS flop clocked by the complementary input pins, so that no clock inverter adds
* to its delay. It captures d on the falling edge of ckp and must settle within half a cycle.
.subckt rx_clk_parity d ckp ckn q qn vdd vss params: wire=1
xmp1 mp d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmp2 master_n ckn mp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmn2 master_n ckp mn vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xmn1 mn d vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xmi master master_n vdd vss sg13g2_inv_1
xmkp1 mkp master vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xmkp2 master_n ckp mkp vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xmkn2 master_n ckn mkn vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xmkn1 mkn master vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xsp1 sp master_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xsp2 slave ckp sp vdd sg13_lv_pmos w=3u l=0.13u ng=1
xsn2 slave ckn sn vss sg13_lv_nmos w=2u l=0.13u ng=1
xsn1 sn master_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xsi slave_n slave vdd vss sg13g2_inv_1
xskp1 skp slave_n vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xskp2 slave ckn skp vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xskn2 slave ckp skn vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xskn1 skn slave_n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xqn qn slave vdd vss sg13g2_inv_4
xq q slave_n vdd vss sg13g2_inv_4

* wiring inside the flop
cw_master master vss {wire*0.4f}
cw_master_n master_n vss {wire*0.4f}
cw_slave slave vss {wire*0.4f}
cw_slave_n slave_n vss {wire*0.4f}
.ends rx_clk_parity

* ALPHA FLOP
* Static master-slave flop with a clocked feedback on the master and a weak keeper on the slave.
* It runs on two phases that never overlap (see the capture phases in rx_clk_side), so that no
* change of d can pass straight through to q on either clock edge.
.subckt rx_clk_alpha_flop d master_on master_off slave_on slave_off q vdd vss params: wire=1
xmn master master_on d vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xmp master master_off d vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xmi master_n master vdd vss sg13g2_inv_1
xfp1 fp master_n vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xfp2 master master_on fp vdd sg13_lv_pmos w=0.42u l=0.13u ng=1
xfn2 master master_off fn vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xfn1 fn master_n vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xsn slave slave_on master_n vss sg13_lv_nmos w=0.64u l=0.13u ng=1
xsp slave slave_off master_n vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xsi q slave vdd vss sg13g2_inv_2 ; drives the 8 to 14u NMOS of an enable or share gate
xkp slave q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ; keeper, overdriven through the slave gate
xkn slave q vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* wiring inside the flop
cw_master master vss {wire*0.4f}
cw_master_n master_n vss {wire*0.4f}
cw_slave slave vss {wire*0.4f}
.ends rx_clk_alpha_flop

* DELAY LINE
* Taps are picked by count, so every phase after the share start scales with one gate delay.
* Stages grow toward the heavy taps: d3 ends the shares, d4 lets the shared bank track and starts
* the comparator pulse, and d10 starts the main hold reset. The two stages between d2 and d3 hold
* each share gate above 90 % of the supply for four share time constants at every corner; the line
* ends two stages earlier for them, so that the reset still starts before the other parity samples.
.subckt rx_clk_line in d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 vdd vss params: wire=1
x1 d1 in vdd vss sg13g2_inv_1
x2 d2 d1 vdd vss sg13g2_inv_4
x2a e1 d2 vdd vss sg13g2_inv_4
x2b e2 e1 vdd vss sg13g2_inv_4
x3 d3 e2 vdd vss sg13g2_inv_8
x4 d4 d3 vdd vss sg13g2_inv_8
x5 d5 d4 vdd vss sg13g2_inv_1
x6 d6 d5 vdd vss sg13g2_inv_2
x7 d7 d6 vdd vss sg13g2_inv_2
x8 d8 d7 vdd vss sg13g2_inv_2
x9 d9 d8 vdd vss sg13g2_inv_2
x10 d10 d9 vdd vss sg13g2_inv_2

* wiring, cells abutted in a row
cw_d1 d1 vss {wire*0.6f}
cw_d2 d2 vss {wire*0.6f}
cw_e1 e1 vss {wire*0.6f}
cw_e2 e2 vss {wire*0.6f}
cw_d5 d5 vss {wire*0.6f}
cw_d6 d6 vss {wire*0.6f}
cw_d7 d7 vss {wire*0.6f}
cw_d8 d8 vss {wire*0.6f}
cw_d9 d9 vss {wire*0.6f}
.ends rx_clk_line

* Main hold reset gate: y = not (d or a and b and c). The a input ends the reset at the other
* parity's sample, so its devices are the strong ones.
.subckt rx_clk_aoi31 y a b c d vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpb mid b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpc mid c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpd y d mid vdd sg13_lv_pmos w=8u l=0.13u ng=2
xna y a low1 vss sg13_lv_nmos w=8u l=0.13u ng=2
xnb low1 b low2 vss sg13_lv_nmos w=8u l=0.13u ng=2
xnc low2 c vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xnd y d vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends rx_clk_aoi31

* ONE PARITY OF THE SEQUENCE
* Named for the even instance: track and reset drive Me, share puts Bo across Me, and the other
* bank is Bo, which is reset and tracks while Me holds. The odd instance swaps the roles.
.subckt rx_clk_side set_n set_other_n last line_start last_other_buf frozen_other track_other_n
+ alpha_in<2> alpha_in<1> alpha_in<0> cal track track_n reset share<2> share<1> share<0> other_track<2>
+ other_track<1> other_track<0> comp last_buf vdd vss params: wire=1

* delay line from the hold state
xline line_start d1 d2 share_end_n share_done d5 d6 d7 d8 d9 late_start vdd vss rx_clk_line
+ wire={wire}

xlb1 last_n last vdd vss sg13g2_inv_2
xlb2 last_buf last_n vdd vss sg13g2_inv_8

* main hold track, with the interlock on the other parity
xrd reset_done reset vdd vss sg13g2_inv_4 ; cal holds the reset high, so it needs no term here
xtp track_n frozen_other set_n reset_done last_other_buf vdd vss rx_clk_nand4_track
xtd track track_n vdd vss rx_clk_inv32 ; 48 fF of slaves, 10 fF of sense gate and wire

* alpha for the other bank
* Captured at the other parity's sample, after this bank's share has ended. The first flop gates
* the bank's next track and the second feeds the share that follows it, so a unit always tracks
* and shares with the same code and neither changes while the bank is in use.
xa2m alpha_d<2> cal alpha_in<2> vdd vss sg13g2_nor2b_1
xa1m alpha_d<1> cal alpha_in<1> vdd vss sg13g2_nor2b_1
xa0m alpha_d<0> cal alpha_in<0> vdd vss sg13g2_nor2b_1
* capture phases
* The master runs while last_other_buf is low and the slave while it is high. Each phase waits for
* the last gate of the other to turn off (slave_off high, master_on low), so they never overlap.
xack capture_n last_other_buf vdd vss sg13g2_inv_2
xamo master_off capture_n slave_off vdd vss sg13g2_nand2_1
xamn master_on master_off vdd vss sg13g2_inv_2
xasn slave_on capture_n master_on vdd vss sg13g2_nor2_1
xaso slave_off slave_on vdd vss sg13g2_inv_2
xa2t alpha_d<2> master_on master_off slave_on slave_off alpha_track<2> vdd vss rx_clk_alpha_flop wire={wire}
xa1t alpha_d<1> master_on master_off slave_on slave_off alpha_track<1> vdd vss rx_clk_alpha_flop wire={wire}
xa0t alpha_d<0> master_on master_off slave_on slave_off alpha_track<0> vdd vss rx_clk_alpha_flop wire={wire}
xa2s alpha_track<2> master_on master_off slave_on slave_off alpha_share<2> vdd vss rx_clk_alpha_flop wire={wire}
xa1s alpha_track<1> master_on master_off slave_on slave_off alpha_share<1> vdd vss rx_clk_alpha_flop wire={wire}
xa0s alpha_track<0> master_on master_off slave_on slave_off alpha_share<0> vdd vss rx_clk_alpha_flop wire={wire}

* share of the other bank across this hold
* The share starts from the node that turns the track off, so it always follows tme by the
* driver's own delay.
xs2p share_n<2> track_n share_end_n last alpha_share<2> vdd vss rx_clk_nand4_share_wide
xs1p share_n<1> track_n share_end_n last alpha_share<1> vdd vss rx_clk_nand4_share_strong
xs0p share_n<0> track_n share_end_n last alpha_share<0> vdd vss rx_clk_nand4_share_strong
xs2d share<2> share_n<2> vdd vss sg13g2_inv_16
xs1d share<1> share_n<1> vdd vss sg13g2_inv_8
xs0d share<0> share_n<0> vdd vss sg13g2_inv_8

* track of the other bank
* It has no reset and tracks from the end of its share, so that it tracks in the other main hold's
* window. Each gate falls on the other hold's own track pre-driver, with its NMOS sized to its
* load like that hold's driver, so that the hold and its units freeze on one edge. Bit 2 is sized
* up for the 39 fF of wiring on its drawn line (th bench on the extracted rx_th: at 14u its four-unit
* slices froze late and read alpha 3 to 4.5% high); sizing every bit to its drawn load loaded the
* shared pre-driver so much that code 7 lost 0.07 to 0.11. The PMOS on the enable is twice the one
* on the pre-driver, because the enable comes last and sets when the bank starts to track. Widening
* the pre-driver's PMOS as well gained the bank 4 ps at slow and cost the main hold 12 ps.
xbo2 bank_off<2> share_done alpha_track<2> vdd vss rx_clk_nand2_enable
xbo1 bank_off<1> share_done alpha_track<1> vdd vss rx_clk_nand2_enable
xbo0 bank_off<0> share_done alpha_track<0> vdd vss rx_clk_nand2_enable
xbt2pb bank_mid<2> bank_off<2> vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10
xbt2pa other_track<2> track_other_n bank_mid<2> vdd sg13_lv_pmos w=20u l=0.13u ng=5
xbt2na other_track<2> track_other_n vss vss sg13_lv_nmos w=20u l=0.13u ng=5
xbt2nb other_track<2> bank_off<2> vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xbt1pb bank_mid<1> bank_off<1> vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xbt1pa other_track<1> track_other_n bank_mid<1> vdd sg13_lv_pmos w=12u l=0.13u ng=4
xbt1na other_track<1> track_other_n vss vss sg13_lv_nmos w=10.5u l=0.13u ng=3
xbt1nb other_track<1> bank_off<1> vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xbt0pb bank_mid<0> bank_off<0> vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xbt0pa other_track<0> track_other_n bank_mid<0> vdd sg13_lv_pmos w=10u l=0.13u ng=2
xbt0na other_track<0> track_other_n vss vss sg13_lv_nmos w=8.5u l=0.13u ng=2
xbt0nb other_track<0> bank_off<0> vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* comparator evaluate pulse
* It lasts until two gates after the other parity's sample, about 800 ps at slow, because the
* comparator needs about 600 ps at slow to resolve 1 mV. Its input only has to hold while it
* integrates, so the main hold reset below starts well before the pulse ends.
xch1 comp_hold_n last vdd vss sg13g2_inv_1
xch2 comp_hold comp_hold_n vdd vss sg13g2_inv_2
xcp comp_n share_done comp_hold vdd vss rx_clk_nand2_pulse
xcd comp comp_n vdd vss rx_clk_inv24

* main hold reset, from after the integration until the other parity samples, and throughout cal
xrp reset_n set_other_n late_start last_buf cal vdd vss rx_clk_aoi31
xrdv reset reset_n vdd vss sg13g2_inv_8
* WIRING OF ONE SIDE
* Estimated from the floor plan, half of the column beside rx_th, at 0.2 fF/um. Nodes inside a
* transistor stack are shared diffusion and carry none.
cw_share_end_n share_end_n vss {wire*2.4f}
cw_share_done share_done vss {wire*3f}
cw_late_start late_start vss {wire*2f}
cw_last_n last_n vss {wire*0.6f}
cw_reset_done reset_done vss {wire*1.6f}
cw_alpha_d2 alpha_d<2> vss {wire*1f}
cw_alpha_d1 alpha_d<1> vss {wire*1f}
cw_alpha_d0 alpha_d<0> vss {wire*1f}
cw_capture_n capture_n vss {wire*1f}
cw_master_off master_off vss {wire*3f}
cw_master_on master_on vss {wire*3f}
cw_slave_on slave_on vss {wire*3f}
cw_slave_off slave_off vss {wire*3f}
cw_alpha_track2 alpha_track<2> vss {wire*2f}
cw_alpha_track1 alpha_track<1> vss {wire*2f}
cw_alpha_track0 alpha_track<0> vss {wire*2f}
cw_alpha_share2 alpha_share<2> vss {wire*1.6f}
cw_alpha_share1 alpha_share<1> vss {wire*1.6f}
cw_alpha_share0 alpha_share<0> vss {wire*1.6f}
cw_share_n2 share_n<2> vss {wire*0.8f}
cw_share_n1 share_n<1> vss {wire*0.8f}
cw_share_n0 share_n<0> vss {wire*0.8f}
cw_bank_off2 bank_off<2> vss {wire*1.2f}
cw_bank_off1 bank_off<1> vss {wire*1.2f}
cw_bank_off0 bank_off<0> vss {wire*1.2f}
cw_comp_hold_n comp_hold_n vss {wire*0.6f}
cw_comp_hold comp_hold vss {wire*1.2f}
cw_comp_n comp_n vss {wire*0.8f}
cw_reset_n reset_n vss {wire*0.8f}
.ends rx_clk_side

* CLOCK BUFFERS AND PHASES
.subckt rx_clk ckp ckn ck2 ck4 alpha<2> alpha<1> alpha<0> cal smp smpn tme tmo tbe<2> tbe<1> tbe<0>
+ tbo<2> tbo<1> tbo<0> rme rmo she<2> she<1> she<0> sho<2> sho<1> sho<0> cke cko vdd vss params: wire=1

* input buffers
xib2 ck2_buf ck2 vdd vss sg13g2_buf_1
xib4 ck4_buf ck4 vdd vss sg13g2_buf_1 ; nothing here runs at 300 MHz, so ck4 only sees a load like ck2

* parity of the next ckp rising edge: ck2 sampled half a cycle early, high after an even sample
xpar ck2_buf ckp ckn parity_odd parity_even vdd vss rx_clk_parity wire={wire}

* master switch
* smp falls three gates after ckp rises and rises again four gates after the hold-state latch
* flips, which is three gates after tme and tbe have fallen.
xsz sampling_n ckp done_even_n done_odd_n vdd vss rx_clk_nand3_sample
xsy sampling sampling_n vdd vss rx_clk_inv24
xsd smp sampling vdd vss rx_clk_inv40
xsn smpn smp vdd vss rx_clk_inv24 ; master dummies, turned on only once the master is off
xde done_even_n last_even parity_even vdd vss rx_clk_nand2_done
xdo done_odd_n last_odd parity_odd vdd vss rx_clk_nand2_done

* sample starts
xset set_even_n sampling parity_even vdd vss rx_clk_nand2_set
xsot set_odd_n sampling parity_odd vdd vss rx_clk_nand2_set

* hold-state latch, last_even high from an even sample to the next odd one, and a lightly
* loaded copy that starts the delay lines
xle last_even set_even_n last_odd vdd vss rx_clk_nand2_latch
xlo last_odd set_odd_n last_even vdd vss rx_clk_nand2_latch
xcle line_even set_even_n line_odd vdd vss sg13g2_nand2_2
xclo line_odd set_odd_n line_even vdd vss sg13g2_nand2_2

* open-state sensing on the switch gates
xfe frozen_even tme tbe<2> tbe<1> tbe<0> vdd vss rx_clk_nor4
xfo frozen_odd tmo tbo<2> tbo<1> tbo<0> vdd vss rx_clk_nor4

* even and odd sequences
xeven set_even_n set_odd_n last_even line_even last_odd_buf frozen_odd track_odd_n alpha<2> alpha<1>
+ alpha<0> cal tme track_even_n rme she<2> she<1> she<0> tbo<2> tbo<1> tbo<0> cke last_even_buf vdd vss
+ rx_clk_side wire={wire}
xodd set_odd_n set_even_n last_odd line_odd last_even_buf frozen_even track_even_n alpha<2> alpha<1>
+ alpha<0> cal tmo track_odd_n rmo sho<2> sho<1> sho<0> tbe<2> tbe<1> tbe<0> cko last_odd_buf vdd vss
+ rx_clk_side wire={wire}

* WIRING OF THE CENTRE BAND
* Estimated from the floor plan at 0.2 fF/um: the buffers, parity flop, master drivers, latches and
* open-state sensors between the two sides, and the nets that cross to a side or to both.
cw_ckp ckp vss {wire*5f}
cw_ckn ckn vss {wire*3f}
cw_ck2 ck2 vss {wire*2f}
cw_ck4 ck4 vss {wire*1f}
cw_ck2_buf ck2_buf vss {wire*2f}
cw_ck4_buf ck4_buf vss {wire*0.4f}
cw_parity_even parity_even vss {wire*3f}
cw_parity_odd parity_odd vss {wire*3f}
cw_sampling_n sampling_n vss {wire*1f}
cw_sampling sampling vss {wire*3f}
cw_done_even_n done_even_n vss {wire*1.6f}
cw_done_odd_n done_odd_n vss {wire*1.6f}
cw_set_even_n set_even_n vss {wire*10f}
cw_set_odd_n set_odd_n vss {wire*10f}
cw_last_even last_even vss {wire*6f}
cw_last_odd last_odd vss {wire*6f}
cw_line_even line_even vss {wire*5f}
cw_line_odd line_odd vss {wire*5f}
cw_frozen_even frozen_even vss {wire*7f}
cw_frozen_odd frozen_odd vss {wire*7f}
cw_track_even_n track_even_n vss {wire*11f}
cw_track_odd_n track_odd_n vss {wire*11f}
cw_last_even_buf last_even_buf vss {wire*10f}
cw_last_odd_buf last_odd_buf vss {wire*10f}
cw_alpha2 alpha<2> vss {wire*12f}
cw_alpha1 alpha<1> vss {wire*12f}
cw_alpha0 alpha<0> vss {wire*12f}
cw_cal cal vss {wire*12f}
.ends rx_clk
