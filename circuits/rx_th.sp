* MAIN HOLD OF ONE PARITY
.subckt rx_th_hold trkp trkn holdp holdn track reset vcm vdd vss

* slave, drain on the hold node
xmtp holdp track trkp vss sg13_lv_nmos w=20u l=0.13u ng=4 ; 81 ohm at slow, sizing/tables/switch_slow.csv vs 0.3 V
xmtn holdn track trkn vss sg13_lv_nmos w=20u l=0.13u ng=4

* reset to vcm
* Kept small because its junction adds to C_P. The reset only needs to take most of the old sample
* away, and the tracking that follows removes the rest.
xmrp holdp reset vcm vss sg13_lv_nmos w=3u l=0.13u ng=2
xmrn holdn reset vcm vss sg13_lv_nmos w=3u l=0.13u ng=2

* eight MIM units per side, the unit of the banks
xcp1 holdp vss cap_cmim w=5u l=5u
xcp2 holdp vss cap_cmim w=5u l=5u
xcp3 holdp vss cap_cmim w=5u l=5u
xcp4 holdp vss cap_cmim w=5u l=5u
xcp5 holdp vss cap_cmim w=5u l=5u
xcp6 holdp vss cap_cmim w=5u l=5u
xcp7 holdp vss cap_cmim w=5u l=5u
xcp8 holdp vss cap_cmim w=5u l=5u
xcn1 holdn vss cap_cmim w=5u l=5u
xcn2 holdn vss cap_cmim w=5u l=5u
xcn3 holdn vss cap_cmim w=5u l=5u
xcn4 holdn vss cap_cmim w=5u l=5u
xcn5 holdn vss cap_cmim w=5u l=5u
xcn6 holdn vss cap_cmim w=5u l=5u
xcn7 holdn vss cap_cmim w=5u l=5u
xcn8 holdn vss cap_cmim w=5u l=5u
.ends rx_th_hold

* BANK SLICE OF WEIGHT ONE
* The plate that tracks trkp is shared onto sharen and the one that tracks trkn onto sharep, so the
* slice subtracts its sample from the main hold that it is put across.
.subckt rx_th_slice trkp trkn sharep sharen track share vdd vss

* track, w/C within 20% of the slave's (3 um a unit against 20 um over eight), so that injection
* nearly keeps the ratio
xmtp platep track trkp vss sg13_lv_nmos w=3u l=0.13u ng=2
xmtn platen track trkn vss sg13_lv_nmos w=3u l=0.13u ng=2

* share, crossed, drain on the main hold
xmsp sharen share platep vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 28 ps for one slice into the main hold at slow
xmsn sharep share platen vss sg13_lv_nmos w=3u l=0.13u ng=2

* plates
xcp platep vss cap_cmim w=5u l=5u
xcn platen vss cap_cmim w=5u l=5u

* device replica
* One eighth of the main node's device capacitance that the slice's own switches do not already
* copy, mostly the comparators' input switches and gates and their wire. Trimmed in place, behind
* the pad with rx_clk and the fourteen comparators, so that alpha falls on the code midway between
* the slow and fast corners (th bench, extracted).
* The slice's share of the main node's wiring is drawn, not written here: two Metal2 segments per
* plate in layout/rx_th.py, trimmed with the th bench on the extraction.
xmgp vdd platep vdd vdd sg13_lv_pmos w=3.1u l=0.13u ng=1
xmgn vdd platen vdd vdd sg13_lv_pmos w=3.1u l=0.13u ng=1
.ends rx_th_slice

* TRACK-AND-HOLD WITH ALPHA BANKS
.subckt rx_th padp padn sep sen sop son smp smpn tme tmo tbe<2> tbe<1> tbe<0> tbo<2> tbo<1> tbo<0>
+ rme rmo she<2> she<1> she<0> sho<2> sho<1> sho<0> vcm vdd vss

* master, drain on the track node
xmmp trkp smp padp vss sg13_lv_nmos w=80u l=0.13u ng=20 ; 20 ohm at slow, sizing/tables/switch_slow.csv vs 0.3 V
xmmn trkn smp padn vss sg13_lv_nmos w=80u l=0.13u ng=20

* master dummies
* smpn rises once the master is off, so each dummy takes back from the track node, the main hold and
* its bank units about the charge that the master left there.
xmdp trkp smpn trkp vss sg13_lv_nmos w=40u l=0.13u ng=10
xmdn trkn smpn trkn vss sg13_lv_nmos w=40u l=0.13u ng=10

* main holds
xme trkp trkn sep sen tme rme vcm vdd vss rx_th_hold
xmo trkp trkn sop son tmo rmo vcm vdd vss rx_th_hold

* even bank, put across the odd main hold
xbe0 trkp trkn sop son tbe<0> sho<0> vdd vss rx_th_slice
xbe1a trkp trkn sop son tbe<1> sho<1> vdd vss rx_th_slice
xbe1b trkp trkn sop son tbe<1> sho<1> vdd vss rx_th_slice
xbe2a trkp trkn sop son tbe<2> sho<2> vdd vss rx_th_slice
xbe2b trkp trkn sop son tbe<2> sho<2> vdd vss rx_th_slice
xbe2c trkp trkn sop son tbe<2> sho<2> vdd vss rx_th_slice
xbe2d trkp trkn sop son tbe<2> sho<2> vdd vss rx_th_slice

* odd bank, put across the even main hold
xbo0 trkp trkn sep sen tbo<0> she<0> vdd vss rx_th_slice
xbo1a trkp trkn sep sen tbo<1> she<1> vdd vss rx_th_slice
xbo1b trkp trkn sep sen tbo<1> she<1> vdd vss rx_th_slice
xbo2a trkp trkn sep sen tbo<2> she<2> vdd vss rx_th_slice
xbo2b trkp trkn sep sen tbo<2> she<2> vdd vss rx_th_slice
xbo2c trkp trkn sep sen tbo<2> she<2> vdd vss rx_th_slice
xbo2d trkp trkn sep sen tbo<2> she<2> vdd vss rx_th_slice
.ends rx_th
