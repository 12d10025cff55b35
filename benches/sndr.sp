sndr 590.625 MHz tone through the front end at alpha 0, codes of both comparator banks
.include ../circuits/rx_fe.sp
.include tx.sp

* TONE
* fs is the pad amplitude as a fraction of the +/-160 mV full scale. padratio is the differential
* pad amplitude per volt of EMF with the front end tracking, from this bench at slow on the
* schematic (141.5 mV at 0.9 of full scale with 0.52). Other corners realise a slightly different
* amplitude, which the post script prints.
.param fs=0.9
.param padratio=0.511
.param emf={fs*0.16/padratio}

* SUPPLY
* As in the lane bench, 0.2 ohm and 100 pF of board decoupling. The net is not named vdd because
* ngspice then passed the node {vdd} into every block of the front end, which ran unpowered.
vsupply supply 0 {vdd}
rsupply supply vdd_rx 0.2
csupply vdd_rx 0 100p

* FRONT END
xrx padp padn ckp ckn ck2 ck4 alpha2 alpha1 alpha0 cal trim111 trim110 trim109 trim108 trim107
+ trim106 trim105 trim104 trim103 trim102 trim101 trim100 trim99 trim98 trim97 trim96 trim95 trim94
+ trim93 trim92 trim91 trim90 trim89 trim88 trim87 trim86 trim85 trim84 trim83 trim82 trim81 trim80
+ trim79 trim78 trim77 trim76 trim75 trim74 trim73 trim72 trim71 trim70 trim69 trim68 trim67 trim66
+ trim65 trim64 trim63 trim62 trim61 trim60 trim59 trim58 trim57 trim56 trim55 trim54 trim53 trim52
+ trim51 trim50 trim49 trim48 trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40 trim39 trim38
+ trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25 trim24
+ trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10
+ trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 qe7 qe6 qe5 qe4 qe3 qe2 qe1 qo7 qo6
+ qo5 qo4 qo3 qo2 qo1 cke cko vdd_rx 0 rx_fe

* STATIC CONTROLS
* Alpha code 0, calibration off and every trim line low, each through the logic's 1 kohm
vlow low 0 0
rctl_alpha2 low alpha2 1k
rctl_alpha1 low alpha1 1k
rctl_alpha0 low alpha0 1k
rctl_cal low cal 1k
rctl_trim111 low trim111 1k
rctl_trim110 low trim110 1k
rctl_trim109 low trim109 1k
rctl_trim108 low trim108 1k
rctl_trim107 low trim107 1k
rctl_trim106 low trim106 1k
rctl_trim105 low trim105 1k
rctl_trim104 low trim104 1k
rctl_trim103 low trim103 1k
rctl_trim102 low trim102 1k
rctl_trim101 low trim101 1k
rctl_trim100 low trim100 1k
rctl_trim99 low trim99 1k
rctl_trim98 low trim98 1k
rctl_trim97 low trim97 1k
rctl_trim96 low trim96 1k
rctl_trim95 low trim95 1k
rctl_trim94 low trim94 1k
rctl_trim93 low trim93 1k
rctl_trim92 low trim92 1k
rctl_trim91 low trim91 1k
rctl_trim90 low trim90 1k
rctl_trim89 low trim89 1k
rctl_trim88 low trim88 1k
rctl_trim87 low trim87 1k
rctl_trim86 low trim86 1k
rctl_trim85 low trim85 1k
rctl_trim84 low trim84 1k
rctl_trim83 low trim83 1k
rctl_trim82 low trim82 1k
rctl_trim81 low trim81 1k
rctl_trim80 low trim80 1k
rctl_trim79 low trim79 1k
rctl_trim78 low trim78 1k
rctl_trim77 low trim77 1k
rctl_trim76 low trim76 1k
rctl_trim75 low trim75 1k
rctl_trim74 low trim74 1k
rctl_trim73 low trim73 1k
rctl_trim72 low trim72 1k
rctl_trim71 low trim71 1k
rctl_trim70 low trim70 1k
rctl_trim69 low trim69 1k
rctl_trim68 low trim68 1k
rctl_trim67 low trim67 1k
rctl_trim66 low trim66 1k
rctl_trim65 low trim65 1k
rctl_trim64 low trim64 1k
rctl_trim63 low trim63 1k
rctl_trim62 low trim62 1k
rctl_trim61 low trim61 1k
rctl_trim60 low trim60 1k
rctl_trim59 low trim59 1k
rctl_trim58 low trim58 1k
rctl_trim57 low trim57 1k
rctl_trim56 low trim56 1k
rctl_trim55 low trim55 1k
rctl_trim54 low trim54 1k
rctl_trim53 low trim53 1k
rctl_trim52 low trim52 1k
rctl_trim51 low trim51 1k
rctl_trim50 low trim50 1k
rctl_trim49 low trim49 1k
rctl_trim48 low trim48 1k
rctl_trim47 low trim47 1k
rctl_trim46 low trim46 1k
rctl_trim45 low trim45 1k
rctl_trim44 low trim44 1k
rctl_trim43 low trim43 1k
rctl_trim42 low trim42 1k
rctl_trim41 low trim41 1k
rctl_trim40 low trim40 1k
rctl_trim39 low trim39 1k
rctl_trim38 low trim38 1k
rctl_trim37 low trim37 1k
rctl_trim36 low trim36 1k
rctl_trim35 low trim35 1k
rctl_trim34 low trim34 1k
rctl_trim33 low trim33 1k
rctl_trim32 low trim32 1k
rctl_trim31 low trim31 1k
rctl_trim30 low trim30 1k
rctl_trim29 low trim29 1k
rctl_trim28 low trim28 1k
rctl_trim27 low trim27 1k
rctl_trim26 low trim26 1k
rctl_trim25 low trim25 1k
rctl_trim24 low trim24 1k
rctl_trim23 low trim23 1k
rctl_trim22 low trim22 1k
rctl_trim21 low trim21 1k
rctl_trim20 low trim20 1k
rctl_trim19 low trim19 1k
rctl_trim18 low trim18 1k
rctl_trim17 low trim17 1k
rctl_trim16 low trim16 1k
rctl_trim15 low trim15 1k
rctl_trim14 low trim14 1k
rctl_trim13 low trim13 1k
rctl_trim12 low trim12 1k
rctl_trim11 low trim11 1k
rctl_trim10 low trim10 1k
rctl_trim9 low trim9 1k
rctl_trim8 low trim8 1k
rctl_trim7 low trim7 1k
rctl_trim6 low trim6 1k
rctl_trim5 low trim5 1k
rctl_trim4 low trim4 1k
rctl_trim3 low trim3 1k
rctl_trim2 low trim2 1k
rctl_trim1 low trim1 1k
rctl_trim0 low trim0 1k

* COMPARATOR LOADS
* Encoder inputs
cqe1 qe1 0 4f
cqe2 qe2 0 4f
cqe3 qe3 0 4f
cqe4 qe4 0 4f
cqe5 qe5 0 4f
cqe6 qe6 0 4f
cqe7 qe7 0 4f
cqo1 qo1 0 4f
cqo2 qo2 0 4f
cqo3 qo3 0 4f
cqo4 qo4 0 4f
cqo5 qo5 0 4f
cqo6 qo6 0 4f
cqo7 qo7 0 4f

* BENCH PHASES
* Periods at full precision, so that no edge of one phase lands zeptoseconds from another's
Vemf_ckp emf_ckp 0 PULSE(0 {vdd} 1e-09 4e-11 4e-11 3.7666666666666666e-10 8.333333333333334e-10)
Vemf_ckn emf_ckn 0 PULSE({vdd} 0 1e-09 4e-11 4e-11 3.7666666666666666e-10 8.333333333333334e-10)
Vemf_ck2 emf_ck2 0 PULSE(0 {vdd} 1e-09 4e-11 4e-11 7.933333333333334e-10 1.6666666666666667e-09)
Vemf_ck4 emf_ck4 0 PULSE(0 {vdd} 1e-09 4e-11 4e-11 1.6266666666666666e-09 3.3333333333333334e-09)
Xsrc_ckp emf_ckp ckp bench_clk
Xsrc_ckn emf_ckn ckn bench_clk
Xsrc_ck2 emf_ck2 ck2 bench_clk
Xsrc_ck4 emf_ck4 ck4 bench_clk

* TRANSMITTER
* 63/128 of the sample rate, so 128 samples hold exactly 63 periods. The EMFs sit at the pads'
* own common mode, so the termination legs carry no DC.
vemfp emfp 0 SIN({vdd/4} {emf/2} 590625000.0)
vemfn emfn 0 SIN({vdd/4} {-emf/2} 590625000.0)
xtx emfp emfn padp padn bench_tx

* START-UP
* The latches defeat gmin and source stepping, so the operating point comes from a transient with the
* phases idle. It runs 300 ns in 1 ns steps because the pad's centre tap and the ladder settle with
* time constants of tens of ns, and .ic does not reach them under optran.
.options klu
.save v(cke) v(cko) v(qe1) v(qe2) v(qe3) v(qe4) v(qe5) v(qe6) v(qe7) v(qo1) v(qo2) v(qo3) v(qo4) v(qo5) v(qo6) v(qo7) v(padp) v(padn)
.tran 10p 1.1620833333333333e-07

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
optran 0 0 0 1n 300n 0
run
wrdata sndr.txt v(cke) v(cko) v(qe1) v(qe2) v(qe3) v(qe4) v(qe5) v(qe6) v(qe7) v(qo1) v(qo2) v(qo3) v(qo4) v(qo5) v(qo6) v(qo7) v(padp) v(padn)
.endc
.end
