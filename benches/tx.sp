.subckt bench_tx emfp emfn padp padn
* SOURCE RESISTANCE
Rsrcp emfp padp 50
Rsrcn emfn padn 50

* PADS
Cpadp padp 0 200f
Cpadn padn 0 200f
.ends

.subckt bench_clk emf out
Rsrc emf out 50
.ends
