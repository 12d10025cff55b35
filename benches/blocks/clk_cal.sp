rx_clk with cal high, then released
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/rx_clk.sp
.include clk_loads.sp

* PHASES
.param per=833.333p edge=40p t_first=1n
.param t_even={t_first + 6*per} t_release={t_even + 4*per} t_back={t_release + 4*per}
vckp ckp_src 0 pulse(0 {vdd} {t_first-edge/2} {edge} {edge} {per/2-edge} {per})
vckn ckn_src 0 pulse({vdd} 0 {t_first-edge/2} {edge} {edge} {per/2-edge} {per})
vck2 ck2_src 0 pulse(0 {vdd} {t_first-edge/2} {edge} {edge} {per-edge} {2*per})
vck4 ck4_src 0 pulse(0 {vdd} {t_first-edge/2} {edge} {edge} {2*per-edge} {4*per})
rckp ckp_src ckp 50
rckn ckn_src ckn 50
rck2 ck2_src ck2 50
rck4 ck4_src ck4 50

* CONTROLS
* cal is high from the start and falls half a cycle after t_release, with alpha at 7 throughout.
va2 a2_src 0 {vdd}
va1 a1_src 0 {vdd}
va0 a0_src 0 {vdd}
vcal cal_src 0 pwl(0 {vdd} {t_release+per/2} {vdd} {t_release+per/2+edge} 0)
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

.tran 5p {t_back + 2*per}
.param half={vdd/2}

* DURING CAL
* Both main holds stay in reset, the banks neither track nor share, and both comparator banks
* keep being clocked with their usual pulse.
.meas tran tme_max max v(tme) from={t_even} to={t_release}
.meas tran tmo_max max v(tmo) from={t_even} to={t_release}
.meas tran rme_min min v(rme) from={t_even} to={t_release}
.meas tran rmo_min min v(rmo) from={t_even} to={t_release}
.meas tran she2_max max v(she<2>) from={t_even} to={t_release}
.meas tran sho2_max max v(sho<2>) from={t_even} to={t_release}
.meas tran tbe2_max max v(tbe<2>) from={t_even} to={t_release}
.meas tran tbo2_max max v(tbo<2>) from={t_even} to={t_release}
.meas tran cke_width_cal trig v(cke) val=half rise=1 td={t_even} targ v(cke) val=half fall=1 td={t_even}
.meas tran cko_width_cal trig v(cko) val=half rise=1 td={t_even+per} targ v(cko) val=half fall=1 td={t_even+per}

* AFTER RELEASE
* Normal operation is back within two 600 MHz cycles: tracks, shares and resets all toggle.
.meas tran tme_rise_back when v(tme)=half rise=1 td={t_release}
.meas tran tme_back_after_release param='tme_rise_back-(t_release+per/2)'
.meas tran tme_max_back max v(tme) from={t_back} to={t_back+2*per}
.meas tran tmo_max_back max v(tmo) from={t_back} to={t_back+2*per}
.meas tran rme_min_back min v(rme) from={t_back} to={t_back+2*per}
.meas tran she2_width_back trig v(she<2>) val=half rise=1 td={t_back} targ v(she<2>) val=half fall=1 td={t_back}
.meas tran sho2_width_back trig v(sho<2>) val=half rise=1 td={t_back} targ v(sho<2>) val=half fall=1 td={t_back}
.meas tran cke_width_back trig v(cke) val=half rise=1 td={t_back} targ v(cke) val=half fall=1 td={t_back}

.end
