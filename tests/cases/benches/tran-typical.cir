* orsum bench tran: spine (schematic) at typical
.options itl1=200 itl2=100 itl4=20 gminsteps=20 srcsteps=20
.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /build/spine/spine.spice
.temp 27
.option klu
.option noinit
VDD vdd 0 dc 1.8
VSS vss 0 dc 0
VCLK clk 0 dc 1.8
Vcm cm 0 dc 0.9
Vd d nz dc 0 ac 1 sin(0 0.002 100000)
Vnz nz 0 dc 0 trrandom(2 5e-09 0 9.059940000e-05 0)
Einp inp cm d 0 0.5
Einn inn cm d 0 -0.5
XDUT vdd vss inp inn clk outp outn spine
CLOADP outp vss 5e-13
CLOADN outn vss 5e-13
XCMPP vss outp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
XCMPN vss outn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
.save v(outp) v(outn) i(vdd)
.control
set wr_singlescale
set wr_vecnames
ac lin 101 5e+06 1.5e+07
let orsum_hm = mag(v(outp)-v(outn))
wrdata hband.dat orsum_hm
setseed 1234
reset
tran 1e-09 2.1e-05 0 2.5e-09
linearize v(outp) v(outn) i(vdd)
wrdata tran.dat v(outp) v(outn) i(vdd)
.endc
.end
