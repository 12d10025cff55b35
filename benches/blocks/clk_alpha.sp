rx_clk alpha change in the middle of a share
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/rx_clk.sp
.include clk_loads.sp

* PHASES
* The alpha flops have no reset, so t_even comes after at least three captures on each side.
.param per=833.333p edge=40p t_first=1n
.param t_even={t_first + 10*per} t_odd={t_even + per} t_next={t_even + 2*per}
vckp ckp_src 0 pulse(0 {vdd} {t_first-edge/2} {edge} {edge} {per/2-edge} {per})
vckn ckn_src 0 pulse({vdd} 0 {t_first-edge/2} {edge} {edge} {per/2-edge} {per})
vck2 ck2_src 0 pulse(0 {vdd} {t_first-edge/2} {edge} {edge} {per-edge} {2*per})
vck4 ck4_src 0 pulse(0 {vdd} {t_first-edge/2} {edge} {edge} {2*per-edge} {4*per})
rckp ckp_src ckp 50
rckn ckn_src ckn 50
rck2 ck2_src ck2 50
rck4 ck4_src ck4 50

* CONTROLS
* alpha steps from 7 to 2 while the even share of t_even is on, with bit 0 late by 40 ps to stand
* in for skew between the bits. The share moves with the corner, and the supply tells the corners
* apart because the header sets nothing else that a deck can read.
.param t_change={t_even + (vdd < 1.17 ? 445p : (vdd < 1.23 ? 330p : 240p))}
va2 a2_src 0 pwl(0 {vdd} {t_change} {vdd} {t_change+edge} 0)
va1 a1_src 0 {vdd}
va0 a0_src 0 pwl(0 {vdd} {t_change+40p} {vdd} {t_change+40p+edge} 0)
vcal cal_src 0 0
ra2 a2_src alpha<2> 50
ra1 a1_src alpha<1> 50
ra0 a0_src alpha<0> 50
rcal cal_src cal 50

* SUPPLIES
vclk vdd_clk 0 {vdd}
vss vss 0 0
vcm vcm 0 0.3

xclk ckp ckn ck2 ck4 alpha<2> alpha<1> alpha<0> cal smp smpn tme tmo tbe<2> tbe<1> tbe<0>
+ tbo<2> tbo<1> tbo<0> rme rmo she<2> she<1> she<0> sho<2> sho<1> sho<0> cke cko vdd_clk vss
+ rx_clk
xload smp smpn tme tmo tbe<2> tbe<1> tbe<0> tbo<2> tbo<1> tbo<0> rme rmo she<2> she<1> she<0>
+ sho<2> sho<1> sho<0> cke cko vcm vss clk_loads

.tran 5p {t_even + 5.9*per}
.param half={vdd/2}

* SHARE DURING THE CHANGE
* It must finish with the old code: full-width pulses on all three bits, and the pins must have
* moved while it was on.
.meas tran share_start when v(she<2>)=half rise=1 td={t_even}
.meas tran share_end when v(she<2>)=half fall=1 td={t_even}
.meas tran change_after_start param='t_change-share_start'
.meas tran change_before_end param='share_end-(t_change+40p)'
.meas tran she2_width trig v(she<2>) val=half rise=1 td={t_even} targ v(she<2>) val=half fall=1 td={t_even}
.meas tran she1_width trig v(she<1>) val=half rise=1 td={t_even} targ v(she<1>) val=half fall=1 td={t_even}
.meas tran she0_width trig v(she<0>) val=half rise=1 td={t_even} targ v(she<0>) val=half fall=1 td={t_even}

* ODD BANK AFTER THE CHANGE
* Bo's code is captured at each odd sample. The capture after the change sets the code for Bo's
* next track, so Bo still tracks and shares with code 7 once more, and then with code 2 only.
.param t_after={t_even + 4*per}
.meas tran she2_next_width trig v(she<2>) val=half rise=1 td={t_next} targ v(she<2>) val=half fall=1 td={t_next}
.meas tran she0_next_width trig v(she<0>) val=half rise=1 td={t_next} targ v(she<0>) val=half fall=1 td={t_next}
.meas tran tbo2_after_peak max v(tbo<2>) from={t_next+per/2} to={t_next+per}
.meas tran tbo1_after_peak max v(tbo<1>) from={t_next+per/2} to={t_next+per}
.meas tran tbo0_after_peak max v(tbo<0>) from={t_next+per/2} to={t_next+per}
.meas tran she2_after_peak max v(she<2>) from={t_after} to={t_after+per/2}
.meas tran she1_after_width trig v(she<1>) val=half rise=1 td={t_after} targ v(she<1>) val=half fall=1 td={t_after}
.meas tran she0_after_peak max v(she<0>) from={t_after} to={t_after+per/2}

* EVEN BANK AFTER THE CHANGE
* Be's code is captured at each even sample, the first one after the change being t_next, so the
* odd shares at t_odd and t_odd + 2 per keep code 7 and the one at t_odd + 4 per has code 2.
.meas tran sho2_width trig v(sho<2>) val=half rise=1 td={t_odd} targ v(sho<2>) val=half fall=1 td={t_odd}
.meas tran sho2_next_width trig v(sho<2>) val=half rise=1 td={t_odd+2*per} targ v(sho<2>) val=half fall=1 td={t_odd+2*per}
.meas tran tbe2_after_peak max v(tbe<2>) from={t_odd+2*per+per/2} to={t_odd+3*per}
.meas tran tbe1_after_peak max v(tbe<1>) from={t_odd+2*per+per/2} to={t_odd+3*per}
.meas tran sho2_after_peak max v(sho<2>) from={t_odd+4*per} to={t_odd+4*per+per/2}
.meas tran sho1_after_width trig v(sho<1>) val=half rise=1 td={t_odd+4*per} targ v(sho<1>) val=half fall=1 td={t_odd+4*per}

.end
