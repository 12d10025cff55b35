.subckt bench_tx emfp emfn padp padn
R1 emfp padp 50
R2 emfn padn 50
.ends
