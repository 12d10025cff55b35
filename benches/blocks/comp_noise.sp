comp_noise input-referred noise estimate and input capacitance of rx_comp

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../circuits/rx_comp.sp

.param vcm={vdd/4} vint=0.3

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* INPUT STAGE REPLICA
* The pairs and tail of rx_comp frozen halfway through integration, with the integrating nodes held
* at vint through noiseless resistors. The noise they carry is referred to inp. The signal gates sit
* behind their input switches, whose own noise is counted too.
vnin nin vcm dc 0 ac 1
xrip rgp vdd nin vss sg13_lv_nmos w=1u l=0.13u ng=1
xrin rgn vdd vcm vss sg13_lv_nmos w=1u l=0.13u ng=1
xrts rtails vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrtr rtailr vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xr1 rda rgp rtails vdd sg13_lv_pmos w=2u l=0.13u ng=1
xr2 rdb rgn rtails vdd sg13_lv_pmos w=2u l=0.13u ng=1
xr3 rdb vcm rtailr vdd sg13_lv_pmos w=2u l=0.13u ng=1
xr4 rda vcm rtailr vdd sg13_lv_pmos w=2u l=0.13u ng=1
vint vintn 0 {vint}
rla rda vintn 1k noisy=0
rlb rdb vintn 1k noisy=0

* INTEGRATION TIME
* A clocked copy at zero input gives the time from the clock edge to the integrating nodes at
* half supply, where the latch takes over.
vclk clksrc 0 pulse(0 {vdd} 100p 40p 40p 800p 1.6667n)
rclk clksrc clk 50
vcal cal 0 0
xdut vcm vcm vcm vcm vcm vcm clk cal ta3 ta2 ta1 ta0 tb3 tb2 tb1 tb0 q qb vdd vss rx_comp
rta3 ta3 vss 1k
rta2 ta2 vss 1k
rta1 ta1 vss 1k
rta0 ta0 vss 1k
rtb3 tb3 vss 1k
rtb2 tb2 vss 1k
rtb1 tb1 vss 1k
rtb0 tb0 vss 1k

* INPUT CAPACITANCE
* Another copy in reset, as its input switch and gate sit on the shared node while the bank shares.
vcin cin vcm dc 0 ac 1
xcin cin vcm vcm vcm vcm vcm vss cal cta3 cta2 cta1 cta0 ctb3 ctb2 ctb1 ctb0 cq cqb vdd vss rx_comp
rcta3 cta3 vss 1k
rcta2 cta2 vss 1k
rcta1 cta1 vss 1k
rcta0 cta0 vss 1k
rctb3 ctb3 vss 1k
rctb2 ctb2 vss 1k
rctb1 ctb1 vss 1k
rctb0 ctb0 vss 1k

.control
tran 2p 1.2n
let vhalf = v(vdd)[0] / 2
let tclk = -1
let tint = -1
meas tran tclk when v(clk)=$&vhalf rise=1
meas tran tint when v(xdut.da)=$&vhalf rise=1
if tclk < 0 or tint < tclk
  echo "comp_noise: the integrating node never reached half supply"
  quit 1
end
let tint = tint - tclk

ac lin 1 100meg 100meg
let cin = abs(imag(i(vcin))) / (2 * pi * 100e6) * 1e15

let tintps = tran1.tint * 1e12
echo "integration_ps = $&tintps"
echo "cin_reset_ff = $&cin"

* the white floor at 1 GHz, well above the flicker corner
noise v(rda,rdb) vnin dec 10 1meg 10g
setplot noise1
let sin = inoise_spectrum[length(inoise_spectrum) - 11]
let sigma = sqrt(sin * sin / (2 * tran1.tint)) * 1e3
let sinnv = sin * 1e9
echo "noise_density_nv = $&sinnv"
echo "noise_sigma_mv = $&sigma"
.endc

.end
