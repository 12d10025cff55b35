.subckt twinax14m inp inn outp outn
* 19.95 dB at 600 MHz between 50 ohm terminations (benches/channel.sp), the 20 dB cable
* BULK DELAY
Tbulkp inp 0 ladp 0 Z0=50 TD=62.02n rel=10
Tbulkn inn 0 ladn 0 Z0=50 TD=62.02n rel=10

* LOSS
Xladp ladp acp twinax_ladder14
Xladn ladn acn twinax_ladder14

* AC COUPLING
Cacp acp outp 10n
Cacn acn outn 10n
.ends

* sections of twinax_section in channel_10m.sp, 1 m each
.subckt twinax_ladder14 a b
X1 a s1 twinax_section
X2 s1 s2 twinax_section
X3 s2 s3 twinax_section
X4 s3 s4 twinax_section
X5 s4 s5 twinax_section
X6 s5 s6 twinax_section
X7 s6 s7 twinax_section
X8 s7 s8 twinax_section
X9 s8 s9 twinax_section
X10 s9 s10 twinax_section
X11 s10 s11 twinax_section
X12 s11 s12 twinax_section
X13 s12 s13 twinax_section
X14 s13 b twinax_section
.ends

.subckt twinax21m inp inn outp outn
* 29.91 dB at 600 MHz, beyond the equaliser's reach
* BULK DELAY
Tbulkp inp 0 ladp 0 Z0=50 TD=93.03n rel=10
Tbulkn inn 0 ladn 0 Z0=50 TD=93.03n rel=10

* LOSS
Xladp ladp acp twinax_ladder21
Xladn ladn acn twinax_ladder21

* AC COUPLING
Cacp acp outp 10n
Cacn acn outn 10n
.ends

* sections of twinax_section in channel_10m.sp, 1 m each
.subckt twinax_ladder21 a b
X1 a s1 twinax_section
X2 s1 s2 twinax_section
X3 s2 s3 twinax_section
X4 s3 s4 twinax_section
X5 s4 s5 twinax_section
X6 s5 s6 twinax_section
X7 s6 s7 twinax_section
X8 s7 s8 twinax_section
X9 s8 s9 twinax_section
X10 s9 s10 twinax_section
X11 s10 s11 twinax_section
X12 s11 s12 twinax_section
X13 s12 s13 twinax_section
X14 s13 s14 twinax_section
X15 s14 s15 twinax_section
X16 s15 s16 twinax_section
X17 s16 s17 twinax_section
X18 s17 s18 twinax_section
X19 s18 s19 twinax_section
X20 s19 s20 twinax_section
X21 s20 b twinax_section
.ends

.subckt twinax3m inp inn outp outn
* 4.30 dB at 600 MHz between 50 ohm terminations, the short cable
* BULK DELAY
Tbulkp inp 0 ladp 0 Z0=50 TD=13.29n rel=10
Tbulkn inn 0 ladn 0 Z0=50 TD=13.29n rel=10

* LOSS
Xladp ladp acp twinax_ladder3
Xladn ladn acn twinax_ladder3

* AC COUPLING
Cacp acp outp 10n
Cacn acn outn 10n
.ends

* sections of twinax_section in channel_10m.sp, 1 m each
.subckt twinax_ladder3 a b
X1 a s1 twinax_section
X2 s1 s2 twinax_section
X3 s2 b twinax_section
.ends

.subckt twinax5m inp inn outp outn
* 7.14 dB at 600 MHz between 50 ohm terminations, the 5 m cable
* BULK DELAY
Tbulkp inp 0 ladp 0 Z0=50 TD=22.15n rel=10
Tbulkn inn 0 ladn 0 Z0=50 TD=22.15n rel=10

* LOSS
Xladp ladp acp twinax_ladder5
Xladn ladn acn twinax_ladder5

* AC COUPLING
Cacp acp outp 10n
Cacn acn outn 10n
.ends

* sections of twinax_section in channel_10m.sp, 1 m each
.subckt twinax_ladder5 a b
X1 a s1 twinax_section
X2 s1 s2 twinax_section
X3 s2 s3 twinax_section
X4 s3 s4 twinax_section
X5 s4 b twinax_section
.ends

.subckt twinax35m inp inn outp outn
* 49.84 dB at 600 MHz, where the eye stays closed at every alpha code and tap
* BULK DELAY
Tbulkp inp 0 ladp 0 Z0=50 TD=155.05n rel=10
Tbulkn inn 0 ladn 0 Z0=50 TD=155.05n rel=10

* LOSS
Xladp ladp acp twinax_ladder35
Xladn ladn acn twinax_ladder35

* AC COUPLING
Cacp acp outp 10n
Cacn acn outn 10n
.ends

* sections of twinax_section in channel_10m.sp, 1 m each
.subckt twinax_ladder35 a b
X1 a s1 twinax_section
X2 s1 s2 twinax_section
X3 s2 s3 twinax_section
X4 s3 s4 twinax_section
X5 s4 s5 twinax_section
X6 s5 s6 twinax_section
X7 s6 s7 twinax_section
X8 s7 s8 twinax_section
X9 s8 s9 twinax_section
X10 s9 s10 twinax_section
X11 s10 s11 twinax_section
X12 s11 s12 twinax_section
X13 s12 s13 twinax_section
X14 s13 s14 twinax_section
X15 s14 s15 twinax_section
X16 s15 s16 twinax_section
X17 s16 s17 twinax_section
X18 s17 s18 twinax_section
X19 s18 s19 twinax_section
X20 s19 s20 twinax_section
X21 s20 s21 twinax_section
X22 s21 s22 twinax_section
X23 s22 s23 twinax_section
X24 s23 s24 twinax_section
X25 s24 s25 twinax_section
X26 s25 s26 twinax_section
X27 s26 s27 twinax_section
X28 s27 s28 twinax_section
X29 s28 s29 twinax_section
X30 s29 s30 twinax_section
X31 s30 s31 twinax_section
X32 s31 s32 twinax_section
X33 s32 s33 twinax_section
X34 s33 s34 twinax_section
X35 s34 b twinax_section
.ends
