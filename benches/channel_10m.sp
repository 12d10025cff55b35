.subckt twinax10m inp inn outp outn
* BULK DELAY
* rel=10 drops most of the breakpoints that a line sets at every corner of its input,
* which halves the cost of a long transient.
Tbulkp inp 0 ladp 0 Z0=50 TD=44.3n rel=10
Tbulkn inn 0 ladn 0 Z0=50 TD=44.3n rel=10

* LOSS
Xladp ladp acp twinax_ladder
Xladn ladn acn twinax_ladder

* AC COUPLING
Cacp acp outp 10n
Cacn acn outn 10n
.ends

.subckt twinax_ladder a b
X1 a s1 twinax_section
X2 s1 s2 twinax_section
X3 s2 s3 twinax_section
X4 s3 s4 twinax_section
X5 s4 s5 twinax_section
X6 s5 s6 twinax_section
X7 s6 s7 twinax_section
X8 s7 s8 twinax_section
X9 s8 s9 twinax_section
X10 s9 b twinax_section
.ends

* One section is 20 ps of 50 ohm line (1 nH, 0.4 pF) with the loss of 1 m of cable.
* The ladder holds only 0.2 ns of the delay, so an ordinary series-R, shunt-G split would
* leave R above wL up to a few hundred MHz and pull the ladder far from 50 ohm. The loss
* is therefore split equally between the arms (R/L = G/C), which holds 50 ohm across the
* band. Both arms come from one fit, to the real part only, of the attenuation
* 0.1855 sqrt(f/1GHz) + 0.0286 f/1GHz Np per section (conductor plus dielectric) by
* branches ck (jf/fk)/(1 + jf/fk) with fk = 1 MHz * 6.31^(k-1) and
* ck = 0.00859 0.01175 0.03236 0.08569 0.24233 0.96732. Series R = 50 ck and
* L = R/(2 pi fk), shunt R = 50/ck and C = 1/(2 pi fk R).
.subckt twinax_section a b
Lext a m0 1n
Rdc m0 m1 0.34
R1 m1 m2 0.43
L1 m1 m2 68.4n
R2 m2 m3 0.588
L2 m2 m3 14.8n
R3 m3 m4 1.62
L3 m3 m4 6.47n
R4 m4 m5 4.28
L4 m4 m5 2.72n
R5 m5 m6 12.1
L5 m5 m6 1.22n
R6 m6 b 48.4
L6 m6 b 0.77n

Cext b 0 0.4p
Rg1 b g1 5.82k
Cg1 g1 0 27.3p
Rg2 b g2 4.25k
Cg2 g2 0 5.93p
Rg3 b g3 1.55k
Cg3 g3 0 2.59p
Rg4 b g4 583
Cg4 g4 0 1.09p
Rg5 b g5 206
Cg5 g5 0 0.487p
Rg6 b g6 51.7
Cg6 g6 0 0.308p
.ends
