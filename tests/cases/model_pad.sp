.subckt rx_pad padp padn vcm vdd vss
R1 padp vcm 50
R2 padn vcm 50
R3 vdd vcm 3k
R4 vcm vss 1k
C1 vcm vss 10p
.ends
