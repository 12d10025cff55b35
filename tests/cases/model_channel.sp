.subckt twinax10m inp inn outp outn
T1 inp 0 endp 0 z0=50 td=5n
T2 inn 0 endn 0 z0=50 td=5n
C1 endp outp 1n
C2 endn outn 1n
.ends
