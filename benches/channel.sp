channel insertion loss at 600 MHz between 50 ohm terminations
.include channel_10m.sp

* A differential EMF of 1 V, so S21 is twice the load voltage
Vemfp emfp 0 dc 0 ac 0.5
Vemfn emfn 0 dc 0 ac 0.5 180
Rsrcp emfp inp 50
Rsrcn emfn inn 50
Xchannel inp inn outp outn twinax10m
Rloadp outp 0 50
Rloadn outn 0 50

.control
ac lin 3 590e6 610e6
let loss = -db(2*(v(outp)-v(outn)))
meas ac loss_db find loss at=600e6
.endc
.end
