clk_timing rx_clk edge timing, interlock margins and share gates in place, at alpha 7
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../circuits/rx_pad.sp
.include ../circuits/rx_ladder.sp
.include ../circuits/rx_clk.sp
.include ../circuits/rx_th.sp
.include ../circuits/rx_comp.sp
.include ../circuits/rx_fe.sp
.include tx.sp

* rx_clk's estimated wiring, raised for the stress runs
.param clk_wire=1

* SUPPLY
* Board decoupling as in the lane. rx_clk's charge is read on the front end's supply.
vsupply board 0 {vdd}
rsupply board supply 0.2
csupply supply 0 100p

* PHASES
* ckp rises first at 1 ns with ck2, so ckp edge k starts sample k. t_even comes late enough for
* three alpha captures on each side.
.param per=8.333333333333334e-10 t_first=1e-09
.param t_even={t_first + 10*per} t_odd={t_even + per}
Vemf_ckp emf_ckp 0 PULSE(0 {vdd} 1e-09 4e-11 4e-11 3.7666666666666666e-10 8.333333333333334e-10)
Vemf_ckn emf_ckn 0 PULSE({vdd} 0 1e-09 4e-11 4e-11 3.7666666666666666e-10 8.333333333333334e-10)
Vemf_ck2 emf_ck2 0 PULSE(0 {vdd} 1e-09 4e-11 4e-11 7.933333333333334e-10 1.6666666666666667e-09)
Vemf_ck4 emf_ck4 0 PULSE(0 {vdd} 1e-09 4e-11 4e-11 1.6266666666666666e-09 3.3333333333333334e-09)
Xsrc_ckp emf_ckp ckp bench_clk
Xsrc_ckn emf_ckn ckn bench_clk
Xsrc_ck2 emf_ck2 ck2 bench_clk
Xsrc_ck4 emf_ck4 ck4 bench_clk

* TRANSMITTER AT REST
vemfp emfp 0 {vdd/4}
vemfn emfn 0 {vdd/4}
xtx emfp emfn padp padn bench_tx

* FRONT END
xfe padp padn ckp ckn ck2 ck4 alpha<2> alpha<1> alpha<0> cal trim<111> trim<110> trim<109> trim<108>
+ trim<107> trim<106> trim<105> trim<104> trim<103> trim<102> trim<101> trim<100> trim<99> trim<98>
+ trim<97> trim<96> trim<95> trim<94> trim<93> trim<92> trim<91> trim<90> trim<89> trim<88> trim<87>
+ trim<86> trim<85> trim<84> trim<83> trim<82> trim<81> trim<80> trim<79> trim<78> trim<77> trim<76>
+ trim<75> trim<74> trim<73> trim<72> trim<71> trim<70> trim<69> trim<68> trim<67> trim<66> trim<65>
+ trim<64> trim<63> trim<62> trim<61> trim<60> trim<59> trim<58> trim<57> trim<56> trim<55> trim<54>
+ trim<53> trim<52> trim<51> trim<50> trim<49> trim<48> trim<47> trim<46> trim<45> trim<44> trim<43>
+ trim<42> trim<41> trim<40> trim<39> trim<38> trim<37> trim<36> trim<35> trim<34> trim<33> trim<32>
+ trim<31> trim<30> trim<29> trim<28> trim<27> trim<26> trim<25> trim<24> trim<23> trim<22> trim<21>
+ trim<20> trim<19> trim<18> trim<17> trim<16> trim<15> trim<14> trim<13> trim<12> trim<11> trim<10>
+ trim<9> trim<8> trim<7> trim<6> trim<5> trim<4> trim<3> trim<2> trim<1> trim<0> qe7 qe6 qe5 qe4
+ qe3 qe2 qe1 qo7 qo6 qo5 qo4 qo3 qo2 qo1 cke cko supply 0 rx_fe clk_wire={clk_wire}

* CONTROLS
* alpha 7, so every share gate fires; cal and every trim line low
valpha alpha_level 0 {vdd}
ralpha2 alpha_level alpha<2> 1k
ralpha1 alpha_level alpha<1> 1k
ralpha0 alpha_level alpha<0> 1k
vlow low 0 0
rcal low cal 1k
rtrim111 low trim<111> 1k
rtrim110 low trim<110> 1k
rtrim109 low trim<109> 1k
rtrim108 low trim<108> 1k
rtrim107 low trim<107> 1k
rtrim106 low trim<106> 1k
rtrim105 low trim<105> 1k
rtrim104 low trim<104> 1k
rtrim103 low trim<103> 1k
rtrim102 low trim<102> 1k
rtrim101 low trim<101> 1k
rtrim100 low trim<100> 1k
rtrim99 low trim<99> 1k
rtrim98 low trim<98> 1k
rtrim97 low trim<97> 1k
rtrim96 low trim<96> 1k
rtrim95 low trim<95> 1k
rtrim94 low trim<94> 1k
rtrim93 low trim<93> 1k
rtrim92 low trim<92> 1k
rtrim91 low trim<91> 1k
rtrim90 low trim<90> 1k
rtrim89 low trim<89> 1k
rtrim88 low trim<88> 1k
rtrim87 low trim<87> 1k
rtrim86 low trim<86> 1k
rtrim85 low trim<85> 1k
rtrim84 low trim<84> 1k
rtrim83 low trim<83> 1k
rtrim82 low trim<82> 1k
rtrim81 low trim<81> 1k
rtrim80 low trim<80> 1k
rtrim79 low trim<79> 1k
rtrim78 low trim<78> 1k
rtrim77 low trim<77> 1k
rtrim76 low trim<76> 1k
rtrim75 low trim<75> 1k
rtrim74 low trim<74> 1k
rtrim73 low trim<73> 1k
rtrim72 low trim<72> 1k
rtrim71 low trim<71> 1k
rtrim70 low trim<70> 1k
rtrim69 low trim<69> 1k
rtrim68 low trim<68> 1k
rtrim67 low trim<67> 1k
rtrim66 low trim<66> 1k
rtrim65 low trim<65> 1k
rtrim64 low trim<64> 1k
rtrim63 low trim<63> 1k
rtrim62 low trim<62> 1k
rtrim61 low trim<61> 1k
rtrim60 low trim<60> 1k
rtrim59 low trim<59> 1k
rtrim58 low trim<58> 1k
rtrim57 low trim<57> 1k
rtrim56 low trim<56> 1k
rtrim55 low trim<55> 1k
rtrim54 low trim<54> 1k
rtrim53 low trim<53> 1k
rtrim52 low trim<52> 1k
rtrim51 low trim<51> 1k
rtrim50 low trim<50> 1k
rtrim49 low trim<49> 1k
rtrim48 low trim<48> 1k
rtrim47 low trim<47> 1k
rtrim46 low trim<46> 1k
rtrim45 low trim<45> 1k
rtrim44 low trim<44> 1k
rtrim43 low trim<43> 1k
rtrim42 low trim<42> 1k
rtrim41 low trim<41> 1k
rtrim40 low trim<40> 1k
rtrim39 low trim<39> 1k
rtrim38 low trim<38> 1k
rtrim37 low trim<37> 1k
rtrim36 low trim<36> 1k
rtrim35 low trim<35> 1k
rtrim34 low trim<34> 1k
rtrim33 low trim<33> 1k
rtrim32 low trim<32> 1k
rtrim31 low trim<31> 1k
rtrim30 low trim<30> 1k
rtrim29 low trim<29> 1k
rtrim28 low trim<28> 1k
rtrim27 low trim<27> 1k
rtrim26 low trim<26> 1k
rtrim25 low trim<25> 1k
rtrim24 low trim<24> 1k
rtrim23 low trim<23> 1k
rtrim22 low trim<22> 1k
rtrim21 low trim<21> 1k
rtrim20 low trim<20> 1k
rtrim19 low trim<19> 1k
rtrim18 low trim<18> 1k
rtrim17 low trim<17> 1k
rtrim16 low trim<16> 1k
rtrim15 low trim<15> 1k
rtrim14 low trim<14> 1k
rtrim13 low trim<13> 1k
rtrim12 low trim<12> 1k
rtrim11 low trim<11> 1k
rtrim10 low trim<10> 1k
rtrim9 low trim<9> 1k
rtrim8 low trim<8> 1k
rtrim7 low trim<7> 1k
rtrim6 low trim<6> 1k
rtrim5 low trim<5> 1k
rtrim4 low trim<4> 1k
rtrim3 low trim<3> 1k
rtrim2 low trim<2> 1k
rtrim1 low trim<1> 1k
rtrim0 low trim<0> 1k

* SHARE TIME CONSTANT
* One bank slice shared into a main hold at this corner: its switch, a 5 um by 5 um MIM plate
* against eight such units and the plan's 45 fF of C_P, with an ideal gate step. Ideal switches set
* the plate 20 mV above the hold, both around the operating common mode, and open 10 ps before the
* step, since the transient operating point does not keep an .ic.
vshare_set share_set 0 PWL(0 1 9e-11 1 9.1e-11 0)
vshare_plate_level share_plate_level 0 0.31
vshare_hold_level share_hold_level 0 0.29
sshare_plate share_plate share_plate_level share_set 0 share_precharge
sshare_hold share_hold share_hold_level share_set 0 share_precharge
.model share_precharge sw vt=0.5 vh=0 ron=1 roff=1e15
vshare_gate share_gate 0 PWL(0 0 1e-10 0 1.01e-10 {vdd})
xshare_switch share_hold share_gate share_plate 0 sg13_lv_nmos w=3u l=0.13u ng=2
xshare_cplate share_plate 0 cap_cmim w=5u l=5u
xshare_chold1 share_hold 0 cap_cmim w=5u l=5u
xshare_chold2 share_hold 0 cap_cmim w=5u l=5u
xshare_chold3 share_hold 0 cap_cmim w=5u l=5u
xshare_chold4 share_hold 0 cap_cmim w=5u l=5u
xshare_chold5 share_hold 0 cap_cmim w=5u l=5u
xshare_chold6 share_hold 0 cap_cmim w=5u l=5u
xshare_chold7 share_hold 0 cap_cmim w=5u l=5u
xshare_chold8 share_hold 0 cap_cmim w=5u l=5u
cshare_parasitic share_hold 0 45f
eshare_difference share_difference 0 share_plate share_hold 1

* RESET TIME CONSTANT
* A main hold's reset switch into its eight MIM units and the plan's 45 fF of C_P at this corner, with
* an ideal gate step, set 20 mV above the vcm level as the share replica is.
vreset_vcm reset_vcm 0 0.29
vreset_hold_level reset_hold_level 0 0.31
sreset_hold reset_hold reset_hold_level share_set 0 share_precharge
vreset_gate reset_gate 0 PWL(0 0 1e-10 0 1.01e-10 {vdd})
xreset_switch reset_hold reset_gate reset_vcm 0 sg13_lv_nmos w=3u l=0.13u ng=2
xreset_chold1 reset_hold 0 cap_cmim w=5u l=5u
xreset_chold2 reset_hold 0 cap_cmim w=5u l=5u
xreset_chold3 reset_hold 0 cap_cmim w=5u l=5u
xreset_chold4 reset_hold 0 cap_cmim w=5u l=5u
xreset_chold5 reset_hold 0 cap_cmim w=5u l=5u
xreset_chold6 reset_hold 0 cap_cmim w=5u l=5u
xreset_chold7 reset_hold 0 cap_cmim w=5u l=5u
xreset_chold8 reset_hold 0 cap_cmim w=5u l=5u
creset_parasitic reset_hold 0 45f
ereset_difference reset_difference 0 reset_hold reset_vcm 1

* The operating point comes from a transient start (optran, at the end), as in the th bench: the
* latches and flops of rx_clk leave the DC solver without a unique state, and gmin and source stepping
* fail at some corners.
.tran 5p {t_even + 3*per}
.param half={vdd/2} low={0.1*vdd} high={0.9*vdd}

* SAMPLING INSTANTS
.meas tran ck_even when v(ckp)=half rise=1 td={t_even-100p}
.meas tran t0 when v(xfe.smp)=half fall=1 td={t_even-100p}
.meas tran ck_odd when v(ckp)=half rise=1 td={t_odd-100p}
.meas tran t0_odd when v(xfe.smp)=half fall=1 td={t_odd-100p}
.meas tran t0_next when v(xfe.smp)=half fall=1 td={t_odd+per-100p}
.meas tran tck2smp param='t0-ck_even'
.meas tran tck2smp_odd param='t0_odd-ck_odd'

* EDGES
* Absolute times first, each searched from the pin edge that starts it. rmo and rme rise late
* enough at slow to fall past the next pin edge, so their rises are searched from the one after.
.meas tran at_smp_rise when v(xfe.smp)=half rise=1 td={t_even}
.meas tran at_tme_fall when v(xfe.tme)=half fall=1 td={t_even}
.meas tran at_tbe2_fall when v(xfe.tbe<2>)=half fall=1 td={t_even}
.meas tran at_tbe1_fall when v(xfe.tbe<1>)=half fall=1 td={t_even}
.meas tran at_tbe0_fall when v(xfe.tbe<0>)=half fall=1 td={t_even}
.meas tran at_she2_rise when v(xfe.she<2>)=half rise=1 td={t_even}
.meas tran at_she1_rise when v(xfe.she<1>)=half rise=1 td={t_even}
.meas tran at_she0_rise when v(xfe.she<0>)=half rise=1 td={t_even}
.meas tran at_she2_fall when v(xfe.she<2>)=half fall=1 td={t_even}
.meas tran at_she1_fall when v(xfe.she<1>)=half fall=1 td={t_even}
.meas tran at_she0_fall when v(xfe.she<0>)=half fall=1 td={t_even}
.meas tran at_cke_rise when v(cke)=half rise=1 td={t_even}
.meas tran at_cke_fall when v(cke)=half fall=1 td={t_even}
.meas tran at_tbo2_rise when v(xfe.tbo<2>)=half rise=1 td={t_even}
.meas tran at_tbo1_rise when v(xfe.tbo<1>)=half rise=1 td={t_even}
.meas tran at_tbo0_rise when v(xfe.tbo<0>)=half rise=1 td={t_even}
.meas tran at_tmo_rise when v(xfe.tmo)=half rise=1 td={t_even}
.meas tran at_rmo_fall when v(xfe.rmo)=half fall=1 td={t_even}
.meas tran at_rme_rise when v(xfe.rme)=half rise=1 td={t_even}
.meas tran at_smp_rise_odd when v(xfe.smp)=half rise=1 td={t_odd}
.meas tran at_tmo_fall when v(xfe.tmo)=half fall=1 td={t_odd}
.meas tran at_tbo2_fall when v(xfe.tbo<2>)=half fall=1 td={t_odd}
.meas tran at_tbo1_fall when v(xfe.tbo<1>)=half fall=1 td={t_odd}
.meas tran at_tbo0_fall when v(xfe.tbo<0>)=half fall=1 td={t_odd}
.meas tran at_sho2_rise when v(xfe.sho<2>)=half rise=1 td={t_odd}
.meas tran at_sho1_rise when v(xfe.sho<1>)=half rise=1 td={t_odd}
.meas tran at_sho0_rise when v(xfe.sho<0>)=half rise=1 td={t_odd}
.meas tran at_sho2_fall when v(xfe.sho<2>)=half fall=1 td={t_odd}
.meas tran at_sho1_fall when v(xfe.sho<1>)=half fall=1 td={t_odd}
.meas tran at_sho0_fall when v(xfe.sho<0>)=half fall=1 td={t_odd}
.meas tran at_cko_rise when v(cko)=half rise=1 td={t_odd}
.meas tran at_cko_fall when v(cko)=half fall=1 td={t_odd}
.meas tran at_tbe2_rise when v(xfe.tbe<2>)=half rise=1 td={t_odd}
.meas tran at_tbe1_rise when v(xfe.tbe<1>)=half rise=1 td={t_odd}
.meas tran at_tbe0_rise when v(xfe.tbe<0>)=half rise=1 td={t_odd}
.meas tran at_tme_rise when v(xfe.tme)=half rise=1 td={t_odd}
.meas tran at_rme_fall when v(xfe.rme)=half fall=1 td={t_odd}
.meas tran at_rmo_rise when v(xfe.rmo)=half rise=1 td={t_odd+100p}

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
.meas tran at_smpn_rise when v(xfe.smpn)=half rise=1 td={t_even-100p}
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
.meas tran edge_smp_fall trig v(xfe.smp) val=high fall=1 td={t_even-100p} targ v(xfe.smp) val=low fall=1 td={t_even-100p}
.meas tran edge_smp_rise trig v(xfe.smp) val=low rise=1 td={t_even} targ v(xfe.smp) val=high rise=1 td={t_even}
.meas tran edge_tme_fall trig v(xfe.tme) val=high fall=1 td={t_even} targ v(xfe.tme) val=low fall=1 td={t_even}
.meas tran edge_tme_rise trig v(xfe.tme) val=low rise=1 td={t_odd} targ v(xfe.tme) val=high rise=1 td={t_odd}
.meas tran edge_tmo_rise trig v(xfe.tmo) val=low rise=1 td={t_even} targ v(xfe.tmo) val=high rise=1 td={t_even}
.meas tran edge_tmo_fall trig v(xfe.tmo) val=high fall=1 td={t_odd} targ v(xfe.tmo) val=low fall=1 td={t_odd}
.meas tran edge_tbe2_fall trig v(xfe.tbe<2>) val=high fall=1 td={t_even} targ v(xfe.tbe<2>) val=low fall=1 td={t_even}
.meas tran edge_tbe2_rise trig v(xfe.tbe<2>) val=low rise=1 td={t_odd} targ v(xfe.tbe<2>) val=high rise=1 td={t_odd}
.meas tran edge_tbe1_fall trig v(xfe.tbe<1>) val=high fall=1 td={t_even} targ v(xfe.tbe<1>) val=low fall=1 td={t_even}
.meas tran edge_tbe1_rise trig v(xfe.tbe<1>) val=low rise=1 td={t_odd} targ v(xfe.tbe<1>) val=high rise=1 td={t_odd}
.meas tran edge_tbe0_fall trig v(xfe.tbe<0>) val=high fall=1 td={t_even} targ v(xfe.tbe<0>) val=low fall=1 td={t_even}
.meas tran edge_tbe0_rise trig v(xfe.tbe<0>) val=low rise=1 td={t_odd} targ v(xfe.tbe<0>) val=high rise=1 td={t_odd}
.meas tran edge_tbo2_rise trig v(xfe.tbo<2>) val=low rise=1 td={t_even} targ v(xfe.tbo<2>) val=high rise=1 td={t_even}
.meas tran edge_tbo2_fall trig v(xfe.tbo<2>) val=high fall=1 td={t_odd} targ v(xfe.tbo<2>) val=low fall=1 td={t_odd}
.meas tran edge_tbo1_rise trig v(xfe.tbo<1>) val=low rise=1 td={t_even} targ v(xfe.tbo<1>) val=high rise=1 td={t_even}
.meas tran edge_tbo1_fall trig v(xfe.tbo<1>) val=high fall=1 td={t_odd} targ v(xfe.tbo<1>) val=low fall=1 td={t_odd}
.meas tran edge_tbo0_rise trig v(xfe.tbo<0>) val=low rise=1 td={t_even} targ v(xfe.tbo<0>) val=high rise=1 td={t_even}
.meas tran edge_tbo0_fall trig v(xfe.tbo<0>) val=high fall=1 td={t_odd} targ v(xfe.tbo<0>) val=low fall=1 td={t_odd}
.meas tran edge_track_worst param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(edge_tme_fall,edge_tme_rise),edge_tmo_rise),edge_tmo_fall),edge_tbe2_fall),edge_tbe2_rise),edge_tbe1_fall),edge_tbe1_rise),edge_tbe0_fall),edge_tbe0_rise),edge_tbo2_rise),edge_tbo2_fall),edge_tbo1_rise),edge_tbo1_fall),edge_tbo0_rise),edge_tbo0_fall)'
.meas tran edge_she2_rise trig v(xfe.she<2>) val=low rise=1 td={t_even} targ v(xfe.she<2>) val=high rise=1 td={t_even}
.meas tran edge_she2_fall trig v(xfe.she<2>) val=high fall=1 td={t_even} targ v(xfe.she<2>) val=low fall=1 td={t_even}
.meas tran edge_she1_rise trig v(xfe.she<1>) val=low rise=1 td={t_even} targ v(xfe.she<1>) val=high rise=1 td={t_even}
.meas tran edge_she1_fall trig v(xfe.she<1>) val=high fall=1 td={t_even} targ v(xfe.she<1>) val=low fall=1 td={t_even}
.meas tran edge_she0_rise trig v(xfe.she<0>) val=low rise=1 td={t_even} targ v(xfe.she<0>) val=high rise=1 td={t_even}
.meas tran edge_she0_fall trig v(xfe.she<0>) val=high fall=1 td={t_even} targ v(xfe.she<0>) val=low fall=1 td={t_even}
.meas tran edge_sho2_rise trig v(xfe.sho<2>) val=low rise=1 td={t_odd} targ v(xfe.sho<2>) val=high rise=1 td={t_odd}
.meas tran edge_sho2_fall trig v(xfe.sho<2>) val=high fall=1 td={t_odd} targ v(xfe.sho<2>) val=low fall=1 td={t_odd}
.meas tran edge_sho1_rise trig v(xfe.sho<1>) val=low rise=1 td={t_odd} targ v(xfe.sho<1>) val=high rise=1 td={t_odd}
.meas tran edge_sho1_fall trig v(xfe.sho<1>) val=high fall=1 td={t_odd} targ v(xfe.sho<1>) val=low fall=1 td={t_odd}
.meas tran edge_sho0_rise trig v(xfe.sho<0>) val=low rise=1 td={t_odd} targ v(xfe.sho<0>) val=high rise=1 td={t_odd}
.meas tran edge_sho0_fall trig v(xfe.sho<0>) val=high fall=1 td={t_odd} targ v(xfe.sho<0>) val=low fall=1 td={t_odd}
.meas tran edge_share_worst param='max(max(max(max(max(max(max(max(max(max(max(edge_she2_rise,edge_she2_fall),edge_she1_rise),edge_she1_fall),edge_she0_rise),edge_she0_fall),edge_sho2_rise),edge_sho2_fall),edge_sho1_rise),edge_sho1_fall),edge_sho0_rise),edge_sho0_fall)'
.meas tran edge_rme_rise trig v(xfe.rme) val=low rise=1 td={t_even} targ v(xfe.rme) val=high rise=1 td={t_even}
.meas tran edge_rme_fall trig v(xfe.rme) val=high fall=1 td={t_odd} targ v(xfe.rme) val=low fall=1 td={t_odd}
.meas tran edge_rmo_fall trig v(xfe.rmo) val=high fall=1 td={t_even} targ v(xfe.rmo) val=low fall=1 td={t_even}
.meas tran edge_rmo_rise trig v(xfe.rmo) val=low rise=1 td={t_odd+100p} targ v(xfe.rmo) val=high rise=1 td={t_odd+100p}
.meas tran edge_reset_worst param='max(max(max(edge_rme_rise,edge_rme_fall),edge_rmo_fall),edge_rmo_rise)'
.meas tran edge_cke_rise trig v(cke) val=low rise=1 td={t_even} targ v(cke) val=high rise=1 td={t_even}
.meas tran edge_cke_fall trig v(cke) val=high fall=1 td={t_even} targ v(cke) val=low fall=1 td={t_even}
.meas tran edge_cko_rise trig v(cko) val=low rise=1 td={t_odd} targ v(cko) val=high rise=1 td={t_odd}
.meas tran edge_cko_fall trig v(cko) val=high fall=1 td={t_odd} targ v(cko) val=low fall=1 td={t_odd}
.meas tran edge_comp_worst param='max(max(max(edge_cke_rise,edge_cke_fall),edge_cko_rise),edge_cko_fall)'

* SHARE GATES
* Peak and time above 90 % of the supply of each gate's pulse, against the share time constant
.meas tran share_1tau when v(share_difference)='0.02*exp(-1)' fall=1 td=1e-10
.meas tran share_3tau when v(share_difference)='0.02*exp(-3)' fall=1 td=1e-10
.meas tran share_tau param='(share_3tau-share_1tau)/2'
.meas tran peak_she2 max v(xfe.she<2>) from={t_even} to={t_even+per}
.meas tran up_she2 when v(xfe.she<2>)=high rise=1 td={t_even}
.meas tran down_she2 when v(xfe.she<2>)=high fall=1 td={t_even}
.meas tran above_she2 param='down_she2-up_she2'
.meas tran peak_she1 max v(xfe.she<1>) from={t_even} to={t_even+per}
.meas tran up_she1 when v(xfe.she<1>)=high rise=1 td={t_even}
.meas tran down_she1 when v(xfe.she<1>)=high fall=1 td={t_even}
.meas tran above_she1 param='down_she1-up_she1'
.meas tran peak_she0 max v(xfe.she<0>) from={t_even} to={t_even+per}
.meas tran up_she0 when v(xfe.she<0>)=high rise=1 td={t_even}
.meas tran down_she0 when v(xfe.she<0>)=high fall=1 td={t_even}
.meas tran above_she0 param='down_she0-up_she0'
.meas tran peak_sho2 max v(xfe.sho<2>) from={t_odd} to={t_odd+per}
.meas tran up_sho2 when v(xfe.sho<2>)=high rise=1 td={t_odd}
.meas tran down_sho2 when v(xfe.sho<2>)=high fall=1 td={t_odd}
.meas tran above_sho2 param='down_sho2-up_sho2'
.meas tran peak_sho1 max v(xfe.sho<1>) from={t_odd} to={t_odd+per}
.meas tran up_sho1 when v(xfe.sho<1>)=high rise=1 td={t_odd}
.meas tran down_sho1 when v(xfe.sho<1>)=high fall=1 td={t_odd}
.meas tran above_sho1 param='down_sho1-up_sho1'
.meas tran peak_sho0 max v(xfe.sho<0>) from={t_odd} to={t_odd+per}
.meas tran up_sho0 when v(xfe.sho<0>)=high rise=1 td={t_odd}
.meas tran down_sho0 when v(xfe.sho<0>)=high fall=1 td={t_odd}
.meas tran above_sho0 param='down_sho0-up_sho0'
.meas tran supply_level find v(supply) at={t_even}
.meas tran share_peak param='min(min(min(peak_she2,peak_she1),min(peak_she0,peak_sho2)),min(peak_sho1,peak_sho0))/supply_level'
.meas tran share_above param='min(min(min(above_she2,above_she1),min(above_she0,above_sho2)),min(above_sho1,above_sho0))'
.meas tran share_time_constants param='share_above/share_tau'

* RESET GATES
* Peak and time above 90 % of the supply of each main hold's reset pulse, against the reset time
* constant. rme's pulse follows the even sample and rmo's the odd one, each rising near the other
* parity's sample at slow.
.meas tran reset_1tau when v(reset_difference)='0.02*exp(-1)' fall=1 td=1e-10
.meas tran reset_3tau when v(reset_difference)='0.02*exp(-3)' fall=1 td=1e-10
.meas tran reset_tau param='(reset_3tau-reset_1tau)/2'
.meas tran peak_rme max v(xfe.rme) from={t_even} to={t_even+2*per}
.meas tran up_rme when v(xfe.rme)=high rise=1 td={t_even}
.meas tran down_rme when v(xfe.rme)=high fall=1 td={t_even}
.meas tran above_rme param='down_rme-up_rme'
.meas tran peak_rmo max v(xfe.rmo) from={t_odd+100p} to={t_odd+2*per}
.meas tran up_rmo when v(xfe.rmo)=high rise=1 td={t_odd+100p}
.meas tran down_rmo when v(xfe.rmo)=high fall=1 td={t_odd+100p}
.meas tran above_rmo param='down_rmo-up_rmo'
.meas tran reset_peak param='min(peak_rme,peak_rmo)/supply_level'
.meas tran reset_above param='min(above_rme,above_rmo)'
.meas tran reset_time_constants param='reset_above/reset_tau'
.meas tran reset_tau_ps param='1e12*reset_tau'
.meas tran reset_above_ps param='1e12*reset_above'

* INTERLOCK
* The least of the margins that order the phases, in ps
.meas tran share_comp_odd param='at_cko_rise-t0-max(max(sho2_fall,sho1_fall),sho0_fall)'
.meas tran freeze_share_odd param='min(min(at_sho2_rise,at_sho1_rise),at_sho0_rise)-at_tmo_fall'
.meas tran freeze_master_odd param='at_smp_rise_odd-max(max(at_tmo_fall,at_tbo2_fall),max(at_tbo1_fall,at_tbo0_fall))'
.meas tran comp_hold_odd param='at_rmo_rise-at_cko_rise'
.meas tran sample_freeze_odd param='min(min(at_tmo_fall,at_tbo2_fall),min(at_tbo1_fall,at_tbo0_fall))-t0_odd'
.meas tran order_margin param='min(min(min(interlock_tmo,interlock_tme),min(reset_track_me,reset_track_mo)),min(min(share_track,share_track_odd),min(share_comp,share_comp_odd)))'
.meas tran freeze_margin param='min(min(min(freeze_share,freeze_master),min(freeze_share_odd,freeze_master_odd)),min(min(sample_freeze,sample_freeze_odd),min(comp_hold,comp_hold_odd)))'
.meas tran interlock_margin_ps param='1e12*min(order_margin,freeze_margin)'
.meas tran share_tau_ps param='1e12*share_tau'
.meas tran share_above_ps param='1e12*share_above'

* ENERGY
.meas tran charge integ i(vsupply) from={t_even} to={t_even+2*per}
.meas tran energy_per_cycle param='-charge*vdd/2'

.control
optran 0 0 0 10p 3n 0
.endc

.end
