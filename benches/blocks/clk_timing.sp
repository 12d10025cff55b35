rx_clk edge timing, interlock margins and energy at alpha 7
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/rx_clk.sp
.include clk_loads.sp

* PHASES
* ckp rises at 50 % on t_even, an even sample because ck2 rises with it. Sources start half an
* edge early so that the 50 % points fall on the nominal times.
* The alpha flops have no reset, so the operating point picks their start-up code. t_even comes
* late enough for at least three captures on each side, so that the shares before it carry the
* code and the loads have the history of normal operation.
.param per=833.333p edge=40p t_first=1n
.param t_even={t_first + 10*per} t_odd={t_even + per}
vckp ckp_src 0 pulse(0 {vdd} {t_first-edge/2} {edge} {edge} {per/2-edge} {per})
vckn ckn_src 0 pulse({vdd} 0 {t_first-edge/2} {edge} {edge} {per/2-edge} {per})
vck2 ck2_src 0 pulse(0 {vdd} {t_first-edge/2} {edge} {edge} {per-edge} {2*per})
vck4 ck4_src 0 pulse(0 {vdd} {t_first-edge/2} {edge} {edge} {2*per-edge} {4*per})
rckp ckp_src ckp 50
rckn ckn_src ckn 50
rck2 ck2_src ck2 50
rck4 ck4_src ck4 50

* CONTROLS
va2 a2_src 0 {vdd}
va1 a1_src 0 {vdd}
va0 a0_src 0 {vdd}
vcal cal_src 0 0
ra2 a2_src alpha<2> 50
ra1 a1_src alpha<1> 50
ra0 a0_src alpha<0> 50
rcal cal_src cal 50

* SUPPLIES
* rx_clk has its own supply source so that its charge can be integrated.
vclk vdd_clk 0 {vdd}
vss vss 0 0
vcm vcm 0 0.3

xclk ckp ckn ck2 ck4 alpha<2> alpha<1> alpha<0> cal smp smpn tme tmo tbe<2> tbe<1> tbe<0>
+ tbo<2> tbo<1> tbo<0> rme rmo she<2> she<1> she<0> sho<2> sho<1> sho<0> cke cko vdd_clk vss
+ rx_clk
xload smp smpn tme tmo tbe<2> tbe<1> tbe<0> tbo<2> tbo<1> tbo<0> rme rmo she<2> she<1> she<0>
+ sho<2> sho<1> sho<0> cke cko vcm vss clk_loads

.tran 5p {t_even + 3*per}
.param half={vdd/2} low={0.1*vdd} high={0.9*vdd}

* SAMPLING INSTANTS
.meas tran ck_even when v(ckp)=half rise=1 td={t_even-100p}
.meas tran t0 when v(smp)=half fall=1 td={t_even-100p}
.meas tran ck_odd when v(ckp)=half rise=1 td={t_odd-100p}
.meas tran t0_odd when v(smp)=half fall=1 td={t_odd-100p}
.meas tran t0_next when v(smp)=half fall=1 td={t_odd+per-100p}
.meas tran tck2smp param='t0-ck_even'
.meas tran tck2smp_odd param='t0_odd-ck_odd'

* EDGES
* Absolute times first, each searched from the pin edge that starts it. rmo and rme rise late
* enough at slow to fall past the next pin edge, so their rises are searched from the one after.
.meas tran at_smp_rise when v(smp)=half rise=1 td={t_even}
.meas tran at_tme_fall when v(tme)=half fall=1 td={t_even}
.meas tran at_tbe2_fall when v(tbe<2>)=half fall=1 td={t_even}
.meas tran at_tbe1_fall when v(tbe<1>)=half fall=1 td={t_even}
.meas tran at_tbe0_fall when v(tbe<0>)=half fall=1 td={t_even}
.meas tran at_she2_rise when v(she<2>)=half rise=1 td={t_even}
.meas tran at_she1_rise when v(she<1>)=half rise=1 td={t_even}
.meas tran at_she0_rise when v(she<0>)=half rise=1 td={t_even}
.meas tran at_she2_fall when v(she<2>)=half fall=1 td={t_even}
.meas tran at_she1_fall when v(she<1>)=half fall=1 td={t_even}
.meas tran at_she0_fall when v(she<0>)=half fall=1 td={t_even}
.meas tran at_cke_rise when v(cke)=half rise=1 td={t_even}
.meas tran at_cke_fall when v(cke)=half fall=1 td={t_even}
.meas tran at_tbo2_rise when v(tbo<2>)=half rise=1 td={t_even}
.meas tran at_tbo1_rise when v(tbo<1>)=half rise=1 td={t_even}
.meas tran at_tbo0_rise when v(tbo<0>)=half rise=1 td={t_even}
.meas tran at_tmo_rise when v(tmo)=half rise=1 td={t_even}
.meas tran at_rmo_fall when v(rmo)=half fall=1 td={t_even}
.meas tran at_rme_rise when v(rme)=half rise=1 td={t_even}
.meas tran at_smp_rise_odd when v(smp)=half rise=1 td={t_odd}
.meas tran at_tmo_fall when v(tmo)=half fall=1 td={t_odd}
.meas tran at_tbo2_fall when v(tbo<2>)=half fall=1 td={t_odd}
.meas tran at_tbo1_fall when v(tbo<1>)=half fall=1 td={t_odd}
.meas tran at_tbo0_fall when v(tbo<0>)=half fall=1 td={t_odd}
.meas tran at_sho2_rise when v(sho<2>)=half rise=1 td={t_odd}
.meas tran at_sho1_rise when v(sho<1>)=half rise=1 td={t_odd}
.meas tran at_sho0_rise when v(sho<0>)=half rise=1 td={t_odd}
.meas tran at_sho2_fall when v(sho<2>)=half fall=1 td={t_odd}
.meas tran at_sho1_fall when v(sho<1>)=half fall=1 td={t_odd}
.meas tran at_sho0_fall when v(sho<0>)=half fall=1 td={t_odd}
.meas tran at_cko_rise when v(cko)=half rise=1 td={t_odd}
.meas tran at_cko_fall when v(cko)=half fall=1 td={t_odd}
.meas tran at_tbe2_rise when v(tbe<2>)=half rise=1 td={t_odd}
.meas tran at_tbe1_rise when v(tbe<1>)=half rise=1 td={t_odd}
.meas tran at_tbe0_rise when v(tbe<0>)=half rise=1 td={t_odd}
.meas tran at_tme_rise when v(tme)=half rise=1 td={t_odd}
.meas tran at_rme_fall when v(rme)=half fall=1 td={t_odd}
.meas tran at_rmo_rise when v(rmo)=half rise=1 td={t_odd+100p}

* Relative to the even sampling instant
.meas tran smp_rise param='at_smp_rise-t0'
.meas tran tme_fall param='at_tme_fall-t0'
.meas tran tbe2_fall param='at_tbe2_fall-t0'
.meas tran tbe1_fall param='at_tbe1_fall-t0'
.meas tran tbe0_fall param='at_tbe0_fall-t0'
.meas tran she2_rise param='at_she2_rise-t0'
.meas tran she1_rise param='at_she1_rise-t0'
.meas tran she0_rise param='at_she0_rise-t0'
.meas tran she2_fall param='at_she2_fall-t0'
.meas tran she1_fall param='at_she1_fall-t0'
.meas tran she0_fall param='at_she0_fall-t0'
.meas tran cke_rise param='at_cke_rise-t0'
.meas tran cke_fall param='at_cke_fall-t0'
.meas tran tbo2_rise param='at_tbo2_rise-t0'
.meas tran tbo1_rise param='at_tbo1_rise-t0'
.meas tran tbo0_rise param='at_tbo0_rise-t0'
.meas tran tmo_rise param='at_tmo_rise-t0'
.meas tran rmo_fall param='at_rmo_fall-t0'
.meas tran rme_rise param='at_rme_rise-t0'
.meas tran smp_rise_odd param='at_smp_rise_odd-t0'
.meas tran tmo_fall param='at_tmo_fall-t0'
.meas tran tbo2_fall param='at_tbo2_fall-t0'
.meas tran tbo1_fall param='at_tbo1_fall-t0'
.meas tran tbo0_fall param='at_tbo0_fall-t0'
.meas tran sho2_rise param='at_sho2_rise-t0'
.meas tran sho1_rise param='at_sho1_rise-t0'
.meas tran sho0_rise param='at_sho0_rise-t0'
.meas tran sho2_fall param='at_sho2_fall-t0'
.meas tran sho1_fall param='at_sho1_fall-t0'
.meas tran sho0_fall param='at_sho0_fall-t0'
.meas tran cko_rise param='at_cko_rise-t0'
.meas tran cko_fall param='at_cko_fall-t0'
.meas tran tbe2_rise param='at_tbe2_rise-t0'
.meas tran tbe1_rise param='at_tbe1_rise-t0'
.meas tran tbe0_rise param='at_tbe0_rise-t0'
.meas tran tme_rise param='at_tme_rise-t0'
.meas tran rme_fall param='at_rme_fall-t0'
.meas tran rmo_rise param='at_rmo_rise-t0'

* MARGINS
* Interlock: a main hold starts tracking after the other hold and all its bank units stopped.
.meas tran interlock_tmo param='at_tmo_rise-max(max(at_tme_fall,at_tbe2_fall),max(at_tbe1_fall,at_tbe0_fall))'
.meas tran interlock_tme param='at_tme_rise-max(max(at_tmo_fall,at_tbo2_fall),max(at_tbo1_fall,at_tbo0_fall))'
* reset ends before track starts, on each main hold
.meas tran reset_track_me param='at_tme_rise-at_rme_fall'
.meas tran reset_track_mo param='at_tmo_rise-at_rmo_fall'
* a bank freezes with its main hold, and the dummies turn on after the master is off
.meas tran freeze_skew_even param='max(max(abs(at_tbe2_fall-at_tme_fall),abs(at_tbe1_fall-at_tme_fall)),abs(at_tbe0_fall-at_tme_fall))'
.meas tran freeze_skew_odd param='max(max(abs(at_tbo2_fall-at_tmo_fall),abs(at_tbo1_fall-at_tmo_fall)),abs(at_tbo0_fall-at_tmo_fall))'
.meas tran at_smpn_rise when v(smpn)=half rise=1 td={t_even-100p}
.meas tran smpn_rise param='at_smpn_rise-t0'
* the master opens before the holds, and the holds before a share
.meas tran sample_freeze param='min(min(at_tme_fall,at_tbe2_fall),min(at_tbe1_fall,at_tbe0_fall))-t0'
.meas tran freeze_share param='min(min(at_she2_rise,at_she1_rise),at_she0_rise)-at_tme_fall'
.meas tran freeze_master param='at_smp_rise-max(max(at_tme_fall,at_tbe2_fall),max(at_tbe1_fall,at_tbe0_fall))'
* a share ends before its bank tracks and before the comparators fire, and the main hold
* holds while the comparators integrate
.meas tran share_track param='min(min(at_tbo2_rise,at_tbo1_rise),at_tbo0_rise)-max(max(at_she2_fall,at_she1_fall),at_she0_fall)'
.meas tran share_track_odd param='min(min(at_tbe2_rise,at_tbe1_rise),at_tbe0_rise)-max(max(at_sho2_fall,at_sho1_fall),at_sho0_fall)'
.meas tran share_comp param='at_cke_rise-max(max(at_she2_fall,at_she1_fall),at_she0_fall)'
.meas tran comp_hold param='at_rme_rise-at_cke_rise'
.meas tran share_window param='min(min(at_she2_fall-at_she2_rise,at_she1_fall-at_she1_rise),at_she0_fall-at_she0_rise)'
.meas tran share_window_odd param='min(min(at_sho2_fall-at_sho2_rise,at_sho1_fall-at_sho1_rise),at_sho0_fall-at_sho0_rise)'
.meas tran cke_width param='at_cke_fall-at_cke_rise'
.meas tran cko_width param='at_cko_fall-at_cko_rise'
* time left to track before the next sampling instant
.meas tran track_bank param='t0_odd-max(max(at_tbo2_rise,at_tbo1_rise),at_tbo0_rise)'
.meas tran track_bank_even param='t0_next-max(max(at_tbe2_rise,at_tbe1_rise),at_tbe0_rise)'
.meas tran track_main_even param='t0_next-max(at_tme_rise,at_smp_rise_odd)'
.meas tran track_main param='t0_odd-max(at_tmo_rise,at_smp_rise)'

* EDGE RATES
* 10 to 90 % on every switch gate, the worst of each group
.meas tran edge_smp_fall trig v(smp) val=high fall=1 td={t_even-100p} targ v(smp) val=low fall=1 td={t_even-100p}
.meas tran edge_smp_rise trig v(smp) val=low rise=1 td={t_even} targ v(smp) val=high rise=1 td={t_even}
.meas tran edge_tme_fall trig v(tme) val=high fall=1 td={t_even} targ v(tme) val=low fall=1 td={t_even}
.meas tran edge_tme_rise trig v(tme) val=low rise=1 td={t_odd} targ v(tme) val=high rise=1 td={t_odd}
.meas tran edge_tmo_rise trig v(tmo) val=low rise=1 td={t_even} targ v(tmo) val=high rise=1 td={t_even}
.meas tran edge_tmo_fall trig v(tmo) val=high fall=1 td={t_odd} targ v(tmo) val=low fall=1 td={t_odd}
.meas tran edge_tbe2_fall trig v(tbe<2>) val=high fall=1 td={t_even} targ v(tbe<2>) val=low fall=1 td={t_even}
.meas tran edge_tbe2_rise trig v(tbe<2>) val=low rise=1 td={t_odd} targ v(tbe<2>) val=high rise=1 td={t_odd}
.meas tran edge_tbe1_fall trig v(tbe<1>) val=high fall=1 td={t_even} targ v(tbe<1>) val=low fall=1 td={t_even}
.meas tran edge_tbe1_rise trig v(tbe<1>) val=low rise=1 td={t_odd} targ v(tbe<1>) val=high rise=1 td={t_odd}
.meas tran edge_tbe0_fall trig v(tbe<0>) val=high fall=1 td={t_even} targ v(tbe<0>) val=low fall=1 td={t_even}
.meas tran edge_tbe0_rise trig v(tbe<0>) val=low rise=1 td={t_odd} targ v(tbe<0>) val=high rise=1 td={t_odd}
.meas tran edge_tbo2_rise trig v(tbo<2>) val=low rise=1 td={t_even} targ v(tbo<2>) val=high rise=1 td={t_even}
.meas tran edge_tbo2_fall trig v(tbo<2>) val=high fall=1 td={t_odd} targ v(tbo<2>) val=low fall=1 td={t_odd}
.meas tran edge_tbo1_rise trig v(tbo<1>) val=low rise=1 td={t_even} targ v(tbo<1>) val=high rise=1 td={t_even}
.meas tran edge_tbo1_fall trig v(tbo<1>) val=high fall=1 td={t_odd} targ v(tbo<1>) val=low fall=1 td={t_odd}
.meas tran edge_tbo0_rise trig v(tbo<0>) val=low rise=1 td={t_even} targ v(tbo<0>) val=high rise=1 td={t_even}
.meas tran edge_tbo0_fall trig v(tbo<0>) val=high fall=1 td={t_odd} targ v(tbo<0>) val=low fall=1 td={t_odd}
.meas tran edge_track_worst param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(edge_tme_fall,edge_tme_rise),edge_tmo_rise),edge_tmo_fall),edge_tbe2_fall),edge_tbe2_rise),edge_tbe1_fall),edge_tbe1_rise),edge_tbe0_fall),edge_tbe0_rise),edge_tbo2_rise),edge_tbo2_fall),edge_tbo1_rise),edge_tbo1_fall),edge_tbo0_rise),edge_tbo0_fall)'
.meas tran edge_she2_rise trig v(she<2>) val=low rise=1 td={t_even} targ v(she<2>) val=high rise=1 td={t_even}
.meas tran edge_she2_fall trig v(she<2>) val=high fall=1 td={t_even} targ v(she<2>) val=low fall=1 td={t_even}
.meas tran edge_she1_rise trig v(she<1>) val=low rise=1 td={t_even} targ v(she<1>) val=high rise=1 td={t_even}
.meas tran edge_she1_fall trig v(she<1>) val=high fall=1 td={t_even} targ v(she<1>) val=low fall=1 td={t_even}
.meas tran edge_she0_rise trig v(she<0>) val=low rise=1 td={t_even} targ v(she<0>) val=high rise=1 td={t_even}
.meas tran edge_she0_fall trig v(she<0>) val=high fall=1 td={t_even} targ v(she<0>) val=low fall=1 td={t_even}
.meas tran edge_sho2_rise trig v(sho<2>) val=low rise=1 td={t_odd} targ v(sho<2>) val=high rise=1 td={t_odd}
.meas tran edge_sho2_fall trig v(sho<2>) val=high fall=1 td={t_odd} targ v(sho<2>) val=low fall=1 td={t_odd}
.meas tran edge_sho1_rise trig v(sho<1>) val=low rise=1 td={t_odd} targ v(sho<1>) val=high rise=1 td={t_odd}
.meas tran edge_sho1_fall trig v(sho<1>) val=high fall=1 td={t_odd} targ v(sho<1>) val=low fall=1 td={t_odd}
.meas tran edge_sho0_rise trig v(sho<0>) val=low rise=1 td={t_odd} targ v(sho<0>) val=high rise=1 td={t_odd}
.meas tran edge_sho0_fall trig v(sho<0>) val=high fall=1 td={t_odd} targ v(sho<0>) val=low fall=1 td={t_odd}
.meas tran edge_share_worst param='max(max(max(max(max(max(max(max(max(max(max(edge_she2_rise,edge_she2_fall),edge_she1_rise),edge_she1_fall),edge_she0_rise),edge_she0_fall),edge_sho2_rise),edge_sho2_fall),edge_sho1_rise),edge_sho1_fall),edge_sho0_rise),edge_sho0_fall)'
.meas tran edge_rme_rise trig v(rme) val=low rise=1 td={t_even} targ v(rme) val=high rise=1 td={t_even}
.meas tran edge_rme_fall trig v(rme) val=high fall=1 td={t_odd} targ v(rme) val=low fall=1 td={t_odd}
.meas tran edge_rmo_fall trig v(rmo) val=high fall=1 td={t_even} targ v(rmo) val=low fall=1 td={t_even}
.meas tran edge_rmo_rise trig v(rmo) val=low rise=1 td={t_odd+100p} targ v(rmo) val=high rise=1 td={t_odd+100p}
.meas tran edge_reset_worst param='max(max(max(edge_rme_rise,edge_rme_fall),edge_rmo_fall),edge_rmo_rise)'
.meas tran edge_cke_rise trig v(cke) val=low rise=1 td={t_even} targ v(cke) val=high rise=1 td={t_even}
.meas tran edge_cke_fall trig v(cke) val=high fall=1 td={t_even} targ v(cke) val=low fall=1 td={t_even}
.meas tran edge_cko_rise trig v(cko) val=low rise=1 td={t_odd} targ v(cko) val=high rise=1 td={t_odd}
.meas tran edge_cko_fall trig v(cko) val=high fall=1 td={t_odd} targ v(cko) val=low fall=1 td={t_odd}
.meas tran edge_comp_worst param='max(max(max(edge_cke_rise,edge_cke_fall),edge_cko_rise),edge_cko_fall)'

* ENERGY
.meas tran charge integ i(vclk) from={t_even} to={t_even+2*per}
.meas tran energy_per_cycle param='-charge*vdd/2'
.meas tran power param='-charge*vdd/(2*per)'

.end
